# Bias start-up and sleep keeper

## False operating point at ss_cold

The first start-up device joined the PMOS gate `beta_p` to the NMOS gate `beta_n`. At ss_cold the beta multiplier then settled at 0.25 uA after the supply ramp and after sleep release: the start-up device held both gates near 0.57 V, and at that voltage the detector could not pull `start_gate` below the pull-up, so the kick never ended. The start-up device now pulls `beta_p` to vss, which raises every branch current until the detector turns it off, and the multiplier reaches its 7.4 uA at ss_cold from both ways of starting.

## Overshoot of vcm at release

A start-up device of W = 1, L = 0.5 um brought the bias up in 3 to 5 ns but drove `vcm` to 0.96 V for a few ns after release, which the trim divider passed to the 1.5 pF at `vgsq`. W = 0.42, L = 1 um keeps the start within 13 ns at every corner with a peak of 0.86 to 0.90 V. A weaker device (L = 4 um) lowered the peak further but took up to 48 ns.

## Long pfet at ss

pfet_01v8 with L = 20 um stops ngspice at ss ("Pclm is not positive", fatal), so long pull-ups are stacks of L = 15 um devices.

## vcm keeper

A keeper current of 0.3 to 0.6 uA into the 10 uA unit diode left `vcm` 170 to 200 mV low in sleep. The unit diode is now switched out in sleep and a keeper diode (W = 0.42, L = 4 um) takes its place, which leaves `vcm` within -63 to +26 mV of its operating value over the corners. The rest of the spread comes from the keeper current, set by a long PMOS, which moves by a factor of three over the corners.
