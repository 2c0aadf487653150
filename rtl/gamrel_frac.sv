// =============================================================================
// gamrel_frac.sv              Fractional accumulator and DTC code path
// =============================================================================
`timescale 1ns / 1ps

module gamrel_frac (
    input  logic        clk,
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        run,
    input  logic        frac_mode,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic [11:0] gain,
    input  logic [8:0]  ratio,
    output logic [3:0]  p,
    output logic [8:0]  code,
    output logic [23:0] residue
);

    localparam logic [23:0] ACC_RESET = 24'hffffff;
    localparam int          AHEAD     = 6;
    localparam logic [2:0]  FULL      = 3'd7;

    // -------------------------------------------------------------------------
    // Priming
    // -------------------------------------------------------------------------

    // The word of an edge takes six edges to make, so the words of the first
    // six edges are made while the accumulator is held: the lead restarts
    // from the reset residue, and six edges later the stages hold the words
    // of edges 0 to 5. The fill repeats until the accumulator runs, which it
    // does only from a full pipeline, so it may start up to six edges after
    // run rises. A change of the settings starts the fill again, so a word
    // never mixes two channels.
    logic        frac_mode_seen;
    logic [23:0] frac_seen;
    logic [11:0] gain_seen;
    logic [8:0]  ratio_seen;
    logic [2:0]  fill;
    logic        primed;
    logic        started;
    logic        go;
    logic        seed;

    assign primed = fill == FULL;
    assign go     = run & (started | primed);
    assign seed   = !go & (fill == 3'd0 | primed);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_mode_seen <= 1'b0;
            frac_seen      <= '0;
            gain_seen      <= '0;
            ratio_seen     <= '0;
            fill           <= 3'd0;
            started        <= 1'b0;
        end else begin
            frac_mode_seen <= frac_mode;
            frac_seen      <= frac;
            gain_seen      <= gain;
            ratio_seen     <= ratio;
            started        <= go;
            if (go || {frac_mode, frac, gain, ratio} != {frac_mode_seen, frac_seen, gain_seen, ratio_seen})
                fill <= 3'd0;
            else if (seed)
                fill <= 3'd1;
            else
                fill <= fill + 3'd1;
        end
    end

    // -------------------------------------------------------------------------
    // Lead
    // -------------------------------------------------------------------------

    // The lead edge is six edges ahead of acc. Its residue r arrives early by
    // r x T, so the reference is delayed by (1 - r) x T. The lead holds
    // 1 - r as it runs (0 < 1 - r <= 1, bit 24 set only for r = 0), and the
    // next residue wraps where the fraction reaches 1 - r.
    logic [24:0]      complement;
    logic [24:0]      complement_next;
    logic             wrap;
    logic [AHEAD-1:0] wraps;

    assign complement_next = {complement[23:0] == frac, complement[23:0] - frac};
    assign wrap            = {1'b0, frac} >= complement;

    // -------------------------------------------------------------------------
    // Product
    // -------------------------------------------------------------------------

    // g x (1 - r) in fine steps with 27 fraction bits: the twelve shifted rows
    // are compressed 3 to 2 down to a sum and a carry word, whose addition is
    // the next stage.
    function automatic logic [71:0] compress(input logic [35:0] a, input logic [35:0] b, input logic [35:0] c);
        compress = {a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1};
    endfunction

    logic [35:0] rows [12];
    logic [71:0] level_one [4];
    logic [71:0] level_two [2];
    logic [71:0] level_three [2];
    logic [71:0] level_four;
    logic [71:0] level_five;
    logic [35:0] partial_sum;
    logic [35:0] partial_carry;
    logic [8:0]  ratio_rows;
    logic [10:0] three_rows;
    logic [35:0] product;
    logic [8:0]  ratio_product;
    logic [10:0] three_product;

    for (genvar row = 0; row < 12; row++) begin : partial_rows
        assign rows[row] = gain_seen[row] ? {11'd0, complement} << row : 36'd0;
    end

    for (genvar group = 0; group < 4; group++) begin : first_level
        assign level_one[group] = compress(rows[3 * group], rows[3 * group + 1], rows[3 * group + 2]);
    end

    assign level_two[0]   = compress(level_one[0][71:36], level_one[0][35:0], level_one[1][71:36]);
    assign level_two[1]   = compress(level_one[1][35:0], level_one[2][71:36], level_one[2][35:0]);
    assign level_three[0] = compress(level_two[0][71:36], level_two[0][35:0], level_two[1][71:36]);
    assign level_three[1] = compress(level_two[1][35:0], level_one[3][71:36], level_one[3][35:0]);
    assign level_four     = compress(level_three[0][71:36], level_three[0][35:0], level_three[1][71:36]);
    assign level_five     = compress(level_four[71:36], level_four[35:0], level_three[1][35:0]);

    // -------------------------------------------------------------------------
    // Division
    // -------------------------------------------------------------------------

    // tap = floor(product / ratio) by restoring division, two tap bits a
    // stage against one, two and three times the ratio. The low 24 bits of the
    // partial pass through, since the ratio has none.
    function automatic logic [37:0] divide_pair(input logic [35:0] partial, input logic [8:0] divisor,
                                                input logic [10:0] divisor_three, input int shift);
        logic [13:0] top;
        logic [13:0] one;
        logic [13:0] two;
        logic [13:0] three;
        top   = {2'd0, partial[35:24]};
        one   = {5'd0, divisor} << shift;
        two   = {5'd0, divisor} << (shift + 1);
        three = {3'd0, divisor_three} << shift;
        if (top >= three)
            divide_pair = {2'd3, partial[35:24] - three[11:0], partial[23:0]};
        else if (top >= two)
            divide_pair = {2'd2, partial[35:24] - two[11:0], partial[23:0]};
        else if (top >= one)
            divide_pair = {2'd1, partial[35:24] - one[11:0], partial[23:0]};
        else
            divide_pair = {2'd0, partial};
    endfunction

    logic [37:0] high_pair;
    logic [35:0] high_partial;
    logic [1:0]  high_tap;
    logic [8:0]  ratio_high;
    logic [10:0] three_high;
    logic [37:0] low_pair;
    logic [35:0] remainder;
    logic [3:0]  remainder_tap;
    logic [8:0]  ratio_remainder;

    assign high_pair = divide_pair(product, ratio_product, three_product, 2);
    assign low_pair  = divide_pair(high_partial, ratio_high, three_high, 0);

    // The fed-back error e (under one fine step) raises the tap by one where
    // remainder + e reaches the ratio, and only below tap 15, where the
    // division stops. That needs the gap (ratio - remainder) under one fine
    // step, and then the fraction bits of the remainder plus e must reach the
    // ratio less the remainder's whole steps, a number of 2^24 units held in
    // four bits (reach).
    logic [36:0] gap;
    logic [3:0]  tap;
    logic [2:0]  fraction_top;
    logic [3:0]  reach;
    logic        near;
    logic [4:0]  whole;
    logic [4:0]  whole_next;

    assign gap = {4'd0, ratio_remainder, 24'd0} - {1'b0, remainder};

    // -------------------------------------------------------------------------
    // Stages
    // -------------------------------------------------------------------------

    // Stages carry no reset: the fill writes every one before the
    // accumulator starts.
    always_ff @(posedge clk) begin
        complement <= seed ? 25'd1 : complement_next;
        wraps      <= {wraps[AHEAD-2:0], wrap};

        partial_sum   <= level_five[71:36];
        partial_carry <= level_five[35:0];
        ratio_rows    <= ratio_seen;
        three_rows    <= {2'd0, ratio_seen} + {1'b0, ratio_seen, 1'b0};

        product       <= partial_sum + partial_carry;
        ratio_product <= ratio_rows;
        three_product <= three_rows;

        high_partial <= high_pair[35:0];
        high_tap     <= high_pair[37:36];
        ratio_high   <= ratio_product;
        three_high   <= three_product;

        remainder       <= low_pair[35:0];
        remainder_tap   <= {high_tap, low_pair[37:36]};
        ratio_remainder <= ratio_high;

        tap          <= remainder_tap;
        fraction_top <= remainder[26:24];
        reach        <= ratio_remainder[3:0] - {remainder[27], 3'd0};
        near         <= remainder_tap != 4'd15 && gap[36:27] == 10'd0;
        whole        <= (remainder[35:27] > 9'd31) ? 5'd31 : remainder[31:27];
        whole_next   <= (remainder[35:27] > 9'd30) ? 5'd31 : remainder[31:27] + 5'd1;
    end

    // -------------------------------------------------------------------------
    // Error feedback
    // -------------------------------------------------------------------------

    // The ratio has no bits below 2^24, so the low 24 bits of e never see a
    // raise: they run as a plain accumulator one edge ahead and hand their
    // carry on. The loop itself is the top three bits, a 4-bit add and compare.
    logic [23:0] error_low;
    logic        error_carry;
    logic [2:0]  error;
    logic [3:0]  filled;
    logic        raise;
    logic [2:0]  error_next;
    logic [8:0]  word;

    assign filled     = {1'b0, error} + {1'b0, fraction_top} + {3'd0, error_carry};
    assign raise      = near && filled >= reach;
    assign error_next = raise ? filled[2:0] - reach[2:0] : filled[2:0];
    assign word       = raise     ? {tap + 4'd1, 5'd0} :
                        filled[3] ? {tap, whole_next} : {tap, whole};

    // While held the low bits load the fraction of word 0, the error after it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_low   <= 24'd0;
            error_carry <= 1'b0;
        end else if (go && frac_mode) begin
            {error_carry, error_low} <= {1'b0, error_low} + {1'b0, remainder[23:0]};
        end else begin
            error_low   <= remainder[23:0];
            error_carry <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Accumulator and modulus
    // -------------------------------------------------------------------------

    logic [23:0] acc;
    logic        carry;
    logic [3:0]  p_plain;
    logic [3:0]  p_carry;
    logic [3:0]  p_next;
    logic [8:0]  code_next;

    assign residue = acc;
    assign carry   = frac_mode & wraps[AHEAD-1];

    // modulus Nint + carry, clamped to 16 to 31
    assign p_plain = (nint < 5'd16) ? 4'd0 : nint[3:0];
    assign p_carry = (nint < 5'd15) ? 4'd0 : (nint == 5'd31) ? 4'd15 : nint[3:0] + 4'd1;
    assign p_next  = carry ? p_carry : p_plain;

    // Ratio 29 while held, the lowest ratio in use. The accumulator starts
    // one LSB short of a carry (residue 1), whose word is the converter's reset
    // code 0, so the first comparison after the start already sits on the
    // steady code pattern and a start-up phase error is a pure phase step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc       <= ACC_RESET;
            p         <= 4'd13;
            code_next <= 9'd0;
            error     <= 3'd0;
        end else if (!go) begin
            acc       <= ACC_RESET;
            p         <= 4'd13;
            code_next <= 9'd0;
            error     <= 3'd0;
        end else begin
            acc       <= frac_mode ? acc + frac : 24'd0;
            p         <= p_next;
            code_next <= frac_mode ? word : 9'd0;
            error     <= frac_mode ? error_next : 3'd0;
        end
    end

    // The code moves to the DTC on the falling edge of ref_d, the converter's
    // own output, so every bit changes while the reference is low and after
    // its falling edge has left the chain. With the reference high, an entry
    // that moves up releases the cells below it before the new front arrives
    // and gives ref_d a second rising edge; with the reference low every entry
    // gate is held off whatever the code. The word is ready from the divider's
    // rising edge, about half a reference period before.
    always_ff @(negedge ref_d or negedge rst_n) begin
        if (!rst_n)
            code <= 9'd0;
        else
            code <= code_next;
    end

endmodule
