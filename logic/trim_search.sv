`timescale 1ns / 1ps

// Trim search of the detector's offset, and the threshold code that follows from it.
// With the RF input quiet and half_step high, a successive approximation on dout finds the lowest code
// that decides 0, which is the code nearest the null, because half_step lifts each probe by half a step.
// The logic stays powered and has no sleep input, so the trim stays in its registers through any sleep of
// the detector, and only a rising edge of start (or a reset) begins a new search. Once done, the code
// applied is the trim plus the mode's steps.
module trim_search #(
    parameter int FAST_STEPS = 5,
    parameter int SLOW_STEPS = 5,
    parameter int SETTLE = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       slow,
    input  logic       dout,
    output logic [6:0] code,
    output logic       half_step,
    output logic       done
);

    // Each probe lasts SETTLE symbols and takes the majority of the decisions read on its last three edges.
    // dout read on an edge holds the decision of the edge before, so with SETTLE = 5 the votes see the
    // low-pass output 2, 3 and 4 symbols after the code moved, and the later two must agree. Its time
    // constant is about a third of a symbol in both modes (28 MHz against 60 MHz, 7 MHz against 16 MHz)
    // and 0.43 symbol at most where the trim runs, and the gate networks settle in about 5 ns. Three
    // symbols are then 7 to 9 time constants, which bring the largest step of a search, 64 codes, within
    // 0.01 to 0.08 of a step.
    localparam int COUNT_BITS = $clog2(SETTLE);

    typedef enum logic [1:0] {IDLE, PROBE, HOLD} state_t;

    state_t                state;
    logic                  start_previous;
    logic [2:0]            bit_index;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            votes;
    logic [6:0]            trim;
    logic [6:0]            trial;
    logic [6:0]            kept;
    logic [6:0]            next_trial;
    logic                  decided_one;

    // trim plus the mode's steps, saturated at the top code
    function automatic logic [6:0] threshold(input logic [6:0] base, input logic slow_mode);
        logic [7:0] sum;
        sum = {1'b0, base} + (slow_mode ? 8'(SLOW_STEPS) : 8'(FAST_STEPS));
        threshold = sum[7] ? 7'd127 : sum[6:0];
    endfunction

    // majority of three votes, this edge's dout included
    assign decided_one = (votes + {1'b0, dout}) >= 2'd2;

    // a one at trial - 1 puts the flip at or above the trial
    assign kept = decided_one ? trial : trim;
    assign next_trial = kept | (7'd1 << (bit_index - 3'd1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            start_previous <= 1'b0;
            bit_index <= 3'd6;
            count <= '0;
            votes <= '0;
            trim <= 7'd64;
            trial <= 7'd64;
            code <= threshold(7'd64, 1'b0);
            half_step <= 1'b0;
            done <= 1'b0;
        end else begin
            start_previous <= start;

            if (start && !start_previous) begin
                // first probe, trial 64 at code 63
                state <= PROBE;
                bit_index <= 3'd6;
                count <= '0;
                votes <= '0;
                trim <= '0;
                trial <= 7'd64;
                code <= 7'd63;
                half_step <= 1'b1;
                done <= 1'b0;
            end else if (state == PROBE) begin
                count <= count + 1'b1;
                if (count >= COUNT_BITS'(SETTLE - 3))
                    votes <= votes + {1'b0, dout};

                if (count == COUNT_BITS'(SETTLE - 1)) begin
                    trim <= kept;
                    count <= '0;
                    votes <= '0;
                    if (bit_index == 3'd0) begin
                        state <= HOLD;
                        code <= threshold(kept, slow);
                        half_step <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        trial <= next_trial;
                        code <= next_trial - 7'd1;
                    end
                end
            end else begin
                code <= threshold(trim, slow);
            end
        end
    end

endmodule
