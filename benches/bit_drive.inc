* ============================================================================
* bit_drive.inc  --  bridges and kit buffers from code bits to drivers
* ============================================================================

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
adecoder_therm
+ [therm_d0 therm_d1 therm_d2  therm_d3  therm_d4  therm_d5  therm_d6  therm_d7
+  therm_d8 therm_d9 therm_d10 therm_d11 therm_d12 therm_d13 therm_d14]
+ [therm_bridge0 therm_bridge1 therm_bridge2  therm_bridge3  therm_bridge4
+  therm_bridge5 therm_bridge6 therm_bridge7  therm_bridge8  therm_bridge9
+  therm_bridge10 therm_bridge11 therm_bridge12 therm_bridge13 therm_bridge14]
+ decoder_output_bridge
adecoder_bin
+ [bin_d0 bin_d1 bin_d2 bin_d3]
+ [bin_bridge0 bin_bridge1 bin_bridge2 bin_bridge3]
+ decoder_output_bridge

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xdecoder_therm0   therm0   therm_bridge0   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm1   therm1   therm_bridge1   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm2   therm2   therm_bridge2   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm3   therm3   therm_bridge3   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm4   therm4   therm_bridge4   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm5   therm5   therm_bridge5   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm6   therm6   therm_bridge6   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm7   therm7   therm_bridge7   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm8   therm8   therm_bridge8   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm9   therm9   therm_bridge9   vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm10  therm10  therm_bridge10  vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm11  therm11  therm_bridge11  vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm12  therm12  therm_bridge12  vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm13  therm13  therm_bridge13  vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_therm14  therm14  therm_bridge14  vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_bin0     bin0     bin_bridge0     vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_bin1     bin1     bin_bridge1     vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_bin2     bin2     bin_bridge2     vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output
xdecoder_bin3     bin3     bin_bridge3     vddd  0  sg13g2_buf_2  $ kit cell, the drive of one decoder output

* ----------------------------------------------------------------------------
* Bridge model
* ----------------------------------------------------------------------------
.model decoder_output_bridge dac_bridge
+ out_low    = 0
+ out_high   = {vddd}
+ out_undef  = {0.5*vddd}
+ t_rise     = 30p
+ t_fall     = 30p
