// =============================================================================
// frac_loop.sv                Loop top: logic, reference, divider and PFD
// =============================================================================
`timescale 1ps / 1fs

// Icarus runs once in an ngspice process, so the models and the logic under
// test share one top. The oscillator is outside, in ngspice.
module frac_loop_bench (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  p_sense,
    input  logic [8:0]  code_sense,
    input  logic        vco,
    output logic [3:0]  p,
    output logic [8:0]  code,
    output logic        div,
    output logic        window,
    output logic [15:0] charge
);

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

    divider_model divider (
        .vco (vco),
        .p   (p_sense),
        .div (div)
    );

    charge_model detector (
        .ref_d  (ref_d),
        .div    (div),
        .charge (charge),
        .window (window)
    );

endmodule
