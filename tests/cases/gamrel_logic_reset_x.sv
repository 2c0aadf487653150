// =============================================================================
// gamrel_logic_reset_x.sv     Logic stand-in with two outputs left unknown
// =============================================================================
`timescale 1ns / 1ps

module gamrel_logic_reset_x (
    input  logic        ref_clk,
    input  logic        refd_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  logic        early,
    output logic        bias_en,
    output logic        preset,
    output logic [1:0]  preset_level,
    output logic        pump_on,
    output logic [2:0]  pump_code,
    output logic [4:0]  bank,
    output logic [3:0]  vg,
    output logic [2:0]  vb,
    output logic [4:0]  trim,
    output logic [3:0]  p,
    output logic [8:0]  dtc_code,
    output logic        lock
);

    // bank is never driven and bit 0 of trim floats
    assign rdata        = 16'd0;
    assign bias_en      = 1'b1;
    assign preset       = 1'b1;
    assign preset_level = 2'd0;
    assign pump_on      = 1'b0;
    assign pump_code    = 3'd2;
    assign vg           = 4'd8;
    assign vb           = 3'd2;
    assign trim         = {4'b1000, 1'bz};
    assign p            = 4'd13;
    assign dtc_code     = 9'd0;
    assign lock         = 1'b0;

endmodule
