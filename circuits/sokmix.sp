* ============================================================================
* sokmix.sp  --  segmented mixing DAC, analog top
* ============================================================================

.include bias_gen.sp
.include lo_buffer.sp
.include cell_driver.sp
.include core.sp
.include load_pair.sp
.include charge_comp.sp
.include comp_levels.sp

.subckt sokmix therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0
+ lo_in_p lo_in_n iref outp outn vdda vddd vss

* ----------------------------------------------------------------------------
* Bias and LO
* ----------------------------------------------------------------------------
xbias     iref vbn vcas vdda vss                 bias_gen
xlo       lo_in_p lo_in_n lo_p lo_n vddd vss     lo_buffer

* ----------------------------------------------------------------------------
* Drivers, one per cell
* ----------------------------------------------------------------------------
xdrv_t1   therm0  lo_p lo_n gp_t1  gn_t1  vddd vss  cell_driver units=16
xdrv_t2   therm1  lo_p lo_n gp_t2  gn_t2  vddd vss  cell_driver units=16
xdrv_t3   therm2  lo_p lo_n gp_t3  gn_t3  vddd vss  cell_driver units=16
xdrv_t4   therm3  lo_p lo_n gp_t4  gn_t4  vddd vss  cell_driver units=16
xdrv_t5   therm4  lo_p lo_n gp_t5  gn_t5  vddd vss  cell_driver units=16
xdrv_t6   therm5  lo_p lo_n gp_t6  gn_t6  vddd vss  cell_driver units=16
xdrv_t7   therm6  lo_p lo_n gp_t7  gn_t7  vddd vss  cell_driver units=16
xdrv_t8   therm7  lo_p lo_n gp_t8  gn_t8  vddd vss  cell_driver units=16
xdrv_t9   therm8  lo_p lo_n gp_t9  gn_t9  vddd vss  cell_driver units=16
xdrv_t10  therm9  lo_p lo_n gp_t10 gn_t10 vddd vss  cell_driver units=16
xdrv_t11  therm10 lo_p lo_n gp_t11 gn_t11 vddd vss  cell_driver units=16
xdrv_t12  therm11 lo_p lo_n gp_t12 gn_t12 vddd vss  cell_driver units=16
xdrv_t13  therm12 lo_p lo_n gp_t13 gn_t13 vddd vss  cell_driver units=16
xdrv_t14  therm13 lo_p lo_n gp_t14 gn_t14 vddd vss  cell_driver units=16
xdrv_t15  therm14 lo_p lo_n gp_t15 gn_t15 vddd vss  cell_driver units=16
xdrv_b8   bin3    lo_p lo_n gp_b8  gn_b8  vddd vss  cell_driver units=8
xdrv_b4   bin2    lo_p lo_n gp_b4  gn_b4  vddd vss  cell_driver units=4
xdrv_b2   bin1    lo_p lo_n gp_b2  gn_b2  vddd vss  cell_driver units=2
xdrv_b1   bin0    lo_p lo_n gp_b1  gn_b1  vddd vss  cell_driver units=1
xdrv_d1   vss     lo_p lo_n gp_d1  gn_d1  vddd vss  cell_driver units=1

* ----------------------------------------------------------------------------
* Drawn core: unit array, cascodes and switch pairs
* ----------------------------------------------------------------------------
xcore     vbn vcas
+ gp_t1 gn_t1 gp_t2 gn_t2 gp_t3 gn_t3 gp_t4 gn_t4 gp_t5 gn_t5
+ gp_t6 gn_t6 gp_t7 gn_t7 gp_t8 gn_t8 gp_t9 gn_t9 gp_t10 gn_t10
+ gp_t11 gn_t11 gp_t12 gn_t12 gp_t13 gn_t13 gp_t14 gn_t14 gp_t15 gn_t15
+ gp_b8 gn_b8 gp_b4 gn_b4 gp_b2 gn_b2 gp_b1 gn_b1 gp_d1 gn_d1
+ outp outn vss  core

* ----------------------------------------------------------------------------
* Charge compensation of vbn and vcas, one per switching cell
* ----------------------------------------------------------------------------
* The levels are a replica branch at unit density. The coupling values on each
* line are the cell's wire capacitances in the extracted core (Magic, C only):
* array drain to vbn, array drain to vcas and tail to vcas.
xcomp_levels  vbn vcas level_drain level_tail vdda vddd vss  comp_levels units=24
xwire_level_drain  level_drain  vss  cparasitic c=40f   $ about 300 um of Metal2 to 19 blocks
xwire_level_tail   level_tail   vss  cparasitic c=40f

xcomp_t1   therm0  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=14.43f drain_vcas=1.14f tail_vcas=1.36f
xcomp_t2   therm1  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=10.24f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t3   therm2  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=14.73f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t4   therm3  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=15.76f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t5   therm4  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=9.22f  drain_vcas=1.14f tail_vcas=1.38f
xcomp_t6   therm5  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=9.97f  drain_vcas=1.14f tail_vcas=1.38f
xcomp_t7   therm6  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=16.17f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t8   therm7  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=15.47f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t9   therm8  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=10.54f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t10  therm9  vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=9.19f  drain_vcas=1.33f tail_vcas=1.38f
xcomp_t11  therm10 vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=8.94f  drain_vcas=1.27f tail_vcas=1.38f
xcomp_t12  therm11 vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=10.40f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t13  therm12 vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=12.15f drain_vcas=1.14f tail_vcas=1.38f
xcomp_t14  therm13 vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=7.28f  drain_vcas=1.14f tail_vcas=1.38f
xcomp_t15  therm14 vbn vcas level_drain level_tail vddd vss  charge_comp units=16  drain_vbn=7.23f  drain_vcas=1.14f tail_vcas=1.38f
xcomp_b8   bin3    vbn vcas level_drain level_tail vddd vss  charge_comp units=8   drain_vbn=4.61f  drain_vcas=0.59f tail_vcas=0.74f
xcomp_b4   bin2    vbn vcas level_drain level_tail vddd vss  charge_comp units=4   drain_vbn=2.54f  drain_vcas=0.31f tail_vcas=0.41f
xcomp_b2   bin1    vbn vcas level_drain level_tail vddd vss  charge_comp units=2   drain_vbn=1.10f  drain_vcas=0.15f tail_vcas=0.27f
xcomp_b1   bin0    vbn vcas level_drain level_tail vddd vss  charge_comp units=1   drain_vbn=0.60f  drain_vcas=0.10f tail_vcas=0.21f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xload     outp outn vdda vss  load_pair

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* 51 pF puts the resonance with 0.2 nH of bond wire near 1.6 GHz, below the LO,
* and holds each supply to about 1 Ohm at 2.4 GHz.
xdecap_a  vdda vss  cap_cmim w=70u l=70u m=7        $ 51 pF of MIM on the analog supply
xdecap_d  vddd vss  cap_cmim w=70u l=70u m=7        $ 51 pF of MIM against the drivers' LO-rate current

* ----------------------------------------------------------------------------
* Estimated wire loads outside the drawn core
* ----------------------------------------------------------------------------
* LO tree: about 400 um of Metal3 to 20 drivers on each phase
xwire_lo_p    lo_p   vss  cparasitic c=50f
xwire_lo_n    lo_n   vss  cparasitic c=50f
* Switch gates: a 5 fF stub from each driver to its pin at the core's edge
xwire_gp_t1   gp_t1   vss  cparasitic c=5f
xwire_gn_t1   gn_t1   vss  cparasitic c=5f
xwire_gp_t2   gp_t2   vss  cparasitic c=5f
xwire_gn_t2   gn_t2   vss  cparasitic c=5f
xwire_gp_t3   gp_t3   vss  cparasitic c=5f
xwire_gn_t3   gn_t3   vss  cparasitic c=5f
xwire_gp_t4   gp_t4   vss  cparasitic c=5f
xwire_gn_t4   gn_t4   vss  cparasitic c=5f
xwire_gp_t5   gp_t5   vss  cparasitic c=5f
xwire_gn_t5   gn_t5   vss  cparasitic c=5f
xwire_gp_t6   gp_t6   vss  cparasitic c=5f
xwire_gn_t6   gn_t6   vss  cparasitic c=5f
xwire_gp_t7   gp_t7   vss  cparasitic c=5f
xwire_gn_t7   gn_t7   vss  cparasitic c=5f
xwire_gp_t8   gp_t8   vss  cparasitic c=5f
xwire_gn_t8   gn_t8   vss  cparasitic c=5f
xwire_gp_t9   gp_t9   vss  cparasitic c=5f
xwire_gn_t9   gn_t9   vss  cparasitic c=5f
xwire_gp_t10  gp_t10  vss  cparasitic c=5f
xwire_gn_t10  gn_t10  vss  cparasitic c=5f
xwire_gp_t11  gp_t11  vss  cparasitic c=5f
xwire_gn_t11  gn_t11  vss  cparasitic c=5f
xwire_gp_t12  gp_t12  vss  cparasitic c=5f
xwire_gn_t12  gn_t12  vss  cparasitic c=5f
xwire_gp_t13  gp_t13  vss  cparasitic c=5f
xwire_gn_t13  gn_t13  vss  cparasitic c=5f
xwire_gp_t14  gp_t14  vss  cparasitic c=5f
xwire_gn_t14  gn_t14  vss  cparasitic c=5f
xwire_gp_t15  gp_t15  vss  cparasitic c=5f
xwire_gn_t15  gn_t15  vss  cparasitic c=5f
xwire_gp_b8   gp_b8   vss  cparasitic c=5f
xwire_gn_b8   gn_b8   vss  cparasitic c=5f
xwire_gp_b4   gp_b4   vss  cparasitic c=5f
xwire_gn_b4   gn_b4   vss  cparasitic c=5f
xwire_gp_b2   gp_b2   vss  cparasitic c=5f
xwire_gn_b2   gn_b2   vss  cparasitic c=5f
xwire_gp_b1   gp_b1   vss  cparasitic c=5f
xwire_gn_b1   gn_b1   vss  cparasitic c=5f
xwire_gp_d1   gp_d1   vss  cparasitic c=5f
xwire_gn_d1   gn_d1   vss  cparasitic c=5f

.ends sokmix
