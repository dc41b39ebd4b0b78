# korq_ctrl timing: 8 MHz clock, inputs from a tester or a host, outputs to the analog core
current_design korq_ctrl

set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate 5%: late paths slower and early ones faster, cells and nets alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# rst_n from a tester through the pad ring: it changes no earlier than the
# clock edge at the clk pin and settles within a fifth of the period after
# it, so its release is timed although its synchroniser would take an
# asynchronous one
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# cal_start, sen and sdi come from a host not timed to clk, each into the
# first flop of a two-flop synchroniser and nowhere else. A change from 5 ns
# after a rising edge at the clk pin to 5 ns before the next is taken by
# that next edge, which these delays time; a change nearer an edge may be
# taken by either edge, and the first flop then has a period to settle
set host_inputs [get_ports {cal_start sen sdi}]
set_input_delay -clock clk -max [expr {$period - 5.0}] $host_inputs
set_input_delay -clock clk -min 5.0 $host_inputs

# Outputs to the analog core: its switches need settled gates within a fifth
# of the period; loads are switch gates from spice/korq_top.spice and wire
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
# rst: 134 um of reset-switch NMOS gate, its inverters and clkgen's NORs
set_load 0.3 [get_ports rst]
# trim bits: the switches and complement inverters of two to four arrays
set_load 0.1 [get_ports {q[*] f[*]}]
# busy: a status line to a pad buffer
set_load 0.05 [get_ports busy]
