// =============================================================================
// gamrel_sequencer.sv         Start-up, band search, lock and calibration
// =============================================================================
`timescale 1ns / 1ps

module gamrel_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // registers
    input  logic        commit,
    input  logic        frac_mode,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic        hold,
    input  logic        bank_override,
    input  logic        bring_up,
    input  logic [3:0]  vg_register,
    input  logic [2:0]  vb_register,
    input  logic [3:0]  vg_kick,
    input  logic [2:0]  vb_kick,
    input  logic [2:0]  pump_register,
    input  logic        pump_auto,
    input  logic [4:0]  bank_register,
    input  logic [4:0]  trim_register,
    input  logic [3:0]  search_log2,
    input  logic [3:0]  verify_log2,

    // counter
    output logic        window_start,
    output logic [3:0]  window_log2,
    input  logic        window_done,
    input  logic [15:0] window_count,
    input  logic [15:0] difference,
    output logic        watchdog_enable,
    input  logic        watchdog_fired,

    // sampler and calibration, from the divider domain
    input  logic [1:0]  sampler_window,
    input  logic        sampler_early,
    input  logic        lms_stuck,

    // controls
    output logic        bias_en,
    output logic        preset,
    output logic [1:0]  preset_level,
    output logic        pump_on,
    output logic [2:0]  pump_code,
    output logic [4:0]  bank,
    output logic [3:0]  vg,
    output logic [2:0]  vb,
    output logic [4:0]  trim,
    output logic        frac_on,
    output logic        lms_enable,
    output logic        lock,
    output logic [15:0] status
);

    `include "gamrel_reset.svh"

    // -------------------------------------------------------------------------
    // States and times
    // -------------------------------------------------------------------------

    localparam logic [3:0] BIAS      = 4'd0;
    localparam logic [3:0] KICK      = 4'd1;
    localparam logic [3:0] TRIM      = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] VERIFY    = 4'd4;
    localparam logic [3:0] CLOSE     = 4'd5;
    localparam logic [3:0] LOCK      = 4'd6;
    localparam logic [3:0] CENTRE    = 4'd7;
    localparam logic [3:0] CALIBRATE = 4'd8;
    localparam logic [3:0] FAILED    = 4'd9;

    // reference cycles
    localparam logic [11:0] BIAS_CYCLES   = 12'd100;
    localparam logic [11:0] KICK_CYCLES   = 12'd50;
    localparam logic [11:0] TRIM_CYCLES   = 12'd10;
    localparam logic [11:0] SETTLE_CYCLES = 12'd24;
    localparam logic [11:0] CLOSE_CYCLES  = 12'd16;
    localparam logic [11:0] LOCK_CYCLES   = 12'd2000;
    localparam logic [11:0] CENTRE_CYCLES = 12'd2000;

    // The longest legal trim is 15 steps, from code 15 to code 0.
    localparam logic [4:0]  TRIM_STEPS    = 5'd16;

    localparam logic [3:0]  LOCK_LOG2      = 4'd8;
    localparam logic [1:0]  RETRIES        = 2'd3;
    localparam logic [1:0]  VERIFY_MOVES   = 2'd2;
    localparam logic [1:0]  LOCK_WINDOWS   = 2'd3;

    // -------------------------------------------------------------------------
    // Count arithmetic
    // -------------------------------------------------------------------------

    // A count c over 2^w cycles with the divider at Nint is on target when
    // c x Nint = 2^w x (Nint + fraction), compared here with 24 fraction bits.
    logic [47:0] target;
    logic [20:0] count_scaled;
    logic [47:0] count_full;
    logic        count_above;

    assign target       = {19'd0, nint, frac} << window_log2;
    assign count_scaled = window_count * nint;
    assign count_full   = {3'd0, count_scaled, 24'd0};
    assign count_above  = count_full > target;

    // lock windows against 2^8
    logic signed [16:0] lock_error;
    logic               lock_good;
    logic               lock_lost;

    assign lock_error = $signed({1'b0, window_count}) - 17'sd256;
    assign lock_good  = (lock_error >= -17'sd1) && (lock_error <= 17'sd1);
    assign lock_lost  = (lock_error < -17'sd2) || (lock_error > 17'sd2);

    // Running edge difference against its value at the first good window. In
    // lock the divider edge follows the reference edge by the DTC delay, so
    // the sampled difference holds still; a loop that slips moves it by one a
    // slip. Before lock it must not move at all, after lock by less than two.
    logic [15:0]        baseline;
    logic signed [15:0] drift;
    logic               steady;
    logic               drifted;

    assign drift   = $signed(difference - baseline);
    assign steady  = drift == 16'sd0;
    assign drifted = (drift >= 16'sd2) || (drift <= -16'sd2);

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    logic [3:0]  state;
    logic        entered;
    logic [11:0] timer;
    logic        counting;
    logic [4:0]  trim_steps;
    logic [2:0]  search_step;
    logic [15:0] count_code_24;
    logic [15:0] count_low_end;
    logic [15:0] count_high_end;
    logic        verify_high;
    logic        verify_decide;
    logic        verify_search;
    logic [1:0]  verify_moves;
    logic [1:0]  retries;
    logic [1:0]  good_windows;
    logic [2:0]  auto_code;
    logic        band_failure;
    logic        oscillator_failure;
    logic        calibration_failure;
    logic        lock_failure;
    logic        trim_at_end;
    logic        centre_timeout;
    logic [1:0]  sampler_window_seen;
    logic        sampler_discard;
    logic        centre_first;
    logic        centre_sign;
    logic        centring;
    logic        centred;

    logic        lock_loop;
    logic        new_sampler_window;

    assign lock_loop          = state == LOCK || state == CENTRE || state == CALIBRATE;
    assign new_sampler_window = sampler_window != sampler_window_seen;

    // The centring runs from the first good lock window, and again in CENTRE.
    // Within 2^20 of an integer (6.25 MHz at 100 MHz) it keeps tracking
    // through CALIBRATE: there each wrap's step of phase error falls inside the
    // loop bandwidth, the gain's votes read that step against a threshold on
    // the flat settled error, and a trim held up to a step off it settles the
    // gain where the step just reaches the threshold, or never toggles the
    // sampler.
    logic centre_active;
    logic near_integer;

    assign near_integer  = frac_mode && (frac[23:20] == 4'h0 || frac[23:20] == 4'hF);
    assign centre_active = centring && ((state == LOCK && good_windows != 2'd0) || state == CENTRE
                                        || state == CALIBRATE);

    logic sign_changed;

    assign sign_changed = !centre_first && sampler_early != centre_sign;

    // Verify decision, and the pump code from the local slope at the target,
    // searched after each verify. The counts, the channel and the window stay
    // still while it runs, and the decision waits for its code.
    logic       target_below;
    logic       target_above;
    logic       search_done;
    logic [2:0] search_code;

    gamrel_verify verifier (
        .clk          (clk),
        .rst_n        (rst_n),
        .count_low    (count_low_end),
        .count_high   (count_high_end),
        .nint         (nint),
        .target       (target),
        .log2         (window_log2),
        .target_below (target_below),
        .target_above (target_above),
        .start        (verify_decide),
        .done         (search_done),
        .eighth       (),
        .code         (search_code)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= BIAS;
            entered             <= 1'b0;
            timer               <= 12'd0;
            counting            <= 1'b0;
            window_start        <= 1'b0;
            window_log2         <= RESET_SEARCH_LOG2;
            trim_steps          <= 5'd0;
            search_step         <= 3'd0;
            count_code_24       <= 16'd0;
            count_low_end       <= 16'd0;
            count_high_end      <= 16'd0;
            verify_high         <= 1'b0;
            verify_decide       <= 1'b0;
            verify_search       <= 1'b0;
            verify_moves        <= 2'd0;
            retries             <= 2'd0;
            good_windows        <= 2'd0;
            baseline            <= 16'd0;
            lock                <= 1'b0;
            auto_code           <= RESET_PUMP_CODE;
            band_failure        <= 1'b0;
            oscillator_failure  <= 1'b0;
            calibration_failure <= 1'b0;
            lock_failure        <= 1'b0;
            trim_at_end         <= 1'b0;
            centre_timeout      <= 1'b0;
            sampler_window_seen <= 2'd0;
            sampler_discard     <= 1'b0;
            centre_first        <= 1'b0;
            centre_sign         <= 1'b0;
            centring            <= 1'b0;
            centred             <= 1'b0;
            bias_en             <= 1'b0;
            preset_level        <= 2'd0;
            bank                <= RESET_BANK;
            vg                  <= RESET_VG;
            vb                  <= RESET_VB;
            trim                <= RESET_TRIM;
        end else begin
            bias_en             <= 1'b1;
            window_start        <= 1'b0;
            sampler_window_seen <= sampler_window;

            if (commit) begin
                // new channel
                lock                <= 1'b0;
                retries             <= 2'd0;
                band_failure        <= 1'b0;
                oscillator_failure  <= 1'b0;
                calibration_failure <= 1'b0;
                lock_failure        <= 1'b0;
                trim_at_end         <= 1'b0;
                centre_timeout      <= 1'b0;
                if (state == FAILED) begin
                    state   <= KICK;
                    entered <= 1'b0;
                end else if (state >= SEARCH) begin
                    state   <= SEARCH;
                    entered <= 1'b0;
                end

            end else if (watchdog_fired) begin
                // stopped core
                oscillator_failure <= 1'b1;
                lock               <= 1'b0;
                entered            <= 1'b0;
                if (retries == RETRIES) begin
                    state <= FAILED;
                end else begin
                    retries <= retries + 2'd1;
                    state   <= KICK;
                end

            end else if (!entered) begin
                // state entry
                entered       <= 1'b1;
                timer         <= 12'd0;
                counting      <= 1'b0;
                verify_decide <= 1'b0;
                verify_search <= 1'b0;
                preset_level  <= 2'd0;
                case (state)
                    BIAS: begin
                        bank <= 5'd16;
                        vg   <= vg_register;
                        vb   <= vb_register;
                    end
                    KICK: begin
                        bank <= 5'd16;
                        vg   <= vg_kick;
                        vb   <= vb_kick;
                    end
                    TRIM:
                        trim_steps <= 5'd0;
                    SEARCH: begin
                        search_step  <= 3'd0;
                        verify_moves <= 2'd0;
                        bank         <= bank_override ? bank_register : 5'd24;
                        window_log2  <= search_log2;
                        if (bank_override) begin
                            state   <= VERIFY;
                            entered <= 1'b0;
                        end
                    end
                    VERIFY: begin
                        verify_high  <= 1'b0;
                        preset_level <= 2'd1;
                        window_log2  <= verify_log2;
                    end
                    LOCK: begin
                        good_windows <= 2'd0;
                        window_log2  <= LOCK_LOG2;
                        window_start <= 1'b1;
                        lock         <= 1'b0;
                        centring     <= 1'b0;
                        centred      <= 1'b0;
                    end
                    CENTRE: begin
                        // again on the settled loop, from the trim found in lock
                        sampler_discard <= 1'b1;
                        centre_first    <= 1'b1;
                        centring        <= 1'b1;
                        centred         <= 1'b0;
                    end
                    default: ;
                endcase

            end else begin
                timer <= timer + 12'd1;

                // lock watch while the loop is closed
                if (lock_loop && window_done)
                    window_start <= 1'b1;

                // Sampler centring, one trim step a window against its majority. Only
                // the window in flight at the start is dropped: a step lands within the
                // first few edges of the next window. In lock the trim keeps tracking
                // after the first change of sign, since the loop may still settle, and
                // the LMS runs from that change; after lock the centring ends there,
                // except near an integer.
                if (centre_active && new_sampler_window) begin
                    if (sampler_discard) begin
                        sampler_discard <= 1'b0;
                    end else begin
                        centre_first <= 1'b0;
                        centre_sign  <= sampler_early;
                        if (state == CENTRE && sign_changed && !near_integer) begin
                            centring <= 1'b0;
                            centred  <= 1'b1;
                        end else if (sampler_early ? trim == 5'd0 : trim == 5'd31) begin
                            trim_at_end <= 1'b1;
                            centred     <= 1'b1;
                            if (state == CENTRE)
                                centring <= 1'b0;
                        end else begin
                            if (sign_changed)
                                centred <= 1'b1;
                            // more reference delay makes early more likely
                            trim <= sampler_early ? trim - 5'd1 : trim + 5'd1;
                        end
                    end
                end

                case (state)
                    BIAS: begin
                        if (bring_up) begin
                            bank    <= bank_register;
                            state   <= LOCK;
                            entered <= 1'b0;
                        end else if (timer == BIAS_CYCLES - 12'd1) begin
                            state   <= KICK;
                            entered <= 1'b0;
                        end
                    end

                    KICK: begin
                        if (timer == KICK_CYCLES - 12'd1) begin
                            state   <= TRIM;
                            entered <= 1'b0;
                        end
                    end

                    TRIM: begin
                        if (timer == TRIM_CYCLES - 12'd1) begin
                            timer      <= 12'd0;
                            trim_steps <= trim_steps + 5'd1;
                            vg         <= (vg > vg_register) ? vg - 4'd1 : vg_register;
                            vb         <= (vb > vb_register) ? vb - 3'd1 : vb_register;
                            // one bit wider, so a register at its top code still ends the trim
                            if ({1'b0, vg} <= {1'b0, vg_register} + 5'd1 &&
                                {1'b0, vb} <= {2'b00, vb_register} + 5'd1) begin
                                state   <= SEARCH;
                                entered <= 1'b0;
                            end else if (trim_steps == TRIM_STEPS - 5'd1) begin
                                oscillator_failure <= 1'b1;
                                state              <= FAILED;
                                entered            <= 1'b0;
                            end
                        end
                    end

                    SEARCH: begin
                        if (!counting && timer == SETTLE_CYCLES - 12'd1) begin
                            counting     <= 1'b1;
                            window_start <= 1'b1;
                        end else if (counting && window_done) begin
                            counting <= 1'b0;
                            timer    <= 12'd0;
                            case (search_step)
                                3'd0: begin
                                    count_code_24 <= window_count;
                                    bank          <= 5'd16;
                                end
                                3'd6: begin
                                    state   <= VERIFY;
                                    entered <= 1'b0;
                                end
                                default: begin
                                    // keep the bit while the band is still fast
                                    if (!count_above)
                                        bank[3'd5 - search_step] <= 1'b0;
                                    if (search_step != 3'd5)
                                        bank[3'd4 - search_step] <= 1'b1;
                                end
                            endcase
                            search_step <= search_step + 3'd1;
                            // codes 16 and 24 nearly equal: the core is not tuning
                            if (search_step == 3'd1 &&
                                window_count < count_code_24 + 16'd2 &&
                                count_code_24 < window_count + 16'd2) begin
                                oscillator_failure <= 1'b1;
                                entered            <= 1'b0;
                                if (retries == RETRIES) begin
                                    state <= FAILED;
                                end else begin
                                    retries <= retries + 2'd1;
                                    state   <= KICK;
                                end
                            end
                        end
                    end

                    VERIFY: begin
                        if (verify_decide) begin
                            // the pump-code search starts on this cycle
                            verify_decide <= 1'b0;
                            verify_search <= 1'b1;
                        end else if (verify_search) begin
                            // decision waits for the code
                            if (search_done) begin
                                verify_search <= 1'b0;
                                auto_code     <= search_code;
                                entered       <= 1'b0;
                                if (bank_override || (!target_below && !target_above)) begin
                                    state <= CLOSE;
                                end else if (verify_moves == VERIFY_MOVES ||
                                             (target_below && bank == 5'd31) ||
                                             (target_above && bank == 5'd0)) begin
                                    band_failure <= 1'b1;
                                    state        <= FAILED;
                                end else begin
                                    // one code toward the target, more capacitance when below
                                    verify_moves <= verify_moves + 2'd1;
                                    bank         <= target_below ? bank + 5'd1 : bank - 5'd1;
                                end
                            end
                        end else if (!counting && timer == SETTLE_CYCLES - 12'd1) begin
                            counting     <= 1'b1;
                            window_start <= 1'b1;
                        end else if (counting && window_done && !verify_high) begin
                            count_low_end <= window_count;
                            counting      <= 1'b0;
                            timer         <= 12'd0;
                            verify_high   <= 1'b1;
                            preset_level  <= 2'd2;
                        end else if (counting && window_done) begin
                            count_high_end <= window_count;
                            counting       <= 1'b0;
                            verify_decide  <= 1'b1;
                        end
                    end

                    CLOSE: begin
                        if (timer == CLOSE_CYCLES - 12'd1) begin
                            state   <= LOCK;
                            entered <= 1'b0;
                        end
                    end

                    LOCK: begin
                        if ((window_done && lock_lost) || timer == LOCK_CYCLES - 12'd1) begin
                            entered <= 1'b0;
                            if (retries == RETRIES) begin
                                lock_failure <= 1'b1;
                                state        <= FAILED;
                            end else begin
                                retries <= retries + 2'd1;
                                state   <= KICK;
                            end
                        end else if (good_windows != 2'd0 && !steady) begin
                            // phase check: the loop slipped since the first good window
                            good_windows <= 2'd0;
                            centring     <= 1'b0;
                            centred      <= 1'b0;
                        end else if (window_done && lock_good) begin
                            if (good_windows == 2'd0) begin
                                baseline        <= difference;
                                trim            <= trim_register;
                                sampler_discard <= 1'b1;
                                centre_first    <= 1'b1;
                                centring        <= 1'b1;
                                centred         <= 1'b0;
                            end
                            good_windows <= good_windows + 2'd1;
                            if (good_windows == LOCK_WINDOWS) begin
                                lock    <= 1'b1;
                                state   <= CENTRE;
                                entered <= 1'b0;
                            end
                        end else if (window_done) begin
                            good_windows <= 2'd0;
                            centring     <= 1'b0;
                            centred      <= 1'b0;
                        end
                    end

                    CENTRE, CALIBRATE: begin
                        if (window_done && lock_lost) begin
                            lock    <= 1'b0;
                            entered <= 1'b0;
                            if (retries == RETRIES) begin
                                lock_failure <= 1'b1;
                                state        <= FAILED;
                            end else begin
                                retries <= retries + 2'd1;
                                state   <= KICK;
                            end
                        end else if (drifted) begin
                            lock    <= 1'b0;
                            state   <= LOCK;
                            entered <= 1'b0;
                        end else if (state == CENTRE && timer == CENTRE_CYCLES - 12'd1) begin
                            // no sign change and no trim end: the sampler windows stopped
                            centre_timeout <= 1'b1;
                            centring       <= 1'b0;
                            state          <= CALIBRATE;
                            entered        <= 1'b0;
                        end else if (state == CENTRE && centred) begin
                            state   <= CALIBRATE;
                            entered <= 1'b0;
                        end else if (state == CALIBRATE && lms_enable && lms_stuck) begin
                            // A quiet sampler only holds the LMS: once the residual error
                            // sits inside the trim step the sampler stops toggling in a
                            // converged loop. A sampler that never toggles ends the
                            // centring at a trim end instead.
                            calibration_failure <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The sampler is centred from the first good lock window, and the LMS
    // runs once the window majority has changed sign, so that a gain far from
    // the converter's is mostly corrected by the time lock is declared. An LMS
    // that ran on the sampler's own offset walked the gain away from a right
    // reset value. The centring is repeated after lock on the settled loop
    // with the LMS stopped, and the LMS starts again in calibration.
    logic lms_state;

    assign lms_state = entered && ((state == LOCK && good_windows != 2'd0 && centred) || state == CALIBRATE);

    assign preset          = !(state == CLOSE || lock_loop);
    assign pump_on         = state == CLOSE || lock_loop;
    assign frac_on         = pump_on;
    assign pump_code       = pump_auto ? auto_code : pump_register;
    assign lms_enable      = lms_state && !hold && frac_mode && !calibration_failure;
    assign watchdog_enable = state >= SEARCH && state <= CALIBRATE;
    assign status          = {centre_timeout, bank, state, trim_at_end, lock_failure, calibration_failure,
                              oscillator_failure, band_failure, lock};

endmodule
