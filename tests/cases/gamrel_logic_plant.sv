// =============================================================================
// gamrel_logic_plant.sv       Behavioural oscillator and divider for logic tests
// =============================================================================
`timescale 1ns / 1ps

// The band falls by 17.7 MHz a bank code from 3.25 GHz and the control moves it
// by kvco_mhz_v about vdd/2. With the pump on the loop is taken as locked, so the
// divider runs at the reference period with a fixed phase, or slip_ppm slower
// for a loop that slips. A dead core stops the divider clock.
module gamrel_logic_plant (
    input  logic       preset,
    input  logic [1:0] preset_level,
    input  logic       pump_on,
    input  logic [4:0] bank,
    input  logic [3:0] p,
    output logic       div_clk
);

    real kvco_mhz_v;
    real offset_mhz;
    real slip_ppm;
    real vtune;
    real frequency_mhz;
    real half_period;
    int  dead;

    initial begin
        kvco_mhz_v = 60.0;
        offset_mhz = 0.0;
        slip_ppm   = 0.0;
        dead       = 0;
        void'($value$plusargs("kvco=%f", kvco_mhz_v));
        void'($value$plusargs("offset=%f", offset_mhz));
        void'($value$plusargs("slip=%f", slip_ppm));
        void'($value$plusargs("dead=%d", dead));

        div_clk = 1'b0;
        #1.3;
        forever begin
            // outputs are unknown until the first reset
            if (dead != 0 || ^{pump_on, preset_level, bank, p} === 1'bx) begin
                div_clk = 1'b0;
                #5;
            end else if (pump_on === 1'b1) begin
                #(5.0 * (1.0 + 1.0e-6 * slip_ppm)) div_clk = ~div_clk;
            end else begin
                vtune         = (preset_level == 2'd1) ? 0.3 : (preset_level == 2'd2) ? 1.5 : 0.9;
                frequency_mhz = 3250.0 + offset_mhz - 17.7 * bank + kvco_mhz_v * (vtune - 0.9);
                half_period   = 500.0 * (16 + p) / frequency_mhz;
                #(half_period) div_clk = ~div_clk;
            end
        end
    end

endmodule
