# Squarer pole of the model bench

The first run of the model bench at tt read the squarer node's pole at 49.7 MHz, close to the low-pass pole, and with it the model's burst peak came out 29.0% low together with the tone amplitude of the note on the tone. On the same run's waveforms, with the tone as it is now, a squarer pole of 49.7 MHz alone puts the model's peak at 77.7 mV against the transistors' 89.7 mV (13.4% low).

That run drove AC from vref, as the pole bench does, and took v(sq, rp) against the difference of the replica's and the squarer's own gates. At code 67 vref moves both gates, and their common mode is about 20 times their difference. Any difference between the two sides' responses to that common mode then appears in v(sq, rp) as if it were signal. The ratio read 6.30 at 100 kHz against the squarer gain of 5.11 that the trim search reads, fell to 3.3 near 180 MHz and rose again to 3.8 at 330 MHz.

The bench now drives the squarer's AC run from the inputs, through both 50 Ohm terminations from one source, so the squarer's gates move and the replica's stay quiet. The ratio then reads 5.11 at low frequency and falls smoothly to a pole at 288 MHz at tt, which puts the model's peak at 93.1 mV (3.9% high). The low-pass pole is still read from vref, as the pole bench reads it. From the inputs it would read 28.24 MHz against 28.27 MHz.
