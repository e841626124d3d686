# ============================================================================
# constraint.sdc    Timing constraints for the calibration logic
# ============================================================================

current_design habrad_cal

set period   100.0
set io_share 0.2

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay [expr {$period * $io_share}] -clock clk \
    [get_ports {rst_n sel[*]}]

# The comparator is strobed on the falling edge and resolves within 10 ns.
set_input_delay 10.0 -clock clk -clock_fall [get_ports decision]

set_output_delay -max [expr {$period * $io_share}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
