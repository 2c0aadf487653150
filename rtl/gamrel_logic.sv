// =============================================================================
// gamrel_logic.sv             Gamrel logic top
// =============================================================================
`timescale 1ns / 1ps

module gamrel_logic (
    input  logic        ref_clk,
    input  logic        refd_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  logic        early,
    output logic        bias_en,
    output logic        preset,
    output logic [1:0]  preset_level,
    output logic        pump_on,
    output logic [2:0]  pump_code,
    output logic [4:0]  bank,
    output logic [3:0]  vg,
    output logic [2:0]  vb,
    output logic [4:0]  trim,
    output logic [3:0]  p,
    output logic [8:0]  dtc_code,
    output logic        lock
);

    `include "gamrel_reset.svh"

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------

    logic ref_rst_n;
    logic div_rst_n;

    gamrel_reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    gamrel_reset_sync div_reset (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .rst_sync_n (div_rst_n)
    );

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic        commit;
    logic        frac_mode;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic        hold;
    logic        bank_override;
    logic        bring_up;
    logic [3:0]  vg_register;
    logic [2:0]  vb_register;
    logic [3:0]  vg_kick;
    logic [2:0]  vb_kick;
    logic [2:0]  pump_register;
    logic        pump_auto;
    logic [4:0]  bank_register;
    logic [11:0] gain_register;
    logic [8:0]  ratio_register;
    logic        lms_load;
    logic [3:0]  lms_step;
    logic [4:0]  trim_register;
    logic [3:0]  search_log2;
    logic [3:0]  verify_log2;
    logic [11:0] gain_live;
    logic [8:0]  ratio_live;
    logic [15:0] status;
    logic [15:0] window_count;

    gamrel_regs registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .commit        (commit),
        .frac_mode     (frac_mode),
        .nint          (nint),
        .frac          (frac),
        .hold          (hold),
        .bank_override (bank_override),
        .bring_up      (bring_up),
        .vg            (vg_register),
        .vb            (vb_register),
        .vg_kick       (vg_kick),
        .vb_kick       (vb_kick),
        .pump_code     (pump_register),
        .pump_auto     (pump_auto),
        .bank          (bank_register),
        .gain          (gain_register),
        .ratio         (ratio_register),
        .lms_load      (lms_load),
        .lms_step      (lms_step),
        .trim          (trim_register),
        .search_log2   (search_log2),
        .verify_log2   (verify_log2),
        .gain_live     (gain_live),
        .ratio_live    (ratio_live),
        .trim_live     (trim),
        .status        (status),
        .count         (window_count)
    );

    // -------------------------------------------------------------------------
    // Counter
    // -------------------------------------------------------------------------

    logic [15:0] edge_gray;
    logic        window_start;
    logic [3:0]  window_log2;
    logic        window_done;
    logic [15:0] difference;
    logic        watchdog_enable;
    logic        watchdog_fired;

    gamrel_count counter (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .edge_gray       (edge_gray),
        .start           (window_start),
        .window_log2     (window_log2),
        .done            (window_done),
        .count           (window_count),
        .difference      (difference),
        .watchdog_enable (watchdog_enable),
        .watchdog_fired  (watchdog_fired)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic [1:0] sampler_window;
    logic       sampler_early;
    logic       lms_stuck;
    logic       frac_on;
    logic       lms_enable;

    gamrel_sequencer sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .commit          (commit),
        .frac_mode       (frac_mode),
        .nint            (nint),
        .frac            (frac),
        .hold            (hold),
        .bank_override   (bank_override),
        .bring_up        (bring_up),
        .vg_register     (vg_register),
        .vb_register     (vb_register),
        .vg_kick         (vg_kick),
        .vb_kick         (vb_kick),
        .pump_register   (pump_register),
        .pump_auto       (pump_auto),
        .bank_register   (bank_register),
        .trim_register   (trim_register),
        .search_log2     (search_log2),
        .verify_log2     (verify_log2),
        .window_start    (window_start),
        .window_log2     (window_log2),
        .window_done     (window_done),
        .window_count    (window_count),
        .difference      (difference),
        .watchdog_enable (watchdog_enable),
        .watchdog_fired  (watchdog_fired),
        .sampler_window  (sampler_window),
        .sampler_early   (sampler_early),
        .lms_stuck       (lms_stuck),
        .bias_en         (bias_en),
        .preset          (preset),
        .preset_level    (preset_level),
        .pump_on         (pump_on),
        .pump_code       (pump_code),
        .bank            (bank),
        .vg              (vg),
        .vb              (vb),
        .trim            (trim),
        .frac_on         (frac_on),
        .lms_enable      (lms_enable),
        .lock            (lock),
        .status          (status)
    );

    // -------------------------------------------------------------------------
    // Crossings
    // -------------------------------------------------------------------------

    // reference to divider: channel, loop state and LMS settings
    localparam int SETTINGS_WIDTH = 1 + 5 + 24 + 1 + 1 + 4 + 12 + 9 + 4;

    logic [3:0]  load_count;
    logic        div_frac_mode;
    logic [4:0]  div_nint;
    logic [23:0] div_frac;
    logic        div_frac_on;
    logic        div_lms_enable;
    logic [3:0]  div_load_count;
    logic [11:0] div_gain_init;
    logic [8:0]  div_ratio_init;
    logic [3:0]  div_lms_step;

    // Loads are counted rather than toggled, so two loads that reach the
    // divider domain in one transfer still make a load there.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            load_count <= 4'd0;
        else if (lms_load)
            load_count <= load_count + 4'd1;
    end

    gamrel_mirror #(
        .WIDTH (SETTINGS_WIDTH),
        .RESET ({RESET_FRAC_MODE, RESET_NINT, RESET_FRAC, 1'b0, 1'b0, 4'd0, RESET_GAIN, RESET_RATIO,
                 RESET_LMS_STEP})
    ) settings_crossing (
        .src_clk   (ref_clk),
        .src_rst_n (ref_rst_n),
        .src_data  ({frac_mode, nint, frac, frac_on, lms_enable, load_count,
                     gain_register, ratio_register, lms_step}),
        .dst_clk   (div_clk),
        .dst_rst_n (div_rst_n),
        .dst_data  ({div_frac_mode, div_nint, div_frac, div_frac_on, div_lms_enable,
                     div_load_count, div_gain_init, div_ratio_init, div_lms_step})
    );

    // divider to reference: live LMS values and sampler windows
    localparam int STATUS_WIDTH = 12 + 9 + 2 + 1 + 1;

    logic [11:0] div_gain;
    logic [8:0]  div_ratio;
    logic [1:0]  div_window;
    logic        div_window_early;
    logic        div_lms_stuck;

    gamrel_mirror #(
        .WIDTH (STATUS_WIDTH),
        .RESET ({RESET_GAIN, RESET_RATIO, 2'd0, 1'b0, 1'b0})
    ) status_crossing (
        .src_clk   (div_clk),
        .src_rst_n (div_rst_n),
        .src_data  ({div_gain, div_ratio, div_window, div_window_early, div_lms_stuck}),
        .dst_clk   (ref_clk),
        .dst_rst_n (ref_rst_n),
        .dst_data  ({gain_live, ratio_live, sampler_window, sampler_early, lms_stuck})
    );

    // -------------------------------------------------------------------------
    // Divider domain
    // -------------------------------------------------------------------------

    gamrel_div_domain divider_domain (
        .clk             (div_clk),
        .ref_d           (refd_clk),
        .rst_n           (div_rst_n),
        .early           (early),
        .frac_mode       (div_frac_mode),
        .nint            (div_nint),
        .frac            (div_frac),
        .frac_on         (div_frac_on),
        .lms_enable      (div_lms_enable),
        .lms_load_count  (div_load_count),
        .gain_init       (div_gain_init),
        .ratio_init      (div_ratio_init),
        .lms_step        (div_lms_step),
        .p               (p),
        .dtc_code        (dtc_code),
        .edge_gray       (edge_gray),
        .gain            (div_gain),
        .ratio           (div_ratio),
        .window_index    (div_window),
        .window_early    (div_window_early),
        .lms_stuck       (div_lms_stuck)
    );

endmodule
