# Window of the model's error rate

The model's sensitivity was the lowest amplitude whose error rate reached the target, as if the rate only fell with amplitude. It does not. Once the ones clear the threshold, the residue that each one leaves in the next symbol grows with the square of the amplitude, and with the trimmed offset at its +10 mV bound it lifts the zeros after a one towards the threshold. At ss_cold the model read fast_1e6_mvpp = 314.7, which reads as 1e-6 from 315 mVpp up, while its own rate at 400 mVpp was 2.3e-5 in fast mode and 8.5e-6 in slow mode.

The model also held only one symbol of memory. Two symbols back a one still leaves 0.60 mV (fast) and 0.92 mV (slow) at ss_cold and 400 mVpp, which the zero after "1 1" missed. And the 400-point amplitude grid could step over a narrow window: at ss_cold in fast mode a target just above the lowest rate was declared out of reach.

The model now sums the residue of the three symbols before each decision. The fourth one back adds at most 0.011 mV at 400 mVpp, and the model fails if it grows past 1e-3 of a symbol's own level. The error rate is the mean over the 16 histories, because independent, equally likely bits see each one equally often and PRBS7 does so to within one in 127; the worst history alone would describe a stream that repeats it. The grid's lowest point is refined by a golden-section search before a rate is declared out of reach, and the bench prints both edges of each window and the rate at 400 mVpp.

| ss_cold, model bench | Fast mode, 4 pulses | Slow mode, 16 pulses |
|---|---|---|
| Window at 1e-3 | 297.9 to 462.3 mVpp | 292.5 to 442.9 mVpp |
| Window at 1e-6 | 314.5 to 332.7 mVpp | 305.2 to 361.8 mVpp |
| Rate at 400 mVpp | 4.0e-5 | 3.3e-5 |

These come from `signoff sim signoff/bakdet.toml model --corner ss_cold --samples 0` with nominal devices on the extracted core. The rates at 400 mVpp are higher than with one symbol of memory (2.3e-5 and 8.5e-6), because the zeros after "1 1" now carry 71% (fast) and 85% (slow) of the rate. They rest on the noise estimate from .noise and on the specification's 10 mV bound taken as the offset of every part, so they describe a part at the edge of its offset range, not a typical one.

The figures above are from the threshold at 5 steps. With the half step held on and the shorter gate-bias dividers (note "Zeros after a one too close to the threshold"), the whole run of commit 88e3ed3 gives windows at 1e-6 of 321 to 417 mVpp in fast mode and 313 to 424 mVpp in slow mode at ss_cold, and rates at 400 mVpp of 2.9e-7 and 6.1e-8.
