// canary-therm real-number model

`timescale 1ns / 1ps

module canary_therm_model #(
    parameter int SETTLE_CYCLES = 80
) (
    input  logic       clk,
    input  logic       en,
    input  logic [8:0] offset,
    input  real        temp_c,
    output logic [6:0] code,
    output logic [8:0] raw,
    output logic       valid
);

    // Fitted at up to eight temperatures t[i] (+t0=... +points=N): VA, and VB against the units
    // M steered to it, VB = VT + A ln(exp(k sqrt(M)) - 1) + R M, the MB diode from weak to
    // strong inversion with mobility loss; typical values until a run passes its own
    int  points = 3;
    real t [0:7] = '{-20.0, 27.0, 100.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real va_at [0:7] = '{1.0333, 0.9023, 0.6588, 0.0, 0.0, 0.0, 0.0, 0.0};
    real vt_at [0:7] = '{0.5687, 0.5396, 0.5674, 0.0, 0.0, 0.0, 0.0, 0.0};
    real a_at [0:7] = '{0.0506, 0.0590, 0.0904, 0.0, 0.0, 0.0, 0.0, 0.0};
    real k_at [0:7] = '{0.597, 0.421, 0.121, 0.0, 0.0, 0.0, 0.0, 0.0};
    real r_at [0:7] = '{3.27e-5, 8.98e-5, 1.93e-4, 0.0, 0.0, 0.0, 0.0, 0.0};
    // Comparator offset before the trim and the trim step
    real vos = 0.0, trim_step = 0.515e-3;
    // Unit errors of the fixed bank and of each bit, as fractions
    real fixed_error = 0.0;
    real bit_error [0:8];

    localparam int FIXED_UNITS = 27;

    logic [8:0] array;
    logic [5:0] trim;
    logic       swap;
    logic       shorted;
    logic       power_down;
    logic       comp;

    real value;

    initial begin
        void'($value$plusargs("points=%d", points));
        if (points < 2 || points > 8) $fatal(1, "model: %0d points, need 2 to 8", points);
        for (int i = 0; i < points; i++) begin
            if ($value$plusargs($sformatf("t%0d=%%f", i), value))  t[i] = value;
            if ($value$plusargs($sformatf("va%0d=%%f", i), value)) va_at[i] = value;
            if ($value$plusargs($sformatf("vt%0d=%%f", i), value)) vt_at[i] = value;
            if ($value$plusargs($sformatf("a%0d=%%f", i), value))  a_at[i] = value;
            if ($value$plusargs($sformatf("k%0d=%%f", i), value))  k_at[i] = value;
            if ($value$plusargs($sformatf("r%0d=%%f", i), value))  r_at[i] = value;
        end
        void'($value$plusargs("vos=%f", vos));
        void'($value$plusargs("trim_step=%f", trim_step));
        void'($value$plusargs("fixed_error=%f", fixed_error));
        foreach (bit_error[k]) begin
            bit_error[k] = 0.0;
            if ($value$plusargs($sformatf("bit%0d_error=%%f", k), value)) bit_error[k] = value;
        end
    end

    // VA or VB at fitted temperature i
    function automatic real fitted(input int i, input bit is_vb, input real m);
        if (!is_vb) return va_at[i];
        return vt_at[i] + a_at[i] * $ln($exp(k_at[i] * $sqrt(m)) - 1.0) + r_at[i] * m;
    endfunction

    // Interpolate between the fitted temperatures: cubic through the four nearest
    function automatic real between(input real temperature, input bit is_vb, input real m);
        int first = 0;
        int count = points < 4 ? points : 4;
        real sum = 0.0;
        // Slide the window while its next point lies nearer than its first
        while (first + count < points && temperature - t[first] > t[first + count] - temperature)
            first++;
        for (int i = first; i < first + count; i++) begin
            real weight = 1.0;
            for (int j = first; j < first + count; j++)
                if (j != i) weight *= (temperature - t[j]) / (t[i] - t[j]);
            sum += weight * fitted(i, is_vb, m);
        end
        return sum;
    endfunction

    // Core: VA from the weak-inversion stack
    function automatic real va_of(input real temperature);
        return between(temperature, 1'b0, 0.0);
    endfunction

    // Array into MB: units steered to VB, bit k carrying 2^k half units
    function automatic real units_of(input logic [8:0] bits);
        real m = FIXED_UNITS * (1.0 + fixed_error);
        for (int k = 0; k < 9; k++)
            if (bits[k]) m += 0.5 * (1 << k) * (1.0 + bit_error[k]);
        return m;
    endfunction

    function automatic real vb_of(input real temperature, input logic [8:0] bits);
        return between(temperature, 1'b1, units_of(bits));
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
        // The output latch is cleared while powered down
        comp <= !power_down && difference > 0.0;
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
        .power_down(power_down),
        .code(code),
        .raw(raw),
        .valid(valid)
    );

endmodule
