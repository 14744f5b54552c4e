// canary-therm search logic for ngspice cosimulation

`timescale 1ns / 1ns

// Keep one input and one output vector, because d_cosim numbers the bits of
// every port in one list and Icarus hands over at most 32 bits a port. The
// first node in each d_cosim list is the leftmost bit of the concatenation.
module canary_therm_cosim #(
    parameter int SETTLE_CYCLES = 16,
    parameter bit KEEP_LEVEL = 1'b1
) (
    input  wire [10:0] inputs,
    output wire [31:0] outputs
);

    wire       clk;
    wire       en;
    wire       comp;
    wire [7:0] offset;
    wire [7:0] array;
    wire [5:0] trim;
    wire       swap;
    wire       shorted;
    wire [6:0] code;
    wire [7:0] raw;
    wire       valid;

    assign {clk, en, comp, offset} = inputs;
    assign outputs = {array, trim, swap, shorted, code, raw, valid};

    canary_therm_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .KEEP_LEVEL(KEEP_LEVEL)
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
