* ============================================================================
* cell_driver.sp  --  gated switch-gate driver for one steering cell
* ============================================================================

.subckt cell_driver bit lo_p lo_n gp gn vddd vss units=16

* ----------------------------------------------------------------------------
* Slices and padding
* ----------------------------------------------------------------------------
* Every cell is built from identical slices, each sized for 7.25 fF of switch
* gate and wire, so every units value sees the same fanout and delay. The load
* is 1.5 fF per unit (1.15 fF of 1.2 um switch gate and 0.3 fF of strap, rounded
* up) and 5 fF of stub. A pad NMOS with its channel at vss holds about 1.7 fF
* per um over the swing.
.param load_fF  = {1.5*units + 5}
.param slices   = {ceil(load_fF/7.25)}
.param pad_fF   = {slices*7.25 - load_fF}
.param w_pad    = {max(pad_fF/1.7, 0.15)*1u}

* bit complement
xbit_n  bit_n bit   vss   vss  sg13_lv_nmos w=0.5u   l=0.13u
xbit_p  bit_n bit   vddd  vddd sg13_lv_pmos w=0.5u   l=0.13u

* ----------------------------------------------------------------------------
* Gated stages, gp = NOR(lo_n, bit_n) and gn = NOR(lo_p, bit_n)
* ----------------------------------------------------------------------------
* The LO PMOS sits next to vddd, so its source and channel see the same
* potentials whatever the bit. With the bit low only the Miller charge of the
* middle node and of the output is missing from the LO pin.
* Through its overlap the LO NMOS kicks an off cell's gate at the LO rate, which
* took the code-0 leakage to -47 dBc. A MOS capacitor from the other LO phase
* cancels the kick and puts back most of the missing Miller charge. With the
* bit high its gate and channel move together, so it costs little at full code.

* positive side
xpl     pm    lo_n  vddd  vddd sg13_lv_pmos w=1.5u   l=0.13u ng=2 m={slices}
xpb     gp    bit_n pm    vddd sg13_lv_pmos w=2.5u   l=0.13u ng=2 m={slices}  $ wider than xpl, off the LO pin
xpn     gp    lo_n  vss   vss  sg13_lv_nmos w=0.6u   l=0.13u      m={slices}  $ full fall at slow_hot
xpk     gp    lo_p  gp    vss  sg13_lv_nmos w=0.3u   l=0.13u      m={slices}  $ cancels the xpn overlap kick
xph     gp    bit_n vss   vss  sg13_lv_nmos w=0.5u   l=0.13u                   $ holds an off cell's gate low
xppad   vss   gp    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u

* negative side
xnl     nm    lo_p  vddd  vddd sg13_lv_pmos w=1.5u   l=0.13u ng=2 m={slices}
xnb     gn    bit_n nm    vddd sg13_lv_pmos w=2.5u   l=0.13u ng=2 m={slices}
xnn     gn    lo_p  vss   vss  sg13_lv_nmos w=0.6u   l=0.13u      m={slices}
xnk     gn    lo_n  gn    vss  sg13_lv_nmos w=0.3u   l=0.13u      m={slices}
xnh     gn    bit_n vss   vss  sg13_lv_nmos w=0.5u   l=0.13u
xnpad   vss   gn    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u

.ends cell_driver
