# clocks: clk_logic, the reference /4, at the reference's top of 153.3 MHz (37.5 MHz at 150); fb4,
# the feedback /4 and asynchronous to it, at 1.16 x clk_logic, the ilfd free-running at its top code
create_clock -name clk_logic -period 26.0 [get_ports clk_logic]
create_clock -name fb4 -period 22.4 [get_ports fb4_q0]
set fb4_ns 22.4

# jitter of a few ps; the rest is margin for the tree
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derates, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers: the dividers and comparators end in 0.84/0.42 um inverters (about an inv_1), the host in
# a buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk_logic fb4_q0 fb4_q1 vlo vhi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n psel penable pwrite paddr* pwdata*}]

# loads: an analog block's input inverter (3 fF) and 10 fF of wire; the host's flop and 300 um
set analog_out [get_ports {vco_en hold band* code* icp_scale* fbdiv_rst_n}]
set host_out [get_ports {prdata* lock lol trim_fail}]
set_load 0.015 $analog_out
set_load 0.05 [get_ports {prdata* lock lol los trim_fail}]

# port budgets count from the clock's mean arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set logic [at_mean_arrival clk_logic]
set feedback [at_mean_arrival fb4]

# register port and status: the host's registers on clk_logic, 8 ns (30%) for its clock to output
# and wiring, at least 0.5 ns; it samples with the same 8 ns
set host_in [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay -max 8.0 {*}$logic $host_in
set_input_delay -min 0.5 {*}$logic $host_in
set_output_delay -max 8.0 {*}$logic $host_out
set_output_delay -min 0.0 {*}$logic $host_out
set_output_delay -max 8.0 {*}$feedback [get_ports los]
set_output_delay -min 0.0 {*}$feedback [get_ports los]

# analog controls: no clock samples them (a count window starts 8 cycles after a code changes,
# align retimes fbdiv_rst_n itself); 1 ns for the wire and the block's input inverter
set_output_delay -max 1.0 {*}$logic $analog_out
set_output_delay -min 0.0 {*}$logic $analog_out

# asynchronous inputs: vlo, vhi (the pump's comparators) and rst_n change at any time, taken
# against clk_logic only to start their bound below; fb4_q1 steps a quarter period after fb4_q0
set_input_delay 0.0 {*}$logic [get_ports {vlo vhi rst_n}]
set_input_delay [expr {$fb4_ns / 4}] {*}$feedback [get_ports fb4_q1]

# Crossings between clk_logic and fb4 are bounded, not cut: the Gray counts, the Johnson phase
# and los into sync2, the activity count into los_detect's sync2, los into reset_sync and on to
# hold and fbdiv_rst_n, and fbdiv_rst_n's clear of the counts (fb4 stands still while it holds
# the dividers). The phase, read with the counts, must trail them by under a quarter fb4 period
# (5.6 ns): 4 ns leaves 1.6 ns for fb4's tree, which -ignore_clock_latency leaves out.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks fb4]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks fb4]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks clk_logic]

# the asynchronous inputs: 4 ns from the pin to their synchroniser, fb4_q1's after its quarter period
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {vlo vhi rst_n}]
set_max_delay [expr {$fb4_ns / 4 + 4.0}] -ignore_clock_latency -from [get_ports fb4_q1]
set_false_path -hold -from [get_ports {vlo vhi rst_n fb4_q1}]
