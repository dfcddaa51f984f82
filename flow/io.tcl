# tester pins on the left, routes towards the analog test mux on the right
set_io_pin_constraint -pin_names {test_clk test_data test_load rst_n} -region left:*
set_io_pin_constraint -pin_names {route_in route_out route_tune} -region right:*
