// canary-therm real-number model

`timescale 1ns / 1ps

module canary_therm_model #(
    parameter int SETTLE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       en,
    input  logic [7:0] offset,
    input  real        temp_c,
    output logic [6:0] code,
    output logic [7:0] raw,
    output logic       valid
);

    // Fitted parameters, typical values until a run passes its own (+name=value)
    // VA = a0 + a1 dT + a2 dT^2, with dT = T - 27 C
    real a0 = 0.9023, a1 = -2.86e-3, a2 = -1.0e-6;
    // VB = VT + S sqrt(M), the MB diode in strong inversion carrying M units
    real b0 = 0.4800, b1 = -1.05e-3, b2 = 0.0;
    real c0 = 0.0300, c1 = 0.0, c2 = 0.0;
    // Comparator offset before the trim and the trim step
    real vos = 0.0, trim_step = 0.53e-3;
    // Unit errors of the fixed bank and of each bit, as fractions
    real fixed_error = 0.0;
    real bit_error [0:7];

    localparam int FIXED_UNITS = 27;

    logic [7:0] array;
    logic [5:0] trim;
    logic       swap;
    logic       shorted;
    logic       comp;

    real value;

    initial begin
        foreach (bit_error[k]) begin
            bit_error[k] = 0.0;
            if ($value$plusargs($sformatf("bit%0d_error=%%f", k), value)) bit_error[k] = value;
        end
        void'($value$plusargs("a0=%f", a0));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b0=%f", b0));
        void'($value$plusargs("b1=%f", b1));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("c0=%f", c0));
        void'($value$plusargs("c1=%f", c1));
        void'($value$plusargs("c2=%f", c2));
        void'($value$plusargs("vos=%f", vos));
        void'($value$plusargs("trim_step=%f", trim_step));
        void'($value$plusargs("fixed_error=%f", fixed_error));
    end

    // Core: VA from the weak-inversion stack
    function automatic real va_of(input real t);
        real dt = t - 27.0;
        return a0 + a1 * dt + a2 * dt * dt;
    endfunction

    // Array into MB: units steered to VB
    function automatic real units_of(input logic [7:0] bits);
        real m = FIXED_UNITS * (1.0 + fixed_error);
        for (int k = 0; k < 8; k++)
            if (bits[k]) m += (1 << k) * (1.0 + bit_error[k]);
        return m;
    endfunction

    function automatic real vb_of(input real t, input logic [7:0] bits);
        real dt = t - 27.0;
        real vt = b0 + b1 * dt + b2 * dt * dt;
        real s  = c0 + c1 * dt + c2 * dt * dt;
        return vt + s * $sqrt(units_of(bits));
    endfunction

    // Comparator: decides in the low half of the clock and holds across the rising edge
    real va, vb, residual, difference;

    always @(negedge clk) begin
        va = va_of(temp_c);
        vb = vb_of(temp_c, array);
        residual = vos - (real'(trim) - 32.0) * trim_step;
        if (shorted)   difference = residual;
        else if (swap) difference = vb - va + residual;
        else           difference = va - vb + residual;
        comp <= difference > 0.0;
    end

    initial comp = 1'b0;

    // Search logic, the same RTL as on silicon
    canary_therm_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) controller (
        .clk(clk),
        .en(en),
        .comp(comp),
        .offset(offset),
        .array(array),
        .trim(trim),
        .swap(swap),
        .shorted(shorted),
        .code(code),
        .raw(raw),
        .valid(valid)
    );

endmodule
