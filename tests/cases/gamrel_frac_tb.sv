// =============================================================================
// gamrel_frac_tb.sv           Cycle trace of gamrel_frac for pytest
// =============================================================================
`timescale 1ns / 1ps

module gamrel_frac_tb;

    logic        clk;
    logic        ref_d;
    logic        rst_n;
    logic        run;
    logic        frac_mode;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [11:0] gain;
    logic [8:0]  ratio;
    logic [3:0]  p;
    logic [8:0]  code;
    logic [23:0] residue;

    int unsigned value;
    int          cycles;
    int          held;
    logic [23:0] channel;
    logic [23:0] first_frac;

    gamrel_frac dut (.*);

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    initial begin
        frac_mode = 1'b1;
        nint      = 5'd29;
        frac      = 24'h800000;
        gain      = 12'd3616;
        ratio     = 9'd256;
        cycles    = 64;
        held      = 0;
        if ($value$plusargs("mode=%d", value))   frac_mode = value[0];
        if ($value$plusargs("nint=%d", value))   nint      = value[4:0];
        if ($value$plusargs("frac=%d", value))   frac      = value[23:0];
        if ($value$plusargs("gain=%d", value))   gain      = value[11:0];
        if ($value$plusargs("ratio=%d", value))  ratio     = value[8:0];
        if ($value$plusargs("cycles=%d", value)) cycles    = value;
        if ($value$plusargs("held=%d", value))   held      = value;

        // a channel that stands for the first three held edges
        channel    = frac;
        first_frac = frac;
        if ($value$plusargs("first_frac=%d", value)) first_frac = value[23:0];
        frac = first_frac;
    end

    // -------------------------------------------------------------------------
    // Clock, reset and trace
    // -------------------------------------------------------------------------

    // Each line: cycle, p and code 2 ns after the rising edge, code 2 ns
    // after the falling edge. The clock period is 8 ns (125 MHz), and ref_d
    // follows the clock by 1 ns, so the code loads between the two lines.
    // The word pipeline fills before the accumulator runs, and cycle 0 is
    // the first edge with run high: once the pipeline is full, or after held
    // edges if held is set.
    always @(clk) ref_d <= #1 clk;

    initial begin
        clk   = 1'b0;
        rst_n = 1'b1;
        run   = 1'b0;
        #1;
        rst_n = 1'b0;
        #1;
        $display("reset %b %b", p, code);
        #2;
        rst_n = 1'b1;
        #4;
        for (int edge_index = 0; held > 0 ? edge_index < held : !dut.primed; edge_index++) begin
            clk = 1'b1;
            #4;
            clk = 1'b0;
            if (edge_index == 2)
                frac = channel;
            #2;
        end
        run = 1'b1;
        #2;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            clk = 1'b1;
            #2;
            $display("rise %0d %b %b", cycle, p, code);
            #2;
            clk = 1'b0;
            #2;
            $display("fall %0d %b %b", cycle, p, code);
            #2;
        end
        $finish;
    end

endmodule
