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

Every figure comes from one run of `make crossings` on commit 46d16b1, with the core extracted from its layout and the bias, trim ladder and comparator as schematics, the gate-bias dividers drawn 2.85 µm wide, the comparator's logic clock gate, and every trim in noise. The limits are the specification's, and those of our own rows for the slow pole and the loop. The sleep current limit is stated at ff, 1.98 V, 85 C only, and is shown here for comparison.

| Crossing | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| ss, 1.62 V, 85 C | pole fast | 22.29 MHz | 21 to 39 MHz | met |
| | pole slow | 5.452 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 51.92 ns | at most 66.67 ns | met |
| | release slow | 133.7 ns | at most 250 ns | met |
| | sleep current | 0.32 µA | at most 5 µA | met |
| | start-up after ramp, after release | 9.64 µA, 9.64 µA | at least 5 µA | met |
| | loop phase margin | 76.2° | at least 45° | met |
| | fast_ber errors at 400 mVpp | 0 | 0 | met |
| | fast_ber errors at 300 mVpp (stretch) | 0 | 0 | met |
| ff, 1.62 V, 85 C | pole fast | 34.91 MHz | 21 to 39 MHz | met |
| | pole slow | 9.031 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 37.10 ns | at most 66.67 ns | met |
| | release slow | 105.6 ns | at most 250 ns | met |
| | sleep current | 0.81 µA | at most 5 µA | met |
| | start-up after ramp, after release | 13.4 µA, 13.4 µA | at least 5 µA | met |
| | loop phase margin | 75.1° | at least 45° | met |
| ff, 1.98 V, -20 C | pole fast | 36.40 MHz | 21 to 39 MHz | met |
| | pole slow | 9.411 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 34.68 ns | at most 66.67 ns | met |
| | release slow | 107.6 ns | at most 250 ns | met |
| | sleep current | 0.92 µA | at most 5 µA | met |
| | start-up after ramp, after release | 11.5 µA, 11.5 µA | at least 5 µA | met |
| | loop phase margin | 73.6° | at least 45° | met |
| tt, passives high, 85 C | pole fast | 22.38 MHz | 21 to 39 MHz | met |
| | pole slow | 5.523 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 51.05 ns | at most 66.67 ns | met |
| | release slow | 138.4 ns | at most 250 ns | met |
| | sleep current | 0.62 µA | at most 5 µA | met |
| | start-up after ramp, after release | 9.91 µA, 9.91 µA | at least 5 µA | met |
| | loop phase margin | 73.0° | at least 45° | met |
| tt, passives low, -20 C | pole fast | 36.34 MHz | 21 to 39 MHz | met |
| | pole slow | 9.389 MHz | 5.25 to 9.75 MHz | met |
| | release fast | 35.34 ns | at most 66.67 ns | met |
| | release slow | 104.3 ns | at most 250 ns | met |
| | sleep current | 0.56 µA | at most 5 µA | met |
| | start-up after ramp, after release | 11.1 µA, 11.1 µA | at least 5 µA | met |
| | loop phase margin | 71.6° | at least 45° | met |

The fast_ber run at ss, 1.62 V, 85 C trimmed to code 64 without the half step and read 74.2 mV of settled signal at 400 mVpp, 32.7 mV for the lowest one and -25.8 mV for the highest zero against the threshold, counting every symbol whatever the one before it, and 1.78 mW. At 300 mVpp its lowest one was 3.8 mV above the threshold. The sleep currents are those of the analog blocks; the routed logic's leakage is judged at ff_100C_1v95 alone, in the flow.

The runs of `make crossings` on commits e81d334 and 794ea98, before the wider dividers, the paired tracks and the counted search, met every row too, with the fast release at most 59.86 ns and 51.63 ns, at ss, 1.62 V, 85 C.

## What the crossings show

Every row of the specification is met at every crossing on the extracted core. Two figures are close to a limit or to an aim.

The fast pole spans 22.3 to 36.4 MHz over the crossings. The resistors and MIM capacitors move together, and the resistors lose about 5% from -20 to 85 C, so the whole spread is passive. The pole capacitors were sized on the extracted core to sit inside both ends.

The fast release is 35 to 52 ns, inside the specification's four symbols (66.67 ns), and above the three symbols (50 ns) that we aim at in two hot crossings with the passives high: 51.92 ns at ss, 1.62 V, 85 C and 51.05 ns with typical transistors at 85 C. The difference of the outputs is the last to settle. It follows the difference of the squarer's and the replica's gate nets, which the core's wiring disturbs at release, about half of it through the equalizer's control lines (doc/notes/release-extracted-core.md). The shorter gate-bias dividers let the gate nets settle through about 1.4 kΩ in place of 2.4 kΩ, which took about 8 ns off the fast release at ss, 1.62 V, 85 C.
