* ============================================================================
* cell_driver.sp  --  gated switch-gate driver for one steering cell
* ============================================================================

.subckt cell_driver bit lo_p lo_n gp gn vddd vss units=16

* ----------------------------------------------------------------------------
* Slices and padding
* ----------------------------------------------------------------------------
* Every cell is built from identical slices, each sized for 12.8 fF of switch
* gate and wire, so every units value sees the same fanout and delay, and each
* gate net is padded to whole slices. The loads are the charge per swing over
* vddd of each gate net at slow_hot, a switch of 1.0 um per unit with its strap,
* stub and couplings, with the 2-unit and 1-unit values trimmed on the driver
* block deck (sizing/driver_block.py). A pad NMOS with its channel at vss holds
* about 1.8 fF per um over the swing.
.param slice_fF = 12.8
.param load_fF  = {units >= 16 ? 25.2 : units >= 8 ? 17.7 : units >= 4 ? 13.9 : units >= 2 ? 11.05 : 9.7}
.param slices   = {ceil(load_fF/slice_fF)}
.param pad_fF   = {slices*slice_fF - load_fF}
.param w_pad    = {max(pad_fF/1.82, 0.15)*1u}

* ----------------------------------------------------------------------------
* Gated stages, xp = nand(bit, lo_p) and xn = nand(bit, lo_n)
* ----------------------------------------------------------------------------
* The LO phases arrive widened by the LO buffer, each the OR of its phase and a
* copy one inverter later, so the rising gate leads the falling one.
* The LO devices sit next to the rails and the bit devices next to the output,
* so with the bit low the LO NMOS sees no drain swing. With the bit low the bit
* PMOS holds xp high and the final NMOS holds the switch gate at vss.

* positive side
xpl     mp    lo_p  vss   vss  sg13_lv_nmos w=0.8u   l=0.13u      m={slices}
xpb     xp    bit   mp    vss  sg13_lv_nmos w=1.0u   l=0.13u      m={slices}  $ off the LO pin, wider than xpl
xpu     xp    lo_p  vddd  vddd sg13_lv_pmos w=1.0u   l=0.13u      m={slices}  $ lifts xp inside the short low of lo_p
xph     xp    bit   vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u      m={slices}  $ only holds xp high for an off cell

* negative side
xnl     mn    lo_n  vss   vss  sg13_lv_nmos w=0.8u   l=0.13u      m={slices}
xnb     xn    bit   mn    vss  sg13_lv_nmos w=1.0u   l=0.13u      m={slices}
xnu     xn    lo_n  vddd  vddd sg13_lv_pmos w=1.0u   l=0.13u      m={slices}
xnh     xn    bit   vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u      m={slices}

* ----------------------------------------------------------------------------
* Final inverters
* ----------------------------------------------------------------------------
xpfn    gp    xp    vss   vss  sg13_lv_nmos w=0.9u   l=0.13u      m={slices}
xpfp    gp    xp    vddd  vddd sg13_lv_pmos w=1.8u   l=0.13u      m={slices}  $ fanout near 2.5 into 12.8 fF, input estimated
xppad   vss   gp    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u
xnfn    gn    xn    vss   vss  sg13_lv_nmos w=0.9u   l=0.13u      m={slices}
xnfp    gn    xn    vddd  vddd sg13_lv_pmos w=1.8u   l=0.13u      m={slices}
xnpad   vss   gn    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u

.ends cell_driver
