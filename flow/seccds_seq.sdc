# seccds sequencer constraints

source /opt/signoff/sdc.tcl

# Define the clock
create_clock -name clk -period 50000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# trig clocks the capture flop trig_seen, so it gets a clock of its own. Every
# path between trig and clk is bounded below, so only the waveform matters. Its
# 1 us high time is the shortest trig pulse in the sequencer's testbench.
create_clock -name trig -period 50000 -waveform {0 1000} [get_ports trig]

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the ports against the mean clock arrival
# window is taken on the rising edge where a conversion starts, and zmode on
# the falling edge before it, which makes zmode a half-clock path. en passes a
# two-flop synchroniser, so it needs no budget for correct capture, but it
# keeps one because that costs nothing at a 50 us period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.1 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The controls, STIM, VALID, BUSY and PHASE are rise_q ^ fall_q, so they
# change on either clock edge and must settle before the opposite one. Budget
# every output against the falling edge too, so that every path to an output
# gets its half-clock check. ip_en comes from a rising-edge register and
# ip_zmode from a falling-edge one, and both get the same budgets.
set_output_delay {*}$outside -clock_fall -add_delay -max 2.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [all_outputs]

# trig_seen is read by a two-flop synchroniser on clk, so the crossing has no
# fixed phase. Bound its delay well inside a clock and drop the hold check.
set_max_delay -ignore_clock_latency -from [get_clocks trig] -to [get_clocks clk] 5.0
set_false_path -hold -from [get_clocks trig] -to [get_clocks clk]

# The asynchronous clear of trig_seen comes from clk-domain registers and is
# released at any phase of trig. A trig edge that meets the release may be
# taken or dropped, and the synchroniser resolves a metastable flag. Bound the
# clear's delay and drop its removal check.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks trig] 5.0
set_false_path -hold -from [get_clocks clk] -to [get_clocks trig]

# rst_n only clears the reset synchroniser, whose release is retimed to clk,
# so its own edges have no phase to meet. Bound the path, its budget included,
# and drop its removal check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 5.0
set_false_path -hold -from [get_ports rst_n]
