* ============================================================================
* level_load.sp  --  shared levels under a full-code turn-off
* ============================================================================

.param bit_on    = 1.0n
.param bit_off   = 11.0n
.param bit_again = 17.7n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsup_a    vdda      0  {vdd}
vsup_d    vddd      0  {vddd}
iref_src  vdda      iref  100u
xbias     iref vbn_ref vcas_ref vdda 0  bias_gen
ebn_comp   bn_comp   0  vbn_ref   0  1
ecas_comp  cas_comp  0  vcas_ref  0  1

* ----------------------------------------------------------------------------
* Levels and the compensation of 15 thermometer cells
* ----------------------------------------------------------------------------
xlevels   vbn_ref vcas_ref level_drain level_tail vdda vddd 0  comp_levels
xwire_level_drain  level_drain  0  cparasitic c=40f
xwire_level_tail   level_tail   0  cparasitic c=40f
vbit      bit_src   0  pwl(0 0 {bit_on} 0 {bit_on+40p} {vddd} {bit_off} {vddd} {bit_off+40p} 0 {bit_again} 0 {bit_again+40p} {vddd})
xbuf0   bit0  bit_src vddd 0  sg13g2_buf_2
xcomp0  bit0  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf1   bit1  bit_src vddd 0  sg13g2_buf_2
xcomp1  bit1  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf2   bit2  bit_src vddd 0  sg13g2_buf_2
xcomp2  bit2  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf3   bit3  bit_src vddd 0  sg13g2_buf_2
xcomp3  bit3  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf4   bit4  bit_src vddd 0  sg13g2_buf_2
xcomp4  bit4  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf5   bit5  bit_src vddd 0  sg13g2_buf_2
xcomp5  bit5  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf6   bit6  bit_src vddd 0  sg13g2_buf_2
xcomp6  bit6  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf7   bit7  bit_src vddd 0  sg13g2_buf_2
xcomp7  bit7  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf8   bit8  bit_src vddd 0  sg13g2_buf_2
xcomp8  bit8  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf9   bit9  bit_src vddd 0  sg13g2_buf_2
xcomp9  bit9  bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf10  bit10 bit_src vddd 0  sg13g2_buf_2
xcomp10 bit10 bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf11  bit11 bit_src vddd 0  sg13g2_buf_2
xcomp11 bit11 bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf12  bit12 bit_src vddd 0  sg13g2_buf_2
xcomp12 bit12 bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf13  bit13 bit_src vddd 0  sg13g2_buf_2
xcomp13 bit13 bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16
xbuf14  bit14 bit_src vddd 0  sg13g2_buf_2
xcomp14 bit14 bn_comp cas_comp level_drain level_tail vddd 0  charge_comp units=16

.option method=gear reltol=1e-4 abstol=1e-12 klu

.control
set num_threads=1
tran 1p 24n 0 5p
meas tran bn_first_on_fc   integ i(ebn_comp)  from=0.6n   to=10.6n
meas tran bn_off_fc        integ i(ebn_comp)  from=10.6n  to=17.3n
meas tran bn_again_on_fc   integ i(ebn_comp)  from=17.3n  to=23.9n
meas tran cas_first_on_fc  integ i(ecas_comp) from=0.6n   to=10.6n
meas tran cas_off_fc       integ i(ecas_comp) from=10.6n  to=17.3n
meas tran cas_again_on_fc  integ i(ecas_comp) from=17.3n  to=23.9n
meas tran drain_settled_v  find v(level_drain) at=10.9n
meas tran drain_least_v    min  v(level_drain) from=11n to=17n
meas tran drain_at_again_v find v(level_drain) at=17.6n
meas tran tail_settled_v   find v(level_tail)  at=10.9n
meas tran tail_least_v     min  v(level_tail)  from=11n to=17n
meas tran tail_at_again_v  find v(level_tail)  at=17.6n
meas tran bn_off_1ns_fc    integ i(ebn_comp)  from=10.6n  to=12.0n
meas tran bn_off_3ns_fc    integ i(ebn_comp)  from=10.6n  to=14.0n
.endc

.end
