* ============================================================================
* lo_running.inc  --  2.4 GHz LO and 150 MHz sample clock
* ============================================================================

* lo_duty is the share of the period that lo_in_p is high, and lo_in_n stays its
* exact complement. A value given with --at overrides this default, because
* signoff writes its parameters again after the deck and ngspice keeps the last.
.param lo_duty = 0.5

* Edges are 25 ps (LO) and 50 ps (clock) from 10 to 90%, so the full ramps are 1.25 times that.
* The clock rises 100 ps after an LO rising edge and runs at LO/16. Its first edge
* waits one LO cycle, so that reset is released before it.
vlo_p     lo_src_p  0  pulse(0 {vddd} 0 {lo_ramp} {lo_ramp} {lo_duty*lo_period-lo_ramp} {lo_period})
vlo_n     lo_src_n  0  pulse({vddd} 0 0 {lo_ramp} {lo_ramp} {lo_duty*lo_period-lo_ramp} {lo_period})
rlo_p     lo_src_p  lo_in_p  100
rlo_n     lo_src_n  lo_in_n  100

vclk      clk_src   0  pulse(0 {vddd} {lo_period+100p+lo_ramp/2-clk_ramp/2} {clk_ramp} {clk_ramp} {8*lo_period-clk_ramp} {16*lo_period})
rclk      clk_src   clk  100
