# Noise of the trim away from the null

The first cut of the trimming benches ran the trim's `.noise` at code 67, as the noise bench does with nominal devices. In the offset bench's mismatch runs at ff_hot and ss_cold, 11 of 60 samples then failed before their trim, with a preamplifier gain of 0.60 to 0.77 where the noise bench reads 2.8 to 3.3. Those samples have their null far from code 67, so at that code the low-pass output sits tens of millivolts off and the preamplifier's pair is out of its linear range. Its gain, and the comparator's noise referred through it, then mean nothing, and the low-pass stage's own noise is not that of the decisions either, because the trim decides near the null.

The trim's noise run therefore finds its code first. Before the `.noise`, its control block sets the code bit by bit from the top with an operating point at each bit and keeps a bit while the low-pass output stays positive, which leaves the code just below the null (`null_search` in `benches/noise.py`). It prints each bit, and the bench reads the code from them. The noise bench itself still runs at code 67, with nominal devices.

A second fault showed in the same change. ngspice numbers each analysis's plot after every plot before it, operating points included, so after the seven operating points of the search the noise densities were no longer in a plot named `noise1`. The runs now read the densities as the plot before the integrated noise.
