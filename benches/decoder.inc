* ============================================================================
* decoder.inc  --  decoder co-simulation with kit buffers and bridges
* ============================================================================

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
xdecoder_clock_buffer  decoder_clock  clk  vddd  0  sg13g2_buf_2  $ kit cell, a real clock-pin load on the bench
adecoder_clock  [decoder_clock]  [decoder_clock_d]  decoder_clock_bridge

* ----------------------------------------------------------------------------
* Registered decoder in Icarus
* ----------------------------------------------------------------------------
* Vectors go most significant bit first: in = {clk, rst_n, code[7:0]} and
* out = {therm[14:0], bin[3:0]}.
adecoder
+ [decoder_clock_d rst_n_d
+  code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0]
+ [therm_d14 therm_d13 therm_d12 therm_d11 therm_d10 therm_d9 therm_d8
+  therm_d7  therm_d6  therm_d5  therm_d4  therm_d3  therm_d2 therm_d1 therm_d0
+  bin_d3 bin_d2 bin_d1 bin_d0]
+ decoder_logic

.include bit_drive.inc

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
.model decoder_clock_bridge adc_bridge
+ in_low     = {0.5*vddd}
+ in_high    = {0.5*vddd}
+ rise_delay = 1p
+ fall_delay = 1p

* The register's own clock-to-output delay is not modelled. The bridges
* and Icarus add 1 ps each, so the two kit buffers set the delay.
.model decoder_logic d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/rtl/decoder_cosim.vvp"]
+ delay      = 1p
