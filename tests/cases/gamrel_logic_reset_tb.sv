// =============================================================================
// gamrel_logic_reset_tb.sv    Reset test of the whole logic
// =============================================================================
`timescale 1ns / 1ps

module gamrel_logic_reset_tb;

    logic        ref_clk  = 1'b0;
    logic        refd_clk = 1'b0;
    logic        div_clk  = 1'b0;
    logic        rst_n   = 1'b0;
    logic [3:0]  addr    = 4'd12;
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
    always @(posedge div_clk) early <= ~early;

    `GAMREL_DUT dut (.*);

    // outputs a few cycles of each clock after reset
    initial begin
        #23 rst_n = 1'b1;
        #200;
        $display("output rdata %b", rdata);
        $display("output bias_en %b", bias_en);
        $display("output preset %b", preset);
        $display("output preset_level %b", preset_level);
        $display("output pump_on %b", pump_on);
        $display("output pump_code %b", pump_code);
        $display("output bank %b", bank);
        $display("output vg %b", vg);
        $display("output vb %b", vb);
        $display("output trim %b", trim);
        $display("output p %b", p);
        $display("output dtc_code %b", dtc_code);
        $display("output lock %b", lock);
        $display("reset test done");
        $finish;
    end

endmodule
