// =============================================================================
// gamrel_mirror.sv            Data word carried across clocks by handshake
// =============================================================================
`timescale 1ns / 1ps

// The source latches its word and toggles a request. The destination sees the
// request through two flops, takes the latched word, which has been stable for
// at least two of its cycles, and returns the toggle as the acknowledge. A word
// that changes while a transfer is in flight is sent once the acknowledge is
// back, so the destination always ends on the source's latest value.
module gamrel_mirror #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    // -------------------------------------------------------------------------
    // Source side
    // -------------------------------------------------------------------------

    logic [WIDTH-1:0] held;
    logic             request;
    logic             acknowledge;
    logic             acknowledge_sync;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            held    <= RESET;
            request <= 1'b0;
        end else if (acknowledge_sync == request && src_data != held) begin
            held    <= src_data;
            request <= ~request;
        end
    end

    gamrel_sync acknowledge_sync_flops (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .in    (acknowledge),
        .out   (acknowledge_sync)
    );

    // -------------------------------------------------------------------------
    // Destination side
    // -------------------------------------------------------------------------

    logic request_sync;

    gamrel_sync request_sync_flops (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .in    (request),
        .out   (request_sync)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_data    <= RESET;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            dst_data    <= held;
            acknowledge <= request_sync;
        end
    end

endmodule
