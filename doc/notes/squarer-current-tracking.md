# Squarer current over process, supply and temperature

## Level-shifted copy alone

With the bin edge fixed (model-bin-edge.md), the squarer still carried 1.2 to 1.3 times the current of the diode-connected copy that set vcm, because the copy's drain sat at its own gate voltage (0.7 V) and the squarer drains at vdd - 0.2 to 0.4 V. We first lifted the copy's drain: its PMOS sources feed the drain, which drives an lvt follower whose source is vcm. The drain then sits an lvt VGS above vcm, 1.2 to 1.3 V. That brought the squarer gain at the trim condition within 4% of tt at ss and ff, but at the corners' own supply and temperature it was 20% low at ss_cold and 15% high at ff_hot.

Supply set most of that spread. The squarer drains move one for one with vdd while the copy's drain does not, so DIBL still added 2% at 1.62 V and 13% at 1.98 V, and the copy's PMOS sources lost about 5% at 1.62 V, where they keep only 0.3 V.

## Monitor loop

A second copy now sits on half a squarer load (lvt, W = 11 um at `vgp`), so its drain is where the squarer drains are. Beside it a second half load carries 110 uA from the vbn rail. An amplifier compares the two drains and trims the first copy's source current with an lvt PMOS until they match. The squarer current is then 110 uA times the bias ratio at every corner, and the gain moves only with the bias itself.

| Condition | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Squarer gain | 5.22 | 4.94 | 5.45 | 4.72 | 5.37 |
| Chain gain | 46.5 | 44.0 | 48.1 | 38.5 | 46.5 |

The first three columns are at 1.8 V and 27 C, the last two at the corners' own supply and temperature (operating point of bias, trim and core, code 64).

## What failed on the way

The amplifier's first mirror load was pfet_01v8 at 2 uA/um, which needs 1.1 V of VSG. It put the mirror node at 0.69 V, the input pair had no drain voltage left, and the loop did nothing. The mirror and the trim device are lvt now.

With the trim PMOS idle in sleep and a fixed source below the copy's final current, the copy at the keeper's vcm took all the fixed current at release and held `vcm_sense` at 0 V for 20 ns at ss_cold. `vcm_trim` now rests at vss, so the trim device starts at full current and the amplifier pulls it back. Clamping it there without a switch turned the trim device on in sleep and lifted vcm to 0.94 to 1.08 V against the 0.42 um clamp on `vcm_sense`, so the trim device has a series switch that opens in sleep. The sleep bench then read 139 uA at tt: with both amplifier inputs at vdd in sleep, the input pair joined the mirror to the clamped `vcm_trim`. Transmission gates in the pair's drains open in sleep and the mirror gate is clamped to vdd; a PMOS switch alone could not pass `vcm_trim` down to the 0.65 V it needs at ss_cold, and the loop stopped regulating there.

Once the squarer drains sat higher (1.62 V at ff_hot), the low-pass input pair kept only 0.34 V of drain voltage and its output conductance doubled, which raised the slow pole at ff_hot to 9.754 MHz against 9.75. The slow-mode capacitor halves grew from about 430 to 445 fF, which puts the slow pole at 5.40 MHz at ss_cold and 9.52 MHz at ff_hot.
