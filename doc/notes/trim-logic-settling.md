# Settling wait of the trim search

Each probe of the first trim logic lasted five symbols, so its votes read the decisions 2, 3 and 4 symbols after the code moved. The comment claimed that three symbols settle the largest step within 0.08 of a step. In the transistor trim transients of the two mismatch samples of the `offset` bench at ss_cold, which trim at ss, 1.8 V, 27 C in fast mode, the low-pass output just before the edge of the second vote was still 0.15 and 0.20 of a step from its final value after the 32-code step, and 0.24 and 0.27 after the 16-code step (0.04 and 0.06 for the nominal sample at tt). We read the final value by extending the geometric decay of the three readings at the votes, which shrink by a factor of 8 each symbol. A behavioural low-pass of 7.9 ns behind a 6 ns gate pole, which matches those residues, gave 96 for flip points of 95.30 to 95.45, 31 for 31.55 to 31.70 and 48 for 47.40 to 47.45.

Probes now last six symbols, so the votes read 3, 4 and 5 symbols after the code moved, and the same two poles leave a 64-code step 0.05 of a step away at the second vote. The testbench runs flip points 0.05 to 0.3 of a step either side of 31.5, 47.5 and 95.5 with those poles, in fast mode and in slow mode, where the low-pass time constant is scaled by the ratio of the two poles at ss_cold. With five-symbol probes it fails 15 of them. The trim transient grows from 38 to 45 symbols.
