// Successive-approximation search of the 4-bit transimpedance trim code.

module trim_search #(
    parameter int SETTLE = 15  // clk cycles per half-trial
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       step_high,
    output logic       force_hi,
    output logic       sample,
    output logic [3:0] code,
    output logic       done,
    output logic       out_of_range  // valid with done
);

    localparam int COUNT_WIDTH = $clog2(SETTLE + 1);
    localparam logic [3:0] UNTRIMMED = 4'd8;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE_LOW,
        SAMPLE_LOW,
        SETTLE_HIGH,
        SAMPLE_HIGH,
        COMPARE,
        FINISHED
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [3:0]             trial;  // one-hot bit under test, zero in the check trial
    logic                   start_previous;
    logic                   start_edge;
    logic                   settled;
    logic [3:0]             decided;

    assign start_edge = start && !start_previous;
    assign settled    = (count == COUNT_WIDTH'(SETTLE - 1));
    assign decided    = step_high ? (code & ~trial) : code;

    // START EDGE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_previous <= 1'b0;
        else
            start_previous <= start;
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            trial        <= 4'd0;
            code         <= UNTRIMMED;
            force_hi     <= 1'b0;
            sample       <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else if (start_edge) begin
            // A new start edge restarts the search from any state.
            state        <= SETTLE_LOW;
            count        <= '0;
            trial        <= 4'b1000;
            code         <= 4'b1000;
            force_hi     <= 1'b0;
            sample       <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            case (state)
                SETTLE_LOW: begin
                    count <= count + 1'b1;
                    if (settled) begin
                        count  <= '0;
                        sample <= 1'b1;
                        state  <= SAMPLE_LOW;
                    end
                end

                SAMPLE_LOW: begin
                    sample   <= 1'b0;
                    force_hi <= 1'b1;
                    state    <= SETTLE_HIGH;
                end

                SETTLE_HIGH: begin
                    count <= count + 1'b1;
                    if (settled) begin
                        count  <= '0;
                        sample <= 1'b1;
                        state  <= SAMPLE_HIGH;
                    end
                end

                SAMPLE_HIGH: begin
                    sample <= 1'b0;
                    state  <= COMPARE;
                end

                // Give the tester comparator one full cycle after the hold.
                COMPARE: begin
                    force_hi <= 1'b0;
                    if (trial == 4'd0) begin
                        // Every other code already read low in its own trial, so
                        // only at code 0 does a high check step put the part
                        // above the range. Elsewhere it is noise at the threshold.
                        // Code 15 never saw a high step, so the part may lie below
                        // the range and is rejected too.
                        out_of_range <= (step_high && code == 4'd0) || (code == 4'd15);
                        done         <= 1'b1;
                        state        <= FINISHED;
                    end else if (trial[0]) begin
                        // Check trial at the found code. It runs at every code,
                        // so that a search always takes the same time.
                        code  <= decided;
                        trial <= 4'd0;
                        state <= SETTLE_LOW;
                    end else begin
                        code  <= decided | (trial >> 1);
                        trial <= trial >> 1;
                        state <= SETTLE_LOW;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
