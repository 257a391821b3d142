`timescale 1ns / 1ps

// Self-checking testbench of the trim search around the behavioural detector, behind the comparator's clock
// gate. A second search with unequal steps in all four modes reads the same decisions, so that a change of
// rate or dump shows.
module trim_search_bench;

    localparam int FAST_STEPS = 5;
    localparam int SLOW_STEPS = 5;
    localparam int DUMP_FAST_STEPS = 4;
    localparam int DUMP_SLOW_STEPS = 4;
    localparam int UNEQUAL_FAST_STEPS = 5;
    localparam int UNEQUAL_SLOW_STEPS = 7;
    localparam int UNEQUAL_DUMP_FAST_STEPS = 3;
    localparam int UNEQUAL_DUMP_SLOW_STEPS = 4;
    localparam int CASES = 400;
    localparam int SLEEP_CASES = 24;
    localparam int MOVED_CASES = 24;
    localparam int TIE_CASES = 4 * 6 * 12;
    localparam int NOISE_TRIALS = 1000;
    localparam int PROBE_SYMBOLS = 6;
    localparam int PROBES_END = 7 * PROBE_SYMBOLS;
    localparam int POSITION_SYMBOLS = 3 + 12;
    localparam int POSITION_LIMIT = 3;
    localparam int SEARCH_SYMBOLS = PROBES_END + POSITION_LIMIT * POSITION_SYMBOLS;
    localparam int WAKE_SYMBOLS = 2;

    // low-pass time constants at ss, 1.8 V, 27 C, and the gate pole, for the cases near a tie and the trials
    localparam real SS_FAST_TAU_NS = 7.9;
    localparam real SS_SLOW_TAU_NS = 7.9 * 22.8 / 5.54;
    localparam real SS_GATE_TAU_NS = 6.0;

    // .noise at ff, 1.8 V, 27 C, nominal devices, extracted core, in mV rms, the part below 1/(search length) frozen
    localparam real STEP_MV = 7.26;
    localparam real FAST_FROZEN_MV = 2.05;
    localparam real FAST_DECISION_MV = 3.27;
    localparam real SLOW_FROZEN_MV = 1.85;
    localparam real SLOW_DECISION_MV = 2.47;

    logic       clk = 1'b0;
    logic       clk_logic;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       slow = 1'b0;
    logic       dump = 1'b0;
    logic       sleep = 1'b0;
    logic       dout;
    logic [6:0] code;
    logic       half_step;
    logic       done;
    logic [6:0] unequal_code;
    logic       unequal_half_step;
    logic       unequal_done;

    real period_ns = 16.667;
    real ties[6] = '{31.5, 47.5, 95.5, 32.0, 48.0, 96.0};
    int  failures = 0;
    int  cases = 0;
    int  seed = 1;
    int  trial_seed = 5;
    int  noise_trials = NOISE_TRIALS;

    comparator_clock_gate clock_gate (.clk, .sleep, .clk_logic);

    trim_search #(.FAST_STEPS(FAST_STEPS), .SLOW_STEPS(SLOW_STEPS), .DUMP_FAST_STEPS(DUMP_FAST_STEPS),
                  .DUMP_SLOW_STEPS(DUMP_SLOW_STEPS)) search (
        .clk(clk_logic), .rst_n, .start, .sleep, .slow, .dump, .dout, .code, .half_step, .done);

    trim_search #(.FAST_STEPS(UNEQUAL_FAST_STEPS), .SLOW_STEPS(UNEQUAL_SLOW_STEPS),
                  .DUMP_FAST_STEPS(UNEQUAL_DUMP_FAST_STEPS), .DUMP_SLOW_STEPS(UNEQUAL_DUMP_SLOW_STEPS)) unequal (
        .clk(clk_logic), .rst_n, .start, .sleep, .slow, .dump, .dout, .code(unequal_code),
        .half_step(unequal_half_step), .done(unequal_done));

    detector_model detector (.clk, .sleep, .dump, .code, .half_step, .dout);

    // symbol clock of the selected mode
    initial forever #(period_ns / 2 * 1ns) clk = !clk;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // The logic's clock must rise with the symbol clock, fall with it, and stay low in sleep.
    real clock_rise_ns = 0.0;
    real logic_rise_ns = 0.0;
    int  internal_edges = 0;

    always @(posedge clk) clock_rise_ns = $realtime;

    always @(posedge clk_logic) begin
        logic_rise_ns = $realtime;
        check(!sleep, "a logic clock edge in sleep");
    end

    always @(negedge clk_logic)
        check(!clk && logic_rise_ns == clock_rise_ns, "a short pulse of the logic clock");

    always @(posedge search.gated_clk) internal_edges++;

    // positions on the half-step grid, 2 * code + half_step
    function automatic int clamp_position(input int position);
        return position < 0 ? 0 : position > 255 ? 255 : position;
    endfunction

    function automatic int position_below(input real flip_point);
        return clamp_position($rtoi($floor(2.0 * flip_point)));
    endfunction

    function automatic int position_nearest(input real flip_point);
        return clamp_position($rtoi($floor(2.0 * flip_point + 0.5)));
    endfunction

    function automatic int nearest_code(input real flip_point);
        int rounded;
        rounded = $rtoi($floor(flip_point + 0.5));
        return rounded < 0 ? 0 : rounded > 127 ? 127 : rounded;
    endfunction

    function automatic int threshold(input int trim, input int steps);
        return clamp_position(trim + 2 * steps + 1);
    endfunction

    function automatic int applied(input logic [6:0] applied_code, input logic applied_half_step);
        return 2 * applied_code + applied_half_step;
    endfunction

    // steps of each search in a mode
    function automatic int steps(input logic slow_mode, input logic dump_mode);
        if (dump_mode)
            return slow_mode ? DUMP_SLOW_STEPS : DUMP_FAST_STEPS;
        return slow_mode ? SLOW_STEPS : FAST_STEPS;
    endfunction

    function automatic int unequal_steps(input logic slow_mode, input logic dump_mode);
        if (dump_mode)
            return slow_mode ? UNEQUAL_DUMP_SLOW_STEPS : UNEQUAL_DUMP_FAST_STEPS;
        return slow_mode ? UNEQUAL_SLOW_STEPS : UNEQUAL_FAST_STEPS;
    endfunction

    function automatic string mode_name(input logic slow_mode, input logic dump_mode);
        return {slow_mode ? "slow" : "fast", dump_mode ? " dump" : ""};
    endfunction

    // uniform on [low, high) from the bench's seed, and for the noise trials from theirs
    function automatic real draw(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic real trial_draw(input real low, input real high);
        return low + (high - low) * ($unsigned($random(trial_seed)) / 4294967296.0);
    endfunction

    function automatic real trial_normal();
        real first;
        first = trial_draw(0.0, 1.0);
        return $sqrt(-2.0 * $ln(1.0 - first)) * $cos(2.0 * 3.14159265358979 * trial_draw(0.0, 1.0));
    endfunction

    // A plain detector cannot split two positions, so the walk keeps the one below the flip point; the
    // dither splits them at their midpoint.
    function automatic int expected_trim(input real flip_point);
        return detector.dithered ? position_nearest(flip_point) : position_below(flip_point);
    endfunction

    // keep a twentieth of a step from a position, or for the dither from a midpoint, where either is right
    function automatic real away_from_ties(input real flip_point, input bit dithered);
        real fraction;
        fraction = 2.0 * flip_point - $floor(2.0 * flip_point);
        if (dithered)
            return $abs(fraction - 0.5) < 0.12 ? flip_point + 0.15 : flip_point;
        return fraction < 0.1 || fraction > 0.9 ? flip_point + 0.1 : flip_point;
    endfunction

    task automatic set_detector(input logic slow_mode, input logic dump_mode, input real flip_point,
                                input real lowpass_tau_ns, input real gate_tau_ns, input bit dithered);
        slow = slow_mode;
        dump = dump_mode;
        period_ns = slow_mode ? 62.5 : 16.667;
        detector.period_ns = period_ns;
        detector.lowpass_tau_ns = lowpass_tau_ns;
        detector.gate_tau_ns = gate_tau_ns;
        detector.flip_point = flip_point;
        detector.dithered = dithered;
        detector.frozen_offset = 0.0;
        detector.decision_sigma = 0.0;
    endtask

    // start held across one rising edge
    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // both searches hold the threshold of this trim in the mode on the pins
    task automatic check_threshold(input string label, input int trim);
        int expected, unequal_expected;
        expected = threshold(trim, steps(slow, dump));
        unequal_expected = threshold(trim, unequal_steps(slow, dump));
        check(applied(code, half_step) == expected,
              $sformatf("%s: code %0d, half_step %b, expected position %0d", label, code, half_step, expected));
        check(applied(unequal_code, unequal_half_step) == unequal_expected,
              $sformatf("%s: unequal steps, code %0d, half_step %b, expected position %0d", label, unequal_code,
                        unequal_half_step, unequal_expected));
    endtask

    // A position moves only at the end of a probe or of a walk position, and done rises at the end of the
    // first, second or third walk position.
    function automatic bit on_boundary(input int symbols);
        if (symbols <= PROBES_END)
            return symbols % PROBE_SYMBOLS == 0;
        return (symbols - PROBES_END) % POSITION_SYMBOLS == 0 && symbols <= SEARCH_SYMBOLS;
    endfunction

    // done must rise within the limit. A timed search began on the edge before this task; its probes keep
    // half_step high, it moves only on the boundaries, and with sar_code at least 0 the walk starts there.
    task automatic finish_search(input string label, input int trim, input int limit, input bit timed = 1'b0,
                                 input int sar_code = -1);
        int symbols, previous;
        bit half_step_dropped, off_boundary;
        symbols = 0;
        previous = applied(code, half_step);
        half_step_dropped = 1'b0;
        off_boundary = 1'b0;
        while (!done && symbols < limit) begin
            if (symbols < PROBES_END && !half_step) half_step_dropped = 1'b1;
            @(negedge clk);
            symbols++;
            if (applied(code, half_step) != previous && !on_boundary(symbols)) off_boundary = 1'b1;
            previous = applied(code, half_step);
            if (timed && symbols == PROBES_END && sar_code >= 0)
                check(code == sar_code && !half_step,
                      $sformatf("%s: walk starts at code %0d, half_step %b, expected code %0d", label, code, half_step,
                                sar_code));
        end
        check(done && unequal_done, $sformatf("%s: no done within %0d symbols", label, limit));
        if (timed) begin
            check(!half_step_dropped, $sformatf("%s: half_step low during the probes", label));
            check(!off_boundary, $sformatf("%s: a position moved off the timeline", label));
            check(symbols > PROBES_END && on_boundary(symbols),
                  $sformatf("%s: done after %0d symbols", label, symbols));
        end
        check_threshold(label, trim);
    endtask

    // done must stay low for the whole sleep
    task automatic asleep_for(input string label, input int symbols);
        sleep = 1'b1;
        @(negedge clk);
        repeat (symbols) begin
            @(negedge clk);
            check(!done && !unequal_done, $sformatf("%s: done high in sleep", label));
        end
    endtask

    // release between two edges, in the low phase of the clock or in its high phase
    task automatic release_sleep(input bit in_high_phase = 1'b0);
        if (in_high_phase) begin
            @(posedge clk) #(period_ns / 4 * 1ns) sleep = 1'b0;
            @(negedge clk);
        end else begin
            #(period_ns / 4 * 1ns) sleep = 1'b0;
        end
    endtask

    task automatic run_case(input int index, input logic slow_mode, input logic dump_mode, input real flip_point,
                            input bit dithered);
        int trim, edges;
        string label;

        set_detector(slow_mode, dump_mode, flip_point, draw(0.30, 0.45) * (slow_mode ? 62.5 : 16.667), 5.0,
                     dithered);
        trim = expected_trim(flip_point);
        label = $sformatf("case %0d, %s mode, flip point %.3f", index, mode_name(slow_mode, dump_mode), flip_point);
        if (dithered) label = {label, " with the dither"};
        cases++;

        // search
        pulse_start();
        finish_search(label, trim, SEARCH_SYMBOLS, 1'b1, dithered ? -1 : nearest_code(flip_point));

        // the logic's own clock stops once done
        edges = internal_edges;
        repeat (8) @(negedge clk);
        check(internal_edges == edges, $sformatf("%s: %0d edges of the logic's clock once done", label,
                                                 internal_edges - edges));

        // a change of rate, of dump, or of both with the logic's clock stopped moves the threshold only
        slow = !slow_mode;
        #1ns check_threshold({label, ", after a change of rate"}, trim);
        dump = !dump_mode;
        #1ns check_threshold({label, ", after a change of dump"}, trim);
        slow = slow_mode;
        dump = dump_mode;
        #1ns check_threshold({label, ", after a change of rate and dump together"}, trim);

        // a sleep holds dout low and must not move the trim, and a change of mode in sleep still applies
        asleep_for(label, 6);
        slow = !slow_mode;
        dump = !dump_mode;
        #1ns check_threshold({label, ", after a change of rate and dump in sleep"}, trim);
        slow = slow_mode;
        dump = dump_mode;
        #1ns check_threshold({label, ", after a change of mode in sleep"}, trim);
        asleep_for(label, 6);
        release_sleep(index % 3 == 0);
        repeat (4) @(negedge clk);
        check(done && unequal_done, $sformatf("%s: done low after a sleep", label));
        check_threshold({label, ", over a sleep"}, trim);
    endtask

    // A start pulse inside a sleep meets no edge of the logic's clock, but a start held through the release
    // begins a search once the detector is awake.
    task automatic start_in_sleep(input int index, input logic slow_mode, input logic dump_mode, input real flip_point,
                                  input bit dithered);
        int held;
        string label;
        set_detector(slow_mode, dump_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0, dithered);
        label = $sformatf("start in sleep %0d, %s mode, flip point %.3f", index, mode_name(slow_mode, dump_mode),
                          flip_point);
        cases++;
        sleep = 1'b1;
        repeat (4) @(negedge clk);
        held = applied(code, half_step);
        pulse_start();
        asleep_for(label, 4);
        release_sleep(index % 2);
        repeat (4) @(negedge clk);
        check(done && applied(code, half_step) == held,
              $sformatf("%s: a start pulse in sleep moved position %0d to %0d", label, held, applied(code, half_step)));
        asleep_for(label, 2);
        @(negedge clk) start = 1'b1;
        asleep_for(label, 4);
        release_sleep(index % 2);
        @(negedge clk) start = 1'b0;
        finish_search(label, expected_trim(flip_point), SEARCH_SYMBOLS + WAKE_SYMBOLS - 1);
    endtask

    // a sleep in the middle of a search, with start held high through it for odd cases
    task automatic sleep_in_search(input int index, input logic slow_mode, input logic dump_mode, input real flip_point,
                                   input int after, input bit dithered);
        string label;
        set_detector(slow_mode, dump_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0, dithered);
        label = $sformatf("sleep %0d symbols into a search %0d, %s mode, flip point %.3f", after, index,
                          mode_name(slow_mode, dump_mode), flip_point);
        cases++;
        @(negedge clk) start = 1'b1;
        if (index % 2 == 0) @(negedge clk) start = 1'b0;
        repeat (after) begin
            @(negedge clk);
            check(!done, $sformatf("%s: done high before the sleep", label));
        end
        asleep_for(label, 8);
        release_sleep(index % 4 >= 2);
        finish_search(label, expected_trim(flip_point), SEARCH_SYMBOLS + WAKE_SYMBOLS);
        start = 1'b0;
    endtask

    // start seen on the first rising edge after release
    task automatic start_at_release(input int index, input logic slow_mode, input logic dump_mode,
                                    input real flip_point, input bit dithered);
        string label;
        set_detector(slow_mode, dump_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0, dithered);
        label = $sformatf("start at release %0d, %s mode, flip point %.3f", index, mode_name(slow_mode, dump_mode),
                          flip_point);
        cases++;
        asleep_for(label, 6);
        release_sleep();
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        finish_search(label, expected_trim(flip_point), SEARCH_SYMBOLS + WAKE_SYMBOLS);
    endtask

    // a start pulse that no rising edge sees begins nothing
    task automatic start_between_edges(input int index, input logic slow_mode, input logic dump_mode,
                                       input real flip_point, input bit dithered);
        int trim;
        string label;
        set_detector(slow_mode, dump_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0, dithered);
        label = $sformatf("start between edges %0d, %s mode", index, mode_name(slow_mode, dump_mode));
        cases++;
        trim = expected_trim(flip_point);
        pulse_start();
        finish_search(label, trim, SEARCH_SYMBOLS, 1'b1);
        detector.flip_point = 127.0 - flip_point;
        @(posedge clk) #(period_ns / 8 * 1ns) start = 1'b1;
        #(period_ns / 4 * 1ns) start = 1'b0;
        repeat (SEARCH_SYMBOLS) begin
            @(negedge clk);
            check(done, $sformatf("%s: done low after a start between edges", label));
            check_threshold({label, ", after a start between edges"}, trim);
        end
    endtask

    // flip point near a tie, with the poles at ss
    task automatic near_tie(input logic slow_mode, input logic dump_mode, input real flip_point);
        set_detector(slow_mode, dump_mode, flip_point, slow_mode ? SS_SLOW_TAU_NS : SS_FAST_TAU_NS, SS_GATE_TAU_NS,
                     1'b0);
        cases++;
        pulse_start();
        finish_search($sformatf("%s mode at ss, flip point %.2f", mode_name(slow_mode, dump_mode), flip_point),
                      position_below(flip_point), SEARCH_SYMBOLS, 1'b1, nearest_code(flip_point));
    endtask

    // The flip point moves once the probes are done, as if they had erred, so that the walk needs its second
    // or third position, and stops at the third.
    task automatic moved_flip(input int index, input logic slow_mode, input logic dump_mode, input real flip_point,
                              input real move, input bit dithered);
        int start_position, trim;
        string label;
        set_detector(slow_mode, dump_mode, flip_point, 0.4 * (slow_mode ? 62.5 : 16.667), 5.0, dithered);
        label = $sformatf("flip point moved %0d, %s mode, from %.3f by %.3f", index, mode_name(slow_mode, dump_mode),
                          flip_point, move);
        if (dithered) label = {label, " with the dither"};
        cases++;
        start_position = 2 * nearest_code(flip_point);
        trim = expected_trim(flip_point + move);
        trim = trim > start_position + 2 ? start_position + 2 : trim < start_position - 2 ? start_position - 2 : trim;
        pulse_start();
        repeat (PROBES_END) @(negedge clk);
        detector.flip_point = flip_point + move;
        finish_search(label, trim, SEARCH_SYMBOLS - PROBES_END);
    endtask

    // sleeps in the votes of each probe, then across the first walk position
    function automatic int sleep_after(input int index);
        if (index < 14)
            return 4 + PROBE_SYMBOLS * (index % 7);
        return PROBES_END + 1 + (index - 14) % (POSITION_SYMBOLS - 2);
    endfunction

    // residue of the trim against the flip point, in steps, by mode
    real residue_sum[2] = '{0.0, 0.0};
    real residue_squares[2] = '{0.0, 0.0};
    real residue_worst[2] = '{0.0, 0.0};
    int  trials[2] = '{0, 0};
    int  over_one_step[2] = '{0, 0};

    // One trial with the noise of the mode and the poles at ss. The trim is read back from the threshold,
    // so the flip point stays where the threshold does not saturate. The trials run without dump: the search
    // does not read it, and the noise that they draw was sized by .noise without dump.
    task automatic noise_trial(input int index, input logic slow_mode);
        real flip_point, residue;
        int trim;
        flip_point = trial_draw(0.0, 120.0);
        set_detector(slow_mode, 1'b0, flip_point, slow_mode ? SS_SLOW_TAU_NS : SS_FAST_TAU_NS, SS_GATE_TAU_NS, 1'b0);
        detector.frozen_offset = (slow_mode ? SLOW_FROZEN_MV : FAST_FROZEN_MV) / STEP_MV * trial_normal();
        detector.decision_sigma = (slow_mode ? SLOW_DECISION_MV : FAST_DECISION_MV) / STEP_MV;
        pulse_start();
        begin : wait_for_done
            int symbols;
            symbols = 0;
            while (!done && symbols < SEARCH_SYMBOLS) begin
                @(negedge clk);
                symbols++;
            end
            check(done && symbols > PROBES_END && on_boundary(symbols),
                  $sformatf("noise trial %0d, %s mode: done after %0d symbols", index, slow_mode ? "slow" : "fast",
                            symbols));
        end
        trim = applied(code, half_step) - 2 * steps(slow_mode, 1'b0) - 1;
        residue = trim / 2.0 - flip_point;
        residue_sum[slow_mode] += residue;
        residue_squares[slow_mode] += residue * residue;
        if ($abs(residue) > residue_worst[slow_mode]) residue_worst[slow_mode] = $abs(residue);
        if ($abs(residue) > 1.0) over_one_step[slow_mode]++;
        trials[slow_mode]++;
        detector.frozen_offset = 0.0;
        detector.decision_sigma = 0.0;
    endtask

    initial begin
        real flip_point;

        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("noise_trials=%d", noise_trials));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // The dither splits two positions at their midpoint only at the full signal, which a dump cuts short
        // before each decision, so the dithered cases run without dump.
        for (int index = 0; index < CASES; index++) begin
            bit dithered, dumped;
            dithered = (index / 8) % 2;
            dumped = !dithered && (index / 16) % 2;

            // a quarter of the cases near each end of the range, the rest across it
            case (index % 4)
                0: flip_point = draw(-3.0, 4.0);
                1: flip_point = draw(123.0, 130.0);
                default: flip_point = draw(-0.5, 127.5);
            endcase

            run_case(index, (index / 4) % 2, dumped, away_from_ties(flip_point, dithered), dithered);
        end

        // sleep and start
        for (int index = 0; index < SLEEP_CASES; index++) begin
            bit dithered, dumped;
            dithered = (index / 2) % 2;
            dumped = !dithered && (index / 4) % 2;
            flip_point = away_from_ties(index == 0 ? 80.3 : draw(0.7, 126.3), dithered);
            start_in_sleep(index, index % 2, dumped, flip_point, dithered);
            sleep_in_search(index, index % 2, dumped, flip_point, sleep_after(index), dithered);
            start_at_release(index, index % 2, dumped, flip_point, dithered);
            start_between_edges(index, index % 2, dumped, flip_point, dithered);
        end

        // ties of the probes after the 64, 32 and 16-code moves and of the walk positions next to them, from
        // 0.05 to 0.3 of a step either side, in each of the four modes
        for (int mode = 0; mode < 4; mode++)
            foreach (ties[point])
                for (int offset = 1; offset <= 6; offset++) begin
                    near_tie(mode % 2, mode / 2, ties[point] + 0.05 * offset);
                    near_tie(mode % 2, mode / 2, ties[point] - 0.05 * offset);
                end

        // the walk's reach after the probes
        for (int index = 0; index < MOVED_CASES; index++) begin
            bit dithered, dumped;
            real move;
            dithered = (index / 2) % 2;
            dumped = !dithered && (index / 4) % 2;
            // the probes end at the nearest code even with the dither
            flip_point = $floor(draw(4.0, 123.0)) + draw(-0.15, 0.15);
            move = (index % 4 < 2 ? 1.0 : -1.0) * draw(0.6, 1.4);
            move = away_from_ties(flip_point + move, dithered) - flip_point;
            moved_flip(index, index % 2, dumped, flip_point, move, dithered);
        end

        // noise trials, the flip point drawn across the codes
        detector.noise_seed = 11;
        for (int index = 0; index < 2 * noise_trials; index++)
            noise_trial(index, index % 2);

        foreach (trials[mode]) begin
            real mean;
            string name;
            name = mode ? "slow" : "fast";
            mean = residue_sum[mode] / trials[mode];
            $display("%s_noise_trials = %0d", name, trials[mode]);
            $display("%s_residue_mean_steps = %.4f", name, mean);
            $display("%s_residue_sd_steps = %.4f", name, $sqrt((residue_squares[mode] / trials[mode] - mean * mean)
                                                               * trials[mode] / (trials[mode] - 1.0)));
            $display("%s_residue_worst_steps = %.3f", name, residue_worst[mode]);
            $display("%s_trials_over_one_step = %0d", name, over_one_step[mode]);
        end
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        int limit;
        limit = NOISE_TRIALS;
        void'($value$plusargs("noise_trials=%d", limit));
        #((CASES + 4 * SLEEP_CASES + TIE_CASES + MOVED_CASES + 2 * limit) * (SEARCH_SYMBOLS + 80) * 62.5 * 1ns);
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
