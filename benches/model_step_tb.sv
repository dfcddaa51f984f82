`timescale 1ns / 1ps

// the model's parameters arrive as one macro, for example -DMODEL_PARAMETERS=.C_MID(11.9e-12),.LAG1_DEG(1.1)
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module model_step_tb #(
    parameter int  CODE      = 7,
    parameter real IREF      = 1e-6,
    parameter real VDD       = 1.8,
    parameter real STEP_V    = 0.1,
    parameter real STEP_US   = 100.0,
    parameter real BEFORE_US = 10.0,
    parameter real AFTER_US  = 80.0,
    parameter real SAMPLE_NS = 5.0,
    parameter real STEP_NS   = 2.0
);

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

    // the step is centred on the common mode and lands half a step away from the model's own steps
    initial begin
        in = VCM - 0.5 * STEP_V;
        #(STEP_US * 1e3 + 0.5 * STEP_NS);
        in = VCM + 0.5 * STEP_V;
    end

    initial begin
        record = $fopen("model_step_tb.txt", "w");
        if (record == 0) begin
            $display("cannot open model_step_tb.txt");
            $fatal(1);
        end
        $fwrite(record, "time in out\n");

        #((STEP_US - BEFORE_US) * 1e3 + 0.25 * STEP_NS);
        repeat (int'((BEFORE_US + AFTER_US) * 1e3 / SAMPLE_NS) + 1) begin
            $fwrite(record, "%.9e %.12e %.12e\n", $realtime * 1e-9, in, out);
            #(SAMPLE_NS);
        end
        $fclose(record);

        $display("step_s = %.9e", (STEP_US * 1e3 + 0.5 * STEP_NS) * 1e-9);
        $finish;
    end

endmodule
