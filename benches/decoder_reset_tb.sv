`timescale 1ns / 1ps

module decoder_reset_tb;

    real vdd, vss, in, out, iref, test_in, test_out;
    logic [3:0] trim;
    logic test_clk, test_data, test_load, rst_n;

    int unknown_outputs = 0;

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
        .en       (1'b1)
    );

    task automatic report(input string phase, input string signal, input bit unknown);
        if (unknown) begin
            unknown_outputs++;
            $display("unknown: %s %s", signal, phase);
        end
    endtask

    task automatic check_routes(input string phase);
        report(phase, "decoder.route_in", $isunknown(dut.decoder.route_in));
        report(phase, "decoder.route_out", $isunknown(dut.decoder.route_out));
        report(phase, "decoder.route_tune", $isunknown(dut.decoder.route_tune));
        report(phase, "model.route_in", $isunknown(dut.route_in));
        report(phase, "model.route_out", $isunknown(dut.route_out));
        report(phase, "model.route_tune", $isunknown(dut.route_tune));
    endtask

    task automatic check_control(input string phase);
        report(phase, "decoder.count", $isunknown(dut.decoder.count));
        report(phase, "decoder.load_seen", $isunknown(dut.decoder.load_seen));
    endtask

    task automatic check_all(input string phase);
        check_routes(phase);
        check_control(phase);
        report(phase, "decoder.frame", $isunknown(dut.decoder.frame));
    endtask

    initial rst_n = 0;

    initial begin
        test_clk = 1'bx;
        test_data = 1'bx;
        test_load = 1'bx;
        vdd = 1.8;
        vss = 0.0;
        in = 0.9;
        test_in = 0.9;
        iref = 1e-6;
        trim = 4'd7;

        #10 check_all("after reset, inputs unknown");

        // clock edges under reset. A change from 0 to x is a rising edge too.
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            #15 test_clk = 0;
            test_data = edge_index[0] ? 1'bx : 1'b1;
            #25 test_clk = edge_index <= 2 ? 1'bx : 1'b1;
            #1 check_all($sformatf("under reset, edge %0d", edge_index));
            #9;
        end

        // release with unknown data. Only the frame may hold x.
        #15 test_clk = 0;
        test_load = 0;
        #10 rst_n = 1;
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            test_data = 1'bx;
            #25 test_clk = 1;
            #1 check_routes($sformatf("released, unknown data, edge %0d", edge_index));
            check_control($sformatf("released, unknown data, edge %0d", edge_index));
            #24 test_clk = 0;
        end

        // a load after three unknown bits is refused by the count and clears the frame
        test_load = 1;
        #25 test_clk = 1;
        #1 check_all("load after unknown data");
        #24 test_clk = 0;
        test_load = 0;

        // reset again with every input toggling, asserted while test_clk is high
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            test_data = edge_index[0];
            test_load = edge_index[1];
            #25 test_clk = 1;
            if (edge_index == 2) begin
                #10 rst_n = 0;
                #1 check_all("reset asserted, inputs toggling");
                #14;
            end else begin
                #25;
            end
            if (edge_index >= 3)
                check_all($sformatf("under reset, inputs toggling, edge %0d", edge_index));
            test_clk = 0;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
