# No margin on the trimmed offset

With the dump switches drawn, the whole run of commit eea0247 read offset_trimmed at 10.02 mV at ff_hot (mean 1.54 mV, sigma 2.83 mV over 30 samples) against the specification's 10 mV, where the run of commit 1a8cb8a had read 9.61 mV. offset_trimmed_slow reads the same, since both hold the one trim. At ss_cold the rows read 5.57 mV.

## What moved

The circuit did not move the offset. With nominal devices the low-pass output at the trim position moves by 0.05 mV between the trim condition and ff_hot, and its value at the deciding edge and its mean over a symbol agree within 0.01 mV, with and without the dump switches. The comparator alone, with and without the dump sequencer, flips at the same input to 0.01 mV.

The Monte Carlo draw moved. Drawing the dump switches renumbered the extracted core's devices, so each of the 30 samples draws a new mismatch for the squarer, the replica and the low-pass pair. The trim positions of sample 1 went from 159 to 54, for example. The same 30 seeds are a new set of 30 parts, and the 3-sigma figure of 30 parts moves by several tenths of a millivolt from one set to the next. A comparator without its dump sequencer, in the same netlist, read 10.02 mV to the last digit.

## Where the spread comes from

Over the 30 samples at ff_hot the trimmed offset follows the frozen noise of each trim: trimmed = -0.96 x frozen + 1.12 mV, with 2.06 mV of sigma left over. The frozen part, the flicker slower than a search, is 2.03 mV rms in the draws, and a `.noise` run at the trim condition puts 90% of the flicker below 0.67 MHz in the eight 12 µm fingers of the squarer and the replica (L = 0.18 µm, 4.3 µm² a device). What is left holds the half-step rounding (about 1.07 mV rms at ff, where half a step is 3.7 mV at the comparator), the comparator's own offset and the white noise that the count leaves.

## Attempts

Each was `signoff sim signoff/bakdet.toml offset --corner ff_hot --samples 30` on the circuit of commit eea0247 or later.

| # | Change | offset_trimmed at ff_hot |
|---|---|---|
| 1 | the dump delay line gated by the enable (kept) | 10.02 mV |
| 2 | 16 decisions counted at each walk position in place of 12 | 10.44 mV |
| 3 | a count of exactly half taken as a null above the position, in the walk | 10.32 mV |

Neither change to the search helps: each draws the noise of every decision anew, and the frozen flicker, the largest term, is left as it was. The row stands in `signoff/pending` with its best figure, 10.02 mV. Bringing it back within the limit with margin needs less flicker in the squarer and replica, larger devices within their model bin, which changes the squarer's conversion and its copies in the bias. That belongs with the work that cuts and draws the bias.
