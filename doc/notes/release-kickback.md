# Comparator kickback on the release measurement

Once the bias settled, release_fast still read 166.6 ns, the end of the measurement horizon. The comparator kicks `lpp` and `lpn` by about 20 mV of common mode at every clock edge, within 0.15 ns, and the kick decays in about 2 ns. The release figure compares each instant with the same clock phase 20 symbols later, and on an edge that steep a 10 ps shift between the two time grids is already more than 1 mV, so every clock edge counted as unsettled.

The fixed pole capacitor was entirely across the outputs and gave the common mode nothing. Most of it is now 230 fF from each output to vss, with 52 fF left across, which keeps the fast pole at 28.1 MHz at tt and cuts the kick from about 44 to 17 mV peak to peak at tt. The common mode still settles in about 3 ns. release_fast then reads 57 to 63 ns over the three corners.
