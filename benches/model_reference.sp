* ============================================================================
* model_reference.sp  --  full code through the decoder, the model's reference
* ============================================================================

.include interface.inc
.include lo_running.inc
.include decoder.inc

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------
acode [rst_n_d code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0] code_source
.model code_source d_source(input_file = "$ROOT/tests/cases/model_reference.vec")

* Both model decks take the same solver settings. The largest step reads every
* phasor low by about the same fraction, which the fit and the agreement row
* cancel only while the cells, codes and reference share it. Source stepping
* reaches the operating point in a few hundred iterations at most, where the
* default gmin stepping took up to two thousand.
.option method=trap reltol=1e-3 gminsteps=0 noopiter klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(vddd_src)
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
* XSPICE devices make ngspice cut trtol to 1 for the whole circuit, and xtrtol
* sets it instead.
set xtrtol=15
tran 1p 20.6323n 0 16p
wrdata model_reference.dat v(clk) v(outp) v(outn) v(vddd_src)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
.endc

.end
