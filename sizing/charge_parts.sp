* ============================================================================
* charge_parts.sp  --  charge of candidate compensation parts
* ============================================================================

.param lo_period = {1/2.4e9}
.param bit_on    = 1.0n
.param bit_off   = 6.0n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsup_a    vdda      0  {vdd}
vsup_d    vddd      0  {vddd}
iref_src  vdda      iref  100u
xbias     iref vbn_ref vcas_ref vdda 0  bias_gen

* The lines are held by ideal followers of the bias generator's levels, so that
* each one's current integrates to the charge that a block moves onto it.
ebn_cell   bn_cell   0  vbn_ref   0  1
ecas_cell  cas_cell  0  vcas_ref  0  1

* ----------------------------------------------------------------------------
* Bit and LO
* ----------------------------------------------------------------------------
vbit      bit_src   0  pulse(0 {vddd} {bit_on} 40p 40p {bit_off-bit_on} 20n)
xbit      bit       bit_src  vddd  0  sg13g2_buf_2
vlo       lo        0  pulse(0 1 0 40p 40p {lo_period/2-40p} {lo_period})
bgp       gp_src    0  v = {vddd}*v(lo)*(v(bit_src)/{vddd})
bgn       gn_src    0  v = {vddd}*(1-v(lo))*(v(bit_src)/{vddd})
rgp       gp_src    gp  100
rgn       gn_src    gn  100

* ----------------------------------------------------------------------------
* One 16-unit cell, wire loads of the present extraction
* ----------------------------------------------------------------------------
xunit     drain  bn_cell   0      0  sg13_lv_nmos w=10u   l=1.2u  m=16
xcas      tail   cas_cell  drain  0  sg13_lv_nmos w=128u  l=0.2u  ng=8
xswp      outp   gp        tail   0  sg13_lv_nmos w=19.2u l=0.13u ng=4
xswn      outn   gn        tail   0  sg13_lv_nmos w=19.2u l=0.13u ng=4
cdrain_bn drain  bn_cell   14.4f
cdrain    drain  0         362f
ctail_cas tail   cas_cell  1.7f
ctail     tail   0         22.8f
xload     outp outn vdda 0  load_pair
xnext_p   outp   0  cparasitic c=50f
xnext_n   outn   0  cparasitic c=50f

* ----------------------------------------------------------------------------
* Levels and steps
* ----------------------------------------------------------------------------
xlevels   vbn_ref vcas_ref level_drain level_tail vdda vddd 0  comp_levels
xinv_n    bit_n  bit  0     0     sg13_lv_nmos w=2.4u l=0.13u
xinv_p    bit_n  bit  vddd  vddd  sg13_lv_pmos w=4.8u l=0.13u
xdrain_h  step_drain  bit_n  level_drain  0  sg13_lv_nmos w=2u l=0.13u
xdrain_l  step_drain  bit    0            0  sg13_lv_nmos w=2u l=0.13u
xtail_h   step_tail   bit_n  level_tail   0  sg13_lv_nmos w=2u l=0.13u
xtail_l   step_tail   bit    0            0  sg13_lv_nmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* Candidate parts, each on its own follower
* ----------------------------------------------------------------------------
e_a1  g_a1  0  vbn_ref  0  1
xa1 bit_n g_a1 bit_n 0 sg13_lv_nmos w=10u l=1.2u
e_a2  g_a2  0  vbn_ref  0  1
xa2 step_drain g_a2 step_drain 0 sg13_lv_nmos w=10u l=1.2u
e_a3  g_a3  0  vbn_ref  0  1
xa3 bit_n g_a3 bit_n 0 sg13_lv_nmos w=2.5u l=4.8u
e_c1  g_c1  0  vbn_ref  0  1
cc1 g_c1 step_drain 10f
e_e1  g_e1  0  vbn_ref  0  1
ce1 g_e1 bit 10f
e_b1  g_b1  0  vcas_ref  0  1
xb1 bit_n g_b1 bit_n 0 sg13_lv_nmos w=8u l=0.2u
e_b2  g_b2  0  vcas_ref  0  1
xb2 step_tail g_b2 step_tail 0 sg13_lv_nmos w=8u l=0.2u
e_b3  g_b3  0  vcas_ref  0  1
xb3 step_drain g_b3 step_drain 0 sg13_lv_nmos w=8u l=0.2u
e_d1  g_d1  0  vcas_ref  0  1
cd1 g_d1 step_tail 10f
e_c2  g_c2  0  vcas_ref  0  1
cc2 g_c2 step_drain 10f
e_e2  g_e2  0  vcas_ref  0  1
ce2 g_e2 bit 10f

.option method=gear reltol=1e-4 abstol=1e-12 klu

.control
set num_threads=1
tran 1p 11n 0 5p
meas tran bn_cell_on_fc    integ i(ebn_cell)   from=0.6n  to=5.6n
meas tran cas_cell_on_fc   integ i(ecas_cell)  from=0.6n  to=5.6n
meas tran bn_cell_early_fc integ i(ebn_cell)   from=0.6n  to=3.6n
meas tran bn_cell_off_fc   integ i(ebn_cell)   from=5.6n  to=10.6n
meas tran cas_cell_off_fc  integ i(ecas_cell)  from=5.6n  to=10.6n
meas tran drain_on_v       avg v(drain)        from=4.6n  to=5.6n
meas tran tail_on_v        avg v(tail)         from=4.6n  to=5.6n
meas tran vbn_v            avg v(vbn_ref)      from=0.1n  to=0.6n
meas tran q_a1_on  integ i(e_a1) from=0.6n to=5.6n
meas tran q_a1_off integ i(e_a1) from=5.6n to=10.6n
meas tran q_a2_on  integ i(e_a2) from=0.6n to=5.6n
meas tran q_a2_off integ i(e_a2) from=5.6n to=10.6n
meas tran q_a3_on  integ i(e_a3) from=0.6n to=5.6n
meas tran q_a3_off integ i(e_a3) from=5.6n to=10.6n
meas tran q_c1_on  integ i(e_c1) from=0.6n to=5.6n
meas tran q_c1_off integ i(e_c1) from=5.6n to=10.6n
meas tran q_e1_on  integ i(e_e1) from=0.6n to=5.6n
meas tran q_e1_off integ i(e_e1) from=5.6n to=10.6n
meas tran q_b1_on  integ i(e_b1) from=0.6n to=5.6n
meas tran q_b1_off integ i(e_b1) from=5.6n to=10.6n
meas tran q_b2_on  integ i(e_b2) from=0.6n to=5.6n
meas tran q_b2_off integ i(e_b2) from=5.6n to=10.6n
meas tran q_b3_on  integ i(e_b3) from=0.6n to=5.6n
meas tran q_b3_off integ i(e_b3) from=5.6n to=10.6n
meas tran q_d1_on  integ i(e_d1) from=0.6n to=5.6n
meas tran q_d1_off integ i(e_d1) from=5.6n to=10.6n
meas tran q_c2_on  integ i(e_c2) from=0.6n to=5.6n
meas tran q_c2_off integ i(e_c2) from=5.6n to=10.6n
meas tran q_e2_on  integ i(e_e2) from=0.6n to=5.6n
meas tran q_e2_off integ i(e_e2) from=5.6n to=10.6n
meas tran level_drain_v avg v(level_drain) from=0.1n to=0.6n
meas tran level_tail_v avg v(level_tail) from=0.1n to=0.6n
meas tran vcas_v           avg v(vcas_ref)     from=0.1n  to=0.6n
let scale = 1e15
.endc

.end
