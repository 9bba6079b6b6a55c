# Sequencer constraints
current_design sequencer

# Keep this line literal: the platform reads the synthesis target from it
set clk_period 1000

# Let the timing script time a faster clock as well, which shows the logic depth that 1 MHz hides
if {[info exists ::env(TIMING_PERIOD)]} {
    set clk_period $::env(TIMING_PERIOD)
}

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load every port as a neighbouring block would
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Budget the ports from the mean clock arrival at the registers, which the tree moves
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
