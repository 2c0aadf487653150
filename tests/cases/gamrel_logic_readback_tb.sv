// =============================================================================
// gamrel_logic_readback_tb.sv Register read-back after reset
// =============================================================================
`timescale 1ns / 1ps

module gamrel_logic_readback_tb;

    logic        ref_clk  = 1'b0;
    logic        refd_clk = 1'b0;
    logic        div_clk  = 1'b0;
    logic        rst_n   = 1'b0;
    logic [3:0]  addr    = 4'd0;
    logic [15:0] wdata   = 16'd0;
    logic        we      = 1'b0;
    logic        early   = 1'b0;

    logic [15:0] rdata;
    logic        bias_en, preset, pump_on, lock;
    logic [1:0]  preset_level;
    logic [2:0]  pump_code, vb;
    logic [4:0]  bank, trim;
    logic [3:0]  vg, p;
    logic [8:0]  dtc_code;

    // clocks: reference 100 MHz, divider near 2.95 GHz / 29.5
    always #5.0 ref_clk = ~ref_clk;
    always @(ref_clk) refd_clk <= #0.6 ref_clk;
    always #5.1 div_clk = ~div_clk;

    gamrel_logic dut (.*);

    // Each address is read on the port while the sequencer still sits in its
    // bias state, each word printed in binary so an unknown bit shows.
    initial begin
        #23 rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        for (int address = 0; address < 12; address++) begin
            @(negedge ref_clk);
            addr = 4'(address);
            #1;
            $display("read %0d %b", address, rdata);
        end
        $display("read-back done");
        $finish;
    end

endmodule
