# ============================================================================
# constraint.sdc  --  decoder at the 150 MHz sample clock
# ============================================================================

current_design decoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 6.667 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------------
set inputs  [get_ports {code[*] rst_n}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# one sg13g2_buf_2 input and its wire
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The code is launched by the transmitter's registers on the same tree, so the
# budgets count from the mean clock arrival at the decoder's registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.000 $inputs
set_input_delay  {*}$outside -min 0.300 $inputs
set_output_delay {*}$outside -max 2.000 $outputs
set_output_delay {*}$outside -min 0.000 $outputs
