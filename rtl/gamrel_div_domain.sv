// =============================================================================
// gamrel_div_domain.sv        Divider-clock logic: counter, accumulator, LMS
// =============================================================================
`timescale 1ns / 1ps

module gamrel_div_domain (
    input  logic        clk,
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        early,

    // settings, stable behind the handshake
    input  logic        frac_mode,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic        frac_on,
    input  logic        lms_enable,
    input  logic [3:0]  lms_load_count,
    input  logic [11:0] gain_init,
    input  logic [8:0]  ratio_init,
    input  logic [3:0]  lms_step,

    // analog controls
    output logic [3:0]  p,
    output logic [8:0]  dtc_code,

    // to the reference domain
    output logic [15:0] edge_gray,
    output logic [11:0] gain,
    output logic [8:0]  ratio,
    output logic [1:0]  window_index,
    output logic        window_early,
    output logic        lms_stuck
);

    // -------------------------------------------------------------------------
    // Edge counter
    // -------------------------------------------------------------------------

    logic [15:0] edge_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= 16'd0;
            edge_gray  <= 16'd0;
        end else begin
            edge_count <= edge_count + 16'd1;
            edge_gray  <= (edge_count + 16'd1) ^ ((edge_count + 16'd1) >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Accumulator and DTC word
    // -------------------------------------------------------------------------

    // The accumulator is held until the loop closes and starts from its
    // defined state on an edge of the closed loop.
    logic [3:0]  frac_p;
    logic [8:0]  frac_code;
    logic [23:0] residue;

    gamrel_frac accumulator (
        .clk       (clk),
        .ref_d     (ref_d),
        .rst_n     (rst_n),
        .run       (frac_on),
        .frac_mode (frac_mode),
        .nint      (nint),
        .frac      (frac),
        .gain      (gain),
        .ratio     (ratio),
        .p         (frac_p),
        .code      (frac_code),
        .residue   (residue)
    );

    assign p        = frac_on ? frac_p : nint[3:0];
    assign dtc_code = frac_code;

    // residue_q moves with the code on the falling edge of ref_d, so the pair
    // (residue_q, fine_q) always belongs to the word on the DTC.
    logic [23:0] residue_q;
    logic [4:0]  fine_q;

    always_ff @(negedge ref_d or negedge rst_n) begin
        if (!rst_n)
            residue_q <= 24'hffffff;
        else
            residue_q <= residue;
    end

    assign fine_q = frac_code[4:0];

    // -------------------------------------------------------------------------
    // Sampler windows
    // -------------------------------------------------------------------------

    localparam int WINDOW_LOG2 = 4;

    logic                 early_q;
    logic                 window_toggled;
    logic [WINDOW_LOG2-1:0] window_cycle;
    logic [WINDOW_LOG2:0]   early_total;
    logic                 toggled;
    logic                 recent_toggle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_q        <= 1'b0;
            window_cycle   <= '0;
            early_total    <= '0;
            toggled        <= 1'b0;
            window_index   <= 2'd0;
            window_early   <= 1'b0;
            window_toggled <= 1'b0;
            recent_toggle  <= 1'b0;
        end else begin
            early_q      <= early;
            window_cycle <= window_cycle + 1'b1;
            if (&window_cycle) begin
                window_index   <= window_index + 2'd1;
                window_early   <= (early_total + early_q) > (1 << (WINDOW_LOG2 - 1));
                window_toggled <= toggled | (early_q != early);
                recent_toggle  <= toggled | (early_q != early) | window_toggled;
                early_total    <= '0;
                toggled        <= 1'b0;
            end else begin
                early_total <= early_total + early_q;
                toggled     <= toggled | (early_q != early);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Calibration
    // -------------------------------------------------------------------------

    logic [3:0] load_seen;
    logic lms_run;
    logic frozen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            load_seen <= 4'd0;
        else
            load_seen <= lms_load_count;
    end

    assign lms_run = lms_enable & frac_on & frac_mode & recent_toggle;

    // The sampler's bit on comparison k arrives after divider edge k and is
    // registered into early_q on edge k + 1, so the LMS sees it on edge k + 2
    // and pairs it with regressors delayed by its LATENCY of 2.
    gamrel_lms #(.LATENCY(2)) calibration (
        .clk        (clk),
        .rst_n      (rst_n),
        .run        (lms_run),
        .load       (load_seen != lms_load_count),
        .gain_init  (gain_init),
        .ratio_init (ratio_init),
        .step       (lms_step),
        .early      (early_q),
        .residue    (residue_q),
        .fine       (fine_q),
        .clear      (!lms_enable),
        .gain       (gain),
        .ratio      (ratio),
        .frozen     (frozen),
        .stuck      (lms_stuck)
    );

endmodule
