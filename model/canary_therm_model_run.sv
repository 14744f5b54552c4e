// canary-therm model run at one temperature

`timescale 1ns / 1ps

module canary_therm_model_run;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [8:0] offset;
    real        temp_c;
    logic [6:0] code;
    logic [8:0] raw;
    logic       valid;
    int         value;

    canary_therm_model model (
        .clk(clk),
        .en(en),
        .offset(offset),
        .temp_c(temp_c),
        .code(code),
        .raw(raw),
        .valid(valid)
    );

    // Run the 1 MHz clock
    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "model run: no +temp");
        if (!$value$plusargs("offset=%d", value)) $fatal(1, "model run: no +offset");
        if (value < 0 || value > 511) $fatal(1, "model run: offset %0d is not a 9-bit code", value);
        offset = value[8:0];

        // Raise en between clock edges and wait for the first code
        #2200 en = 1'b1;
        repeat (200) begin
            @(posedge clk);
            if (valid) break;
        end
        if (!valid) $fatal(1, "model run: no code within 200 clocks");
        #1;
        $display("raw = %0d", raw);
        $display("code = %0d", code);
        $display("trim = %0d", model.trim);
        $finish;
    end

endmodule
