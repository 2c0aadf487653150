// =============================================================================
// gamrel_count.sv             Frequency count, edge difference and watchdog
// =============================================================================
`timescale 1ns / 1ps

// The divider edge counter arrives Gray-coded, so each reference-clock sample
// is a true count within one edge whatever the phase of the two clocks, and a
// window needs no signal sent back into the divider domain.
module gamrel_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] edge_gray,
    input  logic        start,
    input  logic [3:0]  window_log2,
    output logic        done,
    output logic [15:0] count,
    output logic [15:0] difference,
    input  logic        watchdog_enable,
    output logic        watchdog_fired
);

    // -------------------------------------------------------------------------
    // Divider edges
    // -------------------------------------------------------------------------

    logic [15:0] gray_sync;
    logic [15:0] divider_edges;

    gamrel_sync #(.WIDTH(16)) gray_flops (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (edge_gray),
        .out   (gray_sync)
    );

    always_comb begin
        divider_edges[15] = gray_sync[15];
        for (int bit_index = 14; bit_index >= 0; bit_index--)
            divider_edges[bit_index] = divider_edges[bit_index + 1] ^ gray_sync[bit_index];
    end

    // -------------------------------------------------------------------------
    // Window
    // -------------------------------------------------------------------------

    logic [15:0] window_start;
    logic [12:0] cycles_left;
    logic        counting;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_start <= 16'd0;
            cycles_left  <= 13'd0;
            counting     <= 1'b0;
            done         <= 1'b0;
            count        <= 16'd0;
        end else begin
            done <= 1'b0;
            if (counting && cycles_left == 13'd1) begin
                done     <= 1'b1;
                count    <= divider_edges - window_start;
                counting <= 1'b0;
            end else if (counting) begin
                cycles_left <= cycles_left - 13'd1;
            end
            if (start) begin
                window_start <= divider_edges;
                cycles_left  <= 13'd1 << window_log2;
                counting     <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reference minus divider edges
    // -------------------------------------------------------------------------

    logic [15:0] reference_edges;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reference_edges <= 16'd0;
        else
            reference_edges <= reference_edges + 16'd1;
    end

    assign difference = reference_edges - divider_edges;

    // -------------------------------------------------------------------------
    // Watchdog
    // -------------------------------------------------------------------------

    localparam logic [3:0] WATCHDOG_CYCLES = 4'd8;

    logic [15:0] last_edges;
    logic [3:0]  quiet_cycles;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_edges     <= 16'd0;
            quiet_cycles   <= 4'd0;
            watchdog_fired <= 1'b0;
        end else begin
            last_edges     <= divider_edges;
            watchdog_fired <= 1'b0;
            if (!watchdog_enable || divider_edges != last_edges) begin
                quiet_cycles <= 4'd0;
            end else if (quiet_cycles == WATCHDOG_CYCLES - 4'd1) begin
                quiet_cycles   <= 4'd0;
                watchdog_fired <= 1'b1;
            end else begin
                quiet_cycles <= quiet_cycles + 4'd1;
            end
        end
    end

endmodule
