// =============================================================================
// gamrel_lms_tb.sv            Cycle trace of gamrel_frac with gamrel_lms
// =============================================================================
`timescale 1ns / 1ps

module gamrel_lms_tb;

    localparam int LATENCY = 2;

    logic        clk;
    logic        ref_d;
    logic        rst_n;
    logic        frac_mode;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [3:0]  p;
    logic [8:0]  code;
    logic        run;
    logic        load;
    logic [11:0] gain_init;
    logic [8:0]  ratio_init;
    logic [3:0]  step;
    logic        early;
    logic [23:0] residue_q;
    logic [4:0]  fine_q;
    logic [11:0] gain;
    logic [8:0]  ratio;
    logic        frozen;
    logic        clear;
    logic        stuck;

    int unsigned value;
    int          cycles;
    int          reload;
    int          clear_at;
    int          truth;
    logic [11:0] gain_first;
    logic [11:0] gain_second;
    logic [15:0] lfsr;
    logic [23:0] history [LATENCY];
    longint      vote;

    // The word pipeline fills on a clock of its own, so the LMS sees no edge
    // before cycle 0.
    logic priming;
    logic prime_clk;

    gamrel_frac frac_path (
        .clk       (priming ? prime_clk : clk),
        .ref_d     (ref_d),
        .rst_n     (rst_n),
        .run       (!priming),
        .frac_mode (frac_mode),
        .nint      (nint),
        .frac      (frac),
        .gain      (gain),
        .ratio     (ratio),
        .p         (p),
        .code      (code),
        .residue   ()
    );

    gamrel_lms #(.LATENCY(LATENCY)) lms (
        .clk        (clk),
        .rst_n      (rst_n),
        .run        (run),
        .load       (load),
        .gain_init  (gain_init),
        .ratio_init (ratio_init),
        .step       (step),
        .early      (early),
        .residue    (residue_q),
        .fine       (fine_q),
        .clear      (clear),
        .gain       (gain),
        .ratio      (ratio),
        .frozen     (frozen),
        .stuck      (stuck)
    );

    // residue and fine code behind the current code
    always_ff @(negedge ref_d or negedge rst_n) begin
        if (!rst_n)
            residue_q <= 24'hffffff;
        else
            residue_q <= frac_path.acc;
    end

    assign fine_q = code[4:0];

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    initial begin
        frac_mode   = 1'b1;
        nint        = 5'd29;
        frac        = 24'h5f0690;
        gain_first  = 12'd3540;
        gain_second = 12'd1906;
        ratio_init  = 9'd256;
        step        = 4'd1;
        truth       = 2724;
        lfsr        = 16'hace1;
        cycles      = 64;
        reload      = -1;
        clear_at    = -1;
        if ($value$plusargs("mode=%d", value))   frac_mode   = value[0];
        if ($value$plusargs("nint=%d", value))   nint        = value[4:0];
        if ($value$plusargs("frac=%d", value))   frac        = value[23:0];
        if ($value$plusargs("gain=%d", value))   gain_first  = value[11:0];
        if ($value$plusargs("gain2=%d", value))  gain_second = value[11:0];
        if ($value$plusargs("ratio=%d", value))  ratio_init  = value[8:0];
        if ($value$plusargs("step=%d", value))   step        = value[3:0];
        if ($value$plusargs("truth=%d", value))  truth       = value;
        if ($value$plusargs("seed=%d", value))   lfsr        = value[15:0];
        if ($value$plusargs("cycles=%d", value)) cycles      = value;
        if ($value$plusargs("reload=%d", value)) reload      = value;
        if ($value$plusargs("clear=%d", value))  clear_at    = value;
    end

    // -------------------------------------------------------------------------
    // Sampler stand-in
    // -------------------------------------------------------------------------

    // The divider leads when the gain error and the residue of the compared
    // edge have opposite signs; a quarter of the decisions come from the LFSR.
    function automatic logic decide(input logic [11:0] gain_now, input logic [23:0] residue_then,
                                    input logic [15:0] noise);
        longint product;
        product = (longint'(gain_now) - longint'(truth)) * (longint'(residue_then) - 64'sd8388608);
        if (noise[1:0] == 2'b00)
            return noise[2];
        return product < 0;
    endfunction

    // -------------------------------------------------------------------------
    // Clock, reset and trace
    // -------------------------------------------------------------------------

    // Each line, 2 ns after the falling edge: cycle, gain, ratio, frozen, p,
    // code, stuck count, stuck flag and gear. Inputs change 2 ns before the rising
    // edge; the period is 8 ns. ref_d follows the clock by 1 ns, so the code
    // loads before each line.
    always @(clk) ref_d <= #1 clk;

    initial begin
        clk   = 1'b0;
        rst_n = 1'b1;
        run   = 1'b0;
        load  = 1'b0;
        clear = 1'b0;
        early = 1'b0;
        gain_init = gain_first;
        priming   = 1'b1;
        prime_clk = 1'b0;
        for (int index = 0; index < LATENCY; index++)
            history[index] = 24'hffffff;
        #1;
        rst_n = 1'b0;
        #1;
        $display("reset %0d %0d %0d %0d %0d %0d %0d %0d", gain, ratio, frozen, p, code, lms.stuck_count, stuck,
                 lms.gear);
        #2;
        rst_n = 1'b1;
        while (!frac_path.primed) begin
            #1 prime_clk = 1'b1;
            #1 prime_clk = 1'b0;
        end
        priming = 1'b0;
        #2;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            load      = (cycle == 0) || (cycle == reload);
            gain_init = (cycle == reload) ? gain_second : gain_first;
            clear     = cycle == clear_at;
            run       = cycle >= 2;
            early     = decide(gain, history[LATENCY - 1], lfsr);
            #2;
            clk = 1'b1;
            for (int index = LATENCY - 1; index > 0; index--)
                history[index] = history[index - 1];
            history[0] = residue_q;
            lfsr = {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hb400 : 16'h0000);
            #4;
            clk = 1'b0;
            #2;
            $display("cycle %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, gain, ratio, frozen, p, code,
                     lms.stuck_count, stuck, lms.gear);
        end
        $finish;
    end

endmodule
