`timescale 1ns / 1ps

module pemgmc_test_decoder #(
    parameter logic [15:0] KEY = 16'hB62D
) (
    input  logic test_clk,
    input  logic test_data,
    input  logic test_load,
    input  logic rst_n,
    output logic route_in,
    output logic route_out,
    output logic route_tune
);

    localparam int FRAME_BITS = 20;

    logic [FRAME_BITS-1:0] frame;
    logic [4:0] count;
    logic       load_seen;
    logic       frame_legal;

    // the count saturates one past a full frame, so a long frame never wraps back to 20
    assign frame_legal = count == 5'(FRAME_BITS)
                      && frame[19:4] == KEY
                      && !frame[3]
                      && !(frame[1] && frame[2]);

    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            frame      <= '0;
            count      <= '0;
            load_seen  <= 1'b0;
            route_in   <= 1'b0;
            route_out  <= 1'b0;
            route_tune <= 1'b0;
        end else if (test_load) begin
            // only the first edge of a load evaluates, and no data is shifted while it is high
            if (!load_seen) begin
                route_in   <= frame_legal && frame[0];
                route_out  <= frame_legal && frame[1];
                route_tune <= frame_legal && frame[2];
                frame      <= '0;
                count      <= '0;
            end
            load_seen <= 1'b1;
        end else begin
            load_seen <= 1'b0;
            frame     <= {frame[FRAME_BITS-2:0], test_data};
            if (count <= 5'(FRAME_BITS))
                count <= count + 5'd1;
        end
    end

endmodule
