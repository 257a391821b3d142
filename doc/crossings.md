# Crossings

The three corners in CI put the passives with the transistors (ss with resistors and capacitors high at 1.62 V and -20 C, ff with them low at 1.98 V and 85 C). The specification's ranges also allow the crossings below, which `make crossings` runs once, outside CI, with nominal devices. The ss and ff crossings are the locked corners at another supply or temperature. The two typical crossings are corners of `scripts/crossings.toml`, which includes the sign-off configuration and adds them.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss, 1.62 V, 85 C | ss | 1.62 V | 85 C | high |
| ff, 1.62 V, 85 C | ff | 1.62 V | 85 C | low |
| ff, 1.98 V, -20 C | ff | 1.98 V | -20 C | low |
| tt, passives high, 85 C | tt | 1.8 V | 85 C | high |
| tt, passives low, -20 C | tt | 1.8 V | -20 C | low |

## Results

Every figure comes from one run of `make crossings` on commit e81d334, with the core extracted from its layout and the bias, trim ladder and comparator as schematics. The fast_ber case at the end ran with the threshold at 5 steps, the value that the next commit sets (the benches read the steps when they start). The limits are the specification's, and those of our own rows for the slow pole and the loop. The sleep current limit is stated at ff, 1.98 V, 85 C only, and is shown here for comparison.

| Crossing | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| ss, 1.62 V, 85 C | pole fast | 22.30 MHz | 21 to 39 MHz | met |
| | pole slow | 5.457 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 59.86 ns | at most 66.67 ns | met |
| | release slow | 122.4 ns | at most 250 ns | met |
| | sleep current | 0.32 µA | at most 5 µA | met |
| | start-up after ramp, after release | 9.64 µA, 9.64 µA | at least 5 µA | met |
| | loop phase margin | 83.8° | at least 45° | met |
| | fast_ber errors at 400 mVpp | 0 | 0 | met |
| | fast_ber errors at 300 mVpp (stretch) | 0 | 0 | met |
| ff, 1.62 V, 85 C | pole fast | 34.87 MHz | 21 to 39 MHz | met |
| | pole slow | 9.039 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 43.67 ns | at most 66.67 ns | met |
| | release slow | 96.1 ns | at most 250 ns | met |
| | sleep current | 0.73 µA | at most 5 µA | met |
| | start-up after ramp, after release | 13.4 µA, 13.4 µA | at least 5 µA | met |
| | loop phase margin | 85.3° | at least 45° | met |
| ff, 1.98 V, -20 C | pole fast | 36.57 MHz | 21 to 39 MHz | met |
| | pole slow | 9.426 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 40.63 ns | at most 66.67 ns | met |
| | release slow | 96.4 ns | at most 250 ns | met |
| | sleep current | 0.92 µA | at most 5 µA | met |
| | start-up after ramp, after release | 11.5 µA, 11.5 µA | at least 5 µA | met |
| | loop phase margin | 83.3° | at least 45° | met |
| tt, passives high, 85 C | pole fast | 22.28 MHz | 21 to 39 MHz | met |
| | pole slow | 5.524 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 57.61 ns | at most 66.67 ns | met |
| | release slow | 127.4 ns | at most 250 ns | met |
| | sleep current | 0.61 µA | at most 5 µA | met |
| | start-up after ramp, after release | 9.91 µA, 9.91 µA | at least 5 µA | met |
| | loop phase margin | 81.7° | at least 45° | met |
| tt, passives low, -20 C | pole fast | 36.54 MHz | 21 to 39 MHz | met |
| | pole slow | 9.405 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 41.37 ns | at most 66.67 ns | met |
| | release slow | 94.0 ns | at most 250 ns | met |
| | sleep current | 0.56 µA | at most 5 µA | met |
| | start-up after ramp, after release | 11.1 µA, 11.1 µA | at least 5 µA | met |
| | loop phase margin | 81.1° | at least 45° | met |

The fast_ber run at ss, 1.62 V, 85 C trimmed to code 64 and read 74.1 mV of settled signal at 400 mVpp, 43.8 mV for the lowest one and -29.2 mV for the highest zero against the threshold, and 1.77 mW.

An earlier run on the schematic, on commit 06a6da8, met every row too. Its fast pole spanned 22.8 to 38.3 MHz and its fast release reached 53.9 ns.

## What the crossings show

Every row is met at every crossing on the extracted core. Two figures are close to a limit or to an aim.

The fast pole spans 22.3 to 36.6 MHz over the crossings. The resistors and MIM capacitors move together, and the resistors lose about 5% from -20 to 85 C, so the whole spread is passive. The pole capacitors were sized on the extracted core to sit inside both ends.

The fast release is 40 to 57 ns at the three corners and up to 59.9 ns at ss, 1.62 V, 85 C, above the three symbols (50 ns) that we aim at and inside the specification's four (66.67 ns). On the schematic it was at most 53.9 ns. The difference of the outputs is the last to settle. It follows the difference of the squarer's and the replica's gate nets, which the core's wiring disturbs at release, about half of it through the equalizer's control lines; the trim ladder has no measurable part in it (doc/notes/release-extracted-core.md). The schematic alone reads 50.2 ns at ss, 1.62 V, 85 C.
