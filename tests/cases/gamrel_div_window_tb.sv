// =============================================================================
// gamrel_div_window_tb.sv     Divider domain: sampler windows and LMS gate
// =============================================================================
`timescale 1ns / 1ps

module gamrel_div_window_tb;

    logic        clk;
    logic        rst_n;
    logic        early;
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
    int          run_left;
    logic [15:0] lfsr;
    logic        gate;

    gamrel_div_domain dut (
        .clk             (clk),
        .rst_n           (rst_n),
        .early           (early),
        .frac_mode       (1'b1),
        .nint            (5'd29),
        .frac            (24'h897ae1),
        .frac_on         (1'b1),
        .lms_enable      (1'b1),
        .lms_load_count  (4'd0),
        .gain_init       (12'd1451),
        .ratio_init      (9'd248),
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

    // -------------------------------------------------------------------------
    // Sampler stand-in
    // -------------------------------------------------------------------------

    // Runs of one value, 1 to 64 edges long, so that whole windows pass
    // without a toggle; the value flips at the end of each run.
    function automatic logic [15:0] lfsr_next(input logic [15:0] state);
        return {1'b0, state[15:1]} ^ (state[0] ? 16'hb400 : 16'h0000);
    endfunction

    initial begin
        cycles = 2000;
        if ($value$plusargs("cycles=%d", value)) cycles = value;
        lfsr     = 16'hace1;
        run_left = 0;
        clk      = 1'b0;
        early    = 1'b0;
        rst_n    = 1'b1;
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        #1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (run_left == 0) begin
                lfsr     = lfsr_next(lfsr);
                run_left = 1 + lfsr[5:0];
                early    = ~early;
            end
            run_left--;
            #3 gate = dut.lms_run;
            #1 clk = 1'b1;
            #1 $display("cycle %0d early %0b gate %0b index %0d window %0b", cycle, early, gate, window_index,
                        window_early);
            #3 clk = 1'b0;
        end
        $finish;
    end

endmodule
