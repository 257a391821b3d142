# Trimmed offset at ff_hot

The first run of the offset bench with 30 mismatch samples at ff_hot read 22.6 mV of 3 sigma against the specification's 10 mV (trimmed sigma 7.3 mV, rounding residue sigma 4.4 mV, untrimmed sigma 1.8 mV at the gate). The fast bench at ff showed why: at the trim condition the chain gain was 92, against 54 at tt and 29 at ss, so one trim step was 14 mV at the comparator and the rounding residue alone gave about 12 mV of 3 sigma.

The squarer current set the gain. vcm came from a diode-connected copy of one squarer device, whose drain sits at its own gate voltage (0.6 to 0.8 V), while the squarer drains sit at 1.3 to 1.5 V. At L = 0.18 um, DIBL and channel-length modulation let each squarer device carry about twice its reference current at ff, so the triode loads dropped 0.72 V and left deep triode.

Two causes were behind it, and both are fixed. The squarer and its copies sat in different model bins (model-bin-edge.md), and a diode-connected copy cannot give the squarer's drain voltage, so a monitor loop now holds the squarer current (squarer-current-tracking.md). In the run of commit ef9ad8b the chain gain reads 44 to 48 over the three corners, and offset_trimmed reads 7.10 mV at ff_hot and 6.93 mV at ss_cold.
