# Bias settling after sleep release

## Slow drift of vcm, vgp and vbn

After sleep fell, the bias took about 30 ns to start, and then `vcm`, `vgp` and `vbn` drifted for another 100 ns. The squarer common mode followed `vgp` from 1.34 to 1.50 V, the low-pass outputs moved with it, and release_fast read 167 ns at tt against 66.7 ns.

Three nodes were slow. The 100 uA `vcm` mirror (W = 160 um, L = 1 um) hung on `beta_p` and put about 1.3 pF inside the beta multiplier's loop, which settles about three times slower than its open-loop time constant. The `vgp` diode carried 15 uA into 0.7 pF of load gates and had to slew 1.5 V down from its sleep clamp at vdd. The `vbn` diode carried 10 uA into 0.35 pF of tail gates.

The multiplier now drives only its own mirror and one 20 uA branch. That branch sets an NMOS rail, which sinks the `vgp` diode current (80 uA) and feeds a PMOS rail at L = 0.5 um (40 uA), which in turn sources `vcm` (100 uA) and `vbn` (40 uA, four tail units). `vgp` rests at vss in sleep with its diode switched open, so at release the lvt diode pulls it up from below. Every bias net then settles within 1 mV about 35 to 45 ns after release at tt, and the bias draws about 0.3 mA.

## Slow gate networks at ss_cold

When the squarer devices grew to W = 24 um, release_fast read 68.5 ns at ss_cold against 66.7 ns. A probe of the release deck showed every bias net (`beta_p`, `bias_n`, `bias_p`, `vbn`, `vgp`) within 0.2 mV by the third clock edge after release and `vcm` within 0.7 mV by the second. What still moved were the squarer and replica gates, which shrank only threefold per symbol, a time constant near 15 ns.

Two disturbances reach those gates at release. At ss_cold the multiplier needs about 11 ns to start, and in that time the `vcm` diode, already switched in, pulls `vcm` down by 80 mV and the gates by 50 mV. The trim ladder, which floats at `vcm` in sleep, drives `ladder6` - `mid` to 150 mV for about 15 ns before it settles at 21 mV, so `vgrep` - `vgsq` overshoots to twice its final 0.47 mV, and the chain gain of about 27 turns the residue into millivolts at the output. The gates recover through the trim divider's vcm end (5.8 kOhm) and the gate resistors (2.9 kOhm) into 1.5 pF on each side.

We cut that time constant to about 6 ns at ss_cold. The divider's vcm end is now 2.5 kOhm and its seven top segments 8.7 kOhm each, which keeps alpha at 1/60 with the ladder's 84 kOhm, and the gate resistors are 1.2 kOhm, still 17 times the coupling capacitor's reactance at 3 GHz.

| Corner | release fast (ns) | release slow (ns) | pole fast (MHz) | pole slow (MHz) | start-up ramp / release (uA) | sleep (uA) |
|---|---|---|---|---|---|---|
| tt | 52.1 | 133.0 | 28.1 | 7.09 | 9.97 / 9.97 | 0.55 |
| ss_cold | 58.3 | 129.5 | 22.8 | 5.54 | 7.36 / 7.36 | 0.30 |
| ff_hot | 50.0 | 131.1 | 35.4 | 9.19 | 13.97 / 13.97 | 1.38 |

Two other fixes made it worse and were dropped. A start-up kick of W = 1, L = 0.5 um started the multiplier 5 ns sooner but overshot `vcm` by 60 mV, and the gates then came down from above. Holding the `vcm` diode and keeper on a bias-ready signal taken from `start_gate` removed the dip but let `vcm` spike to 0.93 V when the PMOS source turned on before the diode. With the old gate networks, both left release_fast above 80 ns at ss_cold in the probe deck.

At ss_cold `lpp` now sets the figure. Its common mode follows the tail current, and so `vbn`, which settles with the multiplier loop (about 6 ns per e-fold after the 11 ns start).
