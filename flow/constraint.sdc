# ==============================================================================
# constraint.sdc  Search logic at 4 MHz
# ==============================================================================

current_design sar

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 250.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# Every port meets a sky130_fd_sc_hd__buf_2 in the chip netlist.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The comparator latches cmp at the falling edge, half a cycle before the
# search reads it.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports cmp]

# bw is sampled at the edges that release the core from reset and must settle
# half a cycle before them.
set_input_delay -clock clk -max 125.0 [get_ports bw]
set_input_delay -clock clk -min 0.0   [get_ports bw]

# strobe_en gates the comparator strobe at the falling edge, so every output
# is held to half a cycle.
set_output_delay -clock clk -clock_fall -max 2.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# rst_n is asynchronous and reaches only the two synchroniser registers and
# bw_q. A release too close to an edge is absorbed by the synchroniser's second
# stage, and bw_q loads bw again at the next edge. rst_n has no hold check, and
# its route is bounded at 20 ns.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
