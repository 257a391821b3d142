# Release on the extracted core

With the drawn core in the sign-off, `signoff sim signoff/bakdet.toml release --corner ss_cold --samples 0` read fast_ns = 57.0 (59.9 at 85 C) and slow_ns = 119.4 (122.4), against 36.1 and 134.6 with `--schematic`. The limit is 66.67 ns; the aim of three symbols (50 ns) is missed on the extracted core.

A probe deck of the same run shows where it comes from. The bias and the tails start as on the schematic (vbn up about 25 ns after release), but the difference of the two gate-bias dividers, vgrep - vgsq, overshoots to 1.1 mV at 30 ns, when vcm steps up by 30 mV, and then decays with a time constant near 12 ns to its final 0.47 mV. Through a chain gain of about 46 that leaves the low-pass difference 5 mV off at 40 ns and 1.8 mV off at 60 ns. On the schematic the difference is already falling at 30 ns, 0.17 mV above its final value.

Two guesses were tried on a copy of the extracted netlist and neither is the cause. Deleting the 5.6 fF that couples the footers' gate net `awake` to one squarer gate changed nothing. Turning the coupling capacitors round, so that the squarer gates take the top plate as the replica gates do, made it worse (70.4 ns), so it was undone.

The slow part sits in the trim block. At release the ladder node and the mid-scale node come back from vcm, where they float in sleep, through 84 kOhm and their own poly capacitance, and α = 1/60 of any difference in their settling reaches the gates. The extracted gate nets carry about 54 fF of wiring each against the 2 fF that was estimated, which loads the dividers more; we have not shown that this is what enlarges the bump. A filter or a lower source resistance on the ladder and mid-scale nodes, or holding them near their running values in sleep, would be the next things to try.
