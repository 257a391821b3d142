# Trim that the part can't see

The first benches trimmed by reading the low-pass output, lpp - lpn, in the simulator and taking the code nearest its zero. A part in the field sees only dout, so that trim left the comparator's own offset (sigma 1.16 mV at ff_hot in a 9-seed comparator run) outside both the trim and the offset row.

A search on dout alone finds the two codes between which the decision flips, not the nearer one, so its residue is one-sided. Driving the ladder's 2R termination high is no fix, because that leg weighs a whole step.

The ladder now has one more R-2R section below bit 0. Its leg is driven by `half_step`, and with the termination behind it, it shows ladder0 the same 2R as before, so the seven code bits keep their weights and the new bit weighs half a step. The benches probe each code with `half_step` high, so the decision flips at the code nearest the null of the comparator's input, and the held code then runs with `half_step` low. The offset bench prints the code nearest the analog null beside it (`analog_code`, `code_difference`).
