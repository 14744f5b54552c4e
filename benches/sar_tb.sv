// canary-therm logic bench

`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 1000.0;
    localparam int SETTLE_CYCLES = 80;
    localparam int SYNC_EDGES = 2;
    localparam int TRIM_BITS = 6;
    localparam int ARRAY_BITS = 9;
    localparam int ARRAY_TOP = (1 << ARRAY_BITS) - 1;
    localparam int ARRAY_MID = 1 << (ARRAY_BITS - 1);
    localparam int CONVERSION_EDGES = 2 * ARRAY_BITS;
    localparam int SEARCH_START_EDGE = SYNC_EDGES + SETTLE_CYCLES + TRIM_BITS;
    localparam int FIRST_CODE_EDGE = SEARCH_START_EDGE + CONVERSION_EDGES;
    localparam int FIXED_UNITS = 27;
    localparam int EDGE_LIMIT = 100000;
    localparam int REPORT_LIMIT = 40;

    // Run at 27 C between two fitted temperatures that hold the same VA and VB curve
    localparam real VT = 0.54;
    localparam real SLOPE = 0.06;
    localparam real K = 0.42;
    localparam real R = 1.0e-4;
    localparam real TRIM_STEP = 0.53e-3;
    // Place crossings this far inside a code edge, in codes
    localparam real EDGE_MARGIN = 0.02;
    // A residual of at most 0.003 code, so that both searches see the same crossing
    localparam real SMALL_RESIDUAL = 1.0e-6;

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

    int failures = 0;
    int checks = 0;
    int edges = 0;

    // Drive the clock
    always #(PERIOD / 2) clk = !clk;

    // Stop a run that hangs
    always @(posedge clk) begin
        edges++;
        if (edges > EDGE_LIMIT) $fatal(1, "sar_tb: no end after %0d clock edges", EDGE_LIMIT);
    end

    // Count and report checks
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= REPORT_LIMIT) $display("FAIL %s", what);
            else if (failures == REPORT_LIMIT + 1) $display("FAIL further failures not listed");
        end
    endtask

    // Wait past rising edges
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // VB against the units steered to it, the model's curve
    function automatic real vb_units(input real units);
        return VT + SLOPE * $ln($exp(K * $sqrt(units)) - 1.0) + R * units;
    endfunction

    // VB against array code, which counts half units
    function automatic real vb_of(input int array_code);
        return vb_units(FIXED_UNITS + array_code / 2.0);
    endfunction

    // VA for a fractional crossing, in codes
    function automatic real va_crossing(input real position);
        return vb_units(FIXED_UNITS + position / 2.0);
    endfunction

    // Largest code kept by one search
    // The straight search keeps a bit while VA - VB + residual > 0, and the swapped search
    // while VB - VA + residual <= 0, so each ends on the last code that passes its own test.
    function automatic int search_result(input real va, input real residual, input bit swapped);
        int result = 0;
        for (int array_code = 0; array_code <= ARRAY_TOP; array_code++) begin
            real difference = va - vb_of(array_code);
            if (swapped ? (difference - residual >= 0.0) : (difference + residual > 0.0))
                result = array_code;
        end
        return result;
    endfunction

    // Code through the correction
    function automatic logic [6:0] expected_code(input int raw_code, input int part_offset);
        logic signed [9:0] distance = 10'(raw_code - part_offset);
        return canary_therm_correction::code_of(distance);
    endfunction

    // Set the model
    task automatic set_va(input real va);
        dut.va_at[0] = va;
        dut.va_at[1] = va;
    endtask

    task automatic set_model(input real va, input real residual, input real step);
        dut.points = 2;
        dut.t[0] = 0.0;
        dut.t[1] = 100.0;
        for (int i = 0; i < 2; i++) begin
            dut.vt_at[i] = VT;
            dut.a_at[i] = SLOPE;
            dut.k_at[i] = K;
            dut.r_at[i] = R;
        end
        set_va(va);
        dut.vos = residual;
        dut.trim_step = step;
        dut.fixed_error = 0.0;
        for (int k = 0; k < ARRAY_BITS; k++) dut.bit_error[k] = 0.0;
    endtask

    // Drop en for three clocks and raise it between edges
    task automatic restart();
        @(posedge clk);
        #(PERIOD * 0.3);
        en = 1'b0;
        wait_edges(3);
        #(PERIOD * 0.2);
        en = 1'b1;
    endtask

    // Check a finished conversion
    task automatic check_result(input int straight, input int swapped, input string label);
        int          raw_expected = (straight + swapped + 1) / 2;
        logic [6:0]  code_expected = expected_code(raw_expected, offset);
        check(valid === 1'b1, $sformatf("%s: valid is %b", label, valid));
        check(raw === 9'(raw_expected),
              $sformatf("%s: raw %0d, expected %0d (straight %0d, swapped %0d)",
                        label, raw, raw_expected, straight, swapped));
        check(code === code_expected,
              $sformatf("%s: code %0d, expected %0d at offset %0d", label, code, code_expected, offset));
    endtask

    // Run one conversion from the start of its straight search
    task automatic convert(input real va, input real residual, input logic [8:0] part_offset,
                           input string label);
        int straight = search_result(va, residual, 1'b0);
        int swapped = search_result(va, residual, 1'b1);
        set_va(va);
        dut.vos = residual;
        offset = part_offset;
        wait_edges(CONVERSION_EDGES);
        check(dut.controller.first === 9'(straight),
              $sformatf("%s: straight search %0d, expected %0d", label, dut.controller.first, straight));
        check_result(straight, swapped, label);
    endtask

    // Restart and stop where the first straight search begins
    task automatic restart_to_search();
        restart();
        wait_edges(SEARCH_START_EDGE);
    endtask

    // Trim search against vos, in trim steps
    task automatic trim_case(input real vos_steps);
        real vos = vos_steps * TRIM_STEP;
        int trim_expected = 0;
        real residual;
        for (int trim = 0; trim < 64; trim++)
            if (vos - (trim - 32) * TRIM_STEP > 0.0) trim_expected = trim;
        set_model(va_crossing(200.5), vos, TRIM_STEP);
        restart();
        wait_edges(SEARCH_START_EDGE);
        check(dut.shorted === 1'b0, $sformatf("trim, vos %.2f steps: inputs still shorted", vos_steps));
        check(dut.trim === 6'(trim_expected),
              $sformatf("trim, vos %.2f steps: trim %0d, expected %0d", vos_steps, dut.trim, trim_expected));
        residual = vos - (real'(dut.trim) - 32.0) * TRIM_STEP;
        // Beyond the trim range the search must stop at its end instead
        if (vos > -32.0 * TRIM_STEP && vos <= 32.0 * TRIM_STEP)
            check(residual > 0.0 && residual <= TRIM_STEP,
                  $sformatf("trim, vos %.2f steps: residual %.3f steps", vos_steps, residual / TRIM_STEP));
        wait_edges(CONVERSION_EDGES);
        check(dut.trim === 6'(trim_expected),
              $sformatf("trim, vos %.2f steps: trim moved to %0d in a conversion", vos_steps, dut.trim));
    endtask

    // Check the cleared outputs
    task automatic check_cleared(input string label);
        check(valid === 1'b0, $sformatf("%s: valid is %b", label, valid));
        check(raw === 9'd0, $sformatf("%s: raw is %0d", label, raw));
        check(code === 7'd0, $sformatf("%s: code is %0d", label, code));
        check(dut.array === 9'(ARRAY_MID), $sformatf("%s: array is %0d", label, dut.array));
        check(dut.trim === 6'd32, $sformatf("%s: trim is %0d", label, dut.trim));
        check(dut.swap === 1'b0, $sformatf("%s: swap is %b", label, dut.swap));
        check(dut.shorted === 1'b1, $sformatf("%s: shorted is %b", label, dut.shorted));
        check(dut.power_down === 1'b1, $sformatf("%s: power_down is %b", label, dut.power_down));
    endtask

    // Drop en a number of edges after it rose, then check the restart
    task automatic drop_case(input int drop_edge, input real first_position, input real second_position);
        string label = $sformatf("en dropped after edge %0d", drop_edge);
        int first_raw = search_result(va_crossing(first_position), SMALL_RESIDUAL, 1'b0);
        int second_raw = search_result(va_crossing(second_position), SMALL_RESIDUAL, 1'b0);
        int seen = 0;

        // Run up to the drop
        set_model(va_crossing(first_position), SMALL_RESIDUAL, 0.0);
        offset = 9'd332;
        restart();
        wait_edges(drop_edge);
        if (drop_edge >= FIRST_CODE_EDGE) check_result(first_raw, first_raw, $sformatf("%s, before it", label));

        // Drop en between edges and check at once
        #(PERIOD * 0.4);
        en = 1'b0;
        #1;
        check_cleared(label);
        wait_edges(2);
        check_cleared($sformatf("%s, two edges later", label));

        // Raise en with a new crossing and find the first code
        set_va(va_crossing(second_position));
        #(PERIOD * 0.2);
        en = 1'b1;
        for (int edge_count = 1; edge_count <= FIRST_CODE_EDGE; edge_count++) begin
            wait_edges(1);
            if (valid === 1'b1 && seen == 0) seen = edge_count;
            if (edge_count <= SYNC_EDGES + 1)
                check(dut.power_down === 1'(edge_count < SYNC_EDGES),
                      $sformatf("%s: power_down %b after edge %0d of the restart", label, dut.power_down, edge_count));
        end
        check(seen == FIRST_CODE_EDGE,
              $sformatf("%s: first code after en rose on edge %0d, expected %0d", label, seen, FIRST_CODE_EDGE));
        check_result(second_raw, second_raw, $sformatf("%s, code after restart", label));
    endtask

    // Pulse en for less than a clock between two edges; the analog half must stay down
    task automatic runt_case(input real width);
        string label = $sformatf("en pulsed for %.2f of a clock", width);
        @(posedge clk);
        en = 1'b0;
        #(PERIOD * 0.3);
        en = 1'b1;
        #(PERIOD * width);
        en = 1'b0;
        check(dut.power_down === 1'b1, $sformatf("%s: power_down is %b during the pulse", label, dut.power_down));
        wait_edges(SYNC_EDGES + 1);
        check_cleared(label);
    endtask

    real trim_steps [18] = '{-40.0, -32.5, -31.9, -31.1, -20.4, -7.7, -1.5, -0.6, -0.2,
                             0.2, 0.6, 1.5, 7.7, 20.4, 31.1, 31.9, 32.5, 40.0};
    real split_positions [8] = '{0.37, 1.81, 128.37, 255.81, 256.37, 400.81, 509.37, 510.81};
    real split_codes [8] = '{-2.6, -1.45, -0.8, -0.3, 0.3, 0.8, 1.45, 2.6};
    int  drop_edges [7] = '{9, 21, SEARCH_START_EDGE + 4, SEARCH_START_EDGE + 12,
                            FIRST_CODE_EDGE + 4, FIRST_CODE_EDGE + 12, FIRST_CODE_EDGE + CONVERSION_EDGES};
    real placed;
    int  known;
    real split_residual;
    int  offsets [5] = '{332, 0, 511, 200, 427};
    int  case_count;

    initial begin
        #1;

        // Trim search, with both ends of its range and beyond them
        $display("sar_tb: trim search");
        foreach (trim_steps[k]) trim_case(trim_steps[k]);

        // A crossing just inside each side of every code edge
        $display("sar_tb: crossings at every code edge");
        set_model(va_crossing(0.5), SMALL_RESIDUAL, 0.0);
        restart_to_search();
        case_count = 0;
        for (int edge_code = 0; edge_code <= ARRAY_TOP + 1; edge_code++) begin
            for (int side = -1; side <= 1; side += 2) begin
                placed = edge_code + side * EDGE_MARGIN;
                known = side < 0 ? edge_code - 1 : edge_code;
                known = known < 0 ? 0 : known > ARRAY_TOP ? ARRAY_TOP : known;
                convert(va_crossing(placed), SMALL_RESIDUAL, 9'(offsets[case_count % 5]),
                        $sformatf("crossing %.2f", placed));
                check(raw === 9'(known), $sformatf("crossing %.2f: raw %0d, expected the code below it, %0d",
                                                   placed, raw, known));
                case_count++;
            end
        end
        $display("sar_tb: %0d crossings", case_count);

        // Residuals that split the straight and swapped searches
        $display("sar_tb: split searches");
        restart_to_search();
        case_count = 0;
        foreach (split_positions[p]) begin
            foreach (split_codes[s]) begin
                split_residual = va_crossing(split_positions[p] + split_codes[s]) - va_crossing(split_positions[p]);
                convert(va_crossing(split_positions[p]), split_residual, 9'(offsets[case_count % 5]),
                        $sformatf("crossing %.2f, residual %.2f codes", split_positions[p], split_codes[s]));
                case_count++;
            end
        end
        $display("sar_tb: %0d split cases", case_count);

        // en dropped in settle, trim, both searches and just after a code
        $display("sar_tb: en dropped");
        foreach (drop_edges[k]) drop_case(drop_edges[k], 140.4 + 22 * k, 381.6 - 26 * k);

        // Runt pulses on en
        $display("sar_tb: runt pulses on en");
        runt_case(0.1);
        runt_case(0.6);

        $display("sar_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
