// =============================================================================
// gamrel_logic_regs_tb.sv     Register clamps and channel commit
// =============================================================================
`timescale 1ns / 1ps

module gamrel_logic_regs_tb;

    `include "gamrel_reset.svh"

    logic        ref_clk;
    logic        refd_clk;
    logic        div_clk;
    logic        rst_n;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic        early;
    logic        bias_en;
    logic        preset;
    logic [1:0]  preset_level;
    logic        pump_on;
    logic [2:0]  pump_code;
    logic [4:0]  bank;
    logic [3:0]  vg;
    logic [2:0]  vb;
    logic [4:0]  trim;
    logic [3:0]  p;
    logic [8:0]  dtc_code;
    logic        lock;

    gamrel_logic dut (.*);

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------

    initial begin
        ref_clk = 1'b0;
        forever #5 ref_clk = ~ref_clk;
    end

    // ref_d, the converter's output, 0.6 ns behind the reference
    always @(ref_clk) refd_clk <= #0.6 ref_clk;

    gamrel_logic_plant plant (.*);

    // -------------------------------------------------------------------------
    // Port access
    // -------------------------------------------------------------------------

    int failures;

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    task automatic expect_read(input string name, input logic [3:0] address,
                               input logic [15:0] expected);
        @(negedge ref_clk);
        addr = address;
        #1;
        if (rdata === expected)
            $display("check %s %0d %0d ok", name, rdata, expected);
        else begin
            $display("check %s %0d %0d fail", name, rdata, expected);
            failures++;
        end
    endtask

    task automatic expect_value(input string name, input logic [15:0] value,
                                input logic [15:0] expected);
        if (value === expected)
            $display("check %s %0d %0d ok", name, value, expected);
        else begin
            $display("check %s %0d %0d fail", name, value, expected);
            failures++;
        end
    endtask

    function automatic logic [3:0] state_of(input logic [15:0] status);
        return status[9:6];
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    logic [15:0] status;

    initial begin
        failures = 0;
        rst_n    = 1'b1;
        addr     = 4'd0;
        wdata    = 16'd0;
        we       = 1'b0;
        early    = 1'b0;
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // reset values
        expect_read("reset_ctrl",      4'd0,  {12'd0, RESET_BRING_UP, RESET_BANK_OVERRIDE, RESET_HOLD,
                                               RESET_FRAC_MODE});
        expect_read("reset_nint",      4'd1,  16'(RESET_NINT));
        expect_read("reset_frac_low",  4'd2,  RESET_FRAC[15:0]);
        expect_read("reset_frac_high", 4'd3,  16'(RESET_FRAC[23:16]));
        expect_read("reset_bias",      4'd4,  {1'b0, RESET_VB_KICK, RESET_VG_KICK, 1'b0, RESET_VB, RESET_VG});
        expect_read("reset_pump",      4'd5,  {12'd0, RESET_PUMP_AUTO, RESET_PUMP_CODE});
        expect_read("reset_gain",      4'd7,  16'(RESET_GAIN));
        expect_read("reset_ratio",     4'd8,  16'(RESET_RATIO));
        expect_read("reset_lms",       4'd9,  16'(RESET_LMS_STEP));
        expect_read("reset_trim",      4'd10, 16'(RESET_TRIM));
        expect_read("reset_window",    4'd11, {8'd0, RESET_VERIFY_LOG2, RESET_SEARCH_LOG2});
        expect_read("reset_state",     4'd12, 16'(RESET_BANK) << 10);

        // clamps
        write(4'd1, 16'd3);
        expect_read("nint_low", 4'd1, 16'd16);
        write(4'd1, 16'hffff);
        expect_read("nint_high", 4'd1, 16'd31);
        write(4'd8, 16'd100);
        repeat (20) @(posedge ref_clk);
        expect_read("ratio_low", 4'd8, 16'd192);
        write(4'd8, 16'd511);
        repeat (20) @(posedge ref_clk);
        expect_read("ratio_high", 4'd8, 16'd256);
        write(4'd8, 16'd240);
        repeat (20) @(posedge ref_clk);
        expect_read("ratio_mid", 4'd8, 16'd240);
        write(4'd11, 16'h00f1);
        expect_read("window_clamp", 4'd11, 16'h00c4);
        write(4'd11, 16'h0098);
        write(4'd7, 16'hf123);
        repeat (20) @(posedge ref_clk);
        expect_read("gain_field", 4'd7, 16'h0123);
        expect_read("ratio_kept", 4'd8, 16'd240);
        write(4'd7, 16'd1000);
        write(4'd8, 16'd200);
        repeat (60) @(posedge ref_clk);
        expect_read("gain_then_ratio_gain", 4'd7, 16'd1000);
        expect_read("gain_then_ratio_ratio", 4'd8, 16'd200);
        write(4'd8, 16'd240);
        write(4'd7, 16'h0123);
        repeat (60) @(posedge ref_clk);
        expect_read("ratio_then_gain_ratio", 4'd8, 16'd240);
        expect_read("ratio_then_gain_gain", 4'd7, 16'h0123);
        write(4'd0, 16'h7ff1);
        expect_read("ctrl_commit_reads_0", 4'd0, 16'h0001);
        write(4'd13, 16'h1234);
        expect_read("count_read_only", 4'd13, 16'd0);

        // the channel waits for its commit
        write(4'd1, 16'd20);
        write(4'd2, 16'h1234);
        write(4'd3, 16'h0056);
        repeat (40) @(posedge ref_clk);
        expect_value("p_before_commit", 16'(p), 16'd13);
        expect_value("frac_shadow", 16'(dut.frac), 16'h0000);

        // commit before the search leaves the sequence running
        write(4'd0, 16'h8001);
        repeat (40) @(posedge ref_clk);
        expect_value("p_after_commit", 16'(p), 16'd4);
        expect_value("nint_active", 16'(dut.nint), 16'd20);
        expect_value("frac_active", 16'(dut.frac[23:16]), 16'h56);

        // commit in the search restarts it with preset on and pump off
        wait (dut.sequencer.state == 4'd3 && dut.sequencer.search_step == 3'd3);
        write(4'd1, 16'd30);
        write(4'd0, 16'h8001);
        @(negedge ref_clk);
        expect_value("search_restart_state", 16'(dut.sequencer.state), 16'd3);
        repeat (2) @(negedge ref_clk);
        expect_value("search_restart_step", 16'(dut.sequencer.search_step), 16'd0);
        expect_value("search_restart_preset", 16'(preset), 16'd1);
        expect_value("search_restart_pump", 16'(pump_on), 16'd0);
        expect_value("search_restart_lock", 16'(lock), 16'd0);
        expect_value("search_restart_bank", 16'(bank), 16'd24);
        repeat (40) @(posedge ref_clk);
        expect_value("p_new_channel", 16'(p), 16'd14);

        $display("result failures %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("result timeout");
        $finish;
    end

endmodule
