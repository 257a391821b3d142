# Fast pole centred for the drawn core

Before the repair the fast pole read 21.8 MHz at ss, 1.62 V, 85 C on the schematic, and the slow pole 5.22 MHz against our floor of 5.25 MHz. The drawn core is expected to add 20 to 30 fF of wiring to each output, which would have taken both below their limits.

Over the corners and crossings the fast pole moves by a factor of 1.68 (22.8 to 38.3 MHz on the schematic), against the 1.86 that the window of 21 to 39 MHz allows. The resistors and MIM capacitors move together at the corners, and the load resistors lose about 5% from -20 to 85 C. The whole spread is therefore passive, and the only choice left is where it sits. With 20 fF more on each output, which lowers the pole by about 3.3%, the middle of the window in ratio is reached with 28.3 MHz at tt. That is a little below the 29 to 30 MHz first asked for, which would have put the highest crossing at about 39 MHz after extraction and above it on the schematic.

The grounded pole capacitors are now 135 fF (8 um square) and the two halves across the outputs 63 fF each, which gives 29.3 MHz at tt on the schematic. A run with 20 fF added to each output reads 28.3 MHz at tt, 22.1 MHz at the lowest crossings and 36.9 MHz at the highest. The slow-mode halves are 443 fF, which with the lower switch resistance gives 7.1 MHz at tt and 5.44 to 9.54 MHz over the corners at both temperature ends on the schematic. That is a little below 7.5 MHz on purpose, since the slow pole spreads by a factor of 1.75 and the middle of our own window of 5.25 to 9.75 MHz, in ratio, is 7.15 MHz.

The drawn core then added about 60 fF to each output, not 20 fF, and the extracted pole read 26.4 MHz at tt, 21.8 MHz at ss_cold and 6.73 MHz slow at tt. The grounded capacitors went down to 6.7 um square (about 95 fF) and the slow-mode halves to 14.3 um, and `make layout` in the fresh-clone run of commit 8dec55d read 23.3, 28.3 and 35.0 MHz fast and 5.67, 7.08 and 9.44 MHz slow at ss_cold, tt and ff_hot on the extracted core. A first try at 13.95 um for the slow halves took the slow pole to 9.77 MHz at ff_hot, because each half sits across the outputs and so counts four times in each output's load.
