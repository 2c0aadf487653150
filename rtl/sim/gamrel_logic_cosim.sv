// =============================================================================
// gamrel_logic_cosim.sv       gamrel_logic loaded into its lock state for d_cosim
// =============================================================================
`timescale 1ps / 1fs

module gamrel_logic_cosim (
    input  logic       ref_clk,
    input  logic       refd_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       early,
    output logic [3:0] p,
    output logic [8:0] dtc_code,
    output logic       pump_on,
    output logic       preset,
    output logic       lock
);

    `include "gamrel_reset.svh"

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    logic        frac_mode;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [4:0]  bank;
    logic [2:0]  pump_code;
    logic [11:0] gain;
    logic [8:0]  ratio;
    logic [3:0]  lms_step;
    logic        hold;

    int unsigned value;

    initial begin
        frac_mode = RESET_FRAC_MODE;
        nint      = RESET_NINT;
        frac      = RESET_FRAC;
        bank      = RESET_BANK;
        pump_code = RESET_PUMP_CODE;
        gain      = RESET_GAIN;
        ratio     = RESET_RATIO;
        lms_step  = RESET_LMS_STEP;
        // the deck holds the LMS unless told otherwise
        hold      = 1'b1;

        if ($value$plusargs("mode=%d", value))  frac_mode = value[0];
        if ($value$plusargs("nint=%d", value))  nint      = value[4:0];
        if ($value$plusargs("frac=%d", value))  frac      = value[23:0];
        if ($value$plusargs("bank=%d", value))  bank      = value[4:0];
        if ($value$plusargs("pump=%d", value))  pump_code = value[2:0];
        if ($value$plusargs("gain=%d", value))  gain      = value[11:0];
        if ($value$plusargs("ratio=%d", value)) ratio     = value[8:0];
        if ($value$plusargs("step=%d", value))  lms_step  = value[3:0];
        if ($value$plusargs("hold=%d", value))  hold      = value[0];
    end

    // -------------------------------------------------------------------------
    // Logic
    // -------------------------------------------------------------------------

    logic        loading;
    logic        load_clk;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic        bias_en;
    logic [1:0]  preset_level;
    logic [2:0]  pump_code_out;
    logic [4:0]  bank_out;
    logic [3:0]  vg;
    logic [2:0]  vb;
    logic [4:0]  trim;

    // Both domains run on the load clock until the logic holds its lock state,
    // then on the deck's clocks; the switch falls while every clock is low.
    gamrel_logic dut (
        .ref_clk      (loading ? load_clk : ref_clk),
        .refd_clk     (loading ? load_clk : refd_clk),
        .div_clk      (loading ? load_clk : div_clk),
        .rst_n        (rst_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .early        (early),
        .bias_en      (bias_en),
        .preset       (preset),
        .preset_level (preset_level),
        .pump_on      (pump_on),
        .pump_code    (pump_code_out),
        .bank         (bank_out),
        .vg           (vg),
        .vb           (vb),
        .trim         (trim),
        .p            (p),
        .dtc_code     (dtc_code),
        .lock         (lock)
    );

    // -------------------------------------------------------------------------
    // Register load
    // -------------------------------------------------------------------------

    // The load must end before the deck's divider gives its first edge, about
    // 11 ns after reset in the loop benches, so it runs on a 20 GHz clock.
    localparam real LOAD_HALF_PS = 25.0;

    task automatic tick();
        #(LOAD_HALF_PS) load_clk = 1'b1;
        #(LOAD_HALF_PS) load_clk = 1'b0;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        tick();
        we    = 1'b0;
    endtask

    // The channel and its codes are committed first, while the accumulator is
    // still held; bring-up then takes the sequencer from bias straight to
    // lock. The load ends once frac_on has arrived and the word pipeline is
    // full, which its fill reaches once every seven edges, so the deck's first
    // divider edge starts the accumulator from its reset state, as
    // gamrel_frac_cosim does.
    initial begin
        loading  = 1'b1;
        load_clk = 1'b0;
        addr     = 4'd12;
        wdata    = 16'd0;
        we       = 1'b0;
        @(posedge rst_n);
        repeat (4) tick();

        write(4'd1, {11'd0, nint});
        write(4'd2, frac[15:0]);
        write(4'd3, {8'd0, frac[23:16]});
        write(4'd5, {12'd0, 1'b0, pump_code});
        write(4'd6, {11'd0, bank});
        write(4'd9, {12'd0, lms_step});

        // A write of either LMS word reloads the other from its live value, so
        // each word must be back from the divider domain before the next.
        write(4'd7, {4'd0, gain});
        for (int wait_ticks = 0; wait_ticks < 64 && dut.gain_live != gain; wait_ticks++)
            tick();
        write(4'd8, {7'd0, ratio});
        for (int wait_ticks = 0; wait_ticks < 64 && dut.ratio_live != ratio; wait_ticks++)
            tick();
        write(4'd0, {1'b1, 14'd0, frac_mode} | {14'd0, hold, 1'b0});
        repeat (12) tick();

        write(4'd0, {12'd0, 1'b1, 1'b0, hold, frac_mode});
        while (!dut.divider_domain.frac_on || !dut.divider_domain.accumulator.primed)
            tick();

        // A deck clock high at the switch would reach the logic as an edge.
        wait (!ref_clk && !refd_clk && !div_clk);
        loading = 1'b0;
        if (dut.gain_live != gain || dut.ratio_live != ratio)
            $display("logic load failed: gain %0d and ratio %0d live, %0d and %0d asked",
                     dut.gain_live, dut.ratio_live, gain, ratio);
        else
            $display("logic loaded at %0d ps, state %0d", $time, dut.sequencer.state);
    end

endmodule
