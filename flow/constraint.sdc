# pps_testctl timing
current_design pps_testctl

# test_clk from the tester, up to 10 MHz
create_clock -name test_clk -period 100 [get_ports test_clk]
# The tester's jitter on setup. The tree's own skew is propagated, so hold takes only a small allowance.
set_clock_uncertainty -setup 1.0 [get_clocks test_clk]
set_clock_uncertainty -hold 0.1 [get_clocks test_clk]
set_clock_transition 1.0 [get_clocks test_clk]

# Tester interface. The tester moves test_sdi and test_rst_n between 10 and 40 ns after the
# rising edge of test_clk, and nothing reads an enable sooner than 30 ns before the next edge.
set_input_delay -clock test_clk -max 40 [get_ports {test_sdi test_rst_n}]
set_input_delay -clock test_clk -min 10 [get_ports {test_sdi test_rst_n}]
set_input_transition 1.0 [get_ports {test_sdi test_rst_n}]
set_output_delay -clock test_clk -max 30 [get_ports {en_ib en_cm en_vg}]
set_output_delay -clock test_clk -min 0 [get_ports {en_ib en_cm en_vg}]

# Enables run across the die to the test mux's gates
set_load 0.02 [get_ports {en_ib en_cm en_vg}]

# Derate for on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
