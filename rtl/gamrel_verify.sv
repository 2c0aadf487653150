// =============================================================================
// gamrel_verify.sv            Verify decision and pump-code search
// =============================================================================
`timescale 1ns / 1ps

// The verify decision is combinational. The pump code keeps Icp x local
// slope x 1.2 V at 2.70 x 2^w counts, with Icp = 125 uA x (2 + code) and the
// local slope taken as the mean slope over the verify span times the
// varactor's shape at the target's eighth of the span. One subtractor serves
// every comparison of the search, and the code holds its previous value
// until done.
module gamrel_verify (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] count_low,
    input  logic [15:0] count_high,
    input  logic [4:0]  nint,
    input  logic [47:0] target,
    input  logic [3:0]  log2,
    output logic        target_below,
    output logic        target_above,
    input  logic        start,
    output logic        done,
    output logic [2:0]  eighth,
    output logic [2:0]  code
);

    `include "gamrel_reset.svh"

    // Each threshold sits halfway between codes (2.70 x 2^7).
    localparam logic [8:0] PUMP_LIMIT = 9'd345;

    // -------------------------------------------------------------------------
    // Verify decision
    // -------------------------------------------------------------------------

    // The span is one product and the top end the low end plus the span. With
    // the span as the difference of two products ABC took minutes here.
    logic [15:0] count_min;
    logic [15:0] count_max;
    logic [20:0] scaled_min;
    logic [20:0] span;
    logic [20:0] scaled_max;

    assign count_min  = (count_low < count_high) ? count_low : count_high;
    assign count_max  = (count_low < count_high) ? count_high : count_low;
    assign scaled_min = count_min * nint;
    assign span       = (count_max - count_min) * nint;
    assign scaled_max = scaled_min + span;

    // the target below or above the middle half of the verify span
    logic [47:0] quarter_low;
    logic [47:0] quarter_high;
    logic [47:0] target_times_4;

    assign quarter_low    = {1'b0, (scaled_min * 23'd3) + {2'd0, scaled_max}, 24'd0};
    assign quarter_high   = {1'b0, {2'd0, scaled_min} + (scaled_max * 23'd3), 24'd0};
    assign target_times_4 = target << 2;
    assign target_below   = target_times_4 < quarter_low;
    assign target_above   = target_times_4 > quarter_high;

    // -------------------------------------------------------------------------
    // Search operands
    // -------------------------------------------------------------------------

    // 8 x target in units of 2^24, floored: every term it is compared with is
    // a whole multiple of 2^24, so the floor changes no comparison.
    logic [26:0] target_eighths;
    logic [23:0] limit;

    assign target_eighths = target[47:21];
    assign limit          = {15'd0, PUMP_LIMIT} << log2;

    // local over mean slope by eighth, sixteenths
    logic [4:0]  shape;
    logic [25:0] shaped;

    always_comb begin
        case (eighth)
            3'd0, 3'd7: shape = 5'd13;
            3'd1:       shape = 5'd16;
            3'd2, 3'd5: shape = 5'd17;
            3'd6:       shape = 5'd15;
            default:    shape = 5'd18;
        endcase
    end

    assign shaped = span * shape;

    // -------------------------------------------------------------------------
    // Subtractor
    // -------------------------------------------------------------------------

    // Steps 1 to 7 subtract the span from 8 x target - 8 x low, once for each
    // eighth passed. Step 8 loads limit - 16 x shaped, and steps 9 to 15 take
    // 4 x shaped and then 8 x shaped, so step 9 + c leaves
    // limit - 4 (5 + 2c) x shaped, not negative while code c passes. A
    // negative difference is not kept, so the remainder never wraps.
    localparam logic [3:0] LOAD_CODE = 4'd8;
    localparam logic [3:0] LAST      = 4'd15;

    logic               busy;
    logic [3:0]         step;
    logic signed [31:0] remainder;
    logic [2:0]         code_count;
    logic signed [31:0] minuend;
    logic signed [31:0] subtrahend;
    logic signed [31:0] difference;
    logic               passed;

    always_comb begin
        if (start) begin
            minuend    = 32'(target_eighths);
            subtrahend = 32'({scaled_min, 3'd0});
        end else if (step == LOAD_CODE) begin
            minuend    = 32'(limit);
            subtrahend = 32'({shaped, 4'd0});
        end else begin
            minuend    = remainder;
            if (step < LOAD_CODE)
                subtrahend = 32'(span);
            else if (step == LOAD_CODE + 4'd1)
                subtrahend = 32'({shaped, 2'd0});
            else
                subtrahend = 32'({shaped, 3'd0});
        end
    end

    assign difference = minuend - subtrahend;
    assign passed     = !difference[31];

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            step       <= 4'd0;
            remainder  <= 32'sd0;
            eighth     <= 3'd0;
            code_count <= 3'd0;
            done       <= 1'b0;
            code       <= RESET_PUMP_CODE;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy       <= 1'b1;
                step       <= 4'd1;
                remainder  <= difference;
                eighth     <= 3'd0;
                code_count <= 3'd0;
            end else if (busy) begin
                step <= step + 4'd1;
                if (step == LOAD_CODE) begin
                    remainder <= difference;
                end else if (passed) begin
                    remainder <= difference;
                    if (step < LOAD_CODE)
                        eighth <= eighth + 3'd1;
                    else
                        code_count <= code_count + 3'd1;
                end
                if (step == LAST) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    code <= code_count + 3'(passed);
                end
            end
        end
    end

endmodule
