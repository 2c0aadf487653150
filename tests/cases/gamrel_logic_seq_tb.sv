// =============================================================================
// gamrel_logic_seq_tb.sv      Sequence from reset against a behavioural band
// =============================================================================
`timescale 1ns / 1ps

module gamrel_logic_seq_tb;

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
    gamrel_logic_plant plant (.*);

    initial begin
        ref_clk = 1'b0;
        forever #5 ref_clk = ~ref_clk;
    end

    // ref_d, the converter's output, 0.6 ns behind the reference
    always @(ref_clk) refd_clk <= #0.6 ref_clk;

    // -------------------------------------------------------------------------
    // Sampler
    // -------------------------------------------------------------------------

    // early is 1 below trim code 20 and random at and above it
    int seed;

    always @(posedge div_clk)
        early <= (trim < 5'd20) ? 1'b1 : 1'($urandom(seed) % 2);

    // -------------------------------------------------------------------------
    // Trace
    // -------------------------------------------------------------------------

    logic [3:0] state_seen;
    int         microseconds;
    int         bias;
    int         freeze;

    always @(posedge ref_clk) begin
        if (dut.sequencer.state !== state_seen) begin
            state_seen = dut.sequencer.state;
            $display("state %0d time_ns %0d bank %0d lock %0b", state_seen, $time, bank, lock);
        end
    end

    // Pump code while the search after each verify runs, and at its end
    logic [2:0] code_held;
    logic       code_moved;
    int         search_cycles;

    always @(posedge ref_clk) begin
        if (dut.sequencer.verify_decide) begin
            code_held     = pump_code;
            code_moved    = 1'b0;
            search_cycles = 0;
        end else if (dut.sequencer.verify_search) begin
            search_cycles++;
            if (pump_code !== code_held)
                code_moved = 1'b1;
            if (dut.sequencer.search_done)
                $display("search time_ns %0d cycles %0d held %0b code %0d", $time, search_cycles,
                         !code_moved, dut.sequencer.search_code);
        end
    end

    initial begin
        seed         = 7;
        microseconds = 120;
        bias         = -1;
        freeze       = 0;
        void'($value$plusargs("us=%d", microseconds));
        void'($value$plusargs("bias=%d", bias));
        void'($value$plusargs("freeze_windows=%d", freeze));
        rst_n = 1'b1;
        addr  = 4'd12;
        wdata = 16'd0;
        we    = 1'b0;
        early = 1'b0;
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;

        // bias register written in the bias state
        if (bias >= 0) begin
            repeat (4) @(negedge ref_clk);
            addr  = 4'd4;
            wdata = 16'(bias);
            we    = 1'b1;
            @(negedge ref_clk);
            we    = 1'b0;
            addr  = 4'd12;
        end

        // sampler windows that stop reaching the reference domain
        if (freeze != 0)
            force dut.sampler_window = 2'd0;

        repeat (microseconds) #1000;
        addr = 4'd12;
        #1;
        $display("result status %0d state %0d bank %0d pump %0d trim %0d lock %0b",
                 rdata, rdata[9:6], bank, pump_code, trim, lock);
        $finish;
    end

endmodule
