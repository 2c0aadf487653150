// =============================================================================
// gamrel_div_domain.sv        Divider-clock logic: counter, accumulator, LMS
// =============================================================================
`timescale 1ns / 1ps

module gamrel_div_domain (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,

    // settings, stable behind the handshake
    input  logic        frac_mode,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic        frac_on,
    input  logic        lms_enable,
    input  logic        lms_load_toggle,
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
    output logic        window_toggled,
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

    // The accumulator is held in reset until the loop closes, so it starts
    // from its defined state on the first edge of the closed loop.
    logic       frac_rst_n;
    logic [3:0] frac_p;
    logic [8:0] frac_code;

    assign frac_rst_n = rst_n & frac_on;

    gamrel_frac accumulator (
        .clk       (clk),
        .rst_n     (frac_rst_n),
        .frac_mode (frac_mode),
        .nint      (nint),
        .frac      (frac),
        .gain      (gain),
        .ratio     (ratio),
        .p         (frac_p),
        .code      (frac_code)
    );

    assign p        = frac_on ? frac_p : nint[3:0];
    assign dtc_code = frac_code;

    // Copy of the accumulator state, the residue behind the code on the DTC
    logic [23:0] residue;

    always_ff @(posedge clk or negedge frac_rst_n) begin
        if (!frac_rst_n)
            residue <= 24'hffffff;
        else
            residue <= frac_mode ? residue + frac : 24'd0;
    end

    // -------------------------------------------------------------------------
    // Sampler windows
    // -------------------------------------------------------------------------

    localparam int WINDOW_LOG2 = 4;

    logic                 early_q;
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

    logic load_seen;
    logic lms_run;
    logic frozen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            load_seen <= 1'b0;
        else
            load_seen <= lms_load_toggle;
    end

    assign lms_run = lms_enable & frac_on & frac_mode & recent_toggle;

    gamrel_lms calibration (
        .clk        (clk),
        .rst_n      (rst_n),
        .run        (lms_run),
        .load       (load_seen != lms_load_toggle),
        .gain_init  (gain_init),
        .ratio_init (ratio_init),
        .step       (lms_step),
        .early      (early),
        .residue    (residue),
        .fine       (frac_code[4:0]),
        .gain       (gain),
        .ratio      (ratio),
        .frozen     (frozen)
    );

    // A value held at a limit over 4096 running updates is taken as stuck.
    localparam int STUCK_LOG2 = 12;

    logic                at_limit;
    logic [STUCK_LOG2:0] stuck_count;

    assign at_limit = (gain == 12'd0) || (gain == 12'd4095) ||
                      (ratio <= 9'd192) || (ratio >= 9'd256);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stuck_count <= '0;
        else if (!lms_run || frozen || !at_limit)
            stuck_count <= '0;
        else if (!stuck_count[STUCK_LOG2])
            stuck_count <= stuck_count + 1'b1;
    end

    assign lms_stuck = stuck_count[STUCK_LOG2];

endmodule
