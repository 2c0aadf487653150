// =============================================================================
// gamrel_logic_div_tb.sv      Divider domain: sampler latency into the LMS
// =============================================================================
`timescale 1ns / 1ps

module gamrel_logic_div_tb;

    logic        clk;
    logic        ref_d;
    logic        rst_n;
    logic        early;
    logic        frac_on;
    logic        lms_enable;
    logic [3:0]  lms_load_count;
    logic [11:0] gain_init;
    logic [3:0]  p;
    logic [8:0]  dtc_code;
    logic [15:0] edge_gray;
    logic [11:0] gain;
    logic [8:0]  ratio;
    logic [1:0]  window_index;
    logic        window_early;
    logic        lms_stuck;

    int unsigned value;
    int          cycles;
    int          truth;
    int          lag;
    int          runs;
    int          run_left;
    int          edges_seen;
    logic [15:0] run_lfsr;
    logic        edge_early;
    logic        edge_gate;
    logic [23:0] frac;
    logic [15:0] lfsr;
    logic [23:0] compared [4];

    gamrel_div_domain dut (
        .clk             (clk),
        .ref_d           (ref_d),
        .rst_n           (rst_n),
        .early           (early),
        .frac_mode       (1'b1),
        .nint            (5'd29),
        .frac            (frac),
        .frac_on         (frac_on),
        .lms_enable      (lms_enable),
        .lms_load_count  (lms_load_count),
        .gain_init       (gain_init),
        .ratio_init      (9'd256),
        .lms_step        (4'd1),
        .p               (p),
        .dtc_code        (dtc_code),
        .edge_gray       (edge_gray),
        .gain            (gain),
        .ratio           (ratio),
        .window_index    (window_index),
        .window_early    (window_early),
        .lms_stuck       (lms_stuck)
    );

    initial begin
        frac      = 24'h897ae1;
        gain_init = 12'd3541;
        truth     = 2724;
        lag       = 0;
        lfsr      = 16'hace1;
        cycles    = 3000;
        runs      = 0;
        run_left  = 0;
        run_lfsr  = 16'hace1;
        if ($value$plusargs("frac=%d", value))   frac      = value[23:0];
        if ($value$plusargs("gain=%d", value))   gain_init = value[11:0];
        if ($value$plusargs("truth=%d", value))  truth     = value;
        if ($value$plusargs("lag=%d", value))    lag       = value;
        if ($value$plusargs("cycles=%d", value)) cycles    = value;
        if ($value$plusargs("runs=%d", value))   runs      = value;
    end

    // -------------------------------------------------------------------------
    // Sampler stand-in
    // -------------------------------------------------------------------------

    // Each rising edge compares the word on the DTC, whose residue is
    // residue_q. The bit leaves the sampler's flop 0.2 ns after the edge; lag
    // hands over the decision of an older comparison instead. A quarter of the
    // decisions come from the LFSR. With runs set the bit instead holds
    // still for 1 to 64 edges at a time, so whole sampler windows pass
    // without a toggle.
    function automatic logic decide(input logic [11:0] gain_now, input logic [23:0] residue_then,
                                    input logic [15:0] noise);
        longint product;
        product = (longint'(gain_now) - longint'(truth)) * (longint'(residue_then) - 64'sd8388608);
        if (noise[1:0] == 2'b00)
            return noise[2];
        return product < 0;
    endfunction

    always @(posedge clk) begin
        compared[3] = compared[2];
        compared[2] = compared[1];
        compared[1] = compared[0];
        compared[0] = dut.residue_q;
        lfsr = {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hb400 : 16'h0000);
        #0.2;
        if (runs == 0) begin
            early = decide(gain, compared[lag], lfsr);
        end else begin
            if (run_left == 0) begin
                run_lfsr = {1'b0, run_lfsr[15:1]} ^ (run_lfsr[0] ? 16'hb400 : 16'h0000);
                run_left = 1 + run_lfsr[5:0];
                early    = ~early;
            end
            run_left--;
        end
    end

    // sampler bit and LMS gate before each rising edge, the window after it
    always @(posedge clk) begin
        if (runs != 0) begin
            edge_early = early;
            edge_gate  = dut.lms_run;
            #0.1 $display("window %0d early %0b gate %0b index %0d window %0b", edges_seen, edge_early, edge_gate,
                          window_index, window_early);
            edges_seen++;
        end
    end

    // -------------------------------------------------------------------------
    // Clock, reset and trace
    // -------------------------------------------------------------------------

    // ref_d follows the divider clock by 1 ns, as in lock
    always @(clk) ref_d <= #1 clk;

    initial begin
        clk             = 1'b0;
        rst_n           = 1'b1;
        early           = 1'b0;
        edges_seen      = 0;
        frac_on         = 1'b0;
        lms_enable      = 1'b0;
        lms_load_count  = 4'd0;
        for (int index = 0; index < 4; index++)
            compared[index] = 24'hffffff;
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        #1;
        repeat (4) #4 clk = ~clk;
        lms_load_count  = 4'd1;
        frac_on         = 1'b1;
        lms_enable      = 1'b1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            #4 clk = 1'b1;
            #4 clk = 1'b0;
            $display("cycle %0d gain %0d ratio %0d stuck %0b", cycle, gain, ratio, lms_stuck);
        end
        $finish;
    end

endmodule
