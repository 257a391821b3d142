`timescale 1ns / 1ps

// Self-checking testbench of the trim search around the behavioural detector.
// Each case draws a flip point from a fixed seed, runs one search in fast or slow mode, and checks the
// threshold code, half_step and done against the code nearest the flip point. The threshold keeps
// half_step high, so it is checked high both during the search and once done.
module trim_search_bench;

    localparam int FAST_STEPS = 5;
    localparam int SLOW_STEPS = 5;
    localparam int CASES = 400;
    localparam int SLEEP_CASES = 24;
    localparam int SEARCH_SYMBOLS = 7 * 6 + 2;
    localparam int WAKE_SYMBOLS = 2;

    // low-pass time constants at ss, 1.8 V, 27 C, and the gate pole, for the cases near a half step
    localparam real SS_FAST_TAU_NS = 7.9;
    localparam real SS_SLOW_TAU_NS = 7.9 * 22.8 / 5.54;
    localparam real SS_GATE_TAU_NS = 6.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       slow = 1'b0;
    logic       sleep = 1'b0;
    logic       dout;
    logic [6:0] code;
    logic       half_step;
    logic       done;

    real period_ns = 16.667;
    int  failures = 0;
    int  cases = 0;
    int  seed = 1;

    trim_search #(.FAST_STEPS(FAST_STEPS), .SLOW_STEPS(SLOW_STEPS)) search (
        .clk, .rst_n, .start, .sleep, .slow, .dout, .code, .half_step, .done);

    detector_model detector (.clk, .sleep, .code, .half_step, .dout);

    // symbol clock of the selected mode
    initial forever #(period_ns / 2 * 1ns) clk = !clk;

    function automatic int nearest_code(input real flip_point);
        int rounded;
        rounded = $rtoi($floor(flip_point + 0.5));
        return rounded < 0 ? 0 : rounded > 127 ? 127 : rounded;
    endfunction

    function automatic int applied(input int trim, input logic slow_mode);
        int sum;
        sum = trim + (slow_mode ? SLOW_STEPS : FAST_STEPS);
        return sum > 127 ? 127 : sum;
    endfunction

    // uniform on [low, high) from the bench's seed
    function automatic real draw(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic set_detector(input logic slow_mode, input real flip_point, input real lowpass_tau_ns,
                                input real gate_tau_ns);
        slow = slow_mode;
        period_ns = slow_mode ? 62.5 : 16.667;
        detector.period_ns = period_ns;
        detector.lowpass_tau_ns = lowpass_tau_ns;
        detector.gate_tau_ns = gate_tau_ns;
        detector.flip_point = flip_point;
    endtask

    // start held across one rising edge
    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // done must first rise with the expected code, and half_step must stay high until it does
    task automatic finish_search(input string label, input int expected, input int limit);
        int symbols;
        bit half_step_dropped;
        symbols = 0;
        half_step_dropped = 1'b0;
        while (!done && symbols < limit) begin
            @(negedge clk);
            symbols++;
            if (!done && !half_step) half_step_dropped = 1'b1;
        end
        check(done, $sformatf("%s: no done within %0d symbols", label, limit));
        check(!half_step_dropped, $sformatf("%s: half_step low during the search", label));
        check(code == expected, $sformatf("%s: code %0d at done, expected %0d", label, code, expected));
        check(half_step, $sformatf("%s: half_step low with the threshold", label));
    endtask

    // done must stay low for the whole sleep
    task automatic asleep_for(input string label, input int symbols);
        sleep = 1'b1;
        @(negedge clk);
        repeat (symbols) begin
            @(negedge clk);
            check(!done, $sformatf("%s: done high in sleep", label));
        end
    endtask

    // release between two edges
    task automatic release_sleep;
        #(period_ns / 4 * 1ns) sleep = 1'b0;
    endtask

    task automatic run_case(input int index, input logic slow_mode, input real flip_point);
        int expected;
        logic [6:0] held;
        string label;

        set_detector(slow_mode, flip_point, draw(0.30, 0.45) * (slow_mode ? 62.5 : 16.667), 5.0);
        expected = applied(nearest_code(flip_point), slow_mode);
        label = $sformatf("case %0d, %s mode, flip point %.3f", index, slow_mode ? "slow" : "fast", flip_point);
        cases++;

        // search
        pulse_start();
        finish_search(label, expected, SEARCH_SYMBOLS);

        // a sleep holds dout low and must not move the code
        held = code;
        asleep_for(label, 12);
        release_sleep();
        repeat (4) @(negedge clk);
        check(done && half_step && code == held, $sformatf("%s: code %0d moved to %0d over a sleep", label,
                                                            held, code));

        // a change of mode moves the threshold only
        slow = !slow_mode;
        repeat (2) @(negedge clk);
        check(code == applied(nearest_code(flip_point), !slow_mode) && done && half_step,
              $sformatf("%s: code %0d after a change of mode, expected %0d", label, code,
                        applied(nearest_code(flip_point), !slow_mode)));
        slow = slow_mode;
        repeat (2) @(negedge clk);
    endtask

    // start raised while asleep: nothing is decided until after release
    task automatic start_in_sleep(input int index, input logic slow_mode, input real flip_point);
        string label;
        set_detector(slow_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0);
        label = $sformatf("start in sleep %0d, %s mode, flip point %.3f", index, slow_mode ? "slow" : "fast",
                          flip_point);
        cases++;
        sleep = 1'b1;
        repeat (4) @(negedge clk);
        pulse_start();
        asleep_for(label, 8);
        release_sleep();
        finish_search(label, applied(nearest_code(flip_point), slow_mode), SEARCH_SYMBOLS + WAKE_SYMBOLS);
    endtask

    // a sleep in the middle of a search
    task automatic sleep_in_search(input int index, input logic slow_mode, input real flip_point, input int after);
        string label;
        set_detector(slow_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0);
        label = $sformatf("sleep %0d symbols into a search %0d, %s mode, flip point %.3f", after, index,
                          slow_mode ? "slow" : "fast", flip_point);
        cases++;
        pulse_start();
        repeat (after) begin
            @(negedge clk);
            check(!done, $sformatf("%s: done high before the sleep", label));
        end
        asleep_for(label, 8);
        release_sleep();
        finish_search(label, applied(nearest_code(flip_point), slow_mode), SEARCH_SYMBOLS + WAKE_SYMBOLS);
    endtask

    // start seen on the first rising edge after release
    task automatic start_at_release(input int index, input logic slow_mode, input real flip_point);
        string label;
        set_detector(slow_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0);
        label = $sformatf("start at release %0d, %s mode, flip point %.3f", index, slow_mode ? "slow" : "fast",
                          flip_point);
        cases++;
        asleep_for(label, 6);
        release_sleep();
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        finish_search(label, applied(nearest_code(flip_point), slow_mode), SEARCH_SYMBOLS + WAKE_SYMBOLS);
    endtask

    // a start pulse that no rising edge sees begins nothing
    task automatic start_between_edges(input int index, input logic slow_mode, input real flip_point);
        logic [6:0] held;
        string label;
        set_detector(slow_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0);
        label = $sformatf("start between edges %0d, %s mode", index, slow_mode ? "slow" : "fast");
        cases++;
        pulse_start();
        finish_search(label, applied(nearest_code(flip_point), slow_mode), SEARCH_SYMBOLS);
        held = code;
        detector.flip_point = 127.0 - flip_point;
        @(posedge clk) #(period_ns / 8 * 1ns) start = 1'b1;
        #(period_ns / 4 * 1ns) start = 1'b0;
        repeat (SEARCH_SYMBOLS) begin
            @(negedge clk);
            check(done && half_step && code == held,
                  $sformatf("%s: code %0d, done %b, half_step %b after a start between edges", label, code, done,
                            half_step));
        end
    endtask

    // flip point near a half step, with the poles at ss
    task automatic near_half_step(input logic slow_mode, input real flip_point);
        set_detector(slow_mode, flip_point, slow_mode ? SS_SLOW_TAU_NS : SS_FAST_TAU_NS, SS_GATE_TAU_NS);
        cases++;
        pulse_start();
        finish_search($sformatf("%s mode at ss, flip point %.2f", slow_mode ? "slow" : "fast", flip_point),
                      applied(nearest_code(flip_point), slow_mode), SEARCH_SYMBOLS);
    endtask

    initial begin
        real flip_point;

        $timeformat(-9, 1, " ns", 0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        for (int index = 0; index < CASES; index++) begin
            // a quarter of the cases near each end of the range, the rest across it
            case (index % 4)
                0: flip_point = draw(-3.0, 4.0);
                1: flip_point = draw(123.0, 130.0);
                default: flip_point = draw(-0.5, 127.5);
            endcase

            // keep a twentieth of a step from a tie, where either code is right
            if ($abs(flip_point - $floor(flip_point) - 0.5) < 0.05)
                flip_point += 0.1;

            run_case(index, (index / 4) % 2, flip_point);
        end

        // sleep and start
        for (int index = 0; index < SLEEP_CASES; index++) begin
            flip_point = index == 0 ? 80.3 : draw(0.7, 126.3);
            if ($abs(flip_point - $floor(flip_point) - 0.5) < 0.05)
                flip_point += 0.1;
            start_in_sleep(index, index % 2, flip_point);
            sleep_in_search(index, index % 2, flip_point, index == 0 ? 12 : 1 + index % (SEARCH_SYMBOLS - 2));
            start_at_release(index, index % 2, flip_point);
            start_between_edges(index, index % 2, flip_point);
        end

        // half steps after the 64, 32 and 16-code moves, within 0.05 to 0.3 of a step either side
        for (int mode = 0; mode < 2; mode++)
            for (int point = 0; point < 3; point++) begin
                real half_step_point;
                half_step_point = point == 0 ? 31.5 : point == 1 ? 47.5 : 95.5;
                for (int offset = 1; offset <= 6; offset++) begin
                    near_half_step(mode, half_step_point + 0.05 * offset);
                    near_half_step(mode, half_step_point - 0.05 * offset);
                end
            end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #((CASES + 4 * SLEEP_CASES + 72) * (SEARCH_SYMBOLS + 60) * 62.5 * 1ns);
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
