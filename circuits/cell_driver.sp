* ============================================================================
* cell_driver.sp  --  gated switch-gate driver for one steering cell
* ============================================================================

.subckt cell_driver bit lo_p lo_n gp gn vddd vss units=16

* ----------------------------------------------------------------------------
* Slices and padding
* ----------------------------------------------------------------------------
* The cell is built from identical slices, each sized for 7.1 fF of switch
* gates and wire, so every units value sees the same fanout and delay. The
* slice load leaves even the one-unit cell a pad of at least minimum width.
* A pad NMOS with its channel at vss holds about 1.7 fF per um over the
* swing; 1.7 also balances the rise and fall delays against the switches.
.param load_fF  = {1.8*units + 5}
.param slices   = {ceil(load_fF/7.1)}
.param pad_fF   = {slices*7.1 - load_fF}
.param w_pad    = {pad_fF/1.7*1u}

* bit complement
xbit_n  bit_n bit   vss   vss  sg13_lv_nmos w=0.3u   l=0.13u               $ static, minimum
xbit_p  bit_n bit   vddd  vddd sg13_lv_pmos w=0.45u  l=0.13u               $ static, minimum

* ----------------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------------
* A rising gp passes only the strong devices and a falling gp only the weak
* ones, two NMOS and two PMOS on either path, so the skew that lifts the
* crossing of gp and gn tracks over the corners.

* live chain
xp1n1   p1    lo_p  p1m   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ strong, rise path
xp1n2   p1m   bit   vss   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ series partner
xp1p1   p1    lo_p  vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ weak, fall path
xp1p2   p1    bit   vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ holds chain off
xp2p    p2    p1    vddd  vddd sg13_lv_pmos w=0.45u  l=0.13u m={slices}    $ strong, rise path
xp2n    p2    p1    vss   vss  sg13_lv_nmos w=0.25u  l=0.13u m={slices}    $ weak, fall path
xp3n    p3    p2    vss   vss  sg13_lv_nmos w=0.7u   l=0.13u m={slices}    $ strong, rise path
xp3p    p3    p2    vddd  vddd sg13_lv_pmos w=0.42u  l=0.13u m={slices}    $ weak, sets the crossing near 90%
xp4p    gp    p3    vddd  vddd sg13_lv_pmos w=1.6u   l=0.13u m={slices}    $ rise 32 ps at typical in the whole circuit
xp4n    gp    p3    vss   vss  sg13_lv_nmos w=0.95u  l=0.13u m={slices}    $ slow fall, gp and gn cross at 89% at typical
xppad   vss   gp    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u              $ tops load up to whole slices

* dummy chain
* With the bit low this copy takes the LO edges into a load of equal charge,
* so the LO load and the vddd current stay the same at every code.
xq1n1   q1    lo_p  q1m   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xq1n2   q1m   bit_n vss   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xq1p1   q1    lo_p  vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xq1p2   q1    bit_n vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xq2p    q2    q1    vddd  vddd sg13_lv_pmos w=0.45u  l=0.13u m={slices}    $ matches live chain
xq2n    q2    q1    vss   vss  sg13_lv_nmos w=0.25u  l=0.13u m={slices}    $ matches live chain
xq3n    q3    q2    vss   vss  sg13_lv_nmos w=0.7u   l=0.13u m={slices}    $ matches live chain
xq3p    q3    q2    vddd  vddd sg13_lv_pmos w=0.42u  l=0.13u m={slices}    $ matches live chain
xq4p    q4    q3    vddd  vddd sg13_lv_pmos w=1.6u   l=0.13u m={slices}    $ matches live chain
xq4n    q4    q3    vss   vss  sg13_lv_nmos w=0.95u  l=0.13u m={slices}    $ matches live chain
xqload  vss   q4    vss   vss  sg13_lv_nmos w=5.2u   l=0.13u ng=4 m={slices}  $ equal vddd current at code 0 and full code

* ----------------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------------
* live chain
xn1n1   n1    lo_n  n1m   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ strong, rise path
xn1n2   n1m   bit   vss   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ series partner
xn1p1   n1    lo_n  vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ weak, fall path
xn1p2   n1    bit   vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ holds chain off
xn2p    n2    n1    vddd  vddd sg13_lv_pmos w=0.45u  l=0.13u m={slices}    $ strong, rise path
xn2n    n2    n1    vss   vss  sg13_lv_nmos w=0.25u  l=0.13u m={slices}    $ weak, fall path
xn3n    n3    n2    vss   vss  sg13_lv_nmos w=0.7u   l=0.13u m={slices}    $ strong, rise path
xn3p    n3    n2    vddd  vddd sg13_lv_pmos w=0.42u  l=0.13u m={slices}    $ weak, sets the crossing near 90%
xn4p    gn    n3    vddd  vddd sg13_lv_pmos w=1.6u   l=0.13u m={slices}    $ rise 32 ps at typical in the whole circuit
xn4n    gn    n3    vss   vss  sg13_lv_nmos w=0.95u  l=0.13u m={slices}    $ slow fall, gp and gn cross at 89% at typical
xnpad   vss   gn    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u              $ tops load up to whole slices

* dummy chain
xr1n1   r1    lo_n  r1m   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xr1n2   r1m   bit_n vss   vss  sg13_lv_nmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xr1p1   r1    lo_n  vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xr1p2   r1    bit_n vddd  vddd sg13_lv_pmos w=0.3u   l=0.13u m={slices}    $ matches live chain
xr2p    r2    r1    vddd  vddd sg13_lv_pmos w=0.45u  l=0.13u m={slices}    $ matches live chain
xr2n    r2    r1    vss   vss  sg13_lv_nmos w=0.25u  l=0.13u m={slices}    $ matches live chain
xr3n    r3    r2    vss   vss  sg13_lv_nmos w=0.7u   l=0.13u m={slices}    $ matches live chain
xr3p    r3    r2    vddd  vddd sg13_lv_pmos w=0.42u  l=0.13u m={slices}    $ matches live chain
xr4p    r4    r3    vddd  vddd sg13_lv_pmos w=1.6u   l=0.13u m={slices}    $ matches live chain
xr4n    r4    r3    vss   vss  sg13_lv_nmos w=0.95u  l=0.13u m={slices}    $ matches live chain
xrload  vss   r4    vss   vss  sg13_lv_nmos w=5.2u   l=0.13u ng=4 m={slices}  $ equal vddd current at code 0 and full code

.ends cell_driver
