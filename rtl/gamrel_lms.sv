// =============================================================================
// gamrel_lms.sv               Sign-sign LMS of the DTC gain and tap ratio
// =============================================================================
`timescale 1ns / 1ps

module gamrel_lms #(
    parameter int LATENCY = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        load,
    input  logic [11:0] gain_init,
    input  logic [8:0]  ratio_init,
    input  logic [3:0]  step,
    input  logic        early,
    input  logic [23:0] residue,
    input  logic [4:0]  fine,
    input  logic        clear,
    output logic [11:0] gain,
    output logic [8:0]  ratio,
    output logic        frozen,
    output logic        stuck
);

    `include "gamrel_reset.svh"

    localparam logic signed [10:0] RATIO_MIN   = 11'sd192;
    localparam logic signed [10:0] RATIO_MAX   = 11'sd256;
    localparam logic signed [13:0] GAIN_MAX    = 14'sd4095;
    localparam logic signed [28:0] DEAD_ZONE   = 29'sd16777216;
    localparam logic signed [29:0] PULSE_DEAD  = 30'sd41943040;
    localparam logic signed [16:0] RATIO_DEAD  = 17'sd1024;

    // -------------------------------------------------------------------------
    // Regressor delay
    // -------------------------------------------------------------------------

    // early at a rising edge is the sampler's decision on the comparison
    // LATENCY divider edges earlier, so the residue and fine code behind that
    // comparison are taken from the same depth.
    logic [23:0] residue_line [LATENCY];
    logic [4:0]  fine_line    [LATENCY];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < LATENCY; index++) begin
                residue_line[index] <= 24'd0;
                fine_line[index]    <= 5'd0;
            end
        end else begin
            residue_line[0] <= residue;
            fine_line[0]    <= fine;
            for (int index = 1; index < LATENCY; index++) begin
                residue_line[index] <= residue_line[index - 1];
                fine_line[index]    <= fine_line[index - 1];
            end
        end
    end

    // -------------------------------------------------------------------------
    // High-pass regressors
    // -------------------------------------------------------------------------

    // Each mean tracks with a shift of 4; regressors are scaled by 16. The
    // residue passes a second section, so that a ramp reads zero and a wrap
    // reads a pulse that reverses after 16 cycles, as the loop's error does.
    // The dead zone stays on the first section, which is flat on a ramp. A
    // vote also needs the second section outside PULSE_DEAD (2.5 x 2^24):
    // after a wrap of 2^28 it holds the pulse's first lobe, eleven cycles
    // in which the loop's error still carries the wrap's step, and cuts the
    // zero crossing and the reversed lobe (at most 0.144 of the wrap, 3.9e7),
    // where the sampler reads the loop's own settling. On a word near an
    // integer the gain then votes eleven times a wrap, not 43.
    logic [27:0]        gain_mean;
    logic signed [28:0] gain_mean2;
    logic signed [28:0] gain_first;
    logic signed [29:0] gain_regressor;
    logic signed [29:0] gain_mean_next;
    logic signed [29:0] gain_mean2_next;
    logic               dead;

    assign gain_first      = $signed({1'b0, residue_line[LATENCY - 1], 4'd0}) - $signed({1'b0, gain_mean});
    assign gain_regressor  = gain_first - gain_mean2;
    assign gain_mean_next  = $signed({2'b00, gain_mean}) + (gain_first >>> 4);
    assign gain_mean2_next = gain_mean2 + (gain_regressor >>> 4);
    assign dead            = ((gain_first > -DEAD_ZONE) && (gain_first < DEAD_ZONE))
                          || ((gain_regressor > -PULSE_DEAD) && (gain_regressor < PULSE_DEAD));

    logic signed [15:0] ratio_mean;
    logic signed [14:0] ratio_sample;
    logic signed [16:0] ratio_regressor;
    logic signed [16:0] ratio_mean_next;

    assign ratio_sample    = ($signed({6'd0, fine_line[LATENCY - 1], 4'd0}) - $signed({6'd0, ratio})) <<< 4;
    assign ratio_regressor = ratio_sample - ratio_mean;
    assign ratio_mean_next = ratio_mean + (ratio_regressor >>> 4);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_mean  <= 28'd0;
            gain_mean2 <= 29'sd0;
            ratio_mean <= 16'sd0;
            frozen     <= 1'b1;
        end else begin
            gain_mean  <= gain_mean_next[27:0];
            gain_mean2 <= gain_mean2_next[28:0];
            ratio_mean <= ratio_mean_next[15:0];
            frozen     <= dead;
        end
    end

    // -------------------------------------------------------------------------
    // Ratio hold
    // -------------------------------------------------------------------------

    // On a word near a fraction of small denominator q the residue runs as q
    // slow ramps, the fine code follows them and carries nothing the gain does
    // not, so p holds while the residue lies within 1/64 of one of the last 8
    // residues, and for the first 8 edges after a load, before the history
    // holds the new word. p also holds while the fine code lies within 4
    // steps of its mean, where a tap error hardly shows against the gain's.
    localparam int REPEATS = 8;

    logic [7:0] residue_tops [REPEATS];
    logic [7:0] top_step     [REPEATS];
    logic [3:0] filled;
    logic       hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < REPEATS; index++)
                residue_tops[index] <= 8'd0;
            filled <= 4'd0;
        end else begin
            residue_tops[0] <= residue[23:16];
            for (int index = 1; index < REPEATS; index++)
                residue_tops[index] <= residue_tops[index - 1];
            if (load)
                filled <= 4'd0;
            else if (filled != 4'(REPEATS))
                filled <= filled + 4'd1;
        end
    end

    always_comb begin
        hold = filled != 4'(REPEATS);
        for (int index = 0; index < REPEATS; index++) begin
            top_step[index] = residue[23:16] - residue_tops[index];
            if (top_step[index][7:2] == 6'b000000 || top_step[index][7:2] == 6'b111111)
                hold = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Gears
    // -------------------------------------------------------------------------

    // Gears 0 to 3 move g by 8, 4, 2 and 1 register steps a vote. A gear ends
    // after a window of 64 votes whose net votes of g and of p both stay under
    // 16, and a window with more starts again in the same gear. Windows count
    // votes, not edges: a word near an integer votes only after its wraps,
    // about eleven times each, and a window of edges would always read
    // balanced there and leave gear 0 before the gain has moved. A load starts
    // in gear 0 and clears trained; a clear (the LMS off, or the centring)
    // restarts in gear 0 until the LMS has once reached gear 3, and in gear 3
    // after that, so that a trained gain is not shaken by eight-step votes on
    // a new channel, where a wrap may come only every 10 000 edges.
    localparam logic [1:0]        GEAR_LAST    = 2'd3;
    localparam int                GEAR_LOG2    = 6;
    localparam logic signed [7:0] GEAR_BALANCE = 8'sd16;

    logic [1:0]           gear;
    logic [GEAR_LOG2-1:0] gear_count;
    logic                 trained;
    logic [6:0]           gain_step;

    assign gain_step = {3'd0, step} << (GEAR_LAST - gear);

    // -------------------------------------------------------------------------
    // Votes
    // -------------------------------------------------------------------------

    // g's vote is sign(early) x sign(regressor), which lowers a gain that is
    // high; p's vote is against its product, so a short tap lowers p.
    logic               gain_up;
    logic               ratio_down;
    logic               ratio_still;
    logic signed [13:0] gain_sum;
    logic signed [10:0] ratio_sum;
    logic [11:0]        gain_next;
    logic [8:0]         ratio_next;
    logic [8:0]         ratio_load;

    assign gain_up     = early == !gain_regressor[29];
    assign ratio_still = hold || (ratio_regressor >= -RATIO_DEAD && ratio_regressor <= RATIO_DEAD);
    assign ratio_down  = early == (ratio_regressor > 17'sd0);

    assign gain_sum  = gain_up ? $signed({2'b00, gain}) + $signed({7'd0, gain_step})
                               : $signed({2'b00, gain}) - $signed({7'd0, gain_step});
    assign ratio_sum = ratio_still ? $signed({2'b00, ratio})
                     : ratio_down  ? $signed({2'b00, ratio}) - $signed({7'd0, step})
                                   : $signed({2'b00, ratio}) + $signed({7'd0, step});

    assign gain_next  = (gain_sum < 14'sd0) ? 12'd0 : (gain_sum > GAIN_MAX) ? 12'd4095 : gain_sum[11:0];
    assign ratio_next = (ratio_sum < RATIO_MIN) ? 9'd192 : (ratio_sum > RATIO_MAX) ? 9'd256 : ratio_sum[8:0];
    assign ratio_load = (ratio_init < 9'd192) ? 9'd192 : (ratio_init > 9'd256) ? 9'd256 : ratio_init;

    // updates: running edges outside the dead zone
    logic running;
    logic update;

    assign running = run && step != 4'd0;
    assign update  = running && !dead;

    // p moves once its net votes reach 16, so that it runs far slower than g.
    // A step of p shifts the delay scale as much as about six steps of g, and
    // on a converter with uneven steps a p that moved on every vote walked
    // with g along the line of constant delay.
    localparam logic signed [6:0] RATIO_NEED = 7'sd16;

    logic signed [5:0] ratio_votes;
    logic signed [6:0] ratio_tally;
    logic              ratio_move;

    assign ratio_tally = ratio_still ? 7'(ratio_votes)
                       : ratio_down  ? 7'(ratio_votes) - 7'sd1 : 7'(ratio_votes) + 7'sd1;
    assign ratio_move  = ratio_tally == RATIO_NEED || ratio_tally == -RATIO_NEED;

    // net votes in the gear's window
    logic signed [7:0] gain_net;
    logic signed [7:0] ratio_net;
    logic signed [7:0] gain_net_next;
    logic signed [7:0] ratio_net_next;
    logic              balanced;

    assign gain_net_next  = !update ? gain_net : gain_up ? gain_net + 8'sd1 : gain_net - 8'sd1;
    assign ratio_net_next = !update || ratio_still ? ratio_net
                          : ratio_down ? ratio_net - 8'sd1 : ratio_net + 8'sd1;
    assign balanced       = gain_net_next > -GEAR_BALANCE && gain_net_next < GEAR_BALANCE
                         && ratio_net_next > -GEAR_BALANCE && ratio_net_next < GEAR_BALANCE;

    // -------------------------------------------------------------------------
    // Updates
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain        <= RESET_GAIN;
            ratio       <= RESET_RATIO;
            gear        <= 2'd0;
            gear_count  <= '0;
            trained     <= 1'b0;
            ratio_votes <= 6'sd0;
            gain_net    <= 8'sd0;
            ratio_net   <= 8'sd0;
        end else if (load || clear) begin
            if (load) begin
                gain    <= gain_init;
                ratio   <= ratio_load;
                trained <= 1'b0;
            end
            gear        <= (trained && !load) ? GEAR_LAST : 2'd0;
            gear_count  <= '0;
            ratio_votes <= 6'sd0;
            gain_net    <= 8'sd0;
            ratio_net   <= 8'sd0;
        end else begin
            if (update) begin
                gain <= gain_next;
                if (ratio_move) begin
                    ratio       <= ratio_next;
                    ratio_votes <= 6'sd0;
                end else begin
                    ratio_votes <= ratio_tally[5:0];
                end
            end

            if (update && gear != GEAR_LAST) begin
                gear_count <= gear_count + 1'b1;
                if (&gear_count) begin
                    if (balanced) begin
                        gear <= gear + 2'd1;
                        if (gear == GEAR_LAST - 2'd1)
                            trained <= 1'b1;
                    end
                    gain_net  <= 8'sd0;
                    ratio_net <= 8'sd0;
                end else begin
                    gain_net  <= gain_net_next;
                    ratio_net <= ratio_net_next;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stuck count
    // -------------------------------------------------------------------------

    // An update whose gain or moving ratio vote a clamp cut counts up, any
    // other update counts down. A ratio on hold casts no vote, so a ratio that
    // rests at a limit on hold is never counted. Sign-sign votes step off even
    // a far limit now and then, hence the count down rather than a clear.
    localparam int STUCK_LOG2 = 12;

    logic                gain_cut;
    logic                ratio_cut;
    logic [STUCK_LOG2:0] stuck_count;

    assign gain_cut  = (gain_sum < 14'sd0) || (gain_sum > GAIN_MAX);
    assign ratio_cut = !ratio_still && ((ratio_sum < RATIO_MIN) || (ratio_sum > RATIO_MAX));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stuck_count <= '0;
        else if (clear || load)
            stuck_count <= '0;
        else if (!update || stuck_count[STUCK_LOG2])
            stuck_count <= stuck_count;
        else if (gain_cut || ratio_cut)
            stuck_count <= stuck_count + 1'b1;
        else if (stuck_count != '0)
            stuck_count <= stuck_count - 1'b1;
    end

    assign stuck = stuck_count[STUCK_LOG2];

endmodule
