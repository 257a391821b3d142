# Squarer and vcm copy in different model bins

After the vcm copy became a full squarer device, the squarer current at the trim condition still came out 1.24 times the copy's current at tt, 0.82 times at ss and 1.57 times at ff. DIBL explains the tt figure but not a squarer carrying less than its reference at ss.

L = 0.18 um is the edge between two bins of nfet_01v8 (0.15 to 0.18 um and 0.18 to 0.25 um). The squarer and replica lines gave their sizes as expressions (`l={lsq}`), and any expression on an instance line reaches the model as 0.17999 um, so those four devices used the lower bin. The vcm copy in bias.spice was written with literal sizes and used the upper bin. At tt the two bins agree, but with the ss and ff corner shifts a W = 24 um device at the same bias carries 68.5 against 118 uA at ss and 256 against 190 uA at ff.

All five devices are now written with literal sizes, so they share the 0.18 to 0.25 um bin that a drawn 0.18 um device belongs to. Keep any device at a bin edge (0.18, 0.25, 0.5 um and so on) in one form across the copies that must match.

The effect only shows with `set ngbehavior=hsa`, which signoff writes into its `.spiceinit`. A development deck run without it scales every size the same way and puts all five devices in one bin, so its figures differ from the sign-off benches. Our scratch decks now carry a `.spiceinit` with that line.
