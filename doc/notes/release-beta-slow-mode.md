# Release held back by the beta multiplier's slow mode

At ss, 1.62 V, 85 C release_fast read 65.5 ns against 66.7 ns. A probe of the release deck showed the low-pass outputs still at vdd 24 ns after release, because the tail current only started when `vbn` came up, and `vbn` waited on the whole chain from the multiplier through `bias_n` and `bias_p`. The start-up kick then pulled `beta_p` about 130 mV below its final value, and the multiplier recovered with a time constant near 10 ns. The tail current followed it, so the outputs' common mode dipped about 20 mV and crept back. lpp and lpn alone were last to settle.

Tripling the `bias_n` branch current alone made it worse (90 ns), since the larger branch mirror loaded `beta_p` and deepened the undershoot. What helped was the multiplier itself at L = 0.5 um with half the widths, which cuts its gate capacitance fourfold at the same current, together with a `bias_n` branch of twice the current (36 uA at tt) to charge the 1 pF of sink gates on that rail. The multiplier is then settled about 12 ns after release and `vbn` about 18 ns after, and release_fast at ss, 1.62 V, 85 C fell to 51.0 ns. With the smaller grounded pole capacitors it reads 50.7 ns there.

Three other changes were tried at that condition and dropped. Moving the follower sink from `bias_n` to `vbn` removed the dip of `vcm` at release but left an overshoot and read 52.9 ns. Doubling the `vgp` branch and diode gained 0.7 ns for 80 uA. A longer keeper diode raised `vcm` in sleep towards its working value but made the squarer current jump at release (57.9 ns at L = 8 um, 51.9 ns at 4 um).

What is left at that condition is the difference of the outputs. `vgsq` and `vgrep` come out of sleep about 60 mV low and recover through the trim dividers and the gate networks with a time constant near 8 ns, slightly differently on the two sides, and the chain gain turns a 0.3 mV difference of `sq` and `rp` into 2 mV at the outputs. Two diagnostic runs of the release deck at that condition, with ideal sources added in the deck only, show where the rest lies. The deck, which saves more nodes than the bench, read 48.6 ns as it stands. Holding `vcm` at its final value gave 50.9 ns, no better, while holding `vgsq` and `vgrep` at theirs brought the difference in at 38.6 ns and every output by 40 ns. The trim block's outputs and the gate networks they drive therefore set release_fast there, and any change to the trim dividers moves it.

The dip of `vcm` at release has a cause that we found but did not mend. `vcm_trim` rests at vss in sleep so that the trim device gives its full current at release, but the trim amplifier's transmission gates close at release while both its inputs are still near vdd, and its input pair then joins `vcm_trim` to `trim_mirror`. `vcm_trim` is at 0.6 to 0.8 V within 4 ns, `vcm_sense` rises slowly until `bias_p` comes up about 8 ns after release, and meanwhile the follower sink on `bias_n` pulls `vcm` down by 85 mV at ss, 1.62 V, 85 C and 23 mV with typical transistors and the passives high. A PMOS clamp of the amplifier's tail to vdd in sleep changed nothing, since the pair conducts from either side. Closing the gates on a bias-ready signal would need its own start-up review.
