// canary-therm search logic for ngspice cosimulation

`timescale 1ns / 1ns

// Split the 35 output bits over two vectors, because Icarus hands d_cosim at
// most 32 bits a port. d_cosim lists the bits of every port in the order of
// the ports, and the leftmost bit of each vector comes first.
module canary_therm_cosim #(
    parameter int SETTLE_CYCLES = 80,
    parameter bit KEEP_LEVEL = 1'b1,
    parameter bit HOLD_POWER = 1'b0
) (
    input  wire [11:0] inputs,
    output wire [17:0] controls,
    output wire [16:0] results
);

    wire       clk;
    wire       en;
    wire       comp;
    wire [8:0] offset;
    wire [8:0] array;
    wire [5:0] trim;
    wire       swap;
    wire       shorted;
    wire       power_down;
    wire [6:0] code;
    wire [8:0] raw;
    wire       valid;

    assign {clk, en, comp, offset} = inputs;
    assign controls = {array, trim, swap, shorted, power_down};
    assign results  = {code, raw, valid};

    canary_therm_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .KEEP_LEVEL(KEEP_LEVEL),
        .HOLD_POWER(HOLD_POWER)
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
