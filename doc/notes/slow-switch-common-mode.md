# Slow-mode switches at the outputs' common mode

The switches that join each slow-mode capacitor half to the other output, and the fast-mode shorts to its own output, were sized for outputs about 0.5 V below vdd with the lvt NMOS carrying the current. The outputs in fact sit 0.65 V below vdd, 0.94 V at ss, 1.62 V, 85 C and 1.34 V at ff, 1.98 V, -20 C. At ss_cold the lvt NMOS had 0.45 V of gate drive against a threshold of 0.77 V (source at 1.17 V) and was off, so the 4 um regular PMOS alone gave 4.1 kOhm, and 17 kOhm for the 1 um fast-mode short.

The PMOS side now carries the switch: lvt PMOS at L = 0.35 um, 12 um wide in the slow-mode switches and 3 um in the fast-mode shorts, with the small lvt NMOS kept beside them. The pole bench prints the worst on-resistance of the switches that are on in each mode as `switch_kohm`. It is 1/(gds of the NMOS + gds of the PMOS) at the released operating point, where each switch carries no DC current. The slow-mode switches read 0.46 to 0.6 kOhm at the three corners and 1.03 kOhm at ss, 1.62 V, 85 C, which puts the zero of each 443 fF half above 300 MHz. The fast-mode shorts read 1.5 to 4.5 kOhm over the corners and crossings, the highest at ss, 1.62 V, 85 C, and that is the figure the bench prints there. A short only has to hold its plate on its own output well above the pole, and 4.5 kOhm with 443 fF does so up to about 80 MHz.
