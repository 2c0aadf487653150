// =============================================================================
// settle_loop.sv              Logic and divider count of the settling run
// =============================================================================
`timescale 1ps / 1fs

// Icarus runs once in an ngspice process, so the accumulator under test and the
// divider's count share one top. The phase integrator is outside, in ngspice.
module settle_loop_bench (
    input  logic        clk,
    input  logic        refd,
    input  logic        rst_n,
    input  logic [3:0]  p_sense,
    output logic [3:0]  p,
    output logic [8:0]  code,
    output logic        hold,
    output logic [13:0] edge_count
);

    gamrel_frac_cosim logic_under_test (
        .clk   (clk),
        .refd  (refd),
        .rst_n (rst_n),
        .p     (p),
        .code  (code)
    );

    settle_divider_count divider (
        .div        (clk),
        .p          (p_sense),
        .hold       (hold),
        .edge_count (edge_count)
    );

endmodule

// =============================================================================
// Divider count
// =============================================================================

// edge_count is the oscillator cycle count at which the next divider edge
// fires. After each rising edge of div it grows by the ratio read from the
// modulus bits, count_delay after the edge, when the bits have long settled.
// hold keeps div high from hold_delay after its rising edge to fall_delay
// after it, since the phase integrator gives the rising edge alone. Every
// output change stands apart in time, because d_cosim drops the first of two
// output changes that it posts in one call.
module settle_divider_count (
    input  logic        div,
    input  logic [3:0]  p,
    output logic        hold,
    output logic [13:0] edge_count
);

    int  first_count;
    real hold_delay;
    real count_delay;
    real fall_delay;
    int  ratio;

    initial begin
        first_count  = 44;
        hold_delay   = 300.0;
        count_delay  = 1500.0;
        fall_delay   = 5300.0;
        void'($value$plusargs("first_count=%d", first_count));
        void'($value$plusargs("hold_delay=%f", hold_delay));
        void'($value$plusargs("count_delay=%f", count_delay));
        void'($value$plusargs("fall_delay=%f", fall_delay));
        hold       = 1'b0;
        edge_count = first_count[13:0];
    end

    always @(posedge div) begin
        #(hold_delay);
        hold = 1'b1;
        #(count_delay - hold_delay);
        ratio      = 16 + p;
        edge_count = edge_count + ratio[13:0];
        #(fall_delay - count_delay);
        hold = 1'b0;
    end

endmodule
