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
* A pad NMOS with its channel at vss holds about 1.7 fF per um over the swing.
.param load_fF  = {1.8*units + 5}
.param slices   = {ceil(load_fF/7.1)}
.param pad_fF   = {slices*7.1 - load_fF}
.param w_pad    = {pad_fF/1.7*1u}

* bit complement
xbit_n  bit_n bit   vss   vss  sg13_lv_nmos w=0.3u   l=0.13u               $ static, minimum
xbit_p  bit_n bit   vddd  vddd sg13_lv_pmos w=0.45u  l=0.13u               $ static, minimum

* ----------------------------------------------------------------------------
* Live and dummy chains
* ----------------------------------------------------------------------------
* Each chain is a NAND and an inverter. The inverter's pull-down is weaker than
* its pull-up, so a falling gate starts later. No device is narrower than
* 0.5 um, because narrower kit PMOS lose most of their drive at ss and the
* gates then stop switching. The LO enters at the bottom of the NAND stack, so
* with the LO held high the middle node is grounded rather than floating, which
* keeps the static bench's DC sweep short.
* With the bit low the dummy chains take the LO edges into a load of equal
* charge, so the LO load and the vddd current stay the same at every code.

* positive side, live
xp1t    p1    bit   p1m   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ rise path
xp1b    p1m   lo_p  vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ rise path
xp1l    p1    lo_p  vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ fall path
xp1h    p1    bit   vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ holds the chain off
xp2p    gp    p1    vddd  vddd sg13_lv_pmos w=1.4u   l=0.13u m={slices}    $ rise 39 ps at typical into 7.1 fF of gate and wire
xp2n    gp    p1    vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ fall starts later, crossing 67% at typical
xppad   vss   gp    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u              $ tops the load up to whole slices

* positive side, dummy
xq1t    q1    bit_n q1m   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xq1b    q1m   lo_p  vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xq1l    q1    lo_p  vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xq1h    q1    bit_n vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xq2p    q2    q1    vddd  vddd sg13_lv_pmos w=1.4u   l=0.13u m={slices}    $ matches live chain
xq2n    q2    q1    vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xqload  vss   q2    vss   vss  sg13_lv_nmos w=3u     l=0.13u m={slices}    $ charge of one slice's switch gates and wire

* negative side, live
xn1t    n1    bit   n1m   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches positive side
xn1b    n1m   lo_n  vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches positive side
xn1l    n1    lo_n  vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ matches positive side
xn1h    n1    bit   vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ matches positive side
xn2p    gn    n1    vddd  vddd sg13_lv_pmos w=1.4u   l=0.13u m={slices}    $ matches positive side
xn2n    gn    n1    vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches positive side
xnpad   vss   gn    vss   vss  sg13_lv_nmos w={w_pad} l=0.13u              $ matches positive side

* negative side, dummy
xr1t    r1    bit_n r1m   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xr1b    r1m   lo_n  vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xr1l    r1    lo_n  vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xr1h    r1    bit_n vddd  vddd sg13_lv_pmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xr2p    r2    r1    vddd  vddd sg13_lv_pmos w=1.4u   l=0.13u m={slices}    $ matches live chain
xr2n    r2    r1    vss   vss  sg13_lv_nmos w=0.6u   l=0.13u m={slices}    $ matches live chain
xrload  vss   r2    vss   vss  sg13_lv_nmos w=3u     l=0.13u m={slices}    $ matches xqload

.ends cell_driver
