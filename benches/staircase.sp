* ============================================================================
* staircase.sp  --  AM-AM and AM-PM over the code staircase
* ============================================================================

.include interface.inc
.include lo_running.inc
.include decoder.inc

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------
acode [rst_n_d code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0] code_source
.model code_source d_source(input_file = "$ROOT/tests/cases/staircase.vec")

* KLU factors this matrix about forty times faster than the default solver, which
* otherwise spends most of the run in factoring. abstol and vntol, looser than
* the defaults, stay 200 and 100 times below an LSB (20 uA, 1 mV a side).
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(xdut.lo_p) v(lo_src_p) v(vddd) v(vddd_src)
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
* ngspice cuts trtol to 1 when a circuit holds XSPICE devices, unless xtrtol is set.
* A 5 ps largest step reads every step within 0.02 LSB and 0.03 deg of 4 ps steps.
set xtrtol=7
tran 1p 160.6323n 0 5p
wrdata staircase.dat v(clk) v(outp) v(outn) v(xdut.lo_p) v(lo_src_p) v(vddd) v(vddd_src)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
.endc

.end
