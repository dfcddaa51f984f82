* pemgmc macro with its test-mode decoder
.include pemgmc.spice

.subckt pemgmc_top vdd vss in out iref trim0 trim1 trim2 trim3 test_clk test_data test_load rst_n test_in test_out en

* test interface
atest_pins [test_clk test_data test_load rst_n] [test_clk_d test_data_d test_load_d rst_n_d] top_pin_in

* decoder rtl in icarus, inputs and outputs in the module's port order
adecoder [test_clk_d test_data_d test_load_d rst_n_d] [route_in_d route_out_d route_tune_d] top_decoder

* routes at the supply's levels
aroutes [route_in_d route_out_d route_tune_d] [route_in route_out route_tune] top_route_out

xanalog vdd vss in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

* one threshold at mid-supply, so that a 2 ns edge never reads as unknown and clocks the decoder twice
.model top_pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
* signoff fills in $ROOT, so replace it with the checkout's path to run a deck by hand
.model top_decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pemgmc_test_decoder.vvp"]
.model top_route_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.ends pemgmc_top
