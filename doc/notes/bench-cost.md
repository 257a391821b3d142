# Cost of the symbol and trim runs

With the extracted core, `.ci/run` took 42 and 46 minutes on 8 cores. Almost all of it was `fast_ber`, `slow_ber` and `offset`: about 7,200 core-seconds each for the two error benches and 5,300 for offset, against about 500 for everything else.

## Symbol runs

The pulses were PWL sources with a point every 10 ps inside each pulse. ngspice cuts its step to a tenth of the distance to the next breakpoint after each one and then doubles it, so it took 4 to 5 timepoints between two points of the source, about 450 a pulse. The fast symbol run at tt took 66,932 timepoints, most of them inside the pulses.

The pulse is now a behavioural source, the fifth derivative of the Gaussian written as a function of time in each slot, gated by a PWL source that is one over symbols of ones (`stimulus.pulse_sources`). Without breakpoints ngspice stepped straight over the pulses and read the low-pass output up to 60 mV wrong, so the gate source keeps breakpoints 40 ps apart inside each pulse and none between pulses. On the first 300 ns of the fast deck at tt, taking the same sources on a 10 ps grid as the reference, the settled low-pass output at the deciding edges read at most 0.68 mV low with a 40 ps grid, 0.57 mV with 60 ps, 1.63 mV with 80 ps, and 0.95 mV with the old PWL. The fast symbol run at tt now takes 22,213 timepoints. The counted trim search later lengthened every trim, so the grid went to 60 ps, which the same comparison had put as close to the reference as 40 ps. `fast_ber` at ss_cold with nominal devices then read its lowest one, highest zero and signal within 0.23 mV of the 40 ps grid on the same commit (47.76, -21.18 and 85.68 mV against 47.53, -21.20 and 85.46 mV), in three quarters of the time.

`signoff sim signoff/bakdet.toml fast_ber --corner tt --samples 0` then read 90.06 mV of signal, 55.49 mV for the lowest one and -34.13 mV for the highest zero, against 89.84, 55.28 and -34.12 mV with the PWL source in the fresh-clone run of commit 8dec55d. The first two slow samples at tt read 92.98 and 101.35 mV of signal against 92.86 and 101.30 mV.

## Trim search

Each probe of the trim search was a fresh ngspice run, and reading the netlist and the kit's models took about 7 s of each 12 s probe. The search now runs in one ngspice process in pipe mode (`detector.Session`): the deck is read once, and each probe sets the code with `alter` and runs its transient. The circuit is not read again, so the mismatch draw stays that of the header's seed, as it was across fresh runs of the same deck. `signoff sim signoff/bakdet.toml offset --corner tt --samples 2` read the same trim codes and trimmed offsets, to the last printed digit, as the run of commit 8dec55d (94 and 71, -4.3435 and -4.84401 mV).

## Dump mode's runs

The dump rows add twelve trimmed runs, `fast_dump_ber` and `slow_dump_ber` at 400 mVpp and 1.4 Vpp at every corner, about 2,300 core-seconds. The drawn dump switches and the comparator's sequencer also made every transistor run slower: in the fresh-clone run of commit eea0247 `fast_ber` averaged 165 s a run against 123 s before, and `offset` 60 s against 46 s. That run took 38 minutes, its spec phase 1,813 s and its planted faults 333 s, of which a fault in the dump's delay line, judged by three `fast_dump_ber` runs, took nearly all.

The delay line now rests without dump, which cut the fast trim transient at tt from 8,560 to 7,975 timepoints, and the planted dump fault moved into the trim logic (`dump_steps_fast`, dump steps taken in slow mode only), which the logic bench catches in about 20 s. No sample, corner or row was dropped.
