`timescale 1ns / 1ps

// The trim search with one input vector and one output vector, for d_cosim in ngspice.
module trim_search_cosim #(
    parameter int FAST_STEPS = 5,
    parameter int SLOW_STEPS = 5,
    parameter int DUMP_FAST_STEPS = 6,
    parameter int DUMP_SLOW_STEPS = 5
) (
    input  logic [6:0] inputs,
    output logic [8:0] outputs
);

    trim_search #(.FAST_STEPS(FAST_STEPS), .SLOW_STEPS(SLOW_STEPS), .DUMP_FAST_STEPS(DUMP_FAST_STEPS),
                  .DUMP_SLOW_STEPS(DUMP_SLOW_STEPS)) search (
        .clk(inputs[6]),
        .rst_n(inputs[5]),
        .start(inputs[4]),
        .sleep(inputs[3]),
        .slow(inputs[2]),
        .dump(inputs[1]),
        .dout(inputs[0]),
        .code(outputs[8:2]),
        .half_step(outputs[1]),
        .done(outputs[0])
    );

endmodule
