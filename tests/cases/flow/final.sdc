###############################################################################
# Created by write_sdc
###############################################################################
current_design correlator
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 125.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {rx}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {rx}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {wake}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {wake}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {wake}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
