# Cost of the trim logic in the transistor runs

The trim logic runs inside ngspice through d_cosim and Icarus, in one transient at 1.8 V and 27 C that starts the search and reads every probe from the same waveforms. Its first cut waited six symbols a probe and started on the third clock edge, so the transient held 47 fast symbols, and the fast trim of the nominal tt sample took 51 s against 21 s for the session search it replaced, which needed only three probes there.

Any XSPICE bridge in the deck costs timepoints. Over 15 fast symbols of the trim deck, ngspice took 999 timepoints without the logic and 1,562 with a single adc_bridge on either `clk` or `dout`, and the whole logic with its bridges took 1,658. The extra points sit in the first few hundred picoseconds after each clock edge. Bridge delays of 100 ps in place of 10 ps, an irreversible setting of 0, and a clock bridge fed from the ideal source ahead of its 1 kOhm changed nothing, and a larger step cap of 1 or 2 ns saved only 8 to 10%.

We therefore cut the symbols, not the points. Each probe now lasts five symbols, so its three votes see the low-pass output 2, 3 and 4 symbols after the code moved, and the later two still settle the largest step of the search to within 0.08 of a step where the trim runs (the comment in `trim_search.sv` gives the time constants). The search starts on the second edge, the transient ends one symbol after done, and the step cap is a 32nd of a symbol. That cap matters only in slow mode, where the quiet trim has no pulses for the 0.5 ns cap of the symbol runs to follow. The transient is then 38 symbols.

The session search took 3 probes for the nominal sample and 4 to 10 for the mismatch draws we ran, as well or as badly as its secant aimed. The logic always takes 7 probes in one transient, so in fast mode it costs more than a session that aims well and less than one that doesn't, and in slow mode it costs less. The times below are wall times on the shared machine, old and new in the same hour, with one ngspice per run.

| Run | Session search | Trim logic |
|---|---|---|
| Fast trim, three mismatch draws for which the session took 4 or 5 probes, run one after the other | 27 to 37 s | 39 to 47 s |
| Fast trim in `fast_ber` at tt, two samples (codes 94 and 71) | 55 and 71 s | 54 and 52 s |
| Slow trim in `slow_ber` at tt, the same two samples | 86 and 139 s | 51 and 46 s |
| `signoff sim ... fast_ber --corner tt --samples 2` (4 runs) | 911 s | 919 s |
| `signoff sim ... slow_ber --corner tt --samples 2` (2 runs) | 850 s | 715 s |
| `signoff sim ... offset --corner tt --samples 2` | 179 s | 177 s |
| `signoff sim ... offset --corner ss_cold --samples 2` | 160 s | 173 s |

Every run read the same trim code, threshold code and offsets with the logic as with the session search, and the gains to within 0.2%, because the logic's probes are read from one transient rather than from separate runs.

## Six-symbol probes and the sleep input

The probes now last six symbols, and the logic waits two edges after release before a probe counts, which the trim deck already allows because it releases sleep before the first edge and starts the search on the second. The transient is therefore 45 symbols, 7 more than before. The logic's sleep input is bridged from the deck's sleep source, ahead of its 1 kOhm. Bridged from the net behind the resistor, the same deck took 42 to 45 s against 36 s.

The fast trim of the nominal tt sample, run alone and alternately on the shared machine, took 30 to 37 s for the five-symbol deck and 36 to 39 s for the six-symbol deck. The sign-off runs below read the same trim codes as before (64 nominal, 94 and 71 for samples 1 and 2), and the same threshold codes.

| Run | Trim logic, six-symbol probes |
|---|---|
| Fast trim in `fast_ber` at tt, nominal and two samples | 42, 46 and 42 s |
| `signoff sim ... fast_ber --corner tt --samples 2 -j 1` (4 runs) | 663 s |
| `signoff sim ... offset --corner ss_cold --samples 2 -j 1` | 136 s |
