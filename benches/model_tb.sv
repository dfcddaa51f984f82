`timescale 1ns / 1ps

// the model's parameters arrive as one macro, for example -DMODEL_PARAMETERS=.C_MID(11.9e-12),.LAG1_DEG(1.1)
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module model_tb #(
    parameter int  CODE      = 7,
    parameter real IREF      = 1e-6,
    parameter real VDD       = 1.8,
    parameter int  POINTS    = 25,
    parameter real F_LOW     = 70e3,
    parameter real F_HIGH    = 150e3,
    parameter real AMPLITUDE = 1e-3,
    parameter real DC_STEP   = 5e-3,
    parameter real SETTLE_US = 60.0,
    parameter real RECORD_US = 45.0,
    parameter real SAMPLE_NS = 20.0,
    parameter real STEP_NS   = 2.0
);

    localparam real PI = 3.14159265358979;
    localparam real VCM = 0.9;

    // the tones, then two inputs held either side of the common mode for the dc gain
    localparam int INSTANCES = POINTS + 2;

    real in[INSTANCES];
    real out[INSTANCES];
    real test_out[INSTANCES];
    real freq[POINTS];
    logic rst_n;
    integer record;

    initial rst_n = 1'b0;

    for (genvar k = 0; k < INSTANCES; k++) begin : point
        pemgmc_model #(`MODEL_PARAMETERS) dut (
            .vdd      (VDD),
            .vss      (0.0),
            .in       (in[k]),
            .out      (out[k]),
            .iref     (IREF),
            .trim     (4'(CODE)),
            .test_clk (1'b0),
            .test_data(1'b0),
            .test_load(1'b0),
            .rst_n    (rst_n),
            .test_in  (VCM),
            .test_out (test_out[k]),
            .en       (1'b1)
        );
    end

    // tones on a logarithmic grid, moved half a step away from the model's own steps so that no
    // step reads an input that changes at the same time
    for (genvar k = 0; k < POINTS; k++) begin : tone
        initial begin
            freq[k] = F_LOW * (F_HIGH / F_LOW) ** (real'(k) / real'(POINTS - 1));
            in[k] = VCM;
            #(0.5 * STEP_NS);
            forever begin
                in[k] = VCM + AMPLITUDE * $sin(2.0 * PI * freq[k] * $realtime * 1e-9);
                #(STEP_NS);
            end
        end
    end

    initial begin
        in[POINTS] = VCM - DC_STEP;
        in[POINTS + 1] = VCM + DC_STEP;
    end

    initial begin
        record = $fopen("model_tb.txt", "w");
        if (record == 0) begin
            $display("cannot open model_tb.txt");
            $fatal(1);
        end
        $fwrite(record, "time");
        for (int k = 0; k < POINTS; k++)
            $fwrite(record, " in_%0d out_%0d", k, k);
        $fwrite(record, "\n");

        #(SETTLE_US * 1e3 + 0.25 * STEP_NS);
        repeat (int'(RECORD_US * 1e3 / SAMPLE_NS) + 1) begin
            $fwrite(record, "%.9e", $realtime * 1e-9);
            for (int k = 0; k < POINTS; k++)
                $fwrite(record, " %.12e %.12e", in[k], out[k]);
            $fwrite(record, "\n");
            #(SAMPLE_NS);
        end
        $fclose(record);

        for (int k = 0; k < POINTS; k++)
            $display("freq_%0d = %.6e", k, freq[k]);
        $display("settle_s = %.9e", SETTLE_US * 1e-6);
        $display("dc_gain = %.9f", (out[POINTS + 1] - out[POINTS]) / (2.0 * DC_STEP));
        $display("dc_offset_v = %.9f", 0.5 * (out[POINTS + 1] + out[POINTS]) - VCM);
        $finish;
    end

endmodule
