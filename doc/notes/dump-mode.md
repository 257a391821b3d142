# Dump mode

With `dump` high, lvt PMOS switches short lpp to lpn, and each slow-capacitor half plate to plate, for about a nanosecond after every deciding edge, so that each symbol starts from rest. They are the core's own switches on their own gate line, `dump_gate`, and not the release equalizer: at ss_cold the outputs sit near 1.22 V, where the equalizer's lvt NMOS is off and its 2 µm PMOS alone gives 3 to 5 kΩ.

## Switches

The pair across the outputs is two 9 µm devices with drain and source swapped, so both outputs see the same junctions. Each slow-capacitor half has an 18 µm switch across its plates, since 420 fF behind the 0.5 to 1 kΩ slow-mode switch would hold its charge for too long. All four are L = 0.35 µm lvt PMOS. An NMOS beside them would add junction capacitance and conduct nothing at ss_cold. One buffer in the core (2 and 4 µm) drives their 54 µm of gate from `dump_pulse`.

Their junctions load the pole node. On the extracted core with the four devices added to its netlist by hand, the fast pole at ss and 85 C fell from 22.27 to 21.44 MHz against the row's 21 MHz. The ground capacitors went from 6.7 to 5.9 µm a side, which brought it back to about 22.2 MHz before the switches were drawn. The pole rows of the whole run give the figures with their wiring.

## Timing

The comparator makes the pulse from its gated clock. Two short inverters set the start, three more of L = 0.8 µm set the end, and a NAND with `dump` and not `sleep` gates it. The start is a fixed delay after the deciding edge and never the latch's completion, so a slow decision near the threshold can't move the dump into the next symbol.

The StrongARM no longer needs its input a few hundred picoseconds after the edge. With the comparator alone at ss_cold and an input taken away with a 0.3 ns ramp starting 0.3, 0.5, 0.7, 1.0 or 1.3 ns after the edge, inputs of 0.5 to 10 mV decided as with the input held, with dout within 60 ps of the held case. The preamplifier's own pole keeps the StrongARM's input for about a nanosecond after the outputs are shorted. The dump's switches start to conduct about 0.7 ns after the edge at ss_cold, over twice the earliest start that was tried.

| Corner | Switches conduct from | to | Next symbol's first pulse, fast | slow |
|---|---|---|---|---|
| ss_cold | 0.73 ns | 2.07 ns | 2.68 ns | 2.42 ns |
| ff_hot | 0.40 ns | 1.18 ns | 2.68 ns | 2.42 ns |

These are from `fast_dump_ber` and `slow_dump_ber` on the hand-extended netlist, timed where `dump_gate` crosses half the supply. The whole run's `dump_start_ns`, `dump_end_ns`, `first_pulse_ns` and `dump_room_ns` give them for the drawn core, and the rows `dump_before_pulse_fast` and `dump_before_pulse_slow` hold the end before the first pulse at every corner.

## Clock phase

Without dump the deciding edge ends the symbol half a slot after its last pulse, and the next symbol's first pulse starts 1.6 ns (fast) or 1.5 ns (slow) after it. That leaves no room for a dump after the latch. Dump mode therefore needs its deciding edge 1.0 ns after the centre of the symbol's last pulse, 1.08 ns earlier against the pulses than without dump in fast mode and 0.95 ns in slow mode. The dump benches delay the pulses against the clock by that much (`Mode.pulse_delay`). The low-pass output is still rising 1 ns after the last pulse, so the ones read a little lower: at ss_cold and 400 mVpp the mean one stands 84.9 mV above the settled zeros with dump and 88.0 mV without it, on the same netlist. No zero after a one is lifted, though, which is what limited the mode without dump.

## Charge injection

The switches turn on and off every symbol, so their channel charge and overlap capacitance kick both outputs alike. At ss_cold the common mode dips by about 95 mV as they turn on and rises 27 mV above its level as they turn off, and settles within a millivolt by the next deciding edge. At ff_hot the dip is about 155 mV and the rise 35 mV. With nominal devices the two outputs are kicked alike, and what the dump leaves across them is the state left below. With mismatch the difference of the kicks is a fixed offset at each edge, which the trim removes because it runs in the mode that will be used.

## State left

The benches read what a dump leaves as the difference between ones and settled zeros at the dump's end over that difference at its start, across the outputs and, in slow mode, across each slow-capacitor half. At ss_cold and 400 mVpp the rows `dump_state_left_fast` and `dump_state_left_slow` hold it within 2%. At 1.4 Vpp fast mode reads 2.2%, because the squarer's tail (note "Dump mode's threshold") still feeds the outputs while they are shorted. Of what is left, the pole keeps about an eighth by the next deciding edge, which is under 0.3% of a one.

## Cost

The dump line and its buffer switch an estimated 0.2 pF every symbol. Power with dump and without it at typical is in the README's table of results.

The release rows judge the mode without dump. We ran `release.sp` once with `dump` held high from the start, in a scratch copy (`signoff sim signoff/bakdet.toml release --corner ss_cold --samples 0`, the circuit of commit 75c10fb, with the deck's dump resistor taken to vdd). Fast mode then settled within 1 mV at the same clock phase only after 152 ns, against 46 ns without dump, and slow mode after 99 ns against 129 ns. We have not traced the cause; the switches kick the outputs' common mode by tens of millivolts at every symbol, and the slower part is likely how long their mean takes to settle after release, about nine fast symbols. It is a millivolt against a threshold of about 32 mV in fast dump mode at ss_cold, and no row judges it. It is past the specification's four symbols, 66.67 ns in fast mode, and stands in `signoff/pending` as `release_dump`. In the same symbols after release the first dumps, as the release equalizer lets go, lift both outputs up to 77 mV above the supply at ss_cold (`fast_dump_ber` at 1.4 Vpp in the run of commit 73fe911); from the third symbol on they stay below 1.45 V. `sleep.sp` holds `dump` low; a sleep with `dump` high, where the enable holds the sequencer still, was not run, and stands in `signoff/pending` as `sleep_dump`.

## First cuts

Sizes and timing were found on the extracted core with the dump devices added to its netlist by hand, before they were drawn. With 8 and 16 µm switches and the length stages at L = 0.8 µm, slow mode at ss_cold and 1.4 Vpp left 2.5% of the outputs' state and 2.8% across a slow-capacitor half, timed on the comparator's `dump_pulse`. Stages of L = 0.95 µm brought it to 0.9%, but the switches then let go 2.44 ns after the edge, after the slow mode's first pulse had started at 2.42 ns. The stages went back to 0.8 µm and the switches to 9 and 18 µm, and the benches now time the dump on `dump_gate`, where the switches are. Before it was gated, the delay line also toggled without dump; gating it with the enable cut the fast trim transient at tt from 8,560 to 7,975 timepoints.
