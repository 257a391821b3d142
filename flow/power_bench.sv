`timescale 1ns / 1ps

// Gate-level bench of the routed trim search for its power over one window: a search, the detector awake
// after done, or the detector asleep with the symbol clock running.
module power_bench;

    localparam real PERIOD_NS = 1000.0 / 60.0;
    localparam int WINDOW_SYMBOLS = 240;
    localparam int SEARCH_LIMIT = 200;
    localparam int SLEEP_ENTRY_SYMBOLS = 2;

    // A flip point between two codes, so that every decision is clean. The trim is then code 37 without the
    // half step, and the threshold 5.5 steps above it.
    localparam real FLIP_POINT = 37.3;
    localparam int THRESHOLD_CODE = 42;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       clk_logic;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       sleep = 1'b0;
    logic       slow = 1'b0;
    logic       dump = 1'b0;
    logic       dout = 1'b0;
    wire  [6:0] code;
    wire        half_step;
    wire        done;

    string window;
    string vcd;
    real   window_start;

    trim_search trim (.clk(clk_logic), .rst_n, .start, .sleep, .slow, .dump, .dout, .code, .half_step, .done);

    // symbol clock
    initial forever #(PERIOD_NS / 2) clk = !clk;

    // the comparator's logic clock gate
    // Its enable follows the detector's wake only while clk is low, so clk_logic starts and stops low.
    always @(clk or sleep)
        if (!clk)
            enable <= !sleep;
    assign #0.1 clk_logic = clk && enable;

    // the detector at zero input, held low asleep
    always @(posedge clk)
        dout <= #0.9 !sleep && real'(code) + (half_step ? 0.5 : 0.0) < FLIP_POINT;

    task automatic open_window(input string name);
        if (window == name) begin
            $dumpfile(vcd);
            $dumpvars(2, power_bench.trim);
            window_start = $realtime;
        end
    endtask

    task automatic close_window(input string name);
        if (window == name) begin
            $display("window_ns = %0.3f", $realtime - window_start);
            $finish;
        end
    endtask

    initial begin
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", vcd))
            $fatal(1, "give +window=search|awake|sleep and +vcd=FILE");
        if (window != "search" && window != "awake" && window != "sleep")
            $fatal(1, "no window %s", window);

        // reset, then start held across one rising edge
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        open_window("search");
        @(negedge clk);
        start = 1'b0;

        // search
        fork : search
            @(posedge done) disable search;
            begin
                repeat (SEARCH_LIMIT) @(posedge clk);
                $fatal(1, "no done %0d symbols after start", SEARCH_LIMIT);
            end
        join
        #1;
        if (code !== 7'(THRESHOLD_CODE) || half_step !== 1'b1)
            $fatal(1, "the routed logic applied code %0d with half_step %b, not %0d with 1", code, half_step,
                   THRESHOLD_CODE);
        $display("threshold_code = %0d", code);
        close_window("search");

        // awake after done
        @(negedge clk);
        open_window("awake");
        repeat (WINDOW_SYMBOLS) @(negedge clk);
        close_window("awake");

        // asleep, after the entry
        sleep = 1'b1;
        repeat (SLEEP_ENTRY_SYMBOLS) @(negedge clk);
        open_window("sleep");
        repeat (WINDOW_SYMBOLS) @(negedge clk);
        close_window("sleep");
    end

endmodule
