# Bias settling after sleep release

## Slow drift of vcm, vgp and vbn

After sleep fell, the bias took about 30 ns to start, and then `vcm`, `vgp` and `vbn` drifted for another 100 ns. The squarer common mode followed `vgp` from 1.34 to 1.50 V, the low-pass outputs moved with it, and release_fast read 167 ns at tt against 66.7 ns.

Three nodes were slow. The 100 uA `vcm` mirror (W = 160 um, L = 1 um) hung on `beta_p` and put about 1.3 pF inside the beta multiplier's loop, which settles about three times slower than its open-loop time constant. The `vgp` diode carried 15 uA into 0.7 pF of load gates and had to slew 1.5 V down from its sleep clamp at vdd. The `vbn` diode carried 10 uA into 0.35 pF of tail gates.

The multiplier now drives only its own mirror and one 20 uA branch. That branch sets an NMOS rail, which sinks the `vgp` diode current (80 uA) and feeds a PMOS rail at L = 0.5 um (40 uA), which in turn sources `vcm` (100 uA) and `vbn` (40 uA, four tail units). `vgp` rests at vss in sleep with its diode switched open, so at release the lvt diode pulls it up from below. Every bias net then settles within 1 mV about 35 to 45 ns after release at tt, and the bias draws about 0.3 mA.
