# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow reads this file again once the tree is built, and the timing runs read it after routing.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]  ;# pF

# HOST PORTS
# start, calibrate and the configuration port come from registers of the host on clk, and the
# results go back to one.
set host_inputs [get_ports {start calibrate cfg_write cfg_address[*] cfg_data[*]}]
set host_outputs [get_ports {code[*] offset[*] temperature[*] valid ready busy overrange cal_error alert}]
set_input_delay -max 10.0 -clock clk $host_inputs
set_input_delay -min 1.0 -clock clk $host_inputs
set_output_delay -max 10.0 -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs

# ANALOG AND RESET PORTS
# These ports are clocked at zero delay only so that their paths are timed. The max delays below
# replace the clock's own checks on them.
set_input_delay 0.0 -clock clk [get_ports {en rst_n}]
set_output_delay 0.0 -clock clk [get_ports {sen half clr}]

# en comes from the enable latch with no relation to clk. It reaches the first flops of the two
# synchronisers and, through half_reset_n, the set of HALF's flop, whose input equals its set
# value whenever that set is released. Its delay is bounded so that the rising and falling
# samples see an edge within a tenth of a half count of each other, and it has no hold check.
set_max_delay 2.5 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rst_n is asserted asynchronously and released through the two-flop synchroniser, so only a
# bound on its delay is kept.
set_max_delay 25.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# sen, half and clr drive the analog macro, which does not sample them on clk. Their delay adds
# to both calibration conversions and cancels, so it is only bounded.
set_max_delay 5.0 -ignore_clock_latency -to [get_ports {sen half clr}]
set_false_path -hold -to [get_ports {sen half clr}]
