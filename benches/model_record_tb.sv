`timescale 1ns / 1ps

// the model's parameters arrive as one macro, for example -DMODEL_PARAMETERS=.C_MID(11.9e-12),.LAG1_DEG(1.1)
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

// one record of in and out through the model, from START_US for RECORD_US: a tone of FREQ and
// AMPLITUDE_VPP, or with STEP_INPUT set a step of STEP_V at STEP_US, both about the common mode
module model_record_tb #(
    parameter int  CODE          = 7,
    parameter real IREF          = 1e-6,
    parameter real VDD           = 1.8,
    parameter bit  STEP_INPUT    = 1'b0,
    parameter real FREQ          = 20e3,
    parameter real AMPLITUDE_VPP = 0.1,
    parameter real STEP_V        = 0.1,
    parameter real STEP_US       = 100.0,
    parameter real START_US      = 100.0,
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
        .test_out (test_out),
        .en       (1'b1)
    );

    // the input changes half a step away from the model's own steps, so that no step reads an
    // input that changes at the same time
    initial begin
        if (STEP_INPUT) begin
            in = VCM - 0.5 * STEP_V;
            #(STEP_US * 1e3 + 0.5 * STEP_NS);
            in = VCM + 0.5 * STEP_V;
        end else begin
            in = VCM;
            #(0.5 * STEP_NS);
            forever begin
                in = VCM + 0.5 * AMPLITUDE_VPP * $sin(2.0 * PI * FREQ * $realtime * 1e-9);
                #(STEP_NS);
            end
        end
    end

    initial begin
        record = $fopen("model_record_tb.txt", "w");
        if (record == 0) begin
            $display("cannot open model_record_tb.txt");
            $fatal(1);
        end
        $fwrite(record, "time in out\n");

        #(START_US * 1e3 + 0.25 * STEP_NS);
        repeat (int'(RECORD_US * 1e3 / SAMPLE_NS) + 1) begin
            $fwrite(record, "%.9e %.12e %.12e\n", $realtime * 1e-9, in, out);
            #(SAMPLE_NS);
        end
        $fclose(record);

        $display("start_s = %.9e", START_US * 1e-6);
        $display("record_s = %.9e", RECORD_US * 1e-6);
        if (STEP_INPUT) begin
            $display("step_s = %.9e", (STEP_US * 1e3 + 0.5 * STEP_NS) * 1e-9);
        end
        $finish;
    end

endmodule
