# Controller constraints

set period 62.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# Keep the hold uncertainty small
# The propagated tree already carries the skew, and 0.5 ns on hold put 73 delay buffers into this block.
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_clock_transition 0.3 [get_clocks clk]

# Drive inputs from the top level's buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n comp}]

# Time the comparator from the falling edge
# The StrongARM evaluates while the clock is low, and its SR latch settles within a few ns of the
# falling edge, so its decision gets 10 ns after that edge and holds until the next falling edge.
set_input_delay -max 10.0 -clock clk -clock_fall [get_ports comp]
set_input_delay -min 1.0 -clock clk -clock_fall [get_ports comp]

# Leave RST_N untimed up to the reset synchroniser
# RST_N is asynchronous to CLK and reaches only the asynchronous clear of the synchroniser's two
# stages, which resolve a release inside their recovery window. The synchroniser's output resets
# every other register, and that release is timed by the recovery and removal checks.
set_false_path -from [get_ports rst_n]

# Load outputs with a kit buffer and a short wire
set outputs [all_outputs]
set_load 0.005 $outputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
