`timescale 1ns / 1ps

// Behavioural clock gate of the comparator block that drives the logic's clock. Its enable is set while clk
// is low and the detector is awake and cleared while clk is low and it sleeps, so clk_logic starts and
// stops only in the low phase and stays low in sleep.
module comparator_clock_gate (
    input  logic clk,
    input  logic sleep,
    output logic clk_logic
);

    logic enable;

    always_latch
        if (!clk)
            enable <= !sleep;

    assign clk_logic = clk && enable;

endmodule
