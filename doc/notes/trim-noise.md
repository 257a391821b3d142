# Noise in the trim search, and its cost

## Design

In the part every decision of the trim search near the null carries the noise at the comparator input, a few millivolts rms against a step of about 7 mV. The benches that trim (`fast_ber`, `slow_ber`, `offset` and `model`) therefore run their trim transient with seeded noise at the comparator input. The IP's netlists stay as they are. The trim deck includes a copy of the top level, written in the run's folder, in which the comparator's `lpp` input moves to a net of its own, `lpp_noisy`, and a PWL source `Vtrim_noise` joins the core's `lpp` to it (`bakdet/trim_noise.py`). A top level without the comparator's line makes the splice fail. The symbol runs and the held runs include the plain top level and see no noise.

The low-pass nets sit upstream of the source, so the low-pass output that the trim reads is free of the injected noise. It still moves with the comparator's decisions through the kickback into `lpp`. Between a noiseless and a noisy trim of the same sample along the same probes, the output of a probe moved by up to 0.3 mV. The chain gain that `fast_ber` reads from two probes one step apart read 43.8 before and 45.2 now, at tt with nominal devices.

## The spectrum at the trim condition

Before each trim the bench runs the noise bench's own `.noise` in the trim's mode, from the released operating point, at the code just below the null of the low-pass output, which a search of operating points finds first (`trim_spectrum` in `benches/noise.py`, and the note "Noise of the trim away from the null"). It runs on a copy of the header with its temperature and supply lines set to 27 C and 1.8 V. The copy keeps the seed, the models and every other line, so the run draws the sample's mismatch. It works in a folder of its own, `trim_noise_fast` or `trim_noise_slow`, so the model bench's noise runs at the corner keep their files. We take the density of v(lpp, lpn) over the noise bench's band, from the symbol rate over 10^6 to 5 GHz, and the comparator's own part referred to its input as the noise bench refers it. At ff_hot with nominal devices the trim's rms per decision, 3.872 mV in fast mode, equals the noise bench's `fast_uv` at 1.8 V and 27 C, and the noise bench prints the same figures as before.

## The values at the deciding edges

The comparator sees the noise only at its deciding edges, once a symbol, so the bench draws one value per rising clock edge of the trim transient, N values for a transient of N symbols. Sampling folds the whole band into the band below half the symbol rate fs. Each frequency f of that band gathers the density at m·fs ± f for every multiple of the rate up to 5 GHz, integrated exactly on the power-law segments between the points of the sweep. We split the folded band at fs/N, one cycle a sequence.

| Part | Band of the folded spectrum | Drawn as |
|---|---|---|
| Frozen | fs/10^6 to fs/N | one Gaussian offset for the whole trim |
| Moving | fs/N to fs/2, a bin around each harmonic j·fs/N | Gaussian cosine and sine parts of each harmonic |
| Comparator | its rms referred to its input | a fresh Gaussian value at every edge |

The variance per decision is the sum of the three parts, the whole band's power. At ff_hot, 1.8 V and 27 C, in fast mode with nominal devices, the parts come out as below. The frozen part of 90 edges matches the flicker below 0.67 MHz, which is slower than a whole search.

| rms | 45 edges | 90 edges |
|---|---|---|
| Per decision | 3.872 mV | 3.872 mV |
| Frozen | 2.267 mV | 2.085 mV |
| Moving | 3.115 mV | 3.240 mV |
| Comparator | 0.386 mV | 0.386 mV |

The generator's seed comes from `SIGNOFF_SEED`, which is empty for nominal devices, and the name `trim noise fast` or `trim noise slow`, so each sample and mode has its own draw and a rerun repeats it. The PWL has one point at each deciding edge, the instant at which the clock's 100 ps rise is half way, and straight lines between. After the run the bench reads v(lpp_noisy) − v(lpp) back at every edge that the run reached and fails if one value is more than 1 µV from its draw. Each trim prints `trim_noise_sigma_mv`, the rms per decision, `trim_noise_frozen_mv`, the frozen value drawn, and `trim_noise_rms_mv`, the rms of the whole sequence drawn.

## Reading the counted search

The trim logic now follows its successive approximation with a counted walk on the half-step grid (doc/notes/trim-logic-counted-search.md). The benches read it by position, p = 2 × code + half_step.

1. Every position that the logic held between the start edge and `done` is one window, and each window must last exactly its number of symbols, six for a probe and 15 for a walk position. The probe's three votes and the walk's 12 counted decisions are the reads of `dout` on the window's last symbols.
2. The threshold position T that the logic applies once done gives the trim position t = T − 11. A threshold at 255, where the logic saturates it, can't give t and fails the run.
3. The probes and the walk are replayed with the logic's rules, from trial 64 to the position where the walk ends. Each window must sit where the replay puts it, t must be one of the walk's positions, and it must be the one where the replay ends.
4. The figures of each position are read over its last symbol. A position that a probe held and the walk held again keeps the walk's figures. `gains` takes the nearest probed positions either side of t.

The deck's stop comes from the parameters of `logic/trim_search.sv`, the seven probes and the longest walk of three positions, 90 symbols with the two symbols before the start edge and one after `done`. ngspice halts the transient when `done` rises (`stop when` in the control block) and resumes it for one more symbol, so a walk of two positions ends at 75 symbols. Of the eight noisy trims in the runs of the cost tables below, five ended at 75 symbols and three at 90.

## The offset bench

The trimmed offset rows are judged at ss_cold and ff_hot only, so the bench trims only at the corners that its command line lists (`--trim-corners ss_cold,ff_hot`). At those corners one noisy trim in fast mode serves both held runs. Each holds the trim position, its code and half step, at the corner, and the two modes now write files of their own names. The untrimmed offset comes from the trim's probes. At any other corner the bench prints a line saying that no trim was run there and why. It finds the analog null from the low-pass output alone, with settled runs at the trim condition in one session (`measure.find_flip` on the sign of the output), and interpolates the gate shift between the two positions nearest the null. At tt the two samples we ran read the same untrimmed offsets as the noiseless trims of the parent commit, -0.808 and 2.228 mV. The bench prints `trim_position` beside `analog_position`, the position nearest the analog null, where both exist, and the codes as before.

## Cost

We measured on the shared machine, one ngspice per run, with the load of the other workers changing from minute to minute. Timepoints repeat exactly from run to run, but the CPU time of one deck moved by up to 20% between runs, so we compare CPU only between runs made at the same time.

| Fast trim transient at tt, nominal devices | Symbols | Timepoints | Timepoints a symbol |
|---|---|---|---|
| Old search, no noise, step cap a 32nd of a symbol | 45 | 5,953 | 132 |
| Old search, noise, a 32nd | 45 | 6,102 | 136 |
| Old search, noise, a 16th | 45 | 5,733 | 127 |
| Counted search, no noise, a 16th, halted after `done` | 75 | 9,435 | 126 |
| Counted search, noise, a 16th, halted after `done` | 75 | 9,783 | 130 |
| Counted search, noise, a 32nd, halted after `done` | 75 | 10,456 | 139 |
| Counted search, noise, a 16th, run to the stop | 90 | 11,566 | 129 |

| Two decks run at the same time | CPU |
|---|---|
| Old search, a 32nd, without and with noise | 30.6 s, 29.6 s |
| Old search with noise, a 32nd and a 16th, twice | 25.4 s and 23.2 s, 29.6 s and 27.3 s |
| Counted search, a 16th, halted, without and with noise, three times | 41.3 s and 46.8 s, 37.1 s and 44.6 s, 36.2 s and 39.5 s |
| Counted search, halted, without noise and with a 0 V source in place of the PWL, twice | 45.5 s and 43.1 s, 39.5 s and 39.1 s |
| Counted search with noise, halted with a 32nd and run to the stop with a 16th | 52.1 s, 57.2 s |
| Slow trim, old search with noise, a 32nd and a 16th | 32.0 s, 30.0 s |

Per symbol, with the deck's reading of the netlist, the counted search took 0.48 to 0.55 s without noise and 0.53 to 0.62 s with it. The noise source adds 3.7% of timepoints and 3% of Newton iterations, but 9 to 20% of CPU. A 0 V source costs nothing, so the extra time comes with the moving input, not with the source's branch. Points at the start of each clock edge, where the clock source already has a breakpoint, took more timepoints than points in the middle of the edge (6,667 against 6,102), so the points stay in the middle. Four fifths of the timepoints fall in the 3 ns after the clock's two edges, where the comparator decides and resets, which leaves the step cap little to gain beyond a 16th of a symbol.

| Cut | Effect |
|---|---|
| Halt the trim one symbol after `done` | 75 symbols in place of 90 when the walk ends on its second position |
| Step cap of the trim a 16th of a symbol in place of a 32nd, 1.04 ns fast and 3.9 ns slow | about 8% less CPU in fast mode and 6% in slow mode, with every probe's output and decision the same to the last printed digit in both modes |
| No trim in the offset bench at tt | a sample there takes 17 s in place of 50 s |
| Save every vector of the trim in place of the 17 it reads | the same timepoints and no less CPU, 32.1 s against 29.6 s for the 17 a minute before, so the list stays |
| Step cap of the symbol runs 1 ns in place of 0.5 ns | 2.5% fewer timepoints, left at 0.5 ns |

The noise run of one trim, the released transient and the noise and AC runs from it, took 10.7 s, of which about 7 s is reading the netlist and the kit's models twice. Leaving out the per-device vectors would save about 1 s, but the noise bench's sum over devices checks those, so we kept them.

Each bench below ran in a copy of the parent commit and in this branch at the same time, one job each. The offset figures are per sample.

| Run | Before | After |
|---|---|---|
| `fast_ber`, tt, nominal, 0.4 Vpp | 113 s | 143 s |
| `fast_ber`, ff_hot, nominal, 0.4 Vpp | 106 s | 111 s |
| `slow_ber`, tt, nominal | 155 s | 188 s |
| `offset`, ff_hot | 45 s | 83 s |
| `offset`, tt | 50 s | 17 s |
| `model`, tt | 92 s | 107 s |

The offset bench at ss_cold took 47 s a sample before and 67 s after, in runs that did not pair. Over the sign-off run, with 30 offset samples at each corner, 18 runs of `fast_ber` (nominal at 0.4 and 0.3 Vpp and four samples at 0.4, at each corner), 12 of `slow_ber` and 3 of `model`, we estimate the four benches' CPU as below. For `fast_ber` we take the mean of its tt and ff_hot runs at every corner, and for `slow_ber` and `model` their tt runs. The estimate is as good as the spread of the runs above, about 20%.

| Bench | Before | After |
|---|---|---|
| `offset` | 4,260 s | 4,990 s |
| `fast_ber` | 1,970 s | 2,290 s |
| `slow_ber` | 1,850 s | 2,260 s |
| `model` | 280 s | 320 s |
| Together | 8,360 s | 9,860 s |

The 1,500 CPU-seconds more come to about 3 minutes of the sign-off run if the benches share the 8 cores evenly. On the 34 minutes of the last whole run that would pass the 35 minutes that CI allows, so the run needs cuts beyond those above. Two that keep every row were measured or counted. The breakpoint grid inside each pulse of the symbol runs, 60 ps in place of 40 ps, took 22% fewer timepoints and 16% less CPU in the fast run at tt (71.4 s against 59.7 s at the same time), and moved the low-pass output at the deciding edges by at most 0.35 mV. We left it at 40 ps, since every error row reads those levels. Running the offset bench's two held runs in one session would save one reading of the netlist, about 3.5 s a sample.
