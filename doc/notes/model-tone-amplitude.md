# Tone amplitude of the model bench

The first run of the model bench at tt read burst_error_pct 29.0%: the model's burst peaked at 63.6 mV against the transistors' 89.7 mV. Part of it was the squarer pole (see the note on it), and part the conversion. The tone was set to the pulses' crest, a peak of 185 mV, chosen so that a term in v⁴ would weigh the tone as it weighs the pulses. Held for 40 ns it settled the low-pass output 880 mV above its quiet level, where the low-pass stage compresses (its gain from sq to the output fell from 8.6 to 6.4), and the conversion read 51.4 V/V². With the squarer pole read from the inputs, that conversion alone leaves the model 14.4% low.

We reran the tone deck of that run at 51.7 and 103 mV of peak. The conversion at the low-pass output read 62.7 and 62.8 V/V². At the squarer node (rp - sq) it read 7.33, 7.49 and 8.23 V/V² at 51.7, 103 and 185 mV, and the burst itself, integrated over its whole response, read 7.27 V/V² there and 61.0 V/V² at the low-pass output. The pulses therefore see the conversion of the small tone, and the rise of the held tone's conversion with its amplitude is not something that the pulses share.

The tone now carries the mean square of the burst's symbol of ones, 1.34e-3 V² (51.7 mV peak), so the low-pass output settles near the burst's peak. With both changes the run at tt read 3.86%, ss_cold 4.37% and ff_hot 1.37%.
