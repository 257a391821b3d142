# Comparator hysteresis from the SR latch load

The first comparator drove the NAND SR latch straight from the StrongARM outputs. A slow ramp at tt showed about ±4 mV of hysteresis at the preamplifier input (about ±15 mV at the latch input): the comparator kept its last decision until the input crossed the other way by that much.

The cause is the NAND gates' input capacitance, which depends on the latch state. The NMOS of the gate whose output is low has its channel formed, so the StrongARM output opposite the last winner carried about 1 fF more and the last winner was favoured at the next edge.

Each StrongARM output now drives one inverter, whose state is the same in every reset phase, and a NOR SR latch takes the inverted outputs. The same ramp then gave +0.09 mV rising and +0.18 mV falling, within one 0.14 mV ramp step.
