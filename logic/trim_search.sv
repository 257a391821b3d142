`timescale 1ns / 1ps

// Trim search of the detector's offset, and the threshold that follows from it.
// Positions count half steps, p = 2 * code + half_step. With the RF input quiet, a successive approximation
// on dout with half_step high finds the code c nearest the null. A counted walk then starts at position 2c
// and moves one position at a time towards the null, up to three positions, and keeps the upper of the last
// two only when their counts of ones add to more than 12, the lower otherwise. The threshold is that trim
// plus the mode's steps and one half step, saturated at position 255, and once done it follows slow and dump
// without a clock. The steps depend on the rate and on dump, in which the detector shorts its low-pass outputs
// just after every deciding edge, but the search itself does not read dump.
// A search begins when start is seen high at a rising edge of clk after it was seen low at the edge before,
// so start must be held across a rising edge, and a reset does not begin one. A finished trim is kept
// through any sleep of the detector.
module trim_search #(
    parameter int FAST_STEPS = 5,
    parameter int SLOW_STEPS = 5,
    parameter int DUMP_FAST_STEPS = 6,
    parameter int DUMP_SLOW_STEPS = 5,
    parameter int SETTLE = 6,
    parameter int WAKE = 2,
    parameter int POSITION_SETTLE = 3,
    parameter int POSITION_DECISIONS = 12,
    parameter int POSITION_LIMIT = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sleep,
    input  logic       slow,
    input  logic       dump,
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
    localparam int PROBE_BITS = 3;

    // A walk position counts the decisions made POSITION_SETTLE to POSITION_SETTLE + POSITION_DECISIONS - 1
    // symbols after it was applied. The walk never strays more than one and a half steps from the last
    // probe, and those two poles leave such a move within 0.01 of a step after 3 symbols in fast mode
    // (0.006 in slow mode, 32.5 ns against 62.5 ns symbols), while after 2 they leave 0.07.
    localparam int POSITION_SYMBOLS = POSITION_SETTLE + POSITION_DECISIONS;
    localparam int COUNT_BITS = $clog2(POSITION_SYMBOLS > SETTLE ? POSITION_SYMBOLS : SETTLE);
    localparam int ONES_BITS = $clog2(POSITION_DECISIONS + 1);

    // The detector holds dout low while it sleeps, and the logic's clock stops. After release the bias
    // needs about 15 ns to start, and lpp and lpn stay shorted until the first clock edge, then settle like
    // a code step (within 1 mV by 57 ns in fast mode and 122 ns in slow mode at worst in the release bench).
    // A search in progress therefore goes back to its first probe until WAKE edges have seen sleep low, so
    // its first vote reads the decision made 4 symbols after the outputs are let go.
    localparam int WAKE_BITS = $clog2(WAKE + 1);

    typedef enum logic [1:0] {IDLE, PROBE, WALK} state_t;

    logic                  gated_clk;
    logic                  clock_enable;
    logic                  wake_clear_n;
    state_t                state;
    logic                  finished;
    logic                  start_previous;
    logic [WAKE_BITS-1:0]  awake;
    logic [PROBE_BITS-1:0] bit_index;
    logic [COUNT_BITS-1:0] count;
    logic [ONES_BITS-1:0]  ones;
    logic [ONES_BITS-1:0]  previous_ones;
    logic [1:0]            walked;
    logic                  direction;
    logic [7:0]            held;
    logic [7:0]            probe_position;
    logic [7:0]            applied;
    logic                  ready;
    logic [6:0]            trial;
    logic [6:0]            kept;
    logic                  decided_one;
    logic [ONES_BITS-1:0]  tally;
    logic [ONES_BITS:0]    pair;
    logic                  above;
    logic                  heading;
    logic                  turned;
    logic                  at_end;
    logic [7:0]            upper;

    // trim plus the mode's steps and a half step, saturated at the top position
    function automatic logic [7:0] threshold(input logic [7:0] base, input logic slow_mode, input logic dump_mode);
        logic [8:0] steps;
        logic [8:0] sum;
        if (dump_mode)
            steps = slow_mode ? 9'(2 * DUMP_SLOW_STEPS + 1) : 9'(2 * DUMP_FAST_STEPS + 1);
        else
            steps = slow_mode ? 9'(2 * SLOW_STEPS + 1) : 9'(2 * FAST_STEPS + 1);
        sum = {1'b0, base} + steps;
        threshold = sum[8] ? 8'd255 : sum[7:0];
    endfunction

    // The clock stops once a search is done and the wake count is full. It also stops in sleep, so that the
    // logic rests even on an ungated clk. A change of start opens it, so that the edge after it sees the change.
    assign clock_enable = !sleep && (state != IDLE || start != start_previous || awake != WAKE_BITS'(WAKE));

    clock_gate gate (.clk, .enable(clock_enable), .gated_clk);

    // One register holds the bits kept by the probes, then the walk's position, then the trim, and the
    // position that a probe applies follows from it and the bit under test. It saves eight flops, whose
    // leakage counts in sleep.
    assign probe_position = {trial - 7'd1, 1'b1};
    assign applied = finished ? threshold(held, slow, dump) : state == PROBE ? probe_position : held;
    assign code = applied[7:1];
    assign half_step = applied[0];
    assign done = finished && !sleep;

    // decisions counted, this edge's dout included
    assign tally = ones + {{(ONES_BITS - 1){1'b0}}, dout};

    // probes
    assign trial = held[7:1] | (7'd1 << bit_index);
    assign decided_one = tally >= ONES_BITS'(2);
    assign kept = decided_one ? trial : held[7:1];

    // walk
    assign above = {1'b0, tally, 1'b0} > (ONES_BITS + 2)'(POSITION_DECISIONS);
    assign heading = walked == 2'd0 ? above : direction;
    assign turned = walked != 2'd0 && above != direction;
    assign at_end = heading ? held == 8'd255 : held == 8'd0;
    assign pair = {1'b0, previous_ones} + {1'b0, tally};
    assign upper = direction ? held : held + 8'd1;

    // wake count, cleared by sleep without a clock
    assign wake_clear_n = rst_n && !sleep;
    assign ready = !sleep && awake == WAKE_BITS'(WAKE);

    always_ff @(posedge gated_clk or negedge wake_clear_n) begin
        if (!wake_clear_n)
            awake <= '0;
        else if (awake != WAKE_BITS'(WAKE))
            awake <= awake + 1'b1;
    end

    // control, reset
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            finished <= 1'b0;
            start_previous <= 1'b0;
            // mid-scale plus the fast steps, without the half step
            held <= 8'(2 * (64 + FAST_STEPS > 127 ? 127 : 64 + FAST_STEPS));
        end else begin
            start_previous <= start;

            if ((start && !start_previous) || (state != IDLE && !ready)) begin
                // first probe, trial 64 at code 63
                state <= PROBE;
                finished <= 1'b0;
                held <= 8'd0;
            end else if (state == PROBE) begin
                if (count == COUNT_BITS'(SETTLE - 1)) begin
                    // a one at trial - 1 puts the flip at or above the trial
                    held <= {kept, 1'b0};
                    if (bit_index == 3'd0)
                        state <= WALK;
                end
            end else if (state == WALK) begin
                if (count == COUNT_BITS'(POSITION_SYMBOLS - 1)) begin
                    if (turned) begin
                        // The noise dithers each count alike, so the null lies above the midpoint of the
                        // last two positions when their counts add to more than one position's decisions.
                        state <= IDLE;
                        finished <= 1'b1;
                        held <= pair > (ONES_BITS + 1)'(POSITION_DECISIONS) ? upper : upper - 8'd1;
                    end else if (walked == 2'(POSITION_LIMIT - 1) || at_end) begin
                        state <= IDLE;
                        finished <= 1'b1;
                    end else begin
                        held <= heading ? held + 8'd1 : held - 8'd1;
                    end
                end
            end
        end
    end

    // Counters of a search, without reset: a search sets them at its start, and no output reads them before.
    always_ff @(posedge gated_clk) begin
        if ((start && !start_previous) || (state != IDLE && !ready)) begin
            bit_index <= 3'd6;
            count <= '0;
            ones <= '0;
        end else if (state == PROBE) begin
            count <= count + 1'b1;
            if (count >= COUNT_BITS'(SETTLE - 3))
                ones <= tally;

            if (count == COUNT_BITS'(SETTLE - 1)) begin
                count <= '0;
                ones <= '0;
                if (bit_index == 3'd0)
                    walked <= 2'd0;
                else
                    bit_index <= bit_index - 3'd1;
            end
        end else if (state == WALK) begin
            count <= count + 1'b1;
            if (count >= COUNT_BITS'(POSITION_SETTLE))
                ones <= tally;

            if (count == COUNT_BITS'(POSITION_SYMBOLS - 1)) begin
                count <= '0;
                ones <= '0;
                if (!turned && walked != 2'(POSITION_LIMIT - 1) && !at_end) begin
                    walked <= walked + 2'd1;
                    direction <= heading;
                    previous_ones <= tally;
                end
            end
        end
    end

endmodule
