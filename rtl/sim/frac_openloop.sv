// =============================================================================
// frac_openloop.sv            Open-loop top: logic, reference and divider
// =============================================================================
`timescale 1ps / 1fs

// Icarus runs once in an ngspice process, so the models and the logic under
// test share one top. Only div goes out to ngspice, to clock the logic
// through its bridge, and the edges are read from the printed times.
module frac_openloop_bench (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] p_sense,
    input  logic [8:0] code_sense,
    output logic [3:0] p,
    output logic [8:0] code,
    output logic       div
);

    logic vco;
    logic ref_d;

    gamrel_frac_cosim logic_under_test (
        .clk   (clk),
        .refd  (ref_d),
        .rst_n (rst_n),
        .p     (p),
        .code  (code)
    );

    ref_dtc_model reference (
        .code  (code_sense),
        .ref_d (ref_d)
    );

    vco_model oscillator (
        .vco (vco)
    );

    divider_model divider (
        .vco (vco),
        .p   (p_sense),
        .div (div)
    );

endmodule
