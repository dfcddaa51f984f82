`timescale 1ns / 1ps

// the model's parameters arrive as one macro, for example -DMODEL_PARAMETERS=.C_MID(11.9e-12),.LAG1_DEG(1.1)
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module model_thd_tb #(
    parameter int  CODE          = 7,
    parameter real IREF          = 1e-6,
    parameter real VDD           = 1.8,
    parameter real FREQ          = 20e3,
    parameter real AMPLITUDE_VPP = 0.1,
    parameter real SETTLE_US     = 100.0,
    parameter real RECORD_US     = 100.0,
    parameter real SAMPLE_NS     = 20.0,
    parameter real STEP_NS       = 2.0
);

    localparam real PI = 3.14159265358979;
    localparam real VCM = 0.9;

    real in, out, test_out;
    logic rst_n;
    integer record;

    initial rst_n = 1'b0;

    pemgmc_model #(`MODEL_PARAMETERS) dut (
        .vdd      (VDD),
        .vss      (0.0),
        .in       (in),
        .out      (out),
        .iref     (IREF),
        .trim     (4'(CODE)),
        .test_clk (1'b0),
        .test_data(1'b0),
        .test_load(1'b0),
        .rst_n    (rst_n),
        .test_in  (VCM),
        .test_out (test_out)
    );

    // the tone changes half a step away from the model's own steps, so that no step reads an
    // input that changes at the same time
    initial begin
        in = VCM;
        #(0.5 * STEP_NS);
        forever begin
            in = VCM + 0.5 * AMPLITUDE_VPP * $sin(2.0 * PI * FREQ * $realtime * 1e-9);
            #(STEP_NS);
        end
    end

    initial begin
        record = $fopen("model_thd_tb.txt", "w");
        if (record == 0) begin
            $display("cannot open model_thd_tb.txt");
            $fatal(1);
        end
        $fwrite(record, "time in out\n");

        #(SETTLE_US * 1e3 + 0.25 * STEP_NS);
        repeat (int'(RECORD_US * 1e3 / SAMPLE_NS) + 1) begin
            $fwrite(record, "%.9e %.12e %.12e\n", $realtime * 1e-9, in, out);
            #(SAMPLE_NS);
        end
        $fclose(record);

        $display("settle_s = %.9e", SETTLE_US * 1e-6);
        $display("record_s = %.9e", RECORD_US * 1e-6);
        $finish;
    end

endmodule
