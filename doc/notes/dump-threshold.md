# Dump mode's threshold

Dump mode was expected to take a lower threshold than the mode without dump, because no zero follows a residue. It takes a higher one in fast mode, for two reasons.

## The squarer's tail

A strong symbol leaves a tail that the dump can't reach. At 1.4 Vpp the squarer's gates swing from about 0.05 to 1.45 V around 0.755 V, and the gate charge of the pair is far from linear over that swing. Each burst pumps charge onto the squarer's gate-bias node vgsq, which sits behind about 1.4 kΩ of the gate-bias divider. vgsq rises by about 1 mV during a fast symbol of ones at ss_cold and recovers over several nanoseconds, while the replica's vgrep does not move. The squarer gain of about 4.8 turns that into a few millivolts between sq and rp, which the low-pass stage amplifies after the dump has let go. On the extracted core with the dump switches added to its netlist by hand, a zero after a one at 1.4 Vpp in fast mode at ss_cold sat 11.9 mV above a zero after a zero, 2.7% of the one's level. At 400 mVpp the same reading is 0.8%, and in slow mode, whose symbol is four times longer, 0.5% at 1.4 Vpp. Without dump the same tail is part of the 9% that a one leaves at ss_cold.

So in dump mode a zero after a strong one still sits above the settled zeros, and the threshold must keep room for it. We have not tried to shorten the tail. A capacitor on vgsq would make the squarer's gate network settle unlike the replica's after a release, and a stiffer divider costs current, so the tail is left as it is and sets dump mode's upper edge.

## The step in dump mode

In dump mode the outputs start from zero at the dump's end and recover towards their static level, so a code step moves the output at the next deciding edge by less than its static step. At ss_cold the step read between two codes in fast dump mode is 4.96 mV at the edge, against 5.42 mV static.

## Margins

Levels are from `fast_dump_ber` and `slow_dump_ber` run at fixed codes with nominal devices and no noise, 64 + 4.5 steps and 64 + 6.5 steps, on the hand-extended netlist with the final sizes (9 and 18 µm switches, 5.9 µm ground capacitors). The one is the lowest one at 400 mVpp and the zero the highest zero at 1.4 Vpp, both against the comparator's switching point, shifted to each threshold by the step read at the corner. Noise and offset are those of the margin table of the mode without dump (tables/threshold_runs.csv), from the commit whose circuit had no dump switches.

| Corner | Rate | Step at the edge | Steps | Ones at 400 mVpp | Zeros at 1.4 Vpp |
|---|---|---|---|---|---|
| tt | fast | 6.47 mV | 6.5 | 10.54 sigma | 6.74 sigma |
| ss_cold | fast | 4.96 mV | 6.5 | 18.26 sigma | 5.26 sigma |
| ff_hot | fast | 7.07 mV | 6.5 | 5.95 sigma | 7.66 sigma |
| tt | slow | 6.50 mV | 5.5 | 14.54 sigma | 8.61 sigma |
| ss_cold | slow | 5.00 mV | 5.5 | 25.39 sigma | 9.14 sigma |
| ff_hot | slow | 7.11 mV | 5.5 | 7.67 sigma | 8.63 sigma |

In fast mode 5.5 steps would leave the zeros after a one at ss_cold at 3.30 sigma and 7.5 steps the ones at ff_hot at 4.24 sigma, so 6.5 steps is the best whole-and-a-half count, with 5.26 sigma at worst. In slow mode 5.5 steps gives 7.67 sigma at worst, against 6.27 at 4.5 and 5.49 at 6.5. The trim logic adds these steps (`DUMP_FAST_STEPS` = 6, `DUMP_SLOW_STEPS` = 5, each with the half step) whenever `dump` is high.
