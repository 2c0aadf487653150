// =============================================================================
// gamrel_pump_code_tb.sv      Verify decision and pump-code search from counts
// =============================================================================
`timescale 1ns / 1ps

// Each line of +vectors= holds count_low count_high nint frac log2. One search
// runs for each line, and the code must hold the previous line's value on
// every cycle until done. The target is formed as gamrel_sequencer forms it.
module gamrel_pump_code_tb;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [15:0] count_low;
    logic [15:0] count_high;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [3:0]  log2;
    logic [47:0] target;
    logic        target_below;
    logic        target_above;
    logic        done;
    logic [2:0]  eighth;
    logic [2:0]  code;

    gamrel_verify dut (.*);

    assign target = {19'd0, nint, frac} << log2;

    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    string  path;
    int     file;
    int     fields;
    int     word_low;
    int     word_high;
    int     word_nint;
    int     word_frac;
    int     word_log2;
    int     cycles;
    int     changes;
    int     move;
    logic [2:0] held;

    initial begin
        rst_n      = 1'b0;
        start      = 1'b0;
        count_low  = 16'd0;
        count_high = 16'd0;
        nint       = 5'd1;
        frac       = 24'd0;
        log2       = 4'd0;
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error no vectors");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error cannot open %s", path);
            $finish;
        end
        #12 rst_n = 1'b1;
        $display("reset code %0d", code);

        fields = 5;
        while (!$feof(file) && (fields == 5 || fields <= 0)) begin
            fields = $fscanf(file, "%d %d %d %d %d\n", word_low, word_high, word_nint, word_frac, word_log2);
            if (fields == 5) begin
                // inputs and start on the falling edge
                @(negedge clk);
                count_low  = 16'(word_low);
                count_high = 16'(word_high);
                nint       = 5'(word_nint);
                frac       = 24'(word_frac);
                log2       = 4'(word_log2);
                start      = 1'b1;
                held       = code;
                @(negedge clk);
                start   = 1'b0;
                cycles  = 1;
                changes = 0;
                while (!done && cycles < 64) begin
                    if (code !== held)
                        changes++;
                    @(negedge clk);
                    cycles++;
                end
                if (changes != 0)
                    $display("error code moved before done, %0d cycles", changes);
                move = target_below ? 1 : target_above ? -1 : 0;
                $display("pump %0d %0d %0d %0d %0d move %0d eighth %0d code %0d cycles %0d", word_low, word_high,
                         word_nint, word_frac, word_log2, move, eighth, code, cycles);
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
