# bakdet

bakdet is a power-gated pseudo energy detector on SKY130 for a non-coherent impulse-radio UWB receiver in the 3 to 5 GHz band. It takes the differential output of the receiver's LNA and gain stage and decides one on-off-keyed bit per symbol. A square-law NMOS pair turns the pulse energy into a current, an identical replica pair biased at the same gate voltage cancels the quiescent current, and a resistively loaded differential stage with a switched MIM capacitor across its outputs forms a first-order low-pass whose time constant spans about a third of a symbol. A StrongARM comparator samples that node once per symbol. A 7-bit R-2R ladder moves the replica's gate bias over ±10 mV to cancel offset, and the decision threshold is a fixed number of ladder steps above the trim code. A beta multiplier biases every block, and one pin puts the whole detector to sleep.

One pin sets the rate: fast mode takes 4 pulses a symbol at 60 Mb/s with a 30 MHz pole, and slow mode 16 pulses a symbol at 16 Mb/s with a 7.5 MHz pole.

```
 inp ──Cc──┬──────────┐                               lpp ┌─────────────────────┐
           │ squarer  ├ sq ──┐   ┌────────────────┐ ──────┤ preamp ─ StrongARM  ├── dout
 inn ──Cc──┴ pair     │      ├───┤ low-pass amp   │  C,Cs │         ─ SR latch  │
     (triode PMOS loads)     │   │ RL, tail       │ ──────┤                     │
 vgrep ──── replica pair ─ rp┘   └────────────────┘   lpn └─────────┬───────────┘
    │                                   ▲ slow                      clk
 trim ladder ◄── code[6:0], vref        │
 beta-multiplier bias ──► vcm, vbn, vgp ┘               sleep gates every block
```

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | in | RF pulses from the LNA through 2 × 50 Ω, AC-coupled inside |
| `vref` | in | reference from the bench, 1.2 V, full scale of the trim ladder |
| `clk` | in | symbol clock, 60 MHz (fast) or 16 MHz (slow); the rising edge decides |
| `slow` | in | 1 selects slow mode, 0 fast mode |
| `sleep` | in | 1 power-gates every block and holds `dout` low |
| `code6` to `code0` | in | ladder code, the trim code plus the threshold steps |
| `dout` | out | the decided bit, valid from a rising clock edge until the next one |

Every digital input enters its block through a small inverter. The nets `sq`, `rp`, `lpp` and `lpn` keep these names because the benches probe them.

## How the detector is trimmed and judged

The trim code is the code at which the low-pass differential output at zero input is nearest zero. The benches find it at 1.8 V and 27 C, at the run's own process corner and mismatch sample, by a secant step and bisection over transient runs with the clock running (`bakdet/measure.py`, `find_trim`). They then hold it and move to the corner's supply and temperature. The threshold code is the trim code plus 3 steps in either mode. One step is 156 µV at the replica gate, about 7 mV at the comparator at typical. Every ngspice run of one sample uses the same header and the same elements in the same order, so all of them see the same mismatch draw.

| Bench | What it runs | Figures |
|---|---|---|
| `fast_ber`, `slow_ber` | trim, then 8 lead-in and 64 (fast) or 24 (slow) PRBS7 symbols of fifth-derivative Gaussian pulses (σ = 89 ps) through 2 × 50 Ω; a symbol not decided is an error | `errors`, `power_mw` (supply and reference over the counted symbols), and for reading only `trim_code`, `squarer_gain`, `chain_gain`, `sq_v`, `signal_mv` |
| `offset` | trim, then the low-pass output at zero input at the corner, clock running; slow mode below 27 C, fast mode otherwise | `trimmed_mv` at the comparator input, `untrimmed_mv` at the replica gate (the gate shift that nulls the output at the trim condition) |
| `pole` | AC from vref at code 67 from a released operating point; ratio v(lpp, lpn)/v(sq, rp) | `fast_mhz`, `slow_mhz` |
| `release` | sleep falls just after a clock edge, code 67; latest time at which lpp, lpn or their difference is more than 1 mV from itself 20 symbols later at the same clock phase | `fast_ns`, `slow_ns` |
| `sleep` | asleep with the 60 MHz clock running, current from supply and reference | `current_ua` |
| `startup` | 10 µs supply ramp, then sleep and release; current of one beta-multiplier branch | `ramp_ua`, `release_ua` |
| `loop` | loop gain of the bias loops that set vcm, by double injection at a 0 V break and a 0 A source between the follower and vcm, from the released operating point | `phase_margin_deg`, `crossing_mhz`, `dc_gain_db` |

The clock's kick moves each low-pass output by a few millivolts in common mode at every edge, which is why the release bench compares each instant with the same clock phase 20 symbols later rather than with a fixed final value.

## Results

RESULTS_TABLE

## Tools and set-up

The project needs ngspice, Python 3 with venv, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of `signoff/bakdet.toml` at every corner; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed stands in `signoff/pending` with its reason.

On a fresh machine two commands do everything:

```
make typ MODE=fast      # the whole detector at typical: trim, then 64 PRBS7 symbols (MODE=slow: 24 symbols)
make test               # unit tests, then signoff run signoff/bakdet.toml
```

`make typ` and `make test` create `.venv` with numpy and pytest on first use. `make tables` rewrites the gm/ID and delay tables under `tables/`, `make corners` runs every bench with nominal devices at each corner, and `make mc` runs the offset bench with its mismatch samples.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `squarer.spice`, `lpamp.spice`, `core.spice` (cell `bakdet_core`), `comparator.spice`, `trim.spice`, `bias.spice`, and the top level `bakdet.spice` |
| `benches/` | the benches behind the rows: `ber.py` (fast_ber, slow_ber), `offset.py`, `pole.py`, `loop.py`, `release.sp`, `sleep.sp`, `startup.sp` |
| `bakdet/` | stimulus, deck writer and the measurements that pick pole, trim code, offset, errors and settling |
| `signoff/` | the configuration, the locked limits (copied unchanged) and the pending list |
| `tables/` | gm/ID, fT, gds and inverter delay tables, written by `scripts/tables.py` |
| `doc/` | the design review and a note for each design failure met |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
