// canary-therm search logic

module canary_therm_ctrl #(
    parameter int SETTLE_CYCLES = 16,
    parameter int STEP_CYCLES = 2,
    parameter bit KEEP_LEVEL = 1'b0,
    parameter bit INVERT_RAW = 1'b0
) (
    input  logic       clk,
    input  logic       en,
    input  logic       comp,
    input  logic [7:0] offset,
    output logic [7:0] array,
    output logic [5:0] trim,
    output logic       swap,
    output logic       shorted,
    output logic [6:0] code,
    output logic [7:0] raw,
    output logic       valid
);

    localparam int LONGEST = SETTLE_CYCLES > STEP_CYCLES ? SETTLE_CYCLES : STEP_CYCLES;
    localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] STEP_LAST = COUNT_WIDTH'(STEP_CYCLES - 1);
    localparam logic [7:0] ARRAY_MID = 8'd128;
    localparam logic [5:0] TRIM_ZERO = 6'd32;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        TRIM,
        SEARCH
    } phase_t;

    phase_t                 phase;
    logic [COUNT_WIDTH-1:0] count;
    logic [7:0]             probe;
    logic [7:0]             first;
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

    // Decide the trial bit
    logic       sample_edge;
    logic       array_keep;
    logic [5:0] trim_settled;
    logic [7:0] array_settled;

    assign sample_edge   = count == STEP_LAST;
    assign array_keep    = (comp ^ swap) == KEEP_LEVEL;
    assign trim_settled  = comp ? trim : trim & ~probe[5:0];
    assign array_settled = array_keep ? array : array & ~probe;

    // Average the two searches
    logic [8:0] sum;
    logic [7:0] mean;
    logic [7:0] raw_next;
    logic [8:0] difference;
    logic [6:0] code_next;

    assign sum        = {1'b0, first} + {1'b0, array_settled} + 9'd1;
    assign mean       = sum[8:1];
    assign raw_next   = INVERT_RAW ? 8'd255 - mean : mean;
    assign difference = {1'b0, raw_next} - {1'b0, offset};

    assign code_next  = difference[8] ? 7'd0 : difference[7] ? 7'd127 : difference[6:0];

    // Step through settle, trim and conversions
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            phase   <= IDLE;
            count   <= '0;
            probe   <= 8'd0;
            first   <= 8'd0;
            array   <= ARRAY_MID;
            trim    <= TRIM_ZERO;
            swap    <= 1'b0;
            shorted <= 1'b0;
            code    <= 7'd0;
            raw     <= 8'd0;
            valid   <= 1'b0;
        end else begin
            count <= count + 1'b1;

            case (phase)
                IDLE: begin
                    phase   <= SETTLE;
                    count   <= '0;
                    shorted <= 1'b1;
                end

                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        phase <= TRIM;
                        count <= '0;
                        probe <= 8'h20;
                    end
                end

                TRIM: begin
                    if (sample_edge) begin
                        count <= '0;
                        probe <= probe >> 1;
                        if (probe[0]) begin
                            trim    <= trim_settled;
                            phase   <= SEARCH;
                            shorted <= 1'b0;
                            probe   <= 8'h80;
                        end else begin
                            trim <= trim_settled | probe[6:1];
                        end
                    end
                end

                SEARCH: begin
                    if (sample_edge) begin
                        count <= '0;
                        probe <= probe >> 1;
                        if (!probe[0]) begin
                            array <= array_settled | (probe >> 1);
                        end else begin
                            // Start the next search from mid-scale
                            array <= ARRAY_MID;
                            probe <= 8'h80;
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
                end
            endcase
        end
    end

endmodule
