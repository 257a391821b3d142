`timescale 1ns / 1ps

// Trim search of the detector's offset, and the threshold code that follows from it.
// With the RF input quiet and half_step high, a successive approximation on dout finds the lowest code
// that decides 0, which is the code nearest the null, because half_step lifts each probe by half a step.
// A search begins when start is seen high at a rising edge of clk after it was seen low at the edge before,
// so start must be held across a rising edge, and a reset does not begin one. Once done, the code applied
// is the trim plus the mode's steps with half_step kept high, half a step more, and it is kept through any
// sleep of the detector.
module trim_search #(
    parameter int FAST_STEPS = 5,
    parameter int SLOW_STEPS = 5,
    parameter int SETTLE = 6,
    parameter int WAKE = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sleep,
    input  logic       slow,
    input  logic       dout,
    output logic [6:0] code,
    output logic       half_step,
    output logic       done
);

    // Each probe lasts SETTLE symbols and takes the majority of the decisions read on its last three edges.
    // dout read on an edge holds the decision of the edge before, so with SETTLE = 6 the votes see the
    // low-pass output 3, 4 and 5 symbols after the code moved. At ss, 1.8 V, 27 C in fast mode the output
    // of the transistor trim is still 0.15 to 0.29 of a step away 3 symbols after a move, but at most 0.04
    // at 4 and 0.005 at 5. Its time constant there is 7.9 ns behind a gate pole near 6 ns, and those two
    // poles leave even a 64-code step within 0.05 of a step at the second vote.
    localparam int COUNT_BITS = $clog2(SETTLE);

    // While the detector sleeps, dout is held low and means nothing, so a search in progress goes back to
    // its first probe, and a start seen in sleep waits. After release the bias needs about 15 ns to start,
    // and lpp and lpn stay shorted until the first clock edge, then settle like a code step (within 1 mV
    // by 57 ns in fast mode and 122 ns in slow mode at worst in the release bench). A probe therefore
    // starts counting only once WAKE edges have seen sleep low, so its first vote reads the decision made
    // 4 symbols after the outputs are let go.
    localparam int WAKE_BITS = $clog2(WAKE + 1);

    typedef enum logic [1:0] {IDLE, PROBE, HOLD} state_t;

    state_t                state;
    logic                  start_previous;
    logic [WAKE_BITS-1:0]  awake;
    logic [2:0]            bit_index;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            votes;
    logic [6:0]            trim;
    logic [6:0]            trial;
    logic [6:0]            kept;
    logic [6:0]            next_trial;
    logic                  decided_one;
    logic                  ready;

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

    assign ready = !sleep && awake == WAKE_BITS'(WAKE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            start_previous <= 1'b0;
            awake <= '0;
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

            // edges since release
            if (sleep)
                awake <= '0;
            else if (awake != WAKE_BITS'(WAKE))
                awake <= awake + 1'b1;

            if ((start && !start_previous) || (state == PROBE && !ready)) begin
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
                        // The threshold keeps the half step, so that zeros after a one clear it at ss_cold.
                        state <= HOLD;
                        code <= threshold(kept, slow);
                        half_step <= 1'b1;
                        done <= 1'b1;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        trial <= next_trial;
                        code <= next_trial - 7'd1;
                    end
                end
            end else begin
                code <= threshold(trim, slow);
                done <= state == HOLD && !sleep;
            end
        end
    end

endmodule
