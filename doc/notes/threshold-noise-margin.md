# Threshold too close to the zeros for the noise

With the threshold 3 steps above the trim code in both modes, the fast bench at ff_hot put the highest settled zero 21.9 mV below the threshold. The noise bench reads 4.35 mV rms at the comparator input there in fast mode, and the last whole run's trimmed offset was 7.10 mV of 3 sigma, so the zeros cleared the threshold by only 3.4 sigma of noise after the offset, about one error in 3000 zeros. The ones had 11 sigma.

The eye was wide enough, only placed low. The fast threshold is now 4 steps, the fewest at which both margins reach 4.75 sigma at every corner, and the fast bench at 4 steps reads the highest zero at -29.2 mV and the lowest one at 49.0 mV at ff_hot, 5.1 and 9.6 sigma. The margin table in the README has every corner and both modes.

Four steps did not hold once the core was extracted and the trim moved to the comparator's decision. The whole run on commit e81d334 read the trimmed offset at 8.52 mV (ss_cold) and 9.20 mV (ff_hot), as the larger end of mean and 3 sigma, and the extracted core's fast zeros at ss_cold sat only 20.5 mV below the threshold, which left 4.6 sigma of the 2.60 mV of noise there once the offset is taken off. The threshold is now 5 steps in both modes. At 5 steps the fast and slow benches on the extracted core read every margin at 6.4 sigma or more. Slow mode alone would reach about 5.2 sigma at 4 steps by shifting its levels one step, but it was not run at 4 steps on the extracted core, so it keeps 5 with every figure of the table measured.
