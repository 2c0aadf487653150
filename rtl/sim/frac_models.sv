// =============================================================================
// frac_models.sv              Behavioural reference, DTC, divider and detector
// =============================================================================
`timescale 1ps / 1fs

// =============================================================================
// Reference through the DTC
// =============================================================================

// The code is taken as each reference edge, rising or falling, enters the
// converter, and a code that moves before that edge leaves is reported. Each
// ref_d rising edge is printed with its time in ps.
module ref_dtc_model (
    input  logic [8:0] code,
    output logic       ref_d
);

    real ref_period;
    real ref_start;
    real dtc_step;
    real dtc_offset;

    logic [8:0] code_in_flight;
    int         ref_index;

    initial begin
        ref_period = 10000.0;
        ref_start  = 20000.0;
        dtc_step   = 0.75;
        dtc_offset = 500.0;
        void'($value$plusargs("ref_period=%f", ref_period));
        void'($value$plusargs("ref_start=%f", ref_start));
        void'($value$plusargs("dtc_step=%f", dtc_step));
        void'($value$plusargs("dtc_offset=%f", dtc_offset));

        ref_d     = 1'b0;
        ref_index = 0;
        #(ref_start);
        forever begin
            // rising edge
            code_in_flight = code;
            #(dtc_offset + code_in_flight * dtc_step);
            ref_d = 1'b1;
            $display("edge ref_d %0.6f", $realtime);
            if (code !== code_in_flight)
                $display("hazard %0.6f", $realtime);

            // falling edge
            #(ref_start + (ref_index + 0.5) * ref_period - $realtime);
            code_in_flight = code;
            #(dtc_offset + code_in_flight * dtc_step);
            ref_d = 1'b0;
            if (code !== code_in_flight)
                $display("hazard %0.6f", $realtime);

            ref_index++;
            #(ref_start + ref_index * ref_period - $realtime);
        end
    end

endmodule

// =============================================================================
// Exact-frequency oscillator
// =============================================================================

module vco_model (
    output logic vco
);

    real    vco_period;
    real    vco_start;
    longint edge_index;

    initial begin
        vco_period = 10000.0 / 29.5;
        vco_start  = 20000.0;
        void'($value$plusargs("vco_period=%f", vco_period));
        void'($value$plusargs("vco_start=%f", vco_start));

        vco        = 1'b0;
        edge_index = 0;
        #(vco_start);
        forever begin
            vco = 1'b1;
            #(vco_period / 2.0);
            vco = 1'b0;
            edge_index++;
            #(vco_start + edge_index * vco_period - $realtime);
        end
    end

endmodule

// =============================================================================
// Divider
// =============================================================================

// The first output edge is the first oscillator edge after div_start. The
// ratio is read fall_count periods after each output edge, when the modulus
// bits have long settled, and the output falls at the same count. Each rising
// edge is printed with its time in ps.
module divider_model (
    input  logic       vco,
    input  logic [3:0] p,
    output logic       div
);

    real div_start;
    int  fall_count;
    bit  running;
    int  count;
    int  divide_ratio;

    initial begin
        div_start  = 20000.0;
        fall_count = 16;
        void'($value$plusargs("div_start=%f", div_start));
        void'($value$plusargs("fall_count=%d", fall_count));
        div          = 1'b0;
        running      = 1'b0;
        count        = 0;
        divide_ratio = 29;
    end

    always @(posedge vco) begin
        if (!running) begin
            if ($realtime >= div_start) begin
                running = 1'b1;
                div     = 1'b1;
                $display("edge div %0.6f", $realtime);
            end
        end else begin
            count++;
            if (count == fall_count) begin
                divide_ratio = 16 + p;
                div          = 1'b0;
            end
            if (count == divide_ratio) begin
                count = 0;
                div   = 1'b1;
                $display("edge div %0.6f", $realtime);
            end
        end
    end

endmodule

// =============================================================================
// Phase detector and pump charge
// =============================================================================

// The error of each pair of edges (div minus ref_d) is sent as a signed word
// (charge_lsb ps a step) 1 ns after the later edge, and a window of
// window_width follows 0.2 ns after the word. The pump then delivers exactly
// Icp x error in each cycle. Every output change of the bench stands apart in
// time, because d_cosim drops the first of two output changes that it posts
// in one call. Pairing starts at pfd_start.
module charge_model (
    input  logic        ref_d,
    input  logic        div,
    output logic [15:0] charge,
    output logic        window
);

    real pfd_start;
    real charge_lsb;
    real window_width;
    real ref_time;
    real div_time;
    real error;
    bit  ref_seen;
    bit  div_seen;

    initial begin
        pfd_start    = 0.0;
        charge_lsb   = 0.025;
        window_width = 1000.0;
        void'($value$plusargs("pfd_start=%f", pfd_start));
        void'($value$plusargs("charge_lsb=%f", charge_lsb));
        void'($value$plusargs("window_width=%f", window_width));
        charge   = 16'd0;
        window   = 1'b0;
        ref_seen = 1'b0;
        div_seen = 1'b0;
    end

    always @(posedge ref_d)
        if ($realtime >= pfd_start) begin
            ref_time = $realtime;
            ref_seen = 1'b1;
        end

    always @(posedge div)
        if ($realtime >= pfd_start) begin
            div_time = $realtime;
            div_seen = 1'b1;
        end

    always @(posedge (ref_seen & div_seen)) begin
        error    = div_time - ref_time;
        ref_seen = 1'b0;
        div_seen = 1'b0;
        #1000.0;
        if (error / charge_lsb > 32767.0 || error / charge_lsb < -32768.0)
            $display("charge_overflow %0.6f", $realtime);
        charge = $rtoi(error / charge_lsb + (error < 0.0 ? -0.5 : 0.5));
        #200.0;
        window = 1'b1;
        #(window_width);
        window = 1'b0;
    end

endmodule
