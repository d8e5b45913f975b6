* ============================================================================
* charge.sp  --  turn-on charge of one cell on held bias lines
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
ebn_comp   bn_comp   0  vbn_ref   0  1
ecas_comp  cas_comp  0  vcas_ref  0  1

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
* Compensation of that cell
* ----------------------------------------------------------------------------
xlevels   vbn_ref vcas_ref level_drain level_tail vdda vddd 0  comp_levels
xcomp     bit  bn_comp  cas_comp  level_drain level_tail  vddd  0  charge_comp units=16

.option method=gear reltol=1e-4 abstol=1e-12 klu

.control
set num_threads=1
tran 1p 11n 0 5p
meas tran bn_cell_on_fc    integ i(ebn_cell)   from=0.6n  to=5.6n
meas tran cas_cell_on_fc   integ i(ecas_cell)  from=0.6n  to=5.6n
meas tran bn_comp_on_fc    integ i(ebn_comp)   from=0.6n  to=5.6n
meas tran cas_comp_on_fc   integ i(ecas_comp)  from=0.6n  to=5.6n
meas tran bn_cell_early_fc integ i(ebn_cell)   from=0.6n  to=3.6n
meas tran bn_cell_off_fc   integ i(ebn_cell)   from=5.6n  to=10.6n
meas tran cas_cell_off_fc  integ i(ecas_cell)  from=5.6n  to=10.6n
meas tran bn_comp_off_fc   integ i(ebn_comp)   from=5.6n  to=10.6n
meas tran cas_comp_off_fc  integ i(ecas_comp)  from=5.6n  to=10.6n
meas tran tail_before_v    find v(tail) at=0.6n
meas tran tail_after_v     find v(tail) at=10.6n
meas tran drain_before_v   find v(drain) at=0.6n
meas tran drain_after_v    find v(drain) at=10.6n
meas tran drain_on_v       avg v(drain)        from=4.6n  to=5.6n
meas tran tail_on_v        avg v(tail)         from=4.6n  to=5.6n
meas tran vbn_v            avg v(vbn_ref)      from=0.1n  to=0.6n
meas tran vcas_v           avg v(vcas_ref)     from=0.1n  to=0.6n
meas tran net_bn_on_fc     param='bn_cell_on_fc+bn_comp_on_fc'
meas tran net_cas_on_fc    param='cas_cell_on_fc+cas_comp_on_fc'
meas tran level_drain_v    avg v(level_drain)  from=0.1n  to=0.6n
meas tran level_tail_v     avg v(level_tail)   from=0.1n  to=0.6n
let scale = 1e15
print bn_cell_on_fc*scale cas_cell_on_fc*scale bn_comp_on_fc*scale cas_comp_on_fc*scale
.endc

.end
