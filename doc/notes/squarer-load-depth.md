# Squarer load depth

The triode loads (pfet_01v8, W = 40 um, L = 1 um, at `vgp` from a W = 2 um diode at 15 uA) had only about 0.4 V of overdrive at 0.3 V of drop. G_sq was 8.8 to 10 over the corners at their own supply and temperature, chain gain 84 to 94, and the gain moved strongly with the ratio of squarer current to diode current.

A deeper load needs more diode overdrive, and a standard-Vt PMOS has no room for it at 1.62 V. A W = 1, L = 1 um pfet_01v8 diode at 20 uA already needs `vgp` below vss at ss, 1.62 V, -20 C, and at 10 uA `vgp` sits at 0.07 V with nothing left for the sink.

The loads and their diode are now pfet_01v8_lvt. The diode (W = 4.8, L = 1.2 um) carries 80 uA, and the loads are W = 22, L = 1.2 um. G_sq is 4.63 at tt, 4.28 at ss_cold and 4.99 at ff_hot (within ±8%), 3.89 at ss, 1.62 V, 85 C, and the chain gain is 41 at tt. At ss, 1.62 V, 85 C `sq` sits at 1.35 V and `lpp` at 0.94 V with the tail at 0.56 V, so the low-pass pair stays in saturation there.

The gains and levels above came from development decks run without `set ngbehavior=hsa`, which sign-off uses. With it, the squarer sat in another model bin than its copy at ss and ff (model-bin-edge.md), and the figures that CI sees are those printed by the fast_ber bench.
