# Threshold too close to the zeros for the noise

With the threshold 3 steps above the trim code in both modes, the fast bench at ff_hot put the highest settled zero 21.9 mV below the threshold. The noise bench reads 4.35 mV rms at the comparator input there in fast mode, and the last whole run's trimmed offset was 7.10 mV of 3 sigma, so the zeros cleared the threshold by only 3.4 sigma of noise after the offset, about one error in 3000 zeros. The ones had 11 sigma.

The eye was wide enough, only placed low. The fast threshold is now 4 steps, the fewest at which both margins reach 4.75 sigma at every corner, and the fast bench at 4 steps reads the highest zero at -29.2 mV and the lowest one at 49.0 mV at ff_hot, 5.1 and 9.6 sigma. The margin table in the README has every corner and both modes.
