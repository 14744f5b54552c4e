// Logic with its trim forced off

`timescale 1ns / 1ns

// Hand the analog side the trim code that the search found, moved by STEP
// once the search has ended, so that a convert run shows how much the
// residual offset of one trim step reaches the code.
module canary_therm_cosim_step #(
    parameter int STEP = 1
) (
    input  wire [11:0] inputs,
    output wire [17:0] controls,
    output wire [16:0] results
);

    wire [17:0] found;
    wire [5:0]  trim;
    wire        shorted;
    int         moved;

    canary_therm_cosim logic_under_test (
        .inputs(inputs),
        .controls(found),
        .results(results)
    );

    // Pick the trim and search fields
    assign trim    = found[8:3];
    assign shorted = found[1];

    // Move the settled trim and hold it within range
    always_comb begin
        moved = int'(trim) + STEP;
        if (moved < 0)  moved = 0;
        if (moved > 63) moved = 63;
    end

    assign controls = {found[17:9], shorted ? trim : 6'(moved), found[2:0]};

endmodule
