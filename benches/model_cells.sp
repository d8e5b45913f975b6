* ============================================================================
* model_cells.sp  --  cells alone and codes for the model's fit
* ============================================================================

.include interface.inc
.include lo_running.inc
.include bit_drive.inc

* ----------------------------------------------------------------------------
* Cell bits straight from a vector source
* ----------------------------------------------------------------------------
acells
+ [therm_d14 therm_d13 therm_d12 therm_d11 therm_d10 therm_d9 therm_d8
+  therm_d7  therm_d6  therm_d5  therm_d4  therm_d3  therm_d2 therm_d1 therm_d0
+  bin_d3 bin_d2 bin_d1 bin_d0]
+ cell_source
.model cell_source d_source(input_file = "$ROOT/tests/cases/model_cells.vec")

* Both model decks take the same solver settings. The largest step reads every
* phasor low by about the same fraction, which the fit and the agreement row
* cancel only while the cells, codes and reference share it. Source stepping
* reaches the operating point in a few hundred iterations at most, where the
* default gmin stepping took up to two thousand.
.option method=trap reltol=1e-3 gminsteps=0 noopiter klu

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(lo_src_p) v(vddd_src)
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
* XSPICE devices make ngspice cut trtol to 1 for the whole circuit, and xtrtol
* sets it instead.
set xtrtol=15
tran 1p 84.1667n 0 16p
wrdata model_cells.dat v(outp) v(outn) v(lo_src_p) v(vddd_src)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
.endc

.end
