// canary-therm logic reset test

`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD = 1000.0;
    localparam int SETTLE_CYCLES = 80;
    localparam int CONVERSION_EDGES = 18;
    localparam int FIRST_CODE_EDGE = 2 + SETTLE_CYCLES + 6 + CONVERSION_EDGES;
    localparam int LOW_EDGES = 8;
    localparam int HIGH_EDGES = FIRST_CODE_EDGE + 2 * CONVERSION_EDGES;
    localparam int REPORT_LIMIT = 40;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [8:0] offset = 9'd332;
    real        temp_c = 27.0;
    wire  [6:0] code;
    wire  [8:0] raw;
    wire        valid;

    canary_therm_model #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk(clk),
        .en(en),
        .offset(offset),
        .temp_c(temp_c),
        .code(code),
        .raw(raw),
        .valid(valid)
    );

    int unknown_outputs = 0;
    int samples = 0;

    // Drive the clock
    always #(PERIOD / 2) clk = !clk;

    // Count the logic's outputs that hold an x or z bit
    task automatic sample(input string moment);
        logic [31:0] bits [8];
        string names [8] = '{"array", "trim", "swap", "shorted", "power_down", "code", "raw", "valid"};
        bits = '{32'(dut.controller.array), 32'(dut.controller.trim), 32'(dut.controller.swap),
                 32'(dut.controller.shorted), 32'(dut.controller.power_down), 32'(dut.controller.code),
                 32'(dut.controller.raw), 32'(dut.controller.valid)};
        samples++;
        foreach (bits[k]) begin
            if ($isunknown(bits[k])) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORT_LIMIT) $display("UNKNOWN %s at %s: %b", names[k], moment, bits[k]);
            end
        end
        if ($isunknown({code, raw, valid})) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT) $display("UNKNOWN model outputs at %s: %b %b %b", moment, code, raw, valid);
        end
    endtask

    // Sample just after both edges of one clock
    task automatic sample_clock(input string moment);
        @(posedge clk);
        #1;
        sample($sformatf("%s, after the rising edge", moment));
        @(negedge clk);
        #1;
        sample($sformatf("%s, after the falling edge", moment));
    endtask

    int unknown_before;

    initial begin
        // Count what is unknown before reset, for the log only
        #1;
        unknown_before = $isunknown(dut.controller.valid) + $isunknown(dut.controller.raw) +
                         $isunknown(dut.controller.code) + $isunknown(dut.controller.array);
        $display("sar_reset: %0d of valid, raw, code and array unknown before the first clock edge (not counted)",
                 unknown_before);

        // Hold en low and sample from the first rising edge
        // The logic has no reset but en. en is low from time 0, so the first rising clock edge
        // clears the synchroniser, whose falling output clears every other register, and the
        // outputs are judged from that edge onwards.
        $display("sar_reset: en low for %0d clocks", LOW_EDGES);
        for (int edge_count = 1; edge_count <= LOW_EDGES; edge_count++)
            sample_clock($sformatf("clock %0d with en low", edge_count));

        // Raise en between edges and sample through the first codes
        #(PERIOD * 0.3);
        en = 1'b1;
        #1;
        sample("en just risen");
        $display("sar_reset: en high for %0d clocks", HIGH_EDGES);
        for (int edge_count = 1; edge_count <= HIGH_EDGES; edge_count++)
            sample_clock($sformatf("clock %0d after en rose", edge_count));
        if (valid !== 1'b1) $fatal(1, "sar_reset: no code in %0d clocks after en rose", HIGH_EDGES);

        $display("sar_reset: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
