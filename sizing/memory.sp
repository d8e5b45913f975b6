* ============================================================================
* memory.sp  --  bias memory of large code steps
* ============================================================================

.include ../benches/interface.inc
.include ../benches/lo_running.inc
.include ../benches/decoder.inc

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------
acode [rst_n_d code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0] code_source
.model code_source d_source(input_file = "$ROOT/sizing/memory.vec")

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(vddd_src) v(xdut.vbn) v(xdut.vcas)
save v(xdut.xcore.t1) v(xdut.xcore.tail_t1) v(xdut.xcore.t15) v(xdut.xcore.tail_t15)
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
set xtrtol=7
tran 1p 93.9656n 0 5p
wrdata memory.dat v(clk) v(outp) v(outn) v(vddd_src) v(xdut.vbn) v(xdut.vcas)
+ v(xdut.xcore.t1) v(xdut.xcore.tail_t1) v(xdut.xcore.t15) v(xdut.xcore.tail_t15)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(bin0) v(bin1) v(bin2) v(bin3)
.endc

.end
