`timescale 1ns / 1ps

// Reset test of the trim search behind the comparator's clock gate: every output must be known from the
// moment rst_n falls, with the inputs unknown and the clock stopped. It runs with dump low, then high.
module trim_search_reset;

    localparam int SEARCH_SYMBOLS = 7 * 6 + 3 * (3 + 12);

    logic       clk = 1'b0;
    logic       clk_logic;
    logic       rst_n = 1'b1;
    logic       start = 1'bx;
    logic       sleep = 1'bx;
    logic       slow = 1'bx;
    logic       dump = 1'bx;
    logic       dout = 1'bx;
    logic [6:0] code;
    logic       half_step;
    logic       done;
    logic [6:0] unequal_code;
    logic       unequal_half_step;
    logic       unequal_done;
    int         unknowns = 0;
    int         checks = 0;
    bit         running = 1'b0;

    comparator_clock_gate clock_gate (.clk, .sleep, .clk_logic);

    trim_search search (.clk(clk_logic), .rst_n, .start, .sleep, .slow, .dump, .dout, .code, .half_step, .done);

    trim_search #(.FAST_STEPS(5), .SLOW_STEPS(7), .DUMP_FAST_STEPS(3), .DUMP_SLOW_STEPS(4)) unequal (
        .clk(clk_logic), .rst_n, .start, .sleep, .slow, .dump, .dout, .code(unequal_code),
        .half_step(unequal_half_step), .done(unequal_done));

    always #8.333ns if (running) clk = !clk;

    task automatic check(input string when);
        int count;
        count = 0;
        for (int k = 0; k < 7; k++) begin
            if ($isunknown(code[k])) count++;
            if ($isunknown(unequal_code[k])) count++;
        end
        if ($isunknown(half_step)) count++;
        if ($isunknown(done)) count++;
        if ($isunknown(unequal_half_step)) count++;
        if ($isunknown(unequal_done)) count++;
        checks++;
        if (count > 0) begin
            unknowns += count;
            $display("%s: %0d unknown outputs (code %b, half_step %b, done %b; unequal steps %b, %b, %b)", when,
                     count, code, half_step, done, unequal_code, unequal_half_step, unequal_done);
        end
    endtask

    task automatic symbols(input int count, input string when, input bit toggle = 1'b0);
        repeat (count) begin
            @(negedge clk);
            if (toggle) dout = !dout;
            check(when);
        end
    endtask

    task automatic run(input logic dump_level);
        // reset with the clock stopped and every input unknown
        start = 1'bx;
        sleep = 1'bx;
        slow = 1'bx;
        dump = 1'bx;
        dout = 1'bx;
        #5ns rst_n = 1'b0;
        #1ns check("reset, clock stopped");

        // clock running under reset
        running = 1'b1;
        symbols(4, "reset, clock running");

        // release with the inputs known
        start = 1'b0;
        sleep = 1'b0;
        slow = 1'b0;
        dump = dump_level;
        dout = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        symbols(4, "after reset");

        // a search on a toggling dout, to done
        start = 1'b1;
        symbols(SEARCH_SYMBOLS + 4, "during a search", 1'b1);
        start = 1'b0;

        // a change of mode once done, with the clock stopped, then in sleep
        symbols(2, "done");
        slow = 1'b1;
        #1ns check("after a change of rate");
        dump = !dump_level;
        #1ns check("after a change of dump");
        slow = 1'b0;
        dump = dump_level;
        #1ns check("after a change of rate and dump together");
        sleep = 1'b1;
        symbols(2, "asleep once done");
        slow = 1'b1;
        dump = !dump_level;
        #1ns check("after a change of mode in sleep");
        slow = 1'b0;
        dump = dump_level;
        #1ns check("after a change of mode back in sleep");
        sleep = 1'b0;
        symbols(2, "awake once done");

        // a sleep during the next search, start held through it, released in the clock's high phase
        @(negedge clk) start = 1'b1;
        symbols(8, "before a sleep", 1'b1);
        sleep = 1'b1;
        symbols(4, "asleep during a search", 1'b1);
        @(posedge clk) #4ns sleep = 1'b0;
        #1ns check("released in the high phase");
        symbols(4, "after release", 1'b1);

        // a second sleep during the walk, released in the low phase
        symbols(7 * 6 + 2, "before the walk", 1'b1);
        sleep = 1'b1;
        symbols(4, "asleep during the walk", 1'b1);
        #4ns sleep = 1'b0;
        symbols(4, "after release", 1'b1);
        start = 1'b0;

        // reset in the middle of the next search
        @(negedge clk) start = 1'b1;
        symbols(10, "before a reset", 1'b1);
        #3ns rst_n = 1'b0;
        #1ns check("reset during a search");
        symbols(2, "reset");
        rst_n = 1'b1;
        symbols(4, "after the second reset");

        // the clock stopped low for the next reset
        @(negedge clk) running = 1'b0;
    endtask

    initial begin
        run(1'b0);
        run(1'b1);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
