# Counted trim search

## Design

Near the null every decision of the trim carries the comparator input's noise. From `.noise` at the trim condition (ff, 1.8 V, 27 C, fast mode, nominal devices, extracted core) the comparator input sees 3.87 mV rms in fast mode and 3.08 mV in slow mode against a step of 7.26 mV. The flicker below 0.67 MHz is slower than a whole search and stays frozen over it, 2.05 mV in fast mode and 1.85 mV in slow mode. The rest, 3.27 mV and 2.47 mV, changes from one decision to the next. A successive approximation with a majority of three votes cannot correct a probe near the null that goes the wrong way, so we follow it with a counted walk on the half-step grid.

We count positions in half steps, p = 2 × code + half_step, from 0 to 255. The successive approximation runs as before, seven probes of six symbols with `half_step` high, and ends with code c. The walk starts at position 2c, lets each position settle, counts its decisions, and takes the null as above the position when more than half of them are ones. The first position sets the direction, and the walk moves one position that way until a position disagrees, three positions have been counted, or the range ends. When a position disagrees, the walk keeps the upper of the last two if their counts add to more than one position's decisions, since the noise dithers both counts alike, and otherwise the lower. With three agreeing positions it keeps the last. The threshold T is that trim t plus 2 × steps + 1 half steps, saturated at 255, applied as code = T >> 1 and half_step = T & 1, so `half_step` is now a bit of the threshold and no longer always high once done.

| Parameter | Value | Set by |
|---|---|---|
| `SETTLE` | 6 symbols a probe, votes of the last three | unchanged |
| `POSITION_SETTLE` | 3 symbols before the first counted decision | settling below |
| `POSITION_DECISIONS` | 12 decisions counted a position | trials below |
| `POSITION_LIMIT` | 3 positions | a reach of one step either way |
| `FAST_STEPS`, `SLOW_STEPS` | 5 | unchanged, 5.5 steps above the trim with the half step |

## Timeline

A position applied on an edge counts the decisions made 3 to 14 symbols later, which the logic reads on the edges 4 to 15 symbols later, and the next position is applied on the last of those edges. Edges are numbered from the start edge, and the trim deck starts the search on its edge 2.

| Held from edge to edge | Position | Symbols of the trim deck |
|---|---|---|
| 0 to 42, six symbols each | the seven probes of the successive approximation, `half_step` high | 2 to 43 |
| 42 to 57 | walk position 2c | 44 to 58 |
| 57 to 72 | second walk position | 59 to 73 |
| 72 to 87 | third walk position | 74 to 88 |

`done` rises on edge 57, 72 or 87, when the walk stops after one, two or three positions. The worst case is 87 symbols from the start edge, 1.45 µs in fast mode and 5.4 µs in slow mode, against 42 symbols for the successive approximation alone, so the trim deck needs 90 symbols where it needed 45. In ngspice through d_cosim, against an ideal decision that flips at 40.2, the logic probed symbols 2 to 43 as above, held position 80 in symbols 44 to 58 and 81 in 59 to 73, and applied code 45 with `half_step` high from symbol 74.

## Settling

A walk position never lies more than one and a half steps from the last probe. At ss, 1.8 V, 27 C the low-pass time constant of 7.9 ns behind the gate pole near 6 ns leaves such a move 0.46 of a step away 1 symbol after it, 0.07 after 2 and 0.01 after 3 in fast mode. In slow mode, 32.5 ns against 62.5 ns symbols, it leaves 0.27, 0.04 and 0.006. The transistor trim settles a little slower than these two poles at 3 symbols (0.29 of a step after a 16-code move, 0.03 scaled to one and a half steps), so we let each position settle 3 symbols, the same wait as the first vote of a probe.

## Number of decisions

We ran the bench's noise trials with each number of decisions, the flip point drawn from 0 to 120 codes and the poles of ss. A trial draws the frozen offset once and a Gaussian value on every decision, and its residue is the trim position against the true flip point, in steps. The standard error of a standard deviation from 1,000 trials is about 2%, too coarse for a 5% bar, so we also ran two sets of 4,000 trials with other seeds. Both 4,000-trial sets put 12 within 5% of 32 in both modes (2.8% and 4.7% in fast mode, 3.6% and 3.4% in slow mode) and 8 outside it, so the logic counts 12. The 1,000-trial set alone would have taken 16, since 12 came out 6.3% above 32 in slow mode there.

| Decisions | Trials a mode, seed set | Fast sd | Fast worst | Fast over one step | Slow sd | Slow worst | Slow over one step |
|---|---|---|---|---|---|---|---|
| 8 | 1,000 | 0.340 | 1.261 | 4 | 0.311 | 0.979 | 0 |
| 12 | 1,000 | 0.334 | 1.122 | 3 | 0.309 | 1.033 | 2 |
| 16 | 1,000 | 0.324 | 1.122 | 3 | 0.305 | 1.040 | 1 |
| 24 | 1,000 | 0.328 | 1.122 | 3 | 0.296 | 1.040 | 1 |
| 32 | 1,000 | 0.334 | 1.257 | 6 | 0.291 | 1.016 | 1 |
| 8 | 4,000, first | 0.348 | 1.261 | 17 | 0.315 | 1.342 | 3 |
| 12 | 4,000, first | 0.338 | 1.338 | 11 | 0.309 | 1.277 | 4 |
| 16 | 4,000, first | 0.337 | 1.338 | 12 | 0.305 | 1.106 | 3 |
| 24 | 4,000, first | 0.327 | 1.122 | 6 | 0.302 | 1.070 | 3 |
| 32 | 4,000, first | 0.329 | 1.257 | 13 | 0.298 | 1.044 | 2 |
| 8 | 4,000, second | 0.349 | 1.177 | 17 | 0.313 | 1.161 | 4 |
| 12 | 4,000, second | 0.339 | 1.335 | 15 | 0.303 | 1.098 | 3 |
| 16 | 4,000, second | 0.334 | 1.219 | 12 | 0.297 | 1.050 | 2 |
| 24 | 4,000, second | 0.328 | 1.196 | 11 | 0.294 | 1.050 | 1 |
| 32 | 4,000, second | 0.323 | 1.211 | 8 | 0.293 | 1.083 | 2 |

The successive approximation alone, in the first set's 4,000 trials, gave 0.498 of a step in fast mode with 178 trials more than a step off, and 0.447 in slow mode with 88. Most of what remains with the walk is the frozen offset, 0.28 of a step in fast mode, which no count over one search can see. The mean residue at 12 decisions is 0.01 to 0.03 of a step low. A count of exactly half and a pair that adds to exactly 12 both go to the lower side, and at 32 decisions the mean is about 0.01 of a step or less.

## The logic asleep

In sleep the comparator block gates the logic's clock, with an enable that changes only while `clk` is low, so the logic sees no edge and no short pulse. The logic therefore clears its wake count from `sleep` without a clock, drives `done` as its done register and not `sleep`, and once done applies the threshold combinationally from the held trim and `slow`, so a change of mode takes effect with the clock stopped. Before done, and after a reset, the code comes from a register, so that a reset with `slow` unknown leaves no output unknown.

Inside the logic every flop sits behind the kit's clock-gating cell `sky130_fd_sc_hd__dlclkp_1` (`logic/clock_gate.sv`, a latch and an AND gate for Icarus). Its enable is open during a search, for a change of `start`, and until two edges have seen `sleep` low, so that a search started just after release keeps the timeline above. It is closed in sleep even when `clk` itself runs. A start pulse that begins and ends inside a sleep now meets no edge and begins nothing, while a start held through the release begins a search once the detector is awake.

## Checks in the bench

A detector without noise cannot split two positions, since their counts are 12 and 0 and add to exactly 12, so the walk keeps the position just below the flip point, within half a step. The bench checks those cases against that position. For the nearest position it adds a dither of -0.3, 0.1, 0.3 and -0.1 of a step on successive decisions, which is symmetric over any four decisions in a row and so over the 12 of a position, and checks the dithered cases against the nearest half-step position, with the flip point kept 0.06 of a step from the midpoints. Other cases move the flip point once the probes are done, so that the walk needs its second or third position and stops at the third. The noise trials have no pass bar, and a trial that ends far off stays in the figures.

A netlist from a plain Yosys synthesis with the kit's cells, outside the project's flow, passed the same bench with 100 noise trials a mode and the reset test in Icarus, with the clock-gating cell and the asynchronous clear of the wake count mapped to cells.

| Bench | Run time on the shared machine |
|---|---|
| `logic_bench`, 664 cases and 1,000 noise trials a mode | 27 s through `signoff sim` |
| `logic_reset` | under 1 s |
