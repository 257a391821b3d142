# bakdet

bakdet is a power-gated pseudo energy detector on SKY130 for a non-coherent impulse-radio UWB receiver in the 3 to 5 GHz band. It takes the differential output of the receiver's LNA and gain stage and decides one on-off-keyed bit per symbol. A square-law NMOS pair turns the pulse energy into a current, an identical replica pair biased at the same gate voltage cancels the quiescent current, and a resistively loaded differential stage with a switched MIM capacitor across its outputs forms a first-order low-pass whose time constant spans about a third of a symbol. A StrongARM comparator samples that node once per symbol. A 7-bit R-2R ladder moves the replica's gate bias over ±10 mV to cancel offset, and the decision threshold is a fixed number of ladder steps above the trim code. A beta multiplier biases every block, and one pin puts the whole detector to sleep.

One pin sets the rate: fast mode takes 4 pulses a symbol at 60 Mb/s with a 30 MHz pole, and slow mode 16 pulses a symbol at 16 Mb/s with a 7.5 MHz pole.

A second pin, `dump`, is for strong signals. Without it the low-pass output keeps part of each symbol at the next deciding edge, and a one's residue grows with the square of the amplitude while the threshold stays fixed in steps, so the detector errs on pulses only a few dB above the specification's 400 mVpp. With `dump` high, switches of the core's own short the low-pass outputs and each half of the slow capacitor for about a nanosecond after every deciding edge, so each symbol starts from rest. Dump mode decides 1.0 ns after the centre of a symbol's last pulse, nearer than without dump, so that the dump ends before the next symbol's first pulse, and it has its own threshold steps (doc/notes/dump-mode.md, doc/notes/dump-threshold.md).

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

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit 3d501a7, with an empty HOME, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). In `signoff run signoff/bakdet.toml` the core (squarer, replica, low-pass amplifier and their sleep devices) is extracted from its layout with capacitance, and the comparator, trim ladder and bias are schematics, so each transistor figure is from the extracted core with schematic blocks around it. signoff's table calls that "met on the schematic", because not every block is drawn. Every trim in those runs carries seeded noise at the comparator input, drawn from the noise estimate at the trim condition, and the symbol and held runs after it are noiseless. The model's figure compares the model, fitted at each corner from its own runs on the same netlists, with those transistors. The logic's figures come from its RTL in Icarus and from its routed netlist. The worst value over corners and samples is given, with where it occurred. The verdict was SIGNOFF OPEN, with three rows missed, each standing in `signoff/pending` with its reason: our own release aim of three symbols in fast mode at 85 C, after three recorded attempts, and offset_trimmed with our own offset_trimmed_slow, which read 10.02 mV at ff_hot against 10 mV after three recorded runs (doc/notes/offset-margin.md). The trimmed offset had read 9.61 mV in the run of commit 1a8cb8a, before the dump switches were drawn. Its nominal value did not move, but drawing the switches renumbered the extracted core's devices and so drew a new set of 30 mismatch samples, and on that set the row has no margin. `signoff run signoff/core.toml` on the same run ended SIGNOFF PASS (see Layout).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typ: fast mode, errors in 64 symbols at 400 mVpp, nominal devices | 0 | 0 | tt | extracted core | met |
| function_corners: the same at every corner | 0 | 0 | every corner | extracted core | met |
| fast_errors: after trim, 4 mismatch samples a corner | 0 | 0 | every sample | extracted core | met |
| slow_errors: slow mode, 24 symbols, 3 samples a corner | 0 | 0 | every sample | extracted core | met |
| offset_trimmed: comparator input, fast mode, trimmed at 1.8 V and 27 C in noise and held, mean and 3 sigma of 30 | ±10 mV | 10.02 mV | ff_hot (5.57 mV at ss_cold) | extracted core | missed, pending after three recorded runs (doc/notes/offset-margin.md) |
| offset_trimmed_slow (our own row): the same in slow mode | ±10 mV | 10.02 mV | ff_hot (5.57 mV at ss_cold) | extracted core | missed, pending with offset_trimmed |
| offset_untrimmed: replica gate, mean and 3 sigma of 30 | ±10 mV | -9.63 mV | tt | extracted core | met |
| pole_fast | 21 to 39 MHz | 23.30 MHz | ss_cold (35.54 MHz at ff_hot) | extracted core | met |
| pole_fast_temperature_ends (our own row): every corner at -20 and 85 C | 21 to 39 MHz | 22.40 MHz | ss_cold at 85 C (36.27 MHz at most) | extracted core | met |
| pole_slow (our own row) | 5.25 to 9.75 MHz | 9.42 MHz | ff_hot (5.66 MHz at ss_cold) | extracted core | met |
| pole_slow_temperature_ends (our own row) | 5.25 to 9.75 MHz | 5.45 MHz | ss_cold at 85 C | extracted core | met |
| release_fast | 66.67 ns | 45.73 ns | ss_cold | extracted core | met |
| release_fast_temperature_ends (our own row) | 66.67 ns | 51.67 ns | ss_cold at 85 C | extracted core | met |
| release_slow | 250 ns | 130.2 ns | ss_cold | extracted core | met |
| release_slow_temperature_ends (our own row) | 250 ns | 134.7 ns | ss_cold at 85 C | extracted core | met |
| release_fast_three_symbols (our own row) | 50 ns | 45.73 ns | ss_cold | extracted core | met |
| release_fast_three_symbols_temperature_ends (our own row) | 50 ns | 51.67 ns | ss_cold at 85 C | extracted core | missed, pending after three attempts (doc/notes/release-extracted-core.md) |
| release_slow_three_symbols (our own row, with its temperature ends) | 187 ns | 130.2 ns, 134.7 ns at 85 C | ss_cold | extracted core | met |
| power_fast, supply and reference | 4 mW | 2.11 mW | tt | extracted core | met |
| sleep_current, analog blocks, clock running | 5 µA | 1.74 µA | ff_hot | extracted core | met |
| logic_sleep (our own row): routed trim logic asleep, clock running, ff_100C_1v95 | 2 µA | 1.64 µA | one run | routed netlist, Icarus and OpenSTA | met |
| startup_ramp, beta-multiplier branch | at least 5 µA | 7.33 µA | ss_cold | extracted core | met |
| startup_release | at least 5 µA | 7.33 µA | ss_cold | extracted core | met |
| vcm_loop_margin (our own row) | at least 45° | 72.7° | tt | extracted core | met |
| model_agreement: peak low-pass output of a 4-pulse burst, model against transistors | 15% | 4.36% | ss_cold (2.84% at tt, 1.41% at ff_hot) | model against the extracted core | met |
| logic_bench: failed checks of 808 cases | 0 | 0 | one run | RTL in Icarus | met |
| logic_reset: outputs unknown after reset | 0 | 0 | one run | RTL in Icarus | met |
| logic_slack_slow: worst setup and hold slack at ss_n40C_1v60 and ss_100C_1v60, 5% derate | at least 0 ns | 0.300 ns | ss corners | routed netlist, OpenSTA | met |
| logic_slack_fast: the same at ff_n40C_1v95 and ff_100C_1v95 | at least 0 ns | 0.118 ns | ff corners | routed netlist, OpenSTA | met |
| logic_route: routing DRC and antenna violations | 0 | 0 | one run | routed design | met |
| fast_300mv (stretch) | 0 | 0 | every corner | extracted core | met, gates nothing |
| dump_fast_errors (our own row): dump mode, fast, 64 symbols at 400 mVpp and 1.4 Vpp after a trim in dump mode, nominal devices | 0 | 0 | every corner, both amplitudes | extracted core | met |
| dump_slow_errors (our own row): the same in slow mode, 24 symbols | 0 | 0 | every corner, both amplitudes | extracted core | met |
| dump_state_left_fast (our own row): what a dump leaves of a symbol, 400 mVpp | 2% | 1.24% | ss_cold | extracted core | met |
| dump_state_left_slow (our own row): the same across the outputs and each slow-capacitor half | 2% | 1.36% | ss_cold | extracted core | met |
| dump_before_pulse_fast (our own row): the dump's end to the next symbol's first pulse | at least 0 ns | 0.53 ns | ss_cold | extracted core | met |
| dump_before_pulse_slow (our own row) | at least 0 ns | 0.28 ns | ss_cold | extracted core | met |

The part's sleep current is the analog blocks' and the logic's together, 1.74 µA and 1.64 µA, 3.38 µA against the specification's 5 µA. The first comes from `sleep.sp` on the extracted core at ff_hot, the second from the routed logic's gate-level activity with `report_power` at ff_100C_1v95, where no pin of the logic moves in sleep and the figure is its leakage. Awake after done the logic draws 2.72 µA, and 100 µA while it searches.

The planted faults were caught: `ungated_clock` (the comparator's clock gate tied on) failed sleep_current, `short_load` (the low-pass load resistors drawn 24 µm long in place of 42 µm, which moves the model's pole and conversion) failed pole_fast, `half_step_dropped` (the logic drops the half step of the threshold once done, so the threshold sits half a step low whenever its position is odd) and `dump_steps_fast` (the logic takes dump mode's steps in slow mode only) failed logic_bench, and `crowded_islands` (transistor islands 0.2 µm apart in the layout script) failed DRC.

The fast bench also prints figures that are not rows but show the budgets, here with nominal devices at the trim condition's process (gains, trim) and at the corner (the rest), from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Squarer gain, gate to sq - rp | 5.11 | 4.79 | 5.40 |
| Chain gain, replica gate to the comparator input | 45.2 | 42.1 | 47.6 |
| Noise on each decision of the trim, estimate | 3.49 mV | 3.13 mV | 3.84 mV |
| sq, settled over quiet symbols at the corner | 1.535 V | 1.421 V | 1.625 V |
| Settled signal at the comparator, 400 mVpp | 90.1 mV | 85.7 mV | 74.9 mV |
| Lowest one and highest zero against the threshold (5.5 steps), whatever the symbol before | 46.8 / -32.4 mV | 47.8 / -21.3 mV | 33.2 / -37.4 mV |
| What a one lifts the zero after it by, as a share of its level (`residue_pct`) | 6.0% | 9.6% | 2.8% |
| dout after the rising edge of `clk_logic` | 0.94 to 0.98 ns | 1.42 to 1.49 ns | 0.71 to 0.83 ns |
| Power | 2.11 mW | 1.31 mW | 3.41 mW |
| Loop gain at DC, crossing, phase margin | 56.1 dB, 123 MHz, 72.7° | 39.5 dB, 101 MHz, 76.8° | 53.3 dB, 152 MHz, 75.3° |

The dump benches print, from the same run with nominal devices, where the dump sits against the deciding edge and what it leaves. Its start and end are where the core's `dump_gate` crosses half the supply, the first pulse is where the next symbol's first pulse starts in the benches (5.5 sigma before its centre), and the residue is what a one lifts the zero after it by.

| Figure, dump mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| Dump, latest start and end after the edge | 0.54 to 1.52 ns | 0.77 to 2.15 ns | 0.43 to 1.23 ns |
| Next symbol's first pulse, fast and slow | 2.68, 2.42 ns | 2.68, 2.42 ns | 2.68, 2.42 ns |
| State left at 400 mVpp, fast and slow | 3.0%, 3.6% | 1.24%, 1.36% | 5.7%, 7.4% |
| State left at 1.4 Vpp, fast and slow | 3.4%, 3.5% | 2.10%, 1.75% | 5.8%, 6.2% |
| Residue at 400 mVpp, fast and slow | 0.80%, 0.33% | 0.76%, 0.25% | 0.60%, 0.24% |
| Residue at 1.4 Vpp, fast and slow | 1.62%, 0.42% | 2.16%, 0.45% | 0.89%, 0.26% |
| Lowest one and highest zero, fast, 400 mVpp (6.5 steps) | 49.9 / -37.9 mV | 49.5 / -28.1 mV | 38.3 / -41.5 mV |
| Lowest one and highest zero, slow, 400 mVpp (5.5 steps) | 49.9 / -35.2 mV | 51.1 / -26.2 mV | 31.8 / -42.0 mV |
| Highest zero at 1.4 Vpp, fast and slow | -30.1, -33.2 mV | -19.7, -24.4 mV | -37.2, -40.8 mV |
| Power, fast and slow, 400 mVpp | 2.14, 2.07 mW | 1.34, 1.28 mW | 3.45, 3.35 mW |

The 2% of state left is held where the switches are weakest, at ss_cold. At ff_hot the dump is shorter, 0.75 ns, and leaves up to 7.4%, but the faster pole takes it under 0.2% of a one by the next edge. Dump mode costs 0.03 mW in fast mode at tt (2.14 against 2.11 mW). The residue of dump mode is mostly the squarer's tail on its gate bias, which the dump does not reach (doc/notes/dump-threshold.md). With `dump` high from the start, one run of the release bench at ss_cold on a scratch copy of the circuit of commit 75c10fb, schematic blocks around the extracted core, settled in 152 ns in fast mode where it takes 46 ns without dump, past the specification's four symbols (66.67 ns). No row judges dump mode's release yet, so it stands in `signoff/pending` as `release_dump`, beside `sleep_dump`, the sleep current with `dump` high, which has not been run (doc/notes/dump-mode.md).

The chain gain reads about 3% above the runs without noise in the trim, because the comparator's decisions kick the low-pass output by up to 0.3 mV and the gain is read from two probes one step apart (doc/notes/trim-noise.md).

The offset bench prints, beside the trim position that the logic found in noise, the position nearest the analog null of the low-pass output. Over the 60 mismatch samples of ss_cold and ff_hot in the run they were equal in 27, one half step apart in 30 (the logic's higher in 5 and lower in 25) and two apart in 3, all lower. The difference holds the comparator's own offset, which the trim through its decision takes in, and the noise on the trim's decisions. The lean to lower positions is new with this set of samples; the run of commit 1a8cb8a, on another draw, leaned neither way (16 higher, 14 lower). Of the trimmed offset's spread at ff_hot, 2.83 mV rms, most is the flicker noise frozen over the search (about 2.0 mV rms in the draws), which no trim can see (doc/notes/trim-noise.md, doc/notes/offset-margin.md).

The datasheet, doc/datasheet.md, gathers every row with its minimum, typical and maximum, the sensitivity and the main curves, written by `make datasheet` from this run. The crossings of the specification's ranges, on the extracted core, are in doc/crossings.md, from a run before the dump switches were drawn that we have not repeated with them, and the noise estimate and the threshold margins below.

The whole `.ci/run` took 1,606 s (27 minutes) of wall time on 8 cores, within the aim of 35 minutes, while `make sensitivity` ran beside it with five to six ngspice runs at once for most of that time. The dump rows add twelve trimmed runs, and the drawn dump switches make every transistor run slower; the first run with them took 38 minutes, most of the difference a planted fault judged by three dump runs, which moved into the logic (doc/notes/bench-cost.md). Each ngspice run is single-threaded, and no sample, corner or row was dropped.

## Tools and set-up

The project needs ngspice (with its XSPICE code models and the `ivlng` plug-ins for d_cosim), Python 3 with venv, make, the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and KLayout for the layout, Icarus Verilog built with libvvp (version 13 here) for the trim logic, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of `signoff/bakdet.toml` at every corner; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed stands in `signoff/pending` with its reason. `.ci/run` checks that each of these is present and stops if one is missing.

On a fresh machine two commands do everything:

```
make typ MODE=fast      # the whole detector at typical: trim, then 64 PRBS7 symbols (MODE=slow: 24 symbols, DUMP=1: dump mode)
make test               # unit tests, make layout (signoff/core.toml), the pending list, then signoff run signoff/bakdet.toml
```

`make typ` and `make test` create `.venv` with numpy, pytest, gdstk and matplotlib on first use. `make layout` draws the core and runs `signoff run signoff/core.toml` on it, and `make layout-plot` redraws `doc/layout.png`. `make tables` rewrites the gm/ID and delay tables under `tables/`, `make corners` runs every bench with nominal devices at each corner, and `make mc` runs the offset bench with its mismatch samples. `make crossings` runs the short benches (pole, release, sleep, startup, loop) once with nominal devices at the crossings of the specification's ranges that the three corners leave out, and fast_ber at ss, 1.62 V, 85 C; its configuration `scripts/crossings.toml` adds two corners of typical transistors with the passives at either end, and stays outside `signoff/` so that CI does not run it. The results are in `doc/crossings.md`. `make model` runs the model bench at the three corners, `make logic` the logic's Icarus bench and reset test, and `make flow` the logic's OpenROAD flow. `make sensitivity` finds the noiseless sensitivity by bisection on the transistors, outside CI, and `make datasheet` writes `doc/datasheet.md` and its plots from the sign-off run in `build/signoff/bakdet`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | in | RF pulses from the LNA through 2 × 50 Ω, AC-coupled inside |
| `vref` | in | reference from the bench, 1.2 V, full scale of the trim ladder |
| `clk` | in | symbol clock, 60 MHz (fast) or 16 MHz (slow); the rising edge decides |
| `slow` | in | 1 selects slow mode, 0 fast mode |
| `dump` | in | 1 shorts the low-pass outputs just after each deciding edge, so each symbol starts from rest; the deciding edge then comes 1.0 ns after the centre of the symbol's last pulse |
| `sleep` | in | 1 power-gates every block and holds `dout` low |
| `code6` to `code0` | in | ladder code, the trim plus the threshold steps |
| `half_step` | in | 1 moves the replica's gate bias by half a ladder step; the lowest bit of the trim search's positions and of the threshold |
| `dout` | out | the decided bit, valid from a rising clock edge until the next one |
| `clk_logic` | out | the trim logic's clock: `clk` gated in the comparator block, stopped low in sleep, and started and stopped only while `clk` is low |

Every digital input enters its block through a small inverter. The nets `sq`, `rp`, `lpp` and `lpn` keep these names because the benches probe them.

## How the detector is trimmed and judged

The trim is found the way the part will find it, through the comparator's decision. `half_step` drives an extra R-2R section below bit 0 that moves the replica's gate bias by exactly half a step, so the code and `half_step` together set a position on a grid of half steps, p = 2 × code + `half_step`. The trim logic (`logic/trim_search.sv`, below) searches the position nearest the null of the comparator's input, its own offset included, at 1.8 V and 27 C, at the run's own process corner and mismatch sample, with the clock running and zero input. It runs inside ngspice through d_cosim and Icarus, in one transient, and applies the threshold when it is done. The benches read every probe from that transient, replay the logic's rules on its decisions, and then hold the trim or the threshold that the logic applied at the corner's supply and temperature. The threshold is the trim plus 5.5 steps in either mode without dump, applied with the half step as its lowest bit, which keeps both noise margins above 4.75 sigma at every corner with the symbol before counted (see Noise and threshold margins). In dump mode it is 6.5 steps in fast mode and 5.5 in slow mode, which balance the ones at 400 mVpp against the zeros after a one at 1.4 Vpp (doc/notes/dump-threshold.md), and the trim runs with `dump` high. One step is 156 µV at the replica gate, about 7 mV at the comparator at typical. Every ngspice run of one sample uses the same header and the same elements in the same order, so all of them see the same mismatch draw.

ngspice's devices are silent in a transient, so the trim transient carries noise of its own. Before each trim the bench runs `.noise` at the trim condition, at the code just below the sample's null, and draws from that spectrum, with a seed fixed by the sample and the mode, the noise that the comparator sees at each deciding edge: the whole band folded onto the edges, a frozen part for the flicker slower than the search, and the comparator's own noise afresh at every edge (`bakdet/trim_noise.py`, doc/notes/trim-noise.md). A PWL source in the bench's own copy of the top level adds it between the core's `lpp` and the comparator's input. The symbol runs and the held runs that read the rows' figures are noiseless.

| Bench | What it runs | Figures |
|---|---|---|
| `fast_ber`, `slow_ber` | noisy trim in the bench's mode, then 8 lead-in and 64 (fast) or 24 (slow) PRBS7 symbols of fifth-derivative Gaussian pulses (σ = 89 ps) through 2 × 50 Ω; a symbol not decided is an error | `errors`, `power_mw` (supply and reference over the counted symbols), and for reading only `trim_code`, `trim_half_step`, `threshold_code`, `threshold_half_step`, the trim's noise (`trim_noise_sigma_mv` per decision, `trim_noise_frozen_mv` drawn, `trim_noise_rms_mv`) and `trim_residue_mv`, the low-pass output left at the trim position, `squarer_gain`, `chain_gain`, `sq_v`, `signal_mv` (ones after a one less zeros after a zero), `lowest_one_mv` and `highest_zero_mv` against the threshold, over every one and zero whatever the symbol before, `residue_pct`, what a one lifts the zero after it by as a share of its level, and `dout_delay_min_ns` and `dout_delay_max_ns` from `clk_logic` to a change of `dout` |
| `fast_dump_ber`, `slow_dump_ber` | as `fast_ber` and `slow_ber` with `dump` high: the noisy trim in dump mode, then the stream with the pulses delayed so that the deciding edge comes 1.0 ns after each symbol's last pulse | the figures of `fast_ber`, and `dump_start_ns` and `dump_end_ns`, the latest start and end of the switches' conduction after a deciding edge (where the core's `dump_gate` crosses half the supply), `dump_start_min_ns`, `dump_width_min_ns`, `first_pulse_ns`, the start of the next symbol's first pulse, `dump_room_ns` between the two, and `state_left_pct`, what a dump leaves of a one across the outputs and, in slow mode, across each slow-capacitor half |
| `offset` | at ss_cold and ff_hot, where the trimmed rows are judged, a noisy trim in fast mode, then the low-pass output at zero input at the corner with the trim position held, clock running, in fast and in slow mode; at tt no trim, and settled runs find the analog null | `trimmed_mv` and `trimmed_slow_mv` at the comparator input, `untrimmed_mv` at the replica gate (the gate shift that nulls the output at the trim condition), and for reading `analog_position`, the position nearest the analog null, with `position_difference` from the trim position |
| `pole` | AC from vref at code 67 from a released operating point; ratio v(lpp, lpn)/v(sq, rp) | `fast_mhz`, `slow_mhz`, and for reading only `switch_kohm`, the highest on-resistance of the capacitor switches that are on in each mode, 1/(gds of NMOS + gds of PMOS) at that operating point; printed on the schematic only, because an extracted core has no device instances to probe |
| `noise` | .noise at code 67 from the released operating point, at v(lpp, lpn) and at the preamplifier's output, and an AC run for the preamplifier's gain | for reading only, per mode: `uv` (total), `lp_uv`, `preamp_uv`, `strongarm_uv`, `lowest_decade_uv`, `preamp_gain`, and the largest contributors by device |
| `release` | sleep falls just after a clock edge, code 67; latest time at which lpp, lpn or their difference is more than 1 mV from itself 20 symbols later at the same clock phase | `fast_ns`, `slow_ns` |
| `sleep` | asleep with the 60 MHz clock running, current from supply and reference | `current_ua` |
| `startup` | 10 µs supply ramp, then sleep and release; current of one beta-multiplier branch | `ramp_ua`, `release_ua` |
| `loop` | loop gain of the bias loops that set vcm, by double injection at a 0 V break and a 0 A source that the bench splices between the follower and vcm in its own copy of the netlist, from the released operating point | `phase_margin_deg`, `crossing_mhz`, `dc_gain_db` |
| `model` | its own block runs at the corner: AC for the squarer node's and both low-pass poles, a 4 GHz tone of the burst's mean square held 40 ns through 2 × 50 Ω, quiet runs at the trim code and 5 steps above it, .noise in each mode, and a 4-pulse burst at 400 mVpp on the whole detector | `burst_error_pct`, and for reading the fitted parameters, the model's window of amplitudes for 1e-3 and 1e-6 in each mode (`fast_1e6_mvpp` to `fast_1e6_high_mvpp` and the like) and its error rate at 400 mVpp (see The model) |
| `logic_bench` | the trim logic in Icarus around a behavioural detector with a flip point drawn from a fixed seed and two poles, behind a model of the comparator's logic clock gate: 808 cases in the four modes (each rate with and without dump) with exact checks, over the range, at its ends, of sleep and start, near half steps with the poles of ss, with dithered decisions (without dump), and of a change of `slow`, `dump` or both after done with unequal steps; then 1,000 noisy trials in each mode with Gaussian noise on every decision and a frozen flicker offset, sized from `.noise` at the trim condition at ff | `failures`, and for reading `fast_residue_sd_steps`, `fast_residue_worst_steps`, `fast_trials_over_one_step` and their slow twins |
| `logic_reset` | the trim logic in Icarus from unknown inputs, reset with the clock stopped, a search, a sleep and a reset in mid-search, with `dump` low and then high | `unknowns` |
| `logic_flow` | the logic through the stock OpenROAD flow for sky130hd (`flow/`), repaired at ss_n40C_1v60 and ff_100C_1v95 and timed at both ss and both ff Liberty corners with a 5% derate; then a gate-level run of the routed netlist in Icarus and `report_power` at ff_100C_1v95 on its activity | `slack_slow_ns` and `slack_fast_ns`, the worst of setup and hold over each pair, `violations`, routing DRC and antenna, `logic_sleep_ua`, and for reading `logic_awake_ua`, `logic_search_ua` and `hold_dout_*` |

The clock's kick moves each low-pass output by a few millivolts in common mode at every edge, which is why the release bench compares each instant with the same clock phase 20 symbols later rather than with a fixed final value.

## Trim logic

The trim search is a small synthesisable block, `trim_search` in `logic/trim_search.sv`, that sits beside the detector on the always-on supply and drives its code and `half_step` pins. With the RF input quiet it first runs a successive approximation on `dout` with `half_step` high, one bit a probe from the top, which finds the code c nearest the null. Each probe holds its code for six symbols and takes the majority of the decisions read on its last three clock edges, 3, 4 and 5 symbols after the code moved. Near the null a single decision can go either way in noise, so the logic then walks the grid of half steps from position 2c. At each position it waits three symbols and counts twelve decisions, and it moves one position towards the null while the majority agrees, up to three positions. When the majority turns, it keeps the upper of the last two positions if their counts add to more than twelve, since the noise dithers both counts alike, and the lower otherwise. The search takes at most 87 symbols after its start, 1.45 µs in fast mode and 5.4 µs in slow mode. When it is done the logic applies the trim plus 11 half steps, saturated at the top position, as the code and `half_step`, and raises `done`. doc/notes/trim-logic-counted-search.md gives the trials behind the count.

| Port | Direction | Function |
|---|---|---|
| `clk` | in | the detector's `clk_logic`, stopped low in sleep; `dout` is read on its rising edge, where it still holds the decision of the edge before |
| `rst_n` | in | asynchronous reset, low active; clears `done` and applies code 69 with `half_step` low, and begins no search |
| `start` | in | a search begins when `start` is seen high at a rising edge after it was seen low at the one before, so it must be held across an edge |
| `sleep` | in | the detector's sleep; while it is high `done` is low, and a search in progress goes back to its first probe after release |
| `slow` | in | the rate, which with `dump` sets the threshold steps |
| `dump` | in | dump mode, which with `slow` sets the threshold steps: 5.5 at either rate without dump, 6.5 fast and 5.5 slow with it |
| `dout` | in | the detector's decision |
| `code[6:0]` | out | the probe during a search, the threshold's code once done |
| `half_step` | out | the lowest bit of the position during a search and of the threshold once done |
| `done` | out | the threshold is applied and the search was not cut by a sleep |

The detector holds `dout` low while it sleeps, and the comparator stops `clk_logic`, so no cell of the logic sees a clock edge then. The logic therefore clears its wake count and holds `done` low from `sleep` without a clock. After release a probe counts only once two clock edges have seen `sleep` low, so that its first vote reads a decision made about four symbols after the low-pass outputs were let go. The logic stops its own clock with the library's clock gate (`logic/clock_gate.sv`, a dlclkp) once a search is done and the wake count is full, and opens it again for a change of `start`. Once done it applies the threshold from the held trim, `slow` and `dump` without a clock, so a change of mode still moves the threshold. A finished trim is kept through any sleep, and only a new start or a reset clears it. doc/notes/trim-logic-sleep.md, doc/notes/trim-logic-settling.md and doc/notes/trim-logic-sleep-power.md give the reasons.

In the transistor benches the same RTL runs inside ngspice through d_cosim and Icarus (`logic/cosim/trim_search_cosim.sv`, one input vector and one output vector), clocked by `clk_logic`, with its inputs read through adc_bridges of 10 ps, 300 ps through the logic, and outputs of 100 ps edges that drive the code pins through 1 kΩ, as the code sources of the other benches do. `bakdet/detector.py` writes that deck, starts the search on the second clock edge, reads each probe and walk position from the transient, replays the logic's rules on its decisions, and halts the transient one symbol after `done`.

The block goes through the kit's stock OpenROAD flow for sky130hd with `make flow` (`flow/`). The flow repairs at ss_n40C_1v60 and ff_100C_1v95, where setup and hold are worst, and `flow/report.tcl` times the routed design at all four of the ss and ff Liberty corners at 1.60 and 1.95 V, -40 and 100 C, with a 5% derate on every delay, at the 60 MHz symbol clock. dout's input delays come from transistor runs against `clk_logic`, 0.43 ns at the earliest and 3.1 ns at the latest with margin (`flow/trim_search.sdc`). The flow then runs the routed netlist in Icarus with the kit's cell models behind a model of the comparator's clock gate, through a search, 240 symbols awake after done and 240 asleep with the clock running, and `report_power` at ff_100C_1v95 reads each window's activity (`flow/power.tcl`). The flow maps no half-adder cells, buffers no ports and builds its clock tree of clkbuf_4, which cut the logic's leakage.

## Layout

The drawn core, `bakdet_core`, holds the squarer, its replica, the low-pass amplifier and their sleep devices. `layout/core.py` draws it with gdstk. It reads every size (w, l, m and the `.param` values) from `spice/core.spice` and the files that it includes, draws the resistors and MIM capacitors with the kit's own Magic generators, draws the transistors itself, and places and wires them, so a resize in the schematic needs no edit of the script. `make layout` then runs `signoff run signoff/core.toml`: DRC in KLayout and Magic, extraction with capacitance, LVS in Netgen, and the pole bench on the extracted core with the bias, trim ladder and comparator included as schematics (`benches/pole.py --core`).

![The drawn core](doc/layout.png)

*The drawn core, plotted by `make layout-plot` on commit 14f5670. The transistor groups and gate resistors sit in one row between two routing channels, and the capacitors and load resistors in a row above.*

Each transistor group sits in its own tap ring. Every net has one metal-3 track in each channel that it needs: devices reach their tracks on metal-1 stubs, the capacitors and load resistors on metal-4 stubs, and a metal-2 spine joins the two tracks of a net that needs both channels. The low-pass pair, its plate switches and its output equalizer are drawn upside down at the top of the row, so that their drains meet the capacitors in the upper channel without a spine, and each capacitor sits just above the tracks that pass under it.

| Devices | Arrangement |
|---|---|
| Squarer (SQP, SQN) and replica (RPA, RPB) | one row of 12 um fingers, SQP RPA RPB SQN SQN RPB RPA SQP, a dummy at each end, every device centred on the middle |
| Squarer and replica footers | FSQ FRP FRP FSQ, six fingers each |
| Triode loads | LSQ LRP LRP LSQ, 11 um fingers, a dummy at each end |
| Low-pass input pair | INP INN INN INP, two 9 um fingers each, a dummy at each end |
| Gate resistors | dummy, RGA, RGP, RGN, RGB, dummy |
| Load resistors | dummy, RLP, dummy, RLN, dummy, under one vdd strap |
| Pole capacitors | CSLOWA CGP CFIXA, the load resistors, then CFIXB CGN CSLOWB as their mirror image |
| Input capacitors | CCP CRA, then CRB CCN as their mirror image |
| sq, rp, lpp, lpn | each pair's tracks of one length and with the same neighbours: sq and rp on neighbouring tracks with an empty track outside each, lpp and lpn each between two empty tracks, two apart, lpp on the inner one; in the extracted netlist of the run in Results lpp and lpn see 15.0 and 16.4 fF to vss, sq and rp 8.8 and 9.2 fF; with 6.7 µm ground capacitors, before they shrank to 5.3 µm, lpp and lpn saw 43.6 and 44.9 fF to ground in fast mode with each slow plate counted with its own output |

A device that the schematic draws 7 um wide or more keeps fingers of 7 um or more, so that the fingers share its model bin. The squarer and replica are extracted with `l=0.18`, which stays in the 0.18 to 0.25 um length bin.

These figures come from `signoff run signoff/core.toml` in the run of commit 3d501a7 that the Results give, which ended SIGNOFF PASS. The pole is measured on the extracted core, with capacitance, and the bias, trim ladder and comparator as schematics.

| Figure | Value |
|---|---|
| Area, `bakdet_core.area_um2` | 16,147 um2 |
| Wiring capacitance, `bakdet_core.wiring_fF` | 905 fF |
| pole_fast at ss_cold, tt, ff_hot, limit 21 to 39 MHz | 23.30, 28.21, 35.54 MHz |
| pole_slow at ss_cold, tt, ff_hot | 5.66, 7.06, 9.42 MHz |
| DRC errors, KLayout and Magic | 0 |
| LVS | match |
| Planted fault `crowded_islands` (islands 0.2 um apart) | caught by DRC |

The dump switches and their wiring took about 5% of the fast pole, which the ground capacitors gave back by shrinking from 6.7 to 5.3 µm a side. The extracted core adds about 85 fF to each low-pass output, counted as in doc/notes/extracted-pole.md, much of it Magic's plate-to-plate capacitance of the MIM capacitors on top of the model's own, so the pole capacitors were sized on the extracted view. The core's schematic holds no wire-load estimates any more, and `signoff/bakdet.toml` simulates the extracted core in every bench.

## Noise and threshold margins

ngspice has no periodic noise analysis, so the noise at the comparator input is an estimate. The `noise` bench runs .noise at code 67 from the released operating point, with the comparator in its reset phase, and integrates the spectrum of v(lpp, lpn) from the symbol rate over 10^6 (60 Hz fast, 16 Hz slow) to 5 GHz. The trim is found once and held, so flicker noise is not removed at any frequency. We count an error rate near 1e-6 over a million symbols, and noise slower than that window acts as a drift of the held trim within it. Every further decade below the band would add about the power of the lowest decade (`lowest_decade_uv`, 0.45 to 0.76 mV rms), 3 to 5% of the total power. The top of the band is a decade past the squarer node's pole and over 100 times the low-pass pole.

The comparator's own noise is added in power. The preamplifier's devices are read from a second .noise run at its output and referred back through its gain (2.8 to 3.3). The StrongARM's pair is taken as integrating on about 50 fF to an integration gain near 4.5, which gives 4γkT/(C·G) at its input with γ = 1, and that too is referred through the preamplifier. Both are estimates and are small beside the rest.

| rms at the comparator input, estimate | tt | ss_cold | ff_hot |
|---|---|---|---|
| Fast mode, low-pass output | 3.49 mV | 2.50 mV | 4.11 mV |
| Fast mode, total with the comparator (`fast_uv`) | 3.51 mV | 2.53 mV | 4.13 mV |
| Slow mode, low-pass output | 2.75 mV | 1.97 mV | 3.23 mV |
| Slow mode, total with the comparator (`slow_uv`) | 2.77 mV | 2.00 mV | 3.26 mV |
| Preamplifier, referred to its input | 0.37 mV | 0.34 mV | 0.40 mV |
| StrongARM, referred to the preamplifier's input | 0.088 mV | 0.090 mV | 0.091 mV |

These come from `signoff sim signoff/bakdet.toml fast_ber slow_ber noise --corner tt,ss_cold,ff_hot --samples 0 --at vin_pp=0.4` on commit ca37427, with nominal devices and the extracted core, before the dump switches were drawn; they were not rerun with them. At ff_hot in fast mode the largest contributors are the bottom resistors of the two gate-bias dividers in the trim block (`xr_grep_bottom` 10.5% and `xr_gsq_bottom` 10.3% of the power) and the squarer and replica fingers (eight extracted fingers at 8.0 to 8.2% each, 65% together). Most of the fingers' share is flicker noise, whose 1/f corner at the low-pass output sits near 5 MHz, so the lower slow pole cuts the white noise of every device but not theirs. The same estimate, run at the trim condition and at each sample's null, sizes the noise of every trim (see How the detector is trimmed and judged). At ff, 1.8 V and 27 C it gives 3.87 mV on each decision in fast mode, of which about 2.1 mV is flicker slower than a whole search and stays frozen over it. No count of decisions can see that part, so it is the largest term of the trimmed offset.

The threshold is chosen from these figures. Both margins, the lowest one above the threshold and the threshold above the highest zero, each less the trimmed offset of the noisy trim, must be at least 4.75 sigma of the noise, which for Gaussian noise is about 1e-6 a symbol. The symbol before counts: a one leaves about a tenth of its level at the next deciding edge at ss_cold, where the fast pole is lowest, so the zeros after a one sit nearest the threshold there, and the ones after a zero at ff_hot, where the signal is smallest. No whole number of steps holds both, so the threshold is 5.5 steps above the trim, and the gate-bias dividers' bottom resistors were cut from 2.46 to 1.46 kΩ for 3% less noise (doc/notes/threshold-intersymbol.md, with the attempts that led there).

The levels are read by `fast_ber` and `slow_ber` at 400 mVpp with nominal devices on the extracted core, in the runs on commit ca37427 named above, by kind of symbol before, just before each deciding edge. Each of those runs trims in noise, so its threshold sits off the null plus 5.5 steps by what its trim left, and the table takes the levels against the null plus the steps, less that residue in steps (`trim_residue_mv`, -0.07 to -0.02 mV in fast mode and 3.2 to 3.6 mV in slow mode, where the frozen flicker drawn for the nominal slow trim moved it by a half step). The offset is the larger end of mean and 3 sigma of offset_trimmed (slow mode: offset_trimmed_slow) in the run of commit 1a8cb8a, and the larger of the two corners at tt, where those rows are not run. `scripts/threshold_runs.py` writes `tables/threshold_runs.csv` from those runs, and `scripts/margins.py --steps 5.5 5.5` prints the table.

| Corner | Mode | Steps | Zero after zero | Zero after one | One after zero | One after one | Offset, 3 sigma | Noise sigma | Zero margin | One margin | Levels from |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | fast | 5.5 | -37.6 mV | -32.3 mV | 46.9 mV | 52.2 mV | 9.61 mV | 3.51 mV | 6.46 | 10.62 | `fast_ber` at 5.5 steps |
| ss_cold | fast | 5.5 | -29.0 mV | -21.2 mV | 47.8 mV | 55.7 mV | 6.44 mV | 2.53 mV | 5.83 | 16.37 | `fast_ber` at 5.5 steps |
| ff_hot | fast | 5.5 | -39.5 mV | -37.4 mV | 33.3 mV | 35.4 mV | 9.61 mV | 4.13 mV | 6.72 | 5.74 | `fast_ber` at 5.5 steps |
| tt | slow | 5.5 | -37.5 mV | -32.2 mV | 45.8 mV | 51.2 mV | 9.61 mV | 2.77 mV | 8.13 | 13.04 | `slow_ber` at 5.5 steps |
| ss_cold | slow | 5.5 | -29.3 mV | -20.8 mV | 46.0 mV | 54.5 mV | 6.44 mV | 2.00 mV | 7.19 | 19.77 | `slow_ber` at 5.5 steps |
| ff_hot | slow | 5.5 | -39.5 mV | -37.6 mV | 32.3 mV | 34.2 mV | 9.61 mV | 3.26 mV | 8.60 | 6.97 | `slow_ber` at 5.5 steps |

The worst margins are 5.74 sigma in fast mode and 6.97 sigma in slow mode, both on the ones after a zero at ff_hot. The step no longer moves with temperature: the gate-bias dividers are drawn 2.85 µm wide, so their head resistance, which has no temperature coefficient, is 8% of each, and the step reads 156.16, 156.10 and 155.91 µV at -20, 27 and 85 C, where 0.35 µm wide resistors gave 157.58, 156.19 and 153.97 µV. These come from settled runs of the whole detector at codes 64 and 72, tt, 1.8 V, nominal devices, with the extracted core of commit a73bfb3, written by a scratch script with `bakdet/detector.py` and not kept.

Every run in the table decided all its symbols without error.

## The model

`bakdet/model.py` writes the low-pass output as lp(t) = G·k·(h_sq ∗ h_lp ∗ v²)(t) + V_os. Here v is the source's open-circuit differential voltage, h_sq and h_lp are one-pole responses of unit DC gain at the squarer node's pole and the low-pass pole of the mode, G·k is the conversion from the source's mean square to volts at the comparator input, and V_os is the trimmed offset. A symbol is decided at its end against the threshold, 5.5 steps above the trim, with Gaussian noise of the mode's sigma from the noise estimate and the trimmed offset at the end of its range that hurts that symbol. What is left of the three symbols before adds to its level, and the error rate is the mean over the 16 histories, as on random data. The noise is an estimate from .noise, so every error rate of the model is an estimate too.

The `model` bench fits the model at each corner from its own runs on the same netlists as every other bench, then checks it on a burst of 4 pulses at 400 mVpp in fast mode on the whole detector with the trim held, after a trim with noise like every other bench's. The conversion comes from a 4 GHz tone held for 40 ns through 2 × 50 Ω and the coupling capacitors, at the mean square of the burst's symbol (51.7 mV peak), because an AC run is linear and can't give a second-order term, and a tone at the pulses' crest compresses the low-pass stage (doc/notes/model-tone-amplitude.md). The squarer node's pole is read with the inputs driven, so that the gates' common mode does not leak into it (doc/notes/model-squarer-pole.md). The model takes the specification's 10 mV bound as its 3-sigma trimmed offset, because the bench runs with nominal devices. The figures below come from the run of commit 3d501a7 that the Results give.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion G·k | 62.6 V/V² | 60.5 V/V² | 51.1 V/V² |
| Squarer node's pole | 285 MHz | 268 MHz | 311 MHz |
| Low-pass pole, fast and slow | 28.21, 7.06 MHz | 23.30, 5.66 MHz | 35.54, 9.42 MHz |
| Chain gain and threshold step at the comparator | 44.2, 6.89 mV | 34.4, 5.42 mV | 46.7, 7.20 mV |
| Trimmed offset of the nominal part | -0.03 mV | -0.02 mV | 0.03 mV |
| Dump's end after the edge, `dump_end_ns` | 1.51 ns | 2.15 ns | 1.23 ns |
| Noise sigma, fast and slow, estimate | 3.51, 2.77 mV | 2.53, 2.00 mV | 4.13, 3.26 mV |
| Burst peak, transistors and model | 90.2, 92.7 mV | 80.0, 83.5 mV | 81.0, 82.2 mV |
| burst_error_pct | 2.84% | 4.36% | 1.41% |

The error rate is not monotonic in amplitude. It falls while the ones clear the threshold, and rises again once the residue of the ones before a zero lifts that zero towards it, so each rate is reached over a window of amplitudes (doc/notes/model-error-rate-window.md). Fast mode has 4 pulses a symbol at the fast pole, slow mode 16 at the slow pole.

| Model, offset at its 10 mV bound | tt | ss_cold | ff_hot |
|---|---|---|---|
| Fast mode, error rate 1e-3 | 329 to 802 mVpp | 308 to 534 mVpp | 369 to 1294 mVpp |
| Fast mode, error rate 1e-6 | 347 to 650 mVpp | 323 to 431 mVpp | 391 to 1001 mVpp |
| Fast mode, error rate at 400 mVpp | 4.2e-12 | 1.0e-7 | 1.8e-8 |
| Slow mode, error rate 1e-3 | 322 to 768 mVpp | 303 to 502 mVpp | 359 to 1353 mVpp |
| Slow mode, error rate 1e-6 | 336 to 667 mVpp | 315 to 434 mVpp | 376 to 1146 mVpp |
| Slow mode, error rate at 400 mVpp | 9.6e-17 | 1.6e-8 | 1.5e-13 |
| Fast dump mode, error rate 1e-6 | from 342 mVpp | from 318 mVpp | from 381 mVpp |
| Fast dump mode, error rate at 400 mVpp | 3.9e-20 | 2.1e-17 | 2.0e-11 |
| Slow dump mode, error rate 1e-6 | from 328 mVpp | from 304 mVpp | from 369 mVpp |
| Slow dump mode, error rate at 400 mVpp | 1.4e-20 | 8.1e-17 | 1.7e-16 |

In dump mode the model holds no memory: a symbol's level is its own pulses' response from rest at the dump mode's deciding edge, and the threshold's steps count at the share r = 1 - exp(-2π·f_lp·(T - t_d)) that the static level regains between the dump's end t_d and the next edge. It leaves out the squarer's tail, so its dump windows have no upper edge up to 2 Vpp, the highest amplitude it takes; the transistors' upper edge is in Sensitivity. `make model` runs the bench at the three corners with nominal devices.

## Sensitivity

The detector's main figure is the smallest pulse decided without error at 1.62 V. The model gives it with noise, from the table above: at ss_cold, the corner at 1.62 V, an error rate of 1e-6 needs 323 mVpp in fast mode and 315 mVpp in slow mode, with the offset at its 10 mV bound, and the window closes again at 431 and 434 mVpp, where the residue of the ones before lifts the zeros. With `dump` it needs 318 and 304 mVpp and stays open up to 2 Vpp, the model's highest amplitude, because the model leaves out the squarer's tail.

The transistors give the window without noise in the symbols: `make sensitivity` bisects on `fast_ber`, `slow_ber`, `fast_dump_ber` and `slow_dump_ber` with nominal devices on the extracted core, each run after its own trim in noise, the lower edge in 10 mV steps and the upper edge in 200 mV steps from 400 mVpp up to a cap of 2,000 mVpp, and keeps every run in `tables/sensitivity.csv`. On commit c31751a, whose circuit is that of the run above, it found:

| Mode | Corner | No error from | to | Errors just outside |
|---|---|---|---|---|
| fast | ss_cold | 260 mVpp | 800 mVpp | 3 of 64 and 3 undecided at 250 mVpp, 15 of 64 at 1,000 mVpp |
| fast | ff_hot | 300 mVpp | 2,000 mVpp, the cap | 15 of 64 at 290 mVpp |
| slow | ss_cold | 240 mVpp | 600 mVpp | 8 of 24 at 230 mVpp, 7 of 24 at 800 mVpp |
| slow | ff_hot | 290 mVpp | 2,000 mVpp, the cap | 8 of 24 at 280 mVpp |
| fast with dump | ss_cold | 250 mVpp | 2,000 mVpp, the cap | 31 of 64 at 240 mVpp |
| fast with dump | ff_hot | 300 mVpp | 2,000 mVpp, the cap | 31 of 64 at 290 mVpp |
| slow with dump | ss_cold | 240 mVpp | 2,000 mVpp, the cap | 14 of 24 at 230 mVpp |
| slow with dump | ff_hot | 310 mVpp | 2,000 mVpp, the cap | 14 of 24 at 300 mVpp |

Without dump the window at ss_cold closes at 800 mVpp in fast mode and 600 mVpp in slow mode, every error a zero after a one. With dump no run up to 2 Vpp errs. The lower edges are set by the threshold. In dump mode a step counts at about 0.9 of its static size at the deciding edge (4.96 against 5.42 mV at ss_cold), so 6.5 steps there sit near the 5.5 steps of the mode without dump, and the lower edges come out within 10 mV of each other. The doc/datasheet.md table gives each mode's window at 1e-6 from the model beside these.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `squarer.spice`, `lpamp.spice`, `core.spice` (cell `bakdet_core`), `comparator.spice`, `trim.spice`, `bias.spice`, and the top level `bakdet.spice` |
| `benches/` | the benches behind the rows: `ber.py` (fast_ber, slow_ber, and with `--dump` fast_dump_ber and slow_dump_ber), `offset.py`, `pole.py`, `loop.py`, `release.sp`, `sleep.sp`, `startup.sp`, `model.py`, and `noise.py`, which no row judges and which also gives every trim its spectrum |
| `logic/` | the trim search `trim_search.sv` and its clock gate `clock_gate.sv`, its d_cosim wrapper under `cosim/`, its Icarus bench, behavioural detector, model of the comparator's clock gate and reset test under `bench/`, and `icarus.py`, which runs them |
| `flow/` | the logic's OpenROAD flow: `config.mk`, the SDC, the post-tree repair, the timing report, and the gate-level bench and power session of the sleep figure (`power_bench.sv`, `power.tcl`), run by `run.py` |
| `bakdet/` | stimulus, deck writer and the measurements that pick pole, trim code, offset, errors and settling, integrate noise spectra (`noise.py`), draw the trim's noise at the deciding edges (`trim_noise.py`), judge threshold margins (`margins.py`), read what a dump leaves (`dump.py`), the model of errors and noise (`model.py`), the sensitivity bisection (`sensitivity.py`) and the datasheet's reading of a sign-off run (`datasheet.py`) |
| `layout/` | `core.py`, which draws the core, and `plot.py`, which plots it |
| `signoff/` | the configurations, the locked limits (copied unchanged) and the pending list |
| `tables/` | gm/ID, fT, gds and inverter delay tables, written by `scripts/tables.py`, `threshold_runs.csv`, the levels, offset and noise behind the margin table, written by `scripts/threshold_runs.py`, and `sensitivity.csv`, every run of `make sensitivity` |
| `scripts/` | `tables.py`, `threshold_runs.py` and `margins.py`, which write and print the margin table, `sensitivity.py`, `datasheet.py` with its template and the three plot scripts, and `crossings.toml`, the configuration of `make crossings` |
| `doc/` | the datasheet and its plots, the design review, the crossings run, and a note for each design failure met |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
