###############################################################################
# Created by write_sdc
###############################################################################
current_design control
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name strb -period 100000.0000 -waveform {599.9999 635.0000} [get_ports {strb}]
set_propagated_clock [get_clocks {strb}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {strb}]
set_input_transition 0.5000 [get_ports {cmp}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
