$generated

# bakdet datasheet

bakdet is a power-gated pseudo energy detector on SKY130 for a non-coherent impulse-radio UWB receiver in the 3 to 5 GHz band. It takes the differential output of the receiver's LNA and gain stage and decides one on-off-keyed bit per symbol. A square-law NMOS pair turns the energy of each pulse into a current, and an identical replica pair at the same gate bias, fed no signal, cancels the quiescent current and its drift. A resistively loaded differential stage amplifies the difference, and a MIM capacitor across its outputs makes the first-order low-pass that stands in for an integrator with reset. A StrongARM comparator behind a preamplifier samples that node once per symbol. A 7-bit R-2R ladder moves the replica's gate bias over ±10 mV to cancel offset, and the decision threshold is a fixed number of ladder steps above the trim code. A beta multiplier biases every block, and one pin puts the whole detector to sleep.

```
 inp ──Cc──┬──────────┐                               lpp ┌─────────────────────┐
           │ squarer  ├ sq ──┐   ┌────────────────┐ ──────┤ preamp ─ StrongARM  ├── dout
 inn ──Cc──┴ pair     │      ├───┤ low-pass amp   │  C,Cs │         ─ SR latch  │
     (triode PMOS loads)     │   │ RL, tail       │ ──────┤                     │
 vgrep ──── replica pair ─ rp┘   └────────────────┘   lpn └─────────┬───────────┘
    │                                   ▲ slow, dump_pulse          clk, dump
 trim ladder ◄── code, half_step, vref  │
 beta-multiplier bias ──► vcm, vbn, vgp ┘               sleep gates every block
```

The `slow` pin sets the rate. In slow mode a switch adds a second capacitor across the low-pass outputs, so the pole drops by four along with the symbol rate, and each symbol holds four times as many pulses.

| Mode | Symbol rate | Pulses a symbol | Low-pass pole | Threshold |
|---|---|---|---|---|
| fast (`slow` low) | 60 Mb/s | 4 | 30 MHz | trim + 5.5 steps |
| slow (`slow` high) | 16 Mb/s | 16 | 7.5 MHz | trim + 5.5 steps |
| fast with dump (`dump` high) | 60 Mb/s | 4 | 30 MHz | trim + 6.5 steps |
| slow with dump (`slow` and `dump` high) | 16 Mb/s | 16 | 7.5 MHz | trim + 5.5 steps |

The `dump` pin is for strong signals. Without it the low-pass output keeps part of each symbol at the next deciding edge, and a one's residue grows with the square of the amplitude, so the window of amplitudes closes a few dB above 400 mVpp. With `dump` high, switches short the low-pass outputs and each half of the slow capacitor for about a nanosecond, from a fixed delay after every deciding edge, so each symbol starts from rest. Dump mode needs its own clock phase: the deciding edge comes 1.0 ns after the centre of the symbol's last pulse, 1.08 ns (fast) or 0.95 ns (slow) earlier against the pulses than without dump, so that the dump ends before the next symbol's first pulse. The trim runs in the mode that will be used.

The trim is found at 1.8 V and 27 C with zero input, through the comparator's own decision. `half_step` moves the ladder by half a step, so together with the code it sets a position on a grid of half steps. The trim logic (`logic/trim_search.sv`) first runs a successive approximation with `half_step` high, which finds the code nearest the comparator's null, then counts twelve decisions at each of up to three neighbouring positions and keeps the upper of the last two positions only when their counts add to more than twelve, so that with little noise it keeps the lower one, up to a half step from the null. Counting lets the noise on each decision dither the count instead of flipping a bit of the search. It runs this search on the part itself and in every transistor bench, where the trim's decisions carry seeded noise drawn from the noise estimate at the trim condition. The trim is then held at every supply and temperature, and the threshold is the trim plus 5.5 steps, applied with the half step as its lowest bit, which keeps both noise margins at 400 mVpp above 4.75 sigma at every corner with the symbol before counted. One step is 156 µV at the replica gate, about 7 mV at the comparator input at typical.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | in | RF pulses from the LNA through 2 × 50 Ω, AC-coupled inside |
| `vref` | in | 1.2 V reference, full scale of the trim ladder |
| `clk` | in | symbol clock, 60 MHz (fast) or 16 MHz (slow), deciding on its rising edge |
| `slow` | in | high selects slow mode |
| `dump` | in | high shorts the low-pass outputs just after each deciding edge; the deciding edge then comes 1.0 ns after the centre of the symbol's last pulse |
| `sleep` | in | high power-gates every block and holds `dout` low |
| `code6` to `code0` | in | ladder code, the trim plus the threshold steps |
| `half_step` | in | high moves the replica's gate bias up by half a step, the lowest bit of the trim search's positions and of the threshold |
| `dout` | out | the decided bit, valid from a rising clock edge until the next one |
| `clk_logic` | out | the trim logic's clock, `clk` gated so that it stops low in sleep and starts and stops only while `clk` is low |

## Operating conditions

Every row below runs at the three corners of the sign-off run unless it names fewer. The specification's ranges are 1.62 to 1.98 V and -20 to 85 C. Rows marked with temperature ends also run each corner at -20 C and 85 C.

$corners

## Electrical characteristics

$run_sentence Minimum and maximum are taken over every corner, temperature end and mismatch sample of the row, and typical is the value at tt with nominal devices. For a mismatch row judged on mean and 3 sigma, the minimum is the lowest mean less 3 sigma over its corners, the maximum the highest mean plus 3 sigma, and typical the mean at tt. The source says whether a row comes from the model, from schematics, or from the core extracted from its layout with capacitance and the comparator, trim ladder and bias as schematics around it. ngspice's devices are silent in a transient, so every trim carries seeded noise at the comparator input drawn from the noise estimate at the trim condition, and the error counts of the symbol runs are noiseless. The release rows are read at code 67, three steps above mid-scale. The release time moves with the code, and in slow mode a release at a threshold code takes longer. No row judges the release in dump mode yet. One run with `dump` high at ss_cold, on the circuit of commit 75c10fb, settled in fast mode only after more than four symbols, and it stands in `signoff/pending` as `release_dump`.

$rows

The part's sleep current is the sum of `sleep_current`, the analog blocks from `benches/sleep.sp`, and `logic_sleep`, the routed trim logic from the flow, both with the clock running, against the specification's 5 µA.

$pending

$reading

## Sensitivity

The specification's main figure is the smallest pulse that the detector decides without error. We give it two ways. The model, with the noise estimate below, gives the amplitudes at which the symbol error rate is 1e-3 or less and 1e-6 or less, and the rate at 400 mVpp. Each rate holds over a window of amplitude, not from one amplitude up, because the residue of the ones before a zero grows with the amplitude and lifts that zero towards the threshold. The window can end below 400 mVpp, where the binding rows are judged. The transistors give the noiseless window, the smallest and the largest amplitude at which a run on the extracted core decides every symbol, found by bisection with `make sensitivity`, the smallest in 10 mV steps and the largest in 200 mV steps from 400 mVpp up to 2000 mVpp. It is found at ss_cold, the corner at 1.62 V that the specification names for this figure, and at ff_hot, where the settled signal at the comparator is smallest and the threshold sits furthest above the zeros (see the figures that no row judges, above).

In dump mode (`fast_dump` and `slow_dump` below) the low-pass outputs are shorted for about a nanosecond after every deciding edge, so the residue of the symbol before no longer sits in them. A strong symbol still leaves a tail on the squarer's gate bias that the dump can't reach, which lifts a zero after a one at 1.4 Vpp by 2.2% of the one's level in fast mode at ss_cold (`residue_pct` of `fast_dump_ber` in the run above). The model leaves that tail out and has no upper edge in dump mode. The noiseless transistor runs decide every symbol up to 2 Vpp in dump mode, so the tail shows in the margins that noise needs (doc/notes/dump-threshold.md), not in these runs. The deciding edge comes nearer the symbol's last pulse, so that the dump ends before the next symbol's first pulse, and the threshold has steps of its own.

$model_sensitivity

$windows

$noiseless

## Noise

$noise

## Curves

$error_rate

![Comparator input and dout in fast mode](transient.png)

*$transient_caption*

![Low-pass pole over the corners and the temperature ends](poles.png)

*$poles_caption*

![The drawn core](layout.png)

*$layout_caption*
