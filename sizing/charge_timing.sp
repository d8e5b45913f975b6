* ============================================================================
* charge_timing.sp  --  time course of a cell's charge and its compensation
* ============================================================================

.param lo_period = {1/2.4e9}
.param bit_on    = {3*lo_period+140p}
.param bit_off   = {15*lo_period+140p}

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
* Bit and LO as the benches drive them
* ----------------------------------------------------------------------------
* The bit rises about where the decoder's buffered output does, 100 ps after the
* clock edge that follows an LO rising edge.
vbit      bit_src   0  pulse(0 {vddd} {bit_on} 40p 40p {bit_off-bit_on} 20n)
xbit      bit       bit_src  vddd  0  sg13g2_buf_2
vlo_p     lo_src_p  0  pulse(0 {vddd} 0 31.25p 31.25p {lo_period/2-31.25p} {lo_period})
vlo_n     lo_src_n  0  pulse({vddd} 0 0 31.25p 31.25p {lo_period/2-31.25p} {lo_period})
rlo_p     lo_src_p  lo_in_p  100
rlo_n     lo_src_n  lo_in_n  100
xlo       lo_in_p lo_in_n lo_p lo_n vddd 0  lo_buffer
xwire_lo_p  lo_p  0  cparasitic c=50f
xwire_lo_n  lo_n  0  cparasitic c=50f
xdrive    bit lo_p lo_n gp gn vddd 0  cell_driver units=16
xwire_gp  gp  0  cparasitic c=5f
xwire_gn  gn  0  cparasitic c=5f
xidle0      vss lo_p lo_n idle_p0 idle_n0 vddd 0  cell_driver units=16
xidle1      vss lo_p lo_n idle_p1 idle_n1 vddd 0  cell_driver units=16
xidle2      vss lo_p lo_n idle_p2 idle_n2 vddd 0  cell_driver units=16
xidle3      vss lo_p lo_n idle_p3 idle_n3 vddd 0  cell_driver units=16
xidle4      vss lo_p lo_n idle_p4 idle_n4 vddd 0  cell_driver units=16
xidle5      vss lo_p lo_n idle_p5 idle_n5 vddd 0  cell_driver units=16
xidle6      vss lo_p lo_n idle_p6 idle_n6 vddd 0  cell_driver units=16
xidle7      vss lo_p lo_n idle_p7 idle_n7 vddd 0  cell_driver units=16
xidle8      vss lo_p lo_n idle_p8 idle_n8 vddd 0  cell_driver units=16
xidle9      vss lo_p lo_n idle_p9 idle_n9 vddd 0  cell_driver units=16
xidle10     vss lo_p lo_n idle_p10 idle_n10 vddd 0  cell_driver units=16
xidle11     vss lo_p lo_n idle_p11 idle_n11 vddd 0  cell_driver units=16
xidle12     vss lo_p lo_n idle_p12 idle_n12 vddd 0  cell_driver units=16
xidle13     vss lo_p lo_n idle_p13 idle_n13 vddd 0  cell_driver units=16
xidle14     vss lo_p lo_n idle_p14 idle_n14 vddd 0  cell_driver units=8
xidle15     vss lo_p lo_n idle_p15 idle_n15 vddd 0  cell_driver units=4
xidle16     vss lo_p lo_n idle_p16 idle_n16 vddd 0  cell_driver units=2
xidle17     vss lo_p lo_n idle_p17 idle_n17 vddd 0  cell_driver units=1
xidle18     vss lo_p lo_n idle_p18 idle_n18 vddd 0  cell_driver units=1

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
set wr_singlescale
set wr_vecnames
tran 1p 11n 0 2p
wrdata charge_timing.dat i(ebn_cell) i(ebn_comp) i(ecas_cell) i(ecas_comp) v(bit) v(gp) v(gn) v(drain) v(tail)
.endc

.end
