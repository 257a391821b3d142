`timescale 1ns / 1ps

// Reset test of the trim search: every output must be known from the moment rst_n falls, with the
// inputs unknown and the clock stopped, through the release of reset, a search, a sleep during a search
// and a reset during a search.
module trim_search_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'bx;
    logic       sleep = 1'bx;
    logic       slow = 1'bx;
    logic       dout = 1'bx;
    logic [6:0] code;
    logic       half_step;
    logic       done;
    int         unknowns = 0;
    int         checks = 0;
    bit         running = 1'b0;

    trim_search search (.clk, .rst_n, .start, .sleep, .slow, .dout, .code, .half_step, .done);

    always #8.333ns if (running) clk = !clk;

    task automatic check(input string when);
        int count;
        count = 0;
        for (int k = 0; k < 7; k++)
            if ($isunknown(code[k])) count++;
        if ($isunknown(half_step)) count++;
        if ($isunknown(done)) count++;
        checks++;
        if (count > 0) begin
            unknowns += count;
            $display("%s: %0d unknown outputs (code %b, half_step %b, done %b)", when, count, code, half_step, done);
        end
    endtask

    initial begin
        // reset with the clock stopped and every input unknown
        #5ns rst_n = 1'b0;
        #1ns check("reset, clock stopped");

        // clock running under reset
        running = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check("reset, clock running");
        end

        // release with the inputs known
        start = 1'b0;
        sleep = 1'b0;
        slow = 1'b0;
        dout = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check("after reset");
        end

        // a search on a toggling dout
        start = 1'b1;
        repeat (50) begin
            @(negedge clk);
            dout = !dout;
            check("during a search");
        end
        start = 1'b0;

        // sleep during the next search
        @(negedge clk) start = 1'b1;
        repeat (8) @(negedge clk);
        sleep = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check("asleep during a search");
        end
        sleep = 1'b0;
        repeat (4) begin
            @(negedge clk);
            check("after release");
        end
        start = 1'b0;

        // reset in the middle of the next search
        @(negedge clk) start = 1'b1;
        repeat (10) @(negedge clk);
        #3ns rst_n = 1'b0;
        #1ns check("reset during a search");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check("after the second reset");
        end

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
