current_design pemgmc_test_decoder

# test clock
# 50 ns is the interface's 20 MHz ceiling, and the uncertainty covers the tester's clock jitter
create_clock -name test_clk -period 50.0 [get_ports test_clk]
set_clock_uncertainty -setup 0.5 [get_clocks test_clk]
set_clock_uncertainty -hold 0.1 [get_clocks test_clk]

# pad drive
# each input comes through a pad whose core-side driver is taken as a buf_2
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# tester inputs
# the tester changes test_data and test_load on the falling edge of test_clk, half a period
# ahead of the rising edge that samples them
# 5 ns covers its edge placement, the probe card and the input pad, and 1 ns is the earliest
set tester_inputs [get_ports {test_data test_load}]
set_input_delay -clock test_clk -clock_fall -max 5.0 $tester_inputs
set_input_delay -clock test_clk -clock_fall -min 1.0 $tester_inputs

# asynchronous reset
# rst_n is released only while test_clk is stopped, so in place of recovery and removal checks
# it gets a 10 ns bound that keeps the reset net short, and no hold check
set_input_delay -clock test_clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# routes into the test mux
# route_out drives the 40 um switch to test_out and the test buffer's enables (about 0.1 pF),
# the other routes a few small switches
set_load 0.12 [get_ports route_out]
set_load 0.04 [get_ports {route_in route_tune}]

# the routes are static levels once a frame is loaded, so a fifth of the period is plenty
set_output_delay -clock test_clk -max 10.0 [all_outputs]
set_output_delay -clock test_clk -min 0.0 [all_outputs]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
