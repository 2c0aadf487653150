// =============================================================================
// gamrel_regs.sv              Register port, shadow channel and clamps
// =============================================================================
`timescale 1ns / 1ps

module gamrel_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // channel, moved together by a commit
    output logic        commit,
    output logic        frac_mode,
    output logic [4:0]  nint,
    output logic [23:0] frac,

    // settings
    output logic        hold,
    output logic        bank_override,
    output logic        bring_up,
    output logic [3:0]  vg,
    output logic [2:0]  vb,
    output logic [3:0]  vg_kick,
    output logic [2:0]  vb_kick,
    output logic [2:0]  pump_code,
    output logic        pump_auto,
    output logic [4:0]  bank,
    output logic [11:0] gain,
    output logic [8:0]  ratio,
    output logic        lms_load,
    output logic [3:0]  lms_step,
    output logic [4:0]  trim,
    output logic [3:0]  search_log2,
    output logic [3:0]  verify_log2,

    // read-back
    input  logic [11:0] gain_live,
    input  logic [8:0]  ratio_live,
    input  logic [4:0]  trim_live,
    input  logic [15:0] status,
    input  logic [15:0] count
);

    `include "gamrel_reset.svh"

    // -------------------------------------------------------------------------
    // Addresses
    // -------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL      = 4'd0;
    localparam logic [3:0] ADDR_NINT      = 4'd1;
    localparam logic [3:0] ADDR_FRAC_LOW  = 4'd2;
    localparam logic [3:0] ADDR_FRAC_HIGH = 4'd3;
    localparam logic [3:0] ADDR_BIAS      = 4'd4;
    localparam logic [3:0] ADDR_PUMP      = 4'd5;
    localparam logic [3:0] ADDR_BANK      = 4'd6;
    localparam logic [3:0] ADDR_GAIN      = 4'd7;
    localparam logic [3:0] ADDR_RATIO     = 4'd8;
    localparam logic [3:0] ADDR_LMS       = 4'd9;
    localparam logic [3:0] ADDR_TRIM      = 4'd10;
    localparam logic [3:0] ADDR_WINDOW    = 4'd11;
    localparam logic [3:0] ADDR_STATUS    = 4'd12;
    localparam logic [3:0] ADDR_COUNT     = 4'd13;

    // -------------------------------------------------------------------------
    // Clamps
    // -------------------------------------------------------------------------

    localparam logic [4:0] NINT_MIN   = 5'd16;
    localparam logic [8:0] RATIO_MIN  = 9'd192;
    localparam logic [8:0] RATIO_MAX  = 9'd256;
    localparam logic [3:0] WINDOW_MIN = 4'd4;
    localparam logic [3:0] WINDOW_MAX = 4'd12;

    function automatic logic [3:0] clamp_window(input logic [3:0] value);
        if (value < WINDOW_MIN)
            clamp_window = WINDOW_MIN;
        else if (value > WINDOW_MAX)
            clamp_window = WINDOW_MAX;
        else
            clamp_window = value;
    endfunction

    logic [4:0] nint_written;
    logic [8:0] ratio_written;

    assign nint_written  = (wdata[4:0] < NINT_MIN) ? NINT_MIN : wdata[4:0];
    assign ratio_written = (wdata[8:0] < RATIO_MIN) ? RATIO_MIN :
                           (wdata[8:0] > RATIO_MAX) ? RATIO_MAX : wdata[8:0];

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic        frac_mode_shadow;
    logic [4:0]  nint_shadow;
    logic [23:0] frac_shadow;
    logic        gain_fresh;
    logic        ratio_fresh;

    // A written LMS value is fresh until the divider domain's live value
    // shows it, so a second load right behind the first keeps it rather than
    // the live value still on its way back.
    logic [11:0] gain_kept;
    logic [8:0]  ratio_kept;

    assign gain_kept  = gain_fresh ? gain : gain_live;
    assign ratio_kept = ratio_fresh ? ratio : ratio_live;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_mode_shadow <= RESET_FRAC_MODE;
            nint_shadow      <= RESET_NINT;
            frac_shadow      <= RESET_FRAC;
            hold             <= RESET_HOLD;
            bank_override    <= RESET_BANK_OVERRIDE;
            bring_up         <= RESET_BRING_UP;
            vg               <= RESET_VG;
            vb               <= RESET_VB;
            vg_kick          <= RESET_VG_KICK;
            vb_kick          <= RESET_VB_KICK;
            pump_code        <= RESET_PUMP_CODE;
            pump_auto        <= RESET_PUMP_AUTO;
            bank             <= RESET_BANK;
            gain             <= RESET_GAIN;
            ratio            <= RESET_RATIO;
            lms_step         <= RESET_LMS_STEP;
            trim             <= RESET_TRIM;
            search_log2      <= RESET_SEARCH_LOG2;
            verify_log2      <= RESET_VERIFY_LOG2;
            commit           <= 1'b0;
            lms_load         <= 1'b0;
            gain_fresh       <= 1'b0;
            ratio_fresh      <= 1'b0;
        end else begin
            commit   <= 1'b0;
            lms_load <= 1'b0;
            if (gain_live == gain)
                gain_fresh <= 1'b0;
            if (ratio_live == ratio)
                ratio_fresh <= 1'b0;
            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        frac_mode_shadow <= wdata[0];
                        hold             <= wdata[1];
                        bank_override    <= wdata[2];
                        bring_up         <= wdata[3];
                        commit           <= wdata[15];
                    end
                    ADDR_NINT:      nint_shadow        <= nint_written;
                    ADDR_FRAC_LOW:  frac_shadow[15:0]  <= wdata;
                    ADDR_FRAC_HIGH: frac_shadow[23:16] <= wdata[7:0];
                    ADDR_BIAS: begin
                        vg      <= wdata[3:0];
                        vb      <= wdata[6:4];
                        vg_kick <= wdata[11:8];
                        vb_kick <= wdata[14:12];
                    end
                    ADDR_PUMP: begin
                        pump_code <= wdata[2:0];
                        pump_auto <= wdata[3];
                    end
                    ADDR_BANK: bank <= wdata[4:0];
                    // A load sets both LMS values, so the one not written
                    // keeps its live value.
                    ADDR_GAIN: begin
                        gain       <= wdata[11:0];
                        gain_fresh <= 1'b1;
                        ratio      <= ratio_kept;
                        lms_load   <= 1'b1;
                    end
                    ADDR_RATIO: begin
                        gain        <= gain_kept;
                        ratio       <= ratio_written;
                        ratio_fresh <= 1'b1;
                        lms_load    <= 1'b1;
                    end
                    ADDR_LMS:  lms_step <= wdata[3:0];
                    ADDR_TRIM: trim     <= wdata[4:0];
                    ADDR_WINDOW: begin
                        search_log2 <= clamp_window(wdata[3:0]);
                        verify_log2 <= clamp_window(wdata[7:4]);
                    end
                    default: ;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Active channel
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_mode <= RESET_FRAC_MODE;
            nint      <= RESET_NINT;
            frac      <= RESET_FRAC;
        end else if (commit) begin
            frac_mode <= frac_mode_shadow;
            nint      <= nint_shadow;
            frac      <= frac_shadow;
        end
    end

    // -------------------------------------------------------------------------
    // Read-back
    // -------------------------------------------------------------------------

    always_comb begin
        case (addr)
            ADDR_CTRL:      rdata = {12'd0, bring_up, bank_override, hold, frac_mode_shadow};
            ADDR_NINT:      rdata = {11'd0, nint_shadow};
            ADDR_FRAC_LOW:  rdata = frac_shadow[15:0];
            ADDR_FRAC_HIGH: rdata = {8'd0, frac_shadow[23:16]};
            ADDR_BIAS:      rdata = {1'b0, vb_kick, vg_kick, 1'b0, vb, vg};
            ADDR_PUMP:      rdata = {12'd0, pump_auto, pump_code};
            ADDR_BANK:      rdata = {11'd0, bank};
            ADDR_GAIN:      rdata = {4'd0, gain_live};
            ADDR_RATIO:     rdata = {7'd0, ratio_live};
            ADDR_LMS:       rdata = {12'd0, lms_step};
            ADDR_TRIM:      rdata = {11'd0, trim_live};
            ADDR_WINDOW:    rdata = {8'd0, verify_log2, search_log2};
            ADDR_STATUS:    rdata = status;
            ADDR_COUNT:     rdata = count;
            default:        rdata = 16'd0;
        endcase
    end

endmodule
