`timescale 1ns / 1ps

// Self-checking testbench of the trim search around the behavioural detector.
// Each case draws a flip point from a fixed seed, runs one search in fast or slow mode, and checks the
// threshold code, half_step and done against the code nearest the flip point. The held code must then
// survive a sleep of the detector and follow a change of mode.
module trim_search_bench;

    localparam int FAST_STEPS = 5;
    localparam int SLOW_STEPS = 5;
    localparam int CASES = 400;
    localparam int SEARCH_SYMBOLS = 7 * 5 + 2;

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
    int  seed = 1;

    trim_search #(.FAST_STEPS(FAST_STEPS), .SLOW_STEPS(SLOW_STEPS)) search (
        .clk, .rst_n, .start, .slow, .dout, .code, .half_step, .done);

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
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic run_case(input int index, input logic slow_mode, input real flip_point);
        int expected, symbols;
        bit half_step_dropped;
        logic [6:0] held;

        slow = slow_mode;
        period_ns = slow_mode ? 62.5 : 16.667;
        detector.period_ns = period_ns;
        detector.lowpass_tau_ns = draw(0.30, 0.45) * period_ns;
        detector.flip_point = flip_point;
        expected = nearest_code(flip_point);

        // search
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        symbols = 0;
        half_step_dropped = 1'b0;
        while (!done && symbols < SEARCH_SYMBOLS) begin
            @(negedge clk);
            symbols++;
            if (!done && !half_step) half_step_dropped = 1'b1;
        end
        check(done, $sformatf("case %0d: no done within %0d symbols", index, SEARCH_SYMBOLS));
        check(!half_step_dropped, $sformatf("case %0d: half_step low during the search", index));
        check(code == applied(expected, slow_mode), $sformatf(
            "case %0d, %s mode: flip point %.3f, code %0d, expected %0d", index, slow_mode ? "slow" : "fast",
            flip_point, code, applied(expected, slow_mode)));
        check(!half_step, $sformatf("case %0d: half_step high after the search", index));

        // a sleep holds dout low and must not move the code
        held = code;
        sleep = 1'b1;
        repeat (12) @(negedge clk);
        sleep = 1'b0;
        repeat (4) @(negedge clk);
        check(done && !half_step && code == held, $sformatf("case %0d: code %0d moved to %0d over a sleep",
                                                            index, held, code));

        // a change of mode moves the threshold only
        slow = !slow_mode;
        repeat (2) @(negedge clk);
        check(code == applied(expected, !slow_mode) && done && !half_step,
              $sformatf("case %0d: code %0d after a change of mode, expected %0d", index, code,
                        applied(expected, !slow_mode)));
        slow = slow_mode;
        repeat (2) @(negedge clk);
    endtask

    initial begin
        real flip_point;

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

        $display("cases = %0d", CASES);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(CASES * (SEARCH_SYMBOLS + 40) * 62.5 * 1ns);
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
