# Squarer pole of the model bench

The first run of the model bench read the squarer node's pole at 49.7 MHz, so the model's two poles sat close together and rounded the burst's peak far more than the transistors did (63.6 mV against 89.7 mV at tt, with the tone of model-tone-amplitude.md).

That run drove AC from vref, as the pole bench does, and took v(sq, rp) against the difference of the replica's and the squarer's own gates. At code 67 vref moves both gates, and their common mode is about 20 times their difference. Any difference between the two sides' responses to that common mode then appears in v(sq, rp) as if it were signal. The ratio read 6.30 at 100 kHz against the squarer gain of 5.11 that the trim search reads, fell to 3.3 near 180 MHz and rose again to 3.8 at 330 MHz.

The bench now drives the squarer's pole run from the inputs, through both 50 Ohm terminations from one source, so the squarer's gates move and the replica's stay quiet. The ratio then reads 5.11 at low frequency and falls smoothly to a pole at 288 MHz at tt. The low-pass pole is still read from vref, as the pole bench reads it. From the inputs it would read 28.24 MHz against 28.27 MHz.
