current_design honedslew_sinc3

set period 30517.578
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORTS
# bs settles within a few microseconds of the rising edge, and rst_n is released from a register of
# the same clock, so both are timed as data launched at the rising edge.
set inputs [get_ports {bs rst_n}]
set_input_delay -max 5000 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

set_output_delay -max 1000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
