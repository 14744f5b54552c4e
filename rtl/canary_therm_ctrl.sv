// canary-therm search logic

module canary_therm_ctrl #(
    parameter int SETTLE_CYCLES = 80,
    parameter bit KEEP_LEVEL = 1'b1,
    parameter bit HOLD_POWER = 1'b0
) (
    input  logic       clk,
    input  logic       en,
    input  logic       comp,
    input  logic [8:0] offset,
    output logic [8:0] array,
    output logic [5:0] trim,
    output logic       swap,
    output logic       shorted,
    output logic       power_down,
    output logic [6:0] code,
    output logic [8:0] raw,
    output logic       valid
);

    localparam int COUNT_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    // Bit 0 of the array steers half a unit, so the code counts half units
    localparam logic [8:0] ARRAY_MID = 9'd256;
    localparam logic [8:0] ARRAY_TOP = 9'h100;
    localparam logic [8:0] TRIM_TOP = 9'h020;
    localparam logic [5:0] TRIM_ZERO = 6'd32;

    typedef enum logic [1:0] {
        SETTLE,
        TRIM,
        SEARCH
    } phase_t;

    phase_t                 phase;
    logic [COUNT_WIDTH-1:0] count;
    logic [8:0]             probe;
    logic [8:0]             first;
    logic [1:0]             enable_sync;
    logic                   running;

    // Release reset through two flops
    // en clears at once, but its rising edge is asynchronous to clk, so the
    // registers below leave reset only on the second edge after it.
    always_ff @(posedge clk or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    assign running = enable_sync[1];

    // Power the analog blocks down until the synchronised enable
    // The switches release on the same edge that starts the settle phase, so
    // the settle count is the core's restart time. A bench-only build holds
    // them released for benches that start from the operating point.
    assign power_down = HOLD_POWER ? 1'b0 : !running;

    // Settle the trial bit
    // The comparator decided in the low half of the cycle and holds its output
    // across this edge, so every edge both settles one bit and sets the next.
    logic       array_keep;
    logic [5:0] trim_settled;
    logic [8:0] array_settled;

    assign array_keep    = (comp ^ swap) == KEEP_LEVEL;
    assign trim_settled  = comp ? trim : trim & ~probe[5:0];
    assign array_settled = array_keep ? array : array & ~probe;

    // Average the two searches
    logic [9:0]        sum;
    logic [8:0]        raw_next;
    logic signed [9:0] distance;
    logic [6:0]        code_next;

    assign sum      = {1'b0, first} + {1'b0, array_settled} + 10'd1;
    assign raw_next = sum[9:1];
    // Correct from the part's own 27 C reading
    assign distance  = $signed({1'b0, raw_next}) - $signed({1'b0, offset});
    assign code_next = canary_therm_correction::code_of(distance);

    // Step through settle, trim and conversions
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            phase   <= SETTLE;
            count   <= '0;
            probe   <= '0;
            first   <= '0;
            array   <= ARRAY_MID;
            trim    <= TRIM_ZERO;
            swap    <= 1'b0;
            shorted <= 1'b1;
            code    <= 7'd0;
            raw     <= '0;
            valid   <= 1'b0;
        end else begin
            case (phase)
                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == SETTLE_LAST) begin
                        phase <= TRIM;
                        probe <= TRIM_TOP;
                    end
                end

                TRIM: begin
                    probe <= probe >> 1;
                    if (probe[0]) begin
                        // Start the straight search, whose first trial is the mid-code already applied
                        trim    <= trim_settled;
                        shorted <= 1'b0;
                        phase   <= SEARCH;
                        probe   <= ARRAY_TOP;
                    end else begin
                        trim <= trim_settled | probe[6:1];
                    end
                end

                SEARCH: begin
                    probe <= probe >> 1;
                    if (!probe[0]) begin
                        array <= array_settled | probe[8:1];
                    end else begin
                        array <= ARRAY_MID;
                        probe <= ARRAY_TOP;
                        swap  <= !swap;
                        if (!swap) begin
                            first <= array_settled;
                        end else begin
                            raw   <= raw_next;
                            code  <= code_next;
                            valid <= 1'b1;
                        end
                    end
                end

                default: phase <= SETTLE;
            endcase
        end
    end

endmodule
