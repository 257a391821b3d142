# Pole bench state saved on a clock edge

At ff, 1.98 V, -20 C the pole bench stopped with the equalizers on (eq at 1.25 V). Its short transient saved every node at four clock periods, which is exactly a falling clock edge, so the saved comparator nodes were in mid-transition and no DC solution. ngspice fell back to gmin stepping, which drops the node sets, and the operating point landed on the sequencer latch's metastable point. The transient now stops a quarter period later, in the middle of the low clock phase with the comparator reset, and the operating point converges directly at every corner and crossing.
