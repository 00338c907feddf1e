# Correlator constraints

current_design correlator

# 8 MHz clock
set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
# These derate cell and net delays on clock and data paths alike. write_sdc folds each
# pair into one bare set_timing_derate, which reaches 6_final.sdc.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# comparator output
# The SR latch behind the comparator changes rx within 20 ns of the falling clock edge.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports rx]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rx]

# static and synchronised inputs
# clear, en and rst_n are asynchronous and pass through two flops, so this budget only
# bounds the wire to the first one.
set quiet [get_ports {address[*] clear en rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $quiet
set_input_delay -clock clk -min 0.0 $quiet

# wake, and ready into the comparator
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {wake ready}]
set_output_delay -clock clk -min 0.0 [get_ports {wake ready}]
