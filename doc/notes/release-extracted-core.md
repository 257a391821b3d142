# Release on the extracted core

With the drawn core in the sign-off, `signoff sim signoff/bakdet.toml release --samples 0` reads fast_ns = 56.98 at ss_cold and 59.86 at ss_cold, 85 C. With `--schematic` the same runs read 36.1 and 50.2 ns. The limit of 66.67 ns is met. The aim of three symbols (50 ns) from the review of the first circuit is missed, and rows of our own print it as unmet. Slow mode is well inside its aim of 187 ns, at 122.4 ns at worst.

## What is slow

A probe deck holds the fast half of the release deck at ss_cold, 85 C, with the gate nets, the trim ladder and vcm saved. It reads 61.9 ns where the bench reads 59.9 ns; the settling band crosses slowly, so small changes of the time grid move the figure by a few ns. The figures below are all from that deck.

The sequencer keeps the equalizer on for about 16 ns after a release that falls just after a rising clock edge, so the outputs only start to move then. The common mode is within 1 mV by about 40 ns. The difference lpp - lpn is 12.6 mV from its settled value at 30 ns and then decays with a time constant near 10 ns, which sets the figure. It follows the difference of the two gate nets, vgrep - vgsq, which is 0.31 mV off at 30 ns, through the chain gain of about 46 and the low-pass pole.

We first put this down to the trim ladder, whose output and mid-scale nodes come back from vcm at release through 84 kOhm. The probe shows otherwise: ladder6 - mid is within 0.2 mV of its settled value at 30 ns, which is 3 uV at the gates. The error comes from the core's own wiring.

## Attempts

Each attempt changed a copy of the extracted netlist and was run in the probe deck, except the first two, which ran in the bench.

| Attempt | Result |
|---|---|
| 1. Delete the 5.6 fF from the footers' gate net `awake` to a squarer gate | no change |
| 2. Turn the coupling capacitors round, so that the squarer gates take the top plate as the replica gates do | 70.4 ns in the bench, worse, undone |
| 3a. Delete the 13 couplings from the equalizer's control nets `eq`, `eqb` and `eqi` to the gate nets, about 6 fF each on three of the four gates | 58.0 ns |
| 3b. Delete all 64 couplings of the gate nets to nets other than vss | 60.2 ns; the tail keeps its size and changes sign |

The equalizer lines give about half of the tail, and shielding them would gain about 4 ns. Once the gate nets couple to nothing, the difference is still 13.9 mV off at 30 ns, from the rest of the drawn core, which we have not traced further. The schematic, which has no wiring on the core at all, reads 50.2 ns at this crossing, so no change of the core's wiring can bring the extracted figure below the aim there.

## What is left

At ss, 1.62 V, 85 C the aim would need the equalizer released sooner after sleep, a change to the comparator's release sequencer that we have not tried. At ss_cold itself the schematic reads 36.1 ns, so there the wiring costs 21 ns, and a core with the equalizer lines shielded and the rest of the tail traced might meet the aim at the three corners; that is not tried either. The locked limit holds with 6.8 ns to spare at the worst crossing.

## After the shorter gate-bias dividers

The gate-bias dividers' bottom resistors were later cut from 2.46 to 1.46 kΩ for noise (note "Zeros after a one too close to the threshold"). The gate nets then settle through about 1.4 kΩ, and the fast release on the extracted core fell to 46.3 ns at ss_cold and 51.63 ns at ss, 1.62 V, 85 C in `signoff sim signoff/bakdet.toml release` on that commit. The aim of three symbols is then met at the three corners, and missed only at 85 C at ss_cold, by 1.6 ns, and at the crossing of typical transistors with the passives high at 85 C (50.93 ns in `make crossings`). That row stays pending with its new best figure.

## After the wider dividers and the paired tracks

The gate-bias dividers were then drawn 2.85 µm wide at the same resistance, to hold the step over temperature, and the core's outputs moved to tracks with the same neighbours. In the fresh-clone `.ci/run` of commit 1a8cb8a the fast release read 45.93 ns at ss_cold and 51.92 ns at ss_cold and 85 C, 0.29 ns more than before. The aim at 85 C stays pending with its best figure, 51.63 ns.
