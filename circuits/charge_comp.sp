* ============================================================================
* charge_comp.sp  --  bias-line charge cancellation for one cell
* ============================================================================

.subckt charge_comp bit vbn vcas level_drain level_tail vddd vss units=16 drain_vbn=14.4f drain_vcas=1.43f tail_vcas=1.66f

* ----------------------------------------------------------------------------
* Extracted couplings of the cell
* ----------------------------------------------------------------------------
* drain_vbn, drain_vcas and tail_vcas are the Magic wire capacitances of the
* cell's array drain to vbn and vcas and of its tail to vcas (sum of the C lines
* between those nets in the extracted core.spice). The defaults are those of t1.

* ----------------------------------------------------------------------------
* Sizes
* ----------------------------------------------------------------------------
* Each compensating channel steps its source and drain between a level and vss,
* so its channel and overlap charge follow the level and the bias as the cell's
* own charge does. The shares are fits over the four corners of the parts in
* sizing/charge_parts.sp, scaled on this block in sizing/charge.sp. A wire term
* turns an extracted capacitance into the channel width that moves the same
* charge over the same level step.
.param unit_share           = 0.429
.param tail_share           = 0.428
.param drain_share          = 0.634
.param drain_vbn_um_per_fF  = 0.168
.param tail_vcas_um_per_fF  = 0.74
.param drain_vcas_um_per_fF = 0.48
.param width_bn             = {units*unit_share*10u + drain_vbn*1e15*drain_vbn_um_per_fF*1u}
.param width_tail           = {units*tail_share*6u + tail_vcas*1e15*tail_vcas_um_per_fF*1u}
.param width_drain          = {units*drain_share*6u + drain_vcas*1e15*drain_vcas_um_per_fF*1u}
.param fingers_bn           = {max(1, floor(width_bn/10u + 0.5))}
.param fingers_tail         = {max(1, floor(width_tail/6u + 0.5))}
.param fingers_drain        = {max(1, floor(width_drain/6u + 0.5))}

* ----------------------------------------------------------------------------
* Step drive
* ----------------------------------------------------------------------------
* The level pass gates break before they make in both directions. An overlap
* would short the shared levels to vss at every bit edge and kick the steps of
* every off cell, whose channels sit on vbn and vcas.
xinv1_n    bit_n   bit    vss   vss   sg13_lv_nmos w={units*0.15u}  l=0.13u
xinv1_p    bit_n   bit    vddd  vddd  sg13_lv_pmos w={units*0.3u}   l=0.13u
xinv2_n    bit_d   bit_n  vss   vss   sg13_lv_nmos w={units*0.15u}  l=0.13u   $ lo gate, one stage behind the bit
xinv2_p    bit_d   bit_n  vddd  vddd  sg13_lv_pmos w={units*0.3u}   l=0.13u
xnor_na    pass_hi bit    vss   vss   sg13_lv_nmos w={units*0.15u}  l=0.13u   $ hi gate, NOR of the bit and bit_d
xnor_nb    pass_hi bit_d  vss   vss   sg13_lv_nmos w={units*0.15u}  l=0.13u
xnor_pa    nor_mid bit    vddd  vddd  sg13_lv_pmos w={units*0.6u}   l=0.13u
xnor_pb    pass_hi bit_d  nor_mid vddd sg13_lv_pmos w={units*0.6u}  l=0.13u

* level steps
* NMOS pass the levels, because 0.2 V is too low for a PMOS pull-up.
xdrain_hi  step_drain  pass_hi  level_drain  vss  sg13_lv_nmos w={max(units*0.1u, 0.15u)}  l=0.13u   $ weak, the cell's own turn-off is slow
xdrain_lo  step_drain  bit_d    vss          vss  sg13_lv_nmos w={units*0.4u}             l=0.13u   $ charge centroid on the cell's, 0.27 ns at fast_cold
xtail_hi   step_tail   pass_hi  level_tail   vss  sg13_lv_nmos w={max(units*0.1u, 0.15u)}  l=0.13u
xtail_lo   step_tail   bit_d    vss          vss  sg13_lv_nmos w={units*0.4u}             l=0.13u

* ----------------------------------------------------------------------------
* Compensating channels
* ----------------------------------------------------------------------------
xcomp_bn     step_drain  vbn   step_drain  vss  sg13_lv_nmos w={width_bn}     l=1.2u  ng={fingers_bn}     $ unit length, array-drain step
xcomp_tail   step_tail   vcas  step_tail   vss  sg13_lv_nmos w={width_tail}   l=0.2u  ng={fingers_tail}   $ cascode length, replica-tail step
xcomp_drain  step_drain  vcas  step_drain  vss  sg13_lv_nmos w={width_drain}  l=0.2u  ng={fingers_drain}  $ cascode length, array-drain step, inverted in both states

.ends charge_comp
