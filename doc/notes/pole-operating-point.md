# Pole bench and the sequencer's latch

An AC analysis linearises at a DC operating point, where no clock edge occurs, so the sequencer that opens the equalizers has no defined state. At ss_cold the operating point left its run latch at the metastable point (both sides at 0.79 V) and eq at 0.33 V, so the equalizers were partly on. Without any help the slow-mode operating point had eq fully on. A `.nodeset` on the latch did not hold, because ngspice fell back to gmin stepping, which drops node sets, and a skewed latch only moves the unstable point.

The pole bench now runs a short transient per mode that releases the sequencer, writes every node voltage with `wrnodev`, and uses them all as `.nodeset` for the operating point. Newton then converges directly to the released state. The bench refuses the run unless eq is below 10% of the supply.
