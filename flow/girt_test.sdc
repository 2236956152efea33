# girt_test constraints
# The decision window of dec comes from flow/run.py (DEC_MIN_NS, DEC_MAX_NS).

current_design girt_test

# strobe clock
# Every flop is clocked on the falling edge, so every delay below is given
# against the falling edge with -clock_fall.
create_clock -name clk -period 2.0 [get_ports clk]

# The uncertainty covers the strobe's jitter and the gap between the flow's
# own extraction and sign-off's.
set_clock_uncertainty 0.05 [get_clocks clk]

# 5 % derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# comparator decision
# The comparator strobes on the clk port's own edge, so the input delay of dec
# is referenced to the port and the clock tree's latency counts against hold.
set_input_delay -clock clk -clock_fall -min $::env(DEC_MIN_NS) [get_ports dec]
set_input_delay -clock clk -clock_fall -max $::env(DEC_MAX_NS) [get_ports dec]

# tester outputs
# The tester samples tout and tvalid at the next falling edge. We leave it
# 0.5 ns of setup and ask no hold beyond the edge itself.
set_output_delay -clock clk -clock_fall -max 0.5 [get_ports {tout tvalid}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {tout tvalid}]

# asynchronous inputs
# test has a two-flop synchroniser, and the release of rst_n is harmless
# because every flop but the synchroniser's first stage loads its reset value
# again at that edge. Both keep a one-period bound so that their nets stay
# short, and have no hold or removal check.
set_input_delay -clock clk -clock_fall 0.0 [get_ports {test rst_n}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {test rst_n}]
set_false_path -hold -from [get_ports {test rst_n}]
