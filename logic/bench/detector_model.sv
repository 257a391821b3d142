`timescale 1ns / 1ps

// Behavioural detector at zero input for the trim search's testbench.
// The comparator input is the distance of the gate difference from the flip point, in ladder steps. It
// follows the code through the gate network's pole and the low-pass pole, and the comparator decides its
// sign on each rising clock edge, after a delay, with its own noise: a frozen offset, a Gaussian draw on
// every decision, or a dither that cycles through four fixed values. Asleep, dout is held low, the gates
// sit at mid-scale and the low-pass outputs are shorted until the first clock edge after the bias has
// started again. With dump high the low-pass outputs are shorted for DUMP_NS after every deciding edge.
module detector_model #(
    parameter real DELAY_NS = 2.0,
    parameter real BIAS_START_NS = 15.0,
    parameter real DUMP_NS = 1.0,
    parameter int STEPS_PER_SYMBOL = 20
) (
    input  logic       clk,
    input  logic       sleep,
    input  logic       dump,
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

    // noise at the comparator input, in steps
    real frozen_offset = 0.0;
    real decision_sigma = 0.0;
    bit  dithered = 1'b0;
    int  noise_seed = 11;
    int  decisions = 0;

    // Over any four decisions in a row the dither is symmetric about zero, so the counts of a walk
    // position, a multiple of four decisions, split the half steps exactly.
    real dither[4] = '{-0.3, 0.1, 0.3, -0.1};

    function automatic real gaussian();
        real first, second;
        first = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        second = $unsigned($random(noise_seed)) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    // release of the outputs
    always @(posedge sleep) shorted = 1'b1;
    always @(negedge sleep) released_ns = $realtime;
    always @(posedge clk)
        if (!sleep && $realtime - released_ns >= BIAS_START_NS)
            shorted = 1'b0;

    // dump, after which the low-pass outputs start from rest
    always @(posedge clk)
        if (dump)
            #(DUMP_NS * 1ns) lowpass = 0.0;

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
    always @(posedge clk) begin
        real input_steps;
        input_steps = lowpass + frozen_offset;
        if (dithered)
            input_steps += dither[decisions % 4];
        if (decision_sigma > 0.0)
            input_steps += decision_sigma * gaussian();
        decisions++;
        dout <= #(DELAY_NS * 1ns) (!sleep && input_steps > 0.0);
    end

endmodule
