// =============================================================================
// gamrel_pump_code_tb.sv      Pump code of the sequencer from given counts
// =============================================================================
`timescale 1ns / 1ps

// Each line of +vectors= holds count_low count_high nint frac verify_log2. The
// sequencer stays in reset and its verify counts are forced, so only the
// combinational pump-code path is exercised.
module gamrel_pump_code_tb;

    logic        clk;
    logic        rst_n;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [3:0]  verify_log2;
    logic [2:0]  pump_code;

    gamrel_sequencer dut (
        .clk(clk), .rst_n(rst_n), .commit(1'b0), .frac_mode(1'b1), .nint(nint), .frac(frac),
        .hold(1'b0), .bank_override(1'b0), .bring_up(1'b0), .vg_register(4'd2), .vb_register(3'd2),
        .vg_kick(4'd10), .vb_kick(3'd7), .pump_register(3'd2), .pump_auto(1'b1),
        .bank_register(5'd16), .trim_register(5'd16), .search_log2(4'd8), .verify_log2(verify_log2),
        .window_start(), .window_log2(), .window_done(1'b0), .window_count(16'd0),
        .difference(16'd0), .watchdog_enable(), .watchdog_fired(1'b0), .sampler_window(2'd0),
        .sampler_early(1'b0), .lms_stuck(1'b0), .bias_en(), .preset(), .preset_level(),
        .pump_on(), .pump_code(pump_code), .bank(), .vg(), .vb(), .trim(), .frac_on(),
        .lms_enable(), .lock(), .status()
    );

    string  path;
    int     file;
    int     fields;
    int     count_low;
    int     count_high;
    int     word_nint;
    int     word_frac;
    int     log2;

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error no vectors");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error cannot open %s", path);
            $finish;
        end
        fields = 5;
        while (!$feof(file) && (fields == 5 || fields <= 0)) begin
            fields = $fscanf(file, "%d %d %d %d %d\n", count_low, count_high, word_nint, word_frac, log2);
            if (fields == 5) begin
                nint        = 5'(word_nint);
                frac        = 24'(word_frac);
                verify_log2 = 4'(log2);
                force dut.count_low_end  = 16'(count_low);
                force dut.count_high_end = 16'(count_high);
                force dut.window_log2    = 4'(log2);
                #1;
                $display("pump %0d %0d %0d %0d %0d eighth %0d code %0d", count_low, count_high, word_nint,
                         word_frac, log2, dut.pump_eighth, dut.pump_choice);
            end else if (fields > 0) begin
                $display("error unparsed vector");
            end else if (fields == 0) begin
                $display("error unparsed vector");
                fields = 1;
            end
        end
        $fclose(file);
        $display("result done");
        $finish;
    end

endmodule
