`timescale 1ns / 1ps

// Clock gate of the trim search: the enable is latched while clk is low, so gated_clk has only whole pulses.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (.GATE(enable), .CLK(clk), .GCLK(gated_clk));
`else
    logic latched;

    always_latch
        if (!clk)
            latched <= enable;

    assign gated_clk = clk && latched;
`endif

endmodule
