`timescale 1ns / 1ps

module decoder_tb;

    localparam logic [15:0] KEY = 16'hB62D;
    // the key with its MSB cleared, so that a 19-bit frame of KEY is refused by the count alone
    localparam logic [15:0] LOW_KEY = KEY & 16'h7FFF;

    localparam logic [3:0] NO_ROUTE = 4'b0000;
    localparam logic [3:0] IN = 4'b0001;
    localparam logic [3:0] OUT = 4'b0010;
    localparam logic [3:0] TUNE = 4'b0100;

    localparam real IN_LEVEL = 0.85;
    localparam real TEST_IN_LEVEL = 0.95;
    // iref / 99 for each unit of 36 + code, at code 7
    localparam real TUNE_CURRENT = 43.0 / 99.0 * 1e-6;

    real vdd, vss, in, out, iref, test_in, test_out;
    logic [3:0] trim;
    logic test_clk, test_data, test_load, rst_n, en;

    int failures = 0;

    pemgmc_model dut (
        .vdd      (vdd),
        .vss      (vss),
        .in       (in),
        .out      (out),
        .iref     (iref),
        .trim     (trim),
        .test_clk (test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .rst_n    (rst_n),
        .test_in  (test_in),
        .test_out (test_out),
        .en       (en)
    );

    // rst_n tied at the port, low in tied[0] and high in tied[1], so that the decoder never sees a reset edge
    real tied_out[2], tied_test_out[2];

    for (genvar level = 0; level < 2; level++) begin : tied
        pemgmc_model model (
            .vdd      (vdd),
            .vss      (vss),
            .in       (in),
            .out      (tied_out[level]),
            .iref     (iref),
            .trim     (trim),
            .test_clk (1'b0),
            .test_data(1'b0),
            .test_load(1'b0),
            .rst_n    (1'(level)),
            .test_in  (test_in),
            .test_out (tied_test_out[level]),
            .en       (1'b1)
        );
    end

    logic low_in, low_out, low_tune;

    pemgmc_test_decoder #(.KEY(LOW_KEY)) low_key (
        .test_clk  (test_clk),
        .test_data (test_data),
        .test_load (test_load),
        .rst_n     (rst_n),
        .route_in  (low_in),
        .route_out (low_out),
        .route_tune(low_tune)
    );

    wire [2:0] routes = {dut.route_tune, dut.route_out, dut.route_in};
    wire [2:0] low_routes = {low_tune, low_out, low_in};

    task automatic check(input string name, input bit passed);
        if (!passed) begin
            failures++;
            $display("failed: %s", name);
        end
    endtask

    task automatic check_routes(input string name, input logic [2:0] expected);
        if (routes !== expected) begin
            failures++;
            $display("failed: %s, routes %b against %b (tune out in)", name, routes, expected);
        end
    endtask

    // the tasks start and end with test_clk low, just after a falling edge
    task automatic clock_bit(input logic value);
        test_data = value;
        #25 test_clk = 1;
        #25 test_clk = 0;
    endtask

    task automatic shift(input logic [20:0] bits, input int length);
        for (int index = length - 1; index >= 0; index--)
            clock_bit(bits[index]);
    endtask

    task automatic load(input int edges);
        test_load = 1;
        repeat (edges) begin
            test_data = ~test_data;
            #25 test_clk = 1;
            #25 test_clk = 0;
        end
        test_load = 0;
    endtask

    task automatic send(input logic [15:0] key, input logic [3:0] field);
        shift({1'b0, key, field}, 20);
        load(1);
    endtask

    task automatic pulse_reset();
        #5 rst_n = 0;
        #10 rst_n = 1;
        #10;
    endtask

    function automatic bit near(real value, real target, real tolerance);
        return value > target - tolerance && value < target + tolerance;
    endfunction

    function automatic bit is_nan(real value);
        return value != value;
    endfunction

    real wake_record[$];

    initial rst_n = 0;

    initial begin
        test_clk = 0;
        test_data = 0;
        test_load = 0;
        en = 1;
        vdd = 1.8;
        vss = 0.0;
        in = IN_LEVEL;
        test_in = TEST_IN_LEVEL;
        iref = 1e-6;
        trim = 4'd7;

        #100 rst_n = 1;
        #25;

        check("model key", dut.decoder.KEY === KEY);
        check_routes("after reset", 3'b000);

        // legal route fields
        send(KEY, IN);
        check_routes("key with route_in", 3'b001);
        send(KEY, OUT);
        check_routes("key with route_out", 3'b010);
        send(KEY, TUNE);
        check_routes("key with route_tune", 3'b100);
        send(KEY, IN | OUT);
        check_routes("key with route_in and route_out", 3'b011);
        send(KEY, IN | TUNE);
        check_routes("key with route_in and route_tune", 3'b101);
        send(KEY, NO_ROUTE);
        check_routes("key with no route", 3'b000);

        // wrong keys
        send(KEY, IN | OUT);
        send(KEY ^ 16'h0001, IN);
        check_routes("key with its lsb flipped", 3'b000);
        send(KEY, IN | OUT);
        send(KEY ^ 16'h8000, IN);
        check_routes("key with its msb flipped", 3'b000);
        send(KEY, IN | OUT);
        send(~KEY, IN);
        check_routes("inverted key", 3'b000);

        // frame length, also seen by the LOW_KEY decoder
        send(LOW_KEY, OUT);
        check("low key accepts its own 20-bit frame", low_routes === 3'b010);
        check_routes("low key frame refused by the model's key", 3'b000);
        send(KEY, IN);
        shift({1'b0, KEY, IN}, 19);
        load(1);
        check_routes("19-bit frame", 3'b000);
        send(LOW_KEY, OUT);
        shift({1'b0, KEY, IN}, 19);
        load(1);
        check("19-bit frame refused by the low key", low_routes === 3'b000);
        send(KEY, IN);
        shift({1'b1, KEY, OUT}, 21);
        load(1);
        check_routes("21-bit frame", 3'b000);

        // a load held over several edges, data toggling under it
        shift({1'b0, KEY, IN | OUT}, 20);
        test_load = 1;
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            test_data = ~test_data;
            #25 test_clk = 1;
            #25 test_clk = 0;
            check_routes($sformatf("held load, edge %0d", edge_index), 3'b011);
        end
        test_load = 0;
        send(KEY, TUNE);
        check_routes("frame after a held load", 3'b100);

        // illegal route fields
        send(KEY, IN);
        send(KEY, OUT | TUNE);
        check_routes("route_out with route_tune", 3'b000);
        send(KEY, IN);
        send(KEY, 4'b1001);
        check_routes("bit 3 with route_in", 3'b000);
        send(KEY, IN);
        send(KEY, 4'b1010);
        check_routes("bit 3 with route_out", 3'b000);

        // reset in the middle of a frame
        send(KEY, IN);
        shift({1'b0, KEY, OUT}, 20);
        load(1);
        check_routes("frame before the split frame", 3'b010);
        send(KEY, IN);
        shift({1'b0, KEY, OUT} >> 10, 10);
        pulse_reset();
        check_routes("reset after 10 bits", 3'b000);
        shift({1'b0, KEY, OUT}, 10);
        load(1);
        check_routes("10 bits after reset, then a load", 3'b000);

        // reset while routed, with no clock edge
        send(KEY, IN | OUT);
        #5 rst_n = 0;
        #5 check_routes("reset with route_in and route_out", 3'b000);
        #5 rst_n = 1;
        #10;
        send(KEY, IN | TUNE);
        #5 rst_n = 0;
        #5 check_routes("reset with route_in and route_tune", 3'b000);
        #5 rst_n = 1;
        #10;
        send(KEY, OUT);
        check_routes("frame after reset", 3'b010);

        // analog paths, once the filter has settled from its 0 V start (about 60 us)
        send(KEY, NO_ROUTE);
        #100000;
        check($sformatf("out follows in with no route (%.4f V)", out), near(out, IN_LEVEL, 5e-3));
        check($sformatf("test_out is 0 with no route (%g)", test_out), test_out == 0.0);

        send(KEY, OUT);
        #1000;
        check($sformatf("out follows in under route_out (%.4f V)", out), near(out, IN_LEVEL, 5e-3));
        check($sformatf("test_out carries out under route_out (%.4f V)", test_out), near(test_out, out, 3e-3));

        send(KEY, IN | OUT);
        #60000;
        check($sformatf("out follows test_in under route_in (%.4f V)", out), near(out, TEST_IN_LEVEL, 5e-3));
        check($sformatf("test_out carries out under route_in and route_out (%.4f V)", test_out),
              near(test_out, out, 3e-3));

        send(KEY, IN);
        #1000;
        check($sformatf("out follows test_in under route_in alone (%.4f V)", out), near(out, TEST_IN_LEVEL, 5e-3));
        check($sformatf("test_out is 0 under route_in alone (%g)", test_out), test_out == 0.0);

        send(KEY, IN | TUNE);
        #1000;
        check($sformatf("test_out carries the tuning current under route_tune (%g A)", test_out),
              near(test_out, TUNE_CURRENT, 0.05 * TUNE_CURRENT));

        send(KEY, NO_ROUTE);
        #60000;
        check($sformatf("out returns to in with no route (%.4f V)", out), near(out, IN_LEVEL, 5e-3));
        check($sformatf("test_out is 0 after the routes are cleared (%g)", test_out), test_out == 0.0);

        // rst_n tied at the port: high leaves the routes unknown, low holds them off
        check($sformatf("rst_n tied high gives a NaN out (%g)", tied_out[1]), is_nan(tied_out[1]));
        check($sformatf("rst_n tied high gives a NaN test_out (%g)", tied_test_out[1]), is_nan(tied_test_out[1]));
        check("rst_n tied high flags the unknown routes", tied[1].model.routes_unknown === 1'b1);
        check($sformatf("rst_n tied low, out follows in (%.4f V)", tied_out[0]), near(tied_out[0], IN_LEVEL, 5e-3));
        check($sformatf("rst_n tied low, test_out is 0 (%g)", tied_test_out[0]), tied_test_out[0] == 0.0);
        check("rst_n tied low holds the routes off", tied[0].model.routes === 3'b000);

        // an unknown bit in the route field of a legal frame
        shift({1'b0, KEY, 3'b001, 1'bx}, 20);
        load(1);
        check_routes("frame with an unknown route_in bit", 3'b01x);
        #1000;
        check($sformatf("an unknown route gives a NaN out (%g)", out), is_nan(out));
        check("an unknown route is flagged", dut.routes_unknown === 1'b1);
        check($sformatf("an unknown route keeps in (%.4f V)", dut.fin), near(dut.fin, IN_LEVEL, 1e-9));
        send(KEY, NO_ROUTE);
        #1000;
        check($sformatf("out returns once the routes are known (%.4f V)", out), near(out, IN_LEVEL, 5e-3));

        // power-down: an unknown en, then en low, then the wake-up
        send(KEY, OUT);
        en = 1'bx;
        #1000;
        check($sformatf("an unknown en gives a NaN out (%g)", out), is_nan(out));
        en = 0;
        #50000;
        check($sformatf("out reads 0 with en low (%g)", out), out == 0.0);
        check($sformatf("test_out reads 0 with en low and route_out set (%g)", test_out), test_out == 0.0);
        check("routes are kept with en low", routes === 3'b010);
        en = 1;
        repeat (2000) begin
            wake_record.push_back(out);
            #100;
        end
        begin
            real settled, wake_us;
            int last_away;
            settled = wake_record[$];
            last_away = -1;
            foreach (wake_record[index])
                if (wake_record[index] > settled + 1e-3 || wake_record[index] < settled - 1e-3)
                    last_away = index;
            wake_us = 0.1 * (last_away + 1);
            $display("model_wake_us = %.1f", wake_us);
            check($sformatf("out wakes within 100 us (%.1f us)", wake_us), last_away + 1 <= 1000);
            check($sformatf("out settles to in after the wake-up (%.4f V)", settled), near(settled, IN_LEVEL, 5e-3));
        end
        check($sformatf("test_out carries out again after the wake-up (%.4f V)", test_out), near(test_out, out, 3e-3));

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
