`timescale 1ns / 1ps

// A co-simulation wrapper of six inputs, without dump, which the deck no longer matches.
module trim_search_cosim #(
    parameter int FAST_STEPS = 5,
    parameter int SLOW_STEPS = 5
) (
    input  logic [5:0] inputs,
    output logic [8:0] outputs
);

    trim_search #(.FAST_STEPS(FAST_STEPS), .SLOW_STEPS(SLOW_STEPS)) search (
        .clk(inputs[5]),
        .rst_n(inputs[4]),
        .start(inputs[3]),
        .sleep(inputs[2]),
        .slow(inputs[1]),
        .dout(inputs[0]),
        .code(outputs[8:2]),
        .half_step(outputs[1]),
        .done(outputs[0])
    );

endmodule
