// =============================================================================
// gamrel_frac_cosim.sv        Fixed settings around gamrel_frac for d_cosim
// =============================================================================
`timescale 1ps / 1fs

module gamrel_frac_cosim (
    input  logic       clk,
    input  logic       refd,
    input  logic       rst_n,
    output logic [3:0] p,
    output logic [8:0] code
);

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    logic        frac_mode;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [11:0] gain;
    logic [8:0]  ratio;

    int unsigned value;

    initial begin
        frac_mode = 1'b1;
        nint      = 5'd29;
        frac      = 24'h800000;
        gain      = 12'd3616;
        ratio     = 9'd256;

        if ($value$plusargs("mode=%d", value))  frac_mode = value[0];
        if ($value$plusargs("nint=%d", value))  nint      = value[4:0];
        if ($value$plusargs("frac=%d", value))  frac      = value[23:0];
        if ($value$plusargs("gain=%d", value))  gain      = value[11:0];
        if ($value$plusargs("ratio=%d", value)) ratio     = value[8:0];
    end

    // -------------------------------------------------------------------------
    // Priming
    // -------------------------------------------------------------------------

    // The word pipeline fills on a 20 GHz clock of its own after reset, while
    // the accumulator is held, and the deck's clock takes over before its
    // first divider edge, which comes nanoseconds later in every bench. The
    // switch falls while clk is low, so it gives no edge.
    localparam real PRIME_HALF_PS = 25.0;

    logic priming;
    logic prime_clk;

    initial begin
        priming   = 1'b1;
        prime_clk = 1'b0;
        @(posedge rst_n);
        while (!core.primed) begin
            #(PRIME_HALF_PS) prime_clk = 1'b1;
            #(PRIME_HALF_PS) prime_clk = 1'b0;
        end
        wait (!clk);
        priming = 1'b0;
    end

    gamrel_frac core (
        .clk       (priming ? prime_clk : clk),
        .ref_d     (refd),
        .rst_n     (rst_n),
        .run       (!priming),
        .frac_mode (frac_mode),
        .nint      (nint),
        .frac      (frac),
        .gain      (gain),
        .ratio     (ratio),
        .p         (p),
        .code      (code),
        .residue   ()
    );

endmodule
