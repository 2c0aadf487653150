// =============================================================================
// gamrel_frac.sv              Fractional accumulator and DTC code path
// =============================================================================
`timescale 1ns / 1ps

module gamrel_frac (
    input  logic        clk,
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        frac_mode,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic [11:0] gain,
    input  logic [8:0]  ratio,
    output logic [3:0]  p,
    output logic [8:0]  code
);

    // -------------------------------------------------------------------------
    // Accumulator and modulus
    // -------------------------------------------------------------------------

    logic [23:0] acc;
    logic [24:0] sum;
    logic        carry;
    logic [23:0] residue;
    logic [5:0]  modulus;
    logic [3:0]  p_next;

    assign sum     = {1'b0, acc} + {1'b0, frac};
    assign carry   = frac_mode & sum[24];
    assign residue = frac_mode ? sum[23:0] : 24'd0;
    assign modulus = {1'b0, nint} + {5'd0, carry};

    assign p_next  = (modulus < 6'd16) ? 4'd0 :
                     (modulus > 6'd31) ? 4'd15 : modulus[3:0];

    // -------------------------------------------------------------------------
    // DTC word
    // -------------------------------------------------------------------------

    // The residue written on this edge belongs to the next divider edge, which
    // arrives early by residue x T, so the reference is delayed by (1 - r) x T.
    logic [24:0] complement;
    logic [36:0] product;
    logic [37:0] target;
    logic [26:0] error;

    assign complement = 25'h1000000 - {1'b0, residue};
    assign product    = gain * complement;
    assign target     = {1'b0, product} + {11'd0, error};

    // tap = floor(target / ratio), restoring division
    logic [3:0]  tap;
    logic [37:0] remainder;
    logic [37:0] ratio_scaled;
    logic [4:0]  fine;
    logic [26:0] error_next;

    assign ratio_scaled = {5'd0, ratio, 24'd0};

    always_comb begin
        remainder = target;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            if (remainder >= (ratio_scaled << bit_index)) begin
                remainder      = remainder - (ratio_scaled << bit_index);
                tap[bit_index] = 1'b1;
            end else begin
                tap[bit_index] = 1'b0;
            end
        end
    end

    // fine clamp
    assign fine       = (remainder[37:27] > 11'd31) ? 5'd31 : remainder[31:27];
    assign error_next = remainder[26:0];

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic [8:0] code_next;

    // Ratio 29 during reset, the lowest ratio in use. The accumulator starts
    // one LSB short of a carry (residue 1), whose word is the converter's reset
    // code 0, so the first comparison after reset already sits on the steady
    // code pattern and a start-up phase error is a pure phase step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc       <= 24'hffffff;
            p         <= 4'd13;
            code_next <= 9'd0;
            error     <= 27'd0;
        end else begin
            acc       <= residue;
            p         <= p_next;
            code_next <= frac_mode ? {tap, fine} : 9'd0;
            error     <= frac_mode ? error_next : 27'd0;
        end
    end

    // The code moves to the DTC on the falling edge of ref_d, the converter's
    // own output, so every bit changes while the reference is low and after
    // its falling edge has left the chain. With the reference high, an entry
    // that moves up releases the cells below it before the new front arrives
    // and gives ref_d a second rising edge; with the reference low every entry
    // gate is held off whatever the code. The word is ready from the divider's
    // rising edge, about half a reference period before.
    always_ff @(negedge ref_d or negedge rst_n) begin
        if (!rst_n)
            code <= 9'd0;
        else
            code <= code_next;
    end

endmodule
