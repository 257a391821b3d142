# Zeros after a one too close to the threshold

The margin table judged the threshold by the settled levels alone, the lowest one after a one and the highest zero after a zero. The symbol before matters most at ss_cold, where the fast pole is lowest (23.3 MHz) and a one still leaves about a tenth of its level at the next deciding edge. Read from the waveforms of the whole run of commit 6492663 (nominal devices, 400 mVpp, threshold 5 steps above the trim code), the fast zeros after a one at ss_cold sat only 17.9 mV below the threshold, against 25.9 mV for zeros after a zero. Less the 8.52 mV offset, that is 3.6 sigma of the 2.60 mV noise, short of the 4.75 sigma that the threshold is chosen for.

`bakdet/margins.py` now reads the level just before each deciding edge from a ber run's waveform and sorts it by the symbol before. `scripts/threshold_runs.py` writes the table from the runs, and `scripts/margins.py` judges the worst of the four kinds at a threshold of whole steps with an optional half step.

## The step at the corner is not the step at trim

The table shifts levels to another threshold by one step per step. It used to take that step from the chain gain at the trim condition (1.8 V, 27 C) times the trim step. The same corner run at 5 and at 5.5 steps shows that the step at ss_cold is 5.34 mV, not 6.39 mV, because the chain gain falls at 1.62 V and -20 C. At tt and ff_hot the two agree within 2%. A shift at ss_cold by the trim condition's step is therefore about 20% optimistic, and the table says which step each row uses. This is why half a step brings less at ss_cold than the settled levels of the old table promised.

## Attempts

Each attempt was judged by `fast_ber` and `slow_ber` at 400 mVpp with nominal devices at tt, ss_cold and ff_hot, with the half step held on in the symbol run through a local edit of the bench, and by the noise bench at the same corners. The offsets are those of the whole run of commit 6492663 (8.52 mV at ss_cold, 9.20 mV at ff_hot, the larger at tt).

| # | Change | Fast, worst margin | Slow, worst margin |
|---|---|---|---|
| 0 | none, 5 steps | 3.60 sigma, zeros after a one at ss_cold | 3.97 sigma, zeros after a one at ss_cold (shifted by the trim condition's step) |
| 0 | none, 6 steps | 4.51 sigma, ones after a zero at ff_hot (shifted) | 5.51 sigma, ones after a zero at ff_hot (shifted) |
| 1 | half step held on with the threshold, 5.5 steps | 4.63 sigma, zeros after a one at ss_cold | 5.53 sigma, zeros after a one at ss_cold |
| 2 | as 1, and the gate-bias dividers' bottom resistors cut from 2.46 to 1.46 kΩ | 4.83 sigma, zeros after a one at ss_cold | 5.67 sigma, zeros after a one at ss_cold |
| 3 | as 2, with both bottom resistors meeting at a shared node and a common 0.5 kΩ to vcm | 4.71 sigma, zeros after a one at ss_cold (ss_cold only) | not run |

The first attempt needs no circuit change. It moves the fast zeros after a one at ss_cold from -17.9 to -20.6 mV, but the ones after a zero at ff_hot fall to 32.2 mV, 5.4 sigma, so no whole number of steps meets the aim in fast mode: 5 steps leaves the zeros at 3.6 sigma and 6 steps the ones at 4.5 sigma. Slow mode meets it at 5.5 steps.

The second attempt lowers the noise. The two 2.46 kΩ bottom resistors of the gate-bias dividers made 23% of the fast noise power at ss_cold, and their noise reaches the squarer and replica gates as the signal does. Their value is tied to the ladder's 84 kΩ by α = 1/60, so the bottom resistors are now the kit's shortest res_high_po (0.5 µm, 1.46 kΩ) and each divider's top is a single 2.2 kΩ resistor in place of seven of 8.7 kΩ. The gate networks' own capacitance already filtered part of that noise, so their share fell by about 30% rather than 40%. The measured trim step stayed at 153 µV at ss and 156 µV at tt. Noise fell from 2.60 to 2.53 mV at ss_cold, from 3.63 to 3.51 mV at tt and from 4.29 to 4.14 mV at ff_hot in fast mode, and from 2.06 to 2.00 mV, 2.86 to 2.77 mV and 3.38 to 3.26 mV in slow mode. That closes the aim in both modes at 5.5 steps.

The rows that a change in the trim block can move were rerun on the second attempt with nominal devices except where stated.

| Run | Before (whole run of 6492663) | Attempt 2 |
|---|---|---|
| `pole` at ss_cold, fast, -20 C and 85 C | 23.34, 22.30 MHz | 23.29, 22.36 MHz |
| `pole` at ff_hot, fast, -20 C and 85 C | 36.57, 35.01 MHz | 36.57, 35.73 MHz |
| `release` at ss_cold, fast, -20 C and 85 C | 56.98, 59.86 ns | 46.29, 51.63 ns |
| `release` at ss_cold, slow, -20 C and 85 C | 119.38, 122.38 ns | 128.52, 132.40 ns |
| `offset` at tt, 2 samples, trimmed | not run | -1.94 and 0.85 mV |
| `fast_ber`, `slow_ber` at the three corners | no errors | no errors |
| `loop` at tt, ss_cold, ff_hot | 81.8, 84.1, 84.3 degrees | 73.0, 76.6, 76.0 degrees |
| `startup` at ss_cold, `sleep` at ff_hot | 7.33 µA, 1.45 µA | 7.33 µA, 1.45 µA |

Fast release at ss_cold is 10 ns sooner, because the gate networks now settle through 1.44 kΩ. Slow release is 9 ns later, still well inside its aim of 187 ns. A probe of the slow release deck at ss_cold with the gates, vcm and the squarer outputs saved shows why. The outputs are held equal until the first clock edge, 62 ns after release, and then settle to their value at code 67. Before, the gate difference was still settling then and left the squarer outputs about 0.3 mV below their final difference, which drove the low-pass output towards its final value faster than its own pole. Now the gates have settled by then, and the output follows the slow pole (τ about 28 ns) alone. The fast release at ss and 85 C stays above its aim of three symbols (50 ns) at 51.6 ns, nearer than the 59.9 ns before. The bias loop that sets vcm lost 7.5 to 9 degrees of phase margin, because the gate networks' capacitance now hangs on vcm through less resistance, and keeps 73 degrees or more against the 45 of its row.

The third attempt tried to keep the gate networks' common-mode resistance to vcm where it was while keeping the difference at 1.46 kΩ. The two bottom resistors met at a shared node, and one 0.5 kΩ resistor (res_high_po, 1.41 µm by 1 µm) joined it to vcm, so that its noise is common to both gates and cancels through the replica. At ss_cold it read 2.45 mV of fast noise, but the two dividers' currents through the common resistor lowered the gates by about 2 mV, so the squarer gain fell from 4.80 to 4.66 and the chain gain by 3%. The zeros after a one sat at -20.1 mV, 4.71 sigma, below the second attempt. It gave the loop back its phase margin (84.5 degrees at ss_cold) and released sooner in fast mode (43.1 ns at ss_cold, 51.0 ns at 85 C), but the slow release read 127.5 ns, no better, so the common-mode path was not what slowed it. Most of the lower figure comes from holding the offset at its old millivolts while the gain fell, since the trimmed offset is mostly the rounding residue times the chain gain, but by the table's rule it misses the aim, and the second attempt stands.

## What was kept

The second attempt stands. The trim logic now holds `half_step` high with the threshold once it is done, in both modes, and `fast_ber` and `slow_ber` apply the half step in their symbol runs with the code that the logic applied. The planted logic fault `half_step_dropped` takes it away again, and logic_bench catches it. The margin table in the README is read from runs of the committed benches.
