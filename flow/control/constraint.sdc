current_design control

set inputs_async [get_ports {rst clk_hp cal_en}]
set outputs [all_outputs]

# CLOCKS
create_clock -name clk -period 100000 [get_ports clk]

# The strobe rises 0.5 to 0.75 us after clk and lasts 35 to 55 ns, so the shortest pulse
# is modelled. Its offset sets only the decision register's paths into the clk registers,
# which have most of a period either way.
create_clock -name strb -period 100000 -waveform {600 635} [get_ports strb]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk rst cal_en clk_hp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports strb]
set_load 0.010 [get_ports strb]
set_load 0.005 $outputs

# The comparator's output inverter has 0.5 um gates, about a quarter of the drive of inv_1,
# so its edge is given as a transition instead of a driving cell.
set_input_transition 0.5 [get_ports cmp]

# COMPARATOR DECISION
# The SR latch settles within 25 ns of the strobe's rise and holds until the next strobe.
set_input_delay -clock strb -max 25 [get_ports cmp]
set_input_delay -clock strb -min 0 [get_ports cmp]

# ASYNCHRONOUS INPUTS
# rst (pd) and clk_hp have no relation to clk, and cal_en only changes in power-down. The
# input delay gives each a start point, and the bound keeps its wiring short. No register
# changes on the first edge after the release of rst but step[0] and the first stage of
# the clk_hp synchroniser, so its recovery and removal need no margin beyond this.
set_input_delay -clock clk 0 $inputs_async
set_max_delay 20 -ignore_clock_latency -from $inputs_async
set_false_path -hold -from $inputs_async

# OUTPUTS
# Every output gates a phase of clock_gen. It must settle within the s1/s2 gap of at least
# 50 ns after the clk edge that launched it, and must not move before the phase that ends at
# that edge has fallen. s2 falls 0.64 ns after clk at ss_100C_1v60 (0.25 ns at
# ff_n40C_1v95), and clock_gen's output buffers take 0.18 ns of that, hence 0.5 ns.
set_output_delay -clock clk 0 $outputs
set_max_delay 40 -to $outputs
set_min_delay 0.5 -to $outputs
