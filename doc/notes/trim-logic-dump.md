# Dump mode in the trim logic

## Design

With `dump` high the detector shorts its low-pass outputs for about a nanosecond just after every deciding edge, so each symbol starts from rest. Dump mode therefore needs threshold steps of its own at each rate (note "Dump mode's threshold"). The trim runs in the mode that will be used, but the search reads only `dout` and is the same logic in either mode. `dump` reaches only the threshold.

Once done, the logic applies the threshold combinationally from the held trim, `slow` and `dump`. The threshold function picks one of four step counts and adds 2 × steps + 1 half steps to the trim, saturated at position 255. The logic's clock is stopped once done, so a change of `dump`, of `slow` or of both moves the threshold without a clock edge, and also in sleep. Before done, and after a reset, the code comes from a register, so a reset with `dump` unknown leaves no output unknown.

| Parameter | Selected with | Default |
|---|---|---|
| `FAST_STEPS` | `slow` low, `dump` low | 5 |
| `SLOW_STEPS` | `slow` high, `dump` low | 5 |
| `DUMP_FAST_STEPS` | `slow` low, `dump` high | 6 |
| `DUMP_SLOW_STEPS` | `slow` high, `dump` high | 5 |

In the transistor benches `compile_logic` in `bakdet/detector.py` passes the step counts of the stimulus's four modes, and the co-simulation wrapper's input vector lists, most significant bit first, `clk`, `rst_n`, `start`, `sleep`, `slow`, `dump` and `dout`, in the order of `logic_lines`. A test in `tests/test_trim_logic.py` reads both and fails if they differ in number or order.

## Checks

The behavioural detector of the logic bench shorts its low-pass pole for 1 ns after every rising clock edge while `dump` is high. The bench's second search takes 5, 7, 3 and 4 steps in the four modes, so a wrong pick shows in it. After every run case, with the logic's clock stopped, the bench changes `slow`, then `dump`, then both together, then both in sleep, and checks the threshold of both searches each time.

| Cases | Without dump | With dump |
|---|---|---|
| 400 across the range and at its ends | 304, the 200 dithered ones among them | 96 |
| 96 of sleep and start, 24 flip points | 72 | 24 |
| 288 near ties, with the poles of ss | 144 | 144 |
| 24 with the flip point moved after the probes | 18 | 6 |
| 1,000 noise trials a rate | all | none |

The dither splits two positions at their midpoint only at the full signal, and the dump leaves the low-pass output short of it at the deciding edge. With dithered cases in dump mode, the bench failed two run cases in slow dump mode and one flip point of the sleep cases in fast dump mode, each kept on the other side of the midpoint, so the dithered cases run without dump. The noise trials also run without dump. The search does not read it, and their noise was sized by `.noise` without dump. How the trim's residue in dump mode compares with theirs has not been run in the logic bench; the transistor benches trim in dump mode with noise.

The reset test runs twice, with `dump` low and then high, and changes `dump` once done. In ngspice through d_cosim, with 5.5, 7.5, 3.5 and 4.5 steps in the stimulus's four modes and `dump` held high, the logic found position 80 against the decision that flips at 40.2 and applied code 43 with `half_step` high, the trim plus 7 half steps.

| Run | Figures |
|---|---|
| `logic_bench` | 808 cases, `failures = 0`, noise readings unchanged in every digit |
| `logic_reset` | 394 checks, `unknowns = 0` |
| `make flow`, with the dump steps at 4 and 4 | `slack_slow_ns` 0.397, `slack_fast_ns` 0.157, 0 violations, `logic_sleep_ua` 1.657, `logic_awake_ua` 2.751, `logic_search_ua` 102, 25 flip-flops and one dlclkp_1 |
