`timescale 1ns / 1ps

// Behavioural detector at zero input for the trim search's testbench.
// The comparator input is the distance of the gate difference from the flip point, in ladder steps. It
// follows the code through the gate network's pole and the low-pass pole, and the comparator decides its
// sign on each rising clock edge, after a delay. Asleep, dout is held low, the gates sit at mid-scale and
// the low-pass outputs are shorted until the first clock edge after the bias has started again.
module detector_model #(
    parameter real DELAY_NS = 2.0,
    parameter real BIAS_START_NS = 15.0,
    parameter int STEPS_PER_SYMBOL = 20
) (
    input  logic       clk,
    input  logic       sleep,
    input  logic [6:0] code,
    input  logic       half_step,
    output logic       dout
);

    real flip_point = 64.0;
    real period_ns = 16.667;
    real lowpass_tau_ns = 7.5;
    real gate_tau_ns = 5.0;
    real gate = 0.0;
    real lowpass = 0.0;
    real released_ns = 0.0;
    bit  shorted = 1'b1;

    // release of the outputs
    always @(posedge sleep) shorted = 1'b1;
    always @(negedge sleep) released_ns = $realtime;
    always @(posedge clk)
        if (!sleep && $realtime - released_ns >= BIAS_START_NS)
            shorted = 1'b0;

    // two poles, stepped at a twentieth of a symbol
    initial begin
        forever begin
            real step_ns, target;
            step_ns = period_ns / STEPS_PER_SYMBOL;
            #(step_ns * 1ns);
            if (sleep || $realtime - released_ns < BIAS_START_NS)
                target = flip_point - 64.0;
            else
                target = flip_point - (real'(code) + (half_step ? 0.5 : 0.0));
            gate = target + (gate - target) * $exp(-step_ns / gate_tau_ns);
            if (shorted)
                lowpass = 0.0;
            else
                lowpass = gate + (lowpass - gate) * $exp(-step_ns / lowpass_tau_ns);
        end
    end

    // comparator
    initial dout = 1'b0;
    always @(posedge clk)
        dout <= #(DELAY_NS * 1ns) (!sleep && lowpass > 0.0);

endmodule
