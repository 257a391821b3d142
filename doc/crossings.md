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

Every figure comes from the schematic, in one run of `make crossings` on commit 06a6da875d7a0ee8ec5682bf7bb4f7197794e98d. The limits are the specification's, and those of our own rows for the slow pole and the loop. The sleep current limit is stated at ff, 1.98 V, 85 C only, and is shown here for comparison.

| Crossing | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| ss, 1.62 V, 85 C | pole fast | 22.81 MHz | 21 to 39 MHz | met |
| | pole slow | 5.445 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 50.68 ns | at most 66.67 ns | met |
| | release slow | 143.7 ns | at most 250 ns | met |
| | sleep current | 0.32 µA | at most 5 µA | met |
| | start-up after ramp, after release | 9.64 µA, 9.64 µA | at least 5 µA | met |
| | loop phase margin | 83.4° | at least 45° | met |
| | fast_ber errors at 400 mVpp | 0 | 0 | met |
| | fast_ber errors at 300 mVpp (stretch) | 0 | 0 | met |
| ff, 1.62 V, 85 C | pole fast | 36.51 MHz | 21 to 39 MHz | met |
| | pole slow | 9.146 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 27.72 ns | at most 66.67 ns | met |
| | release slow | 113.1 ns | at most 250 ns | met |
| | sleep current | 0.73 µA | at most 5 µA | met |
| | start-up after ramp, after release | 13.4 µA, 13.4 µA | at least 5 µA | met |
| | loop phase margin | 84.8° | at least 45° | met |
| ff, 1.98 V, -20 C | pole fast | 38.34 MHz | 21 to 39 MHz | met |
| | pole slow | 9.538 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 26.48 ns | at most 66.67 ns | met |
| | release slow | 115.6 ns | at most 250 ns | met |
| | sleep current | 0.92 µA | at most 5 µA | met |
| | start-up after ramp, after release | 11.5 µA, 11.5 µA | at least 5 µA | met |
| | loop phase margin | 82.9° | at least 45° | met |
| tt, passives high, 85 C | pole fast | 22.79 MHz | 21 to 39 MHz | met |
| | pole slow | 5.513 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 53.87 ns | at most 66.67 ns | met |
| | release slow | 148.6 ns | at most 250 ns | met |
| | sleep current | 0.61 µA | at most 5 µA | met |
| | start-up after ramp, after release | 9.91 µA, 9.91 µA | at least 5 µA | met |
| | loop phase margin | 81.3° | at least 45° | met |
| tt, passives low, -20 C | pole fast | 38.29 MHz | 21 to 39 MHz | met |
| | pole slow | 9.517 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 25.71 ns | at most 66.67 ns | met |
| | release slow | 112.3 ns | at most 250 ns | met |
| | sleep current | 0.56 µA | at most 5 µA | met |
| | start-up after ramp, after release | 11.1 µA, 11.1 µA | at least 5 µA | met |
| | loop phase margin | 80.7° | at least 45° | met |

The fast_ber run at ss, 1.62 V, 85 C trimmed to code 64 and read 78.8 mV of settled signal at 400 mVpp, 60.4 mV for the lowest one and -17.4 mV for the highest zero against the threshold, and 1.78 mW.

## What the crossings show

Every row is met at every crossing. Two figures are close to a limit or to an aim.

The fast pole spans 22.8 to 38.3 MHz over the crossings on the schematic, because the resistors and MIM capacitors move together and the resistors lose about 5% from -20 to 85 C. The highest values (ff or typical transistors with the passives low at -20 C) are within 2% of 39 MHz on the schematic. The drawn core is expected to add about 20 fF of wiring to each output, and a run with that much added reads 22.1 MHz at the lowest crossings and 36.9 MHz at the highest, so the extracted pole should sit about 5% inside either end of the window.

The fast release is at most 40 ns at the three corners but 50.7 ns at ss, 1.62 V, 85 C and 52.3 to 53.9 ns with typical transistors and the passives high, above the three symbols (50 ns) that we aim at and inside the specification's four (66.67 ns). There the difference of the outputs is the last to settle, and it follows the gates of the squarer and the replica, which come out of sleep tens of millivolts from their working point and recover through the trim dividers with a time constant of 7 to 8 ns.
