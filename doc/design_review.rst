Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reviewers who worked
concrete cases by hand through it. Nothing was simulated in that review. Each finding below names the
failing case, how serious it is, what we changed, and the bench or run that now covers it. A second
round of cases, read from the plan and the specification only, follows in its own table; each of those
was run on the circuit where the circuit exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Driving AC from vref through the ladder and gate networks adds the R_g·Cc pole (1 to 3 ns) to the
       reading, so a 28 MHz low-pass pole reads 23 to 27 MHz at tt and below 21 MHz at ss_cold.
     - serious
     - The pole is the -3 dB point of v(lpp, lpn)/v(sq, rp) from one AC run, so only the low-pass stage
       is measured. The four nets keep their names in the core.
     - ``pole`` bench, row pole_fast, every corner
   * - 2
     - A StrongARM pair sized for offset loads the pole node with 20 fF in reset and up to 150 fF while
       deciding, so the pole moves with the clock and each edge kicks about 130 fC into the node.
     - serious
     - A resistively loaded preamplifier sits between the low-pass node and the StrongARM, and the pole
       capacitance is mostly MIM across the outputs. Pole, offset and release run with the clock running.
     - ``pole``, ``release`` and ``offset`` benches
   * - 3
     - The conversion gain of the squarer cannot come from an AC or a step run (AC is linear, and a step
       decays through R_g·Cc), and the square-law formula underestimates it in moderate inversion, so the
       model's burst peak would be 29 to 36% low.
     - serious
     - The model's conversion gain is measured with a 4 GHz tone of known mean square through the real
       input network.
     - ``model`` bench, row model_agreement at every corner
   * - 4
     - A one-pole model overstates a burst's crest by 10 to 19%, because the squarer node adds a pole near
       0.3 to 0.7 ns.
     - serious
     - The model has two poles, squarer node and low-pass, both fitted from the pole run.
     - row model_agreement and the model's unit tests
   * - 5
     - Sleep release took 70 to 85 ns at ss_cold against 66.7 ns: clamped bias emptied the coupling
       capacitors, the gate networks then settled slowly, and floating Cs plates were kicked to -0.5 V.
     - serious
     - A keeper of at most 1 µA holds vcm in sleep, the pole capacitors sit across the outputs, equalizers
       short sq to rp and lpp to lpn until the first clock edge after release, and the Cs plates are shorted
       to their own outputs in fast mode. The row measures both outputs and their difference.
     - ``release`` bench, rows release_fast and release_slow, every corner
   * - 6
     - With the triode loads' gates at vss, the squarer gain rose 32 to 64% from the trim point to
       ss_cold, and the load and low-pass offsets that the trim cancels through that gain came back as 10
       to 23 mV (3 sigma) against 10 mV.
     - serious
     - The load gates sit at vgp from a diode-connected PMOS on a constant-gm current, so the load follows
       the bias resistor. Load and low-pass pair W·L are at least 20 µm².
     - ``offset`` bench, row offset_trimmed at ss_cold and ff_hot; the trimming benches print the
       squarer gain
   * - 7
     - At ss, 1.62 V, 85 C the squarer current rose while a gate-at-vss load barely strengthened, so sq
       fell to 0.5 to 0.86 V and the low-pass tail lost its headroom.
     - serious
     - The vgp bias of finding 6 keeps the load's drop near 0.3 V; sq must stay at or above 0.95 V there.
     - ``make crossings`` (ss, 1.62 V, 85 C); the trimming benches print sq's voltage
   * - 8
     - With the fast threshold at 4 steps, ones at ff_hot clear it by 10.1 mV, less than the 10.3 mV of
       trimmed and comparator offsets together.
     - serious
     - The fast threshold is 3 steps, set from the measured settled signal.
     - rows fast_errors and slow_errors; the stretch row fast_300mv is printed
   * - 9
     - The gate resistors load the gates against Cgg at 4 GHz, so 0.85 of v² reaches the gates, not 0.90.
     - minor
     - The gain budget uses 0.85, and the model's tone run includes the input network.
     - ``model`` bench (pending)
   * - 10
     - The pole window left out the MIM's edge term and the passives at the opposite temperature; over the
       crossings RL·C spans 0.73 to 1.34 of typical.
     - minor
     - The fast pole is aimed at 28.4 MHz. A crossing that misses is listed with its figure.
     - ``pole`` at the three corners in CI; ``make crossings``
   * - 11
     - Offset terms were misstated (ladder DNL, comparator pair at short L, the squarer's fT at L = 0.18 µm).
     - minor
     - Budget corrected; the preamplifier divides the latch's offset; the squarer's fT is stated.
     - ``offset`` bench, row offset_untrimmed
   * - 12
     - A pulse source sampled every 5 ps through the whole run forces about 240k breakpoints.
     - minor
     - Breakpoints only inside pulses.
     - ``tests/test_stimulus.py``; CPU time of ``fast_ber`` in the results table

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In slow mode at ss, 1.62 V, -20 C the outputs sit near 0.87 V, where a standard-Vt switch for Cs
       hardly conducts, so the slow pole stays near 22 MHz while no row judges it.
     - serious
     - The Cs switch conducts at the outputs' common mode at every corner, and a row of our own holds
       the slow pole to 7.5 MHz within 30%.
     - ``pole`` bench, row pole_slow, every corner
   * - 2
     - A trim search that sees only the comparator's sign finds the two codes between which the decision
       flips, not the nearer one, so the residue is one-sided (mean 3.5 mV), and mean plus 3 sigma exceeds
       10 mV.
     - serious
     - The trim logic holds ``half_step`` high during its search, so the flip marks the nearest code,
       and offset_trimmed runs with the code that the logic finds inside ngspice.
     - ``logic_bench``; rows offset_trimmed and offset_trimmed_slow
   * - 3
     - The symbol clock keeps running in sleep, so an ungated input inverter and sequencer clock nodes
       draw dynamic current (1.2 µA for every 10 fF at 60 MHz) that a static sleep deck never sees.
     - serious
     - The sleep deck runs the 60 MHz clock. The clock is gated with sleep at its first gate and the
       sequencer is reset from sleep.
     - ``sleep`` bench, row sleep_current at ff_hot
   * - 4
     - An AC analysis has no clock edge, so the equalizers' state at the operating point is whichever
       latch solution the solver finds; an equalizer left on makes a 17 MHz pole read 22.7 MHz. Code 127
       also drives the outputs 0.44 V from their working point.
     - serious
     - Held. Without help the slow-mode operating point had eq fully on, and a ``.nodeset`` on the
       latch alone was dropped by gmin stepping, leaving eq at 0.33 V at ss_cold. The pole bench now
       sets every node from a short transient that has released the sequencer, and refuses the run
       unless eq is below 10% of the supply. The code is 67 (mid-scale plus three steps), close to the
       working point.
     - ``pole`` bench, every corner

Changes to the plan since the review
------------------------------------

Simulation of the first cut changed the plan in the places below. The first five were then reviewed
in the same way as the plan, by a reviewer who had no part in them, with hand calculation and short
runs at the corners and crossings; that review follows this table. The monitor loop on vcm came out
of that review and has not had one of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Change
     - Why
     - Run that shows it
   * - Triode loads and their vgp diode are pfet_01v8_lvt.
     - A standard-Vt diode leaves the loads only 0.4 V over threshold at 1.62 V, so a 0.3 V drop is not
       deep triode and the squarer gain moved by a factor of two over the corners.
     - ``fast_ber`` prints the squarer gain at every corner
   * - vcm comes from an exact copy of one squarer device, and the trim dividers are 2.5 kΩ at the vcm
       end (5 kΩ at first).
     - A 10 µA diode and 21 kΩ dividers gave vcm a 50 ns time constant into the gate networks, and the
       squarer gain followed it after release. The narrow diode also set the squarer current 2.5 times
       too high.
     - ``release`` bench
   * - The beta multiplier drives one branch, which feeds NMOS and PMOS rails for vcm, vbn and vgp.
     - The 100 µA vcm mirror inside the multiplier's loop slowed its settling to about 100 ns.
     - ``release`` and ``startup`` benches
   * - Most of the fixed pole capacitance (230 fF) goes from each output to vss, with 52 fF across.
     - The comparator's clock kicks both outputs by about 20 mV of common mode at each edge, and a
       capacitor only across the outputs gives the common mode nothing. The common mode still settles
       in about 3 ns.
     - ``pole`` and ``release`` benches
   * - vgp rests at vss in sleep, with its diode switched open.
     - Rising from below at release is faster than slewing down from vdd. The footers hold the squarer
       current at zero in sleep.
     - ``sleep`` and ``release`` benches
   * - A monitor loop sets the squarer current: a copy of one squarer device on half a squarer load at
       vgp is compared with a half load carrying a reference current, and an amplifier trims the copy's
       source current until the two drains match. vcm follows the copy through an lvt follower.
     - A diode-connected copy sits at 0.7 V of drain while the squarer drains sit near vdd - 0.3 V, so
       DIBL let the squarer carry up to twice the copy's current at ff and the chain gain reached 92.
     - ``fast_ber`` prints the squarer and chain gain at every corner; ``offset`` at ff_hot

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The vcm copy did not set the squarer current: 226 against 141 µA at ff_hot and 59 against 69 µA at
       ss_cold, so the squarer gain ran from 3.3 to 12.3. At ff_hot one trim step was 17.8 mV at the
       comparator, and the rounding residue alone gave 15.4 mV of 3 sigma against 10 mV.
     - serious
     - The squarer and its copies are written with literal sizes, so they share one model bin, and the
       monitor loop sets the squarer current.
     - ``offset`` at ss_cold and ff_hot; ``fast_ber`` prints the gains
   * - 2
     - The loop that sets vcm is a feedback amplifier, and no bench shows its stability.
     - minor
     - The ``loop`` bench splices a 0 V break and a 0 A injection source between the follower and vcm
       into its own copy of the netlist (first circuit, item 4, below), and reads the loop gain by Middlebrook's double injection from the released operating
       point. A row of our own holds the phase margin to at least 45 degrees.
     - ``loop`` bench, row vcm_loop_margin, every corner
   * - 3
     - Figures in the notes and netlist comments were taken without ngspice's hsa mode, which sign-off
       uses and which moves the ss and ff results.
     - minor
     - The squarer and its copies are now written with literal sizes (the cause, a model bin edge at
       L = 0.18 µm, showed only in hsa mode), and the gains in the squarer's comments are from hsa runs.
       Older notes say where their figures were taken without it.
     - ``fast_ber`` prints
   * - 4
     - The fast pole reads 21.7 to 22.0 MHz at two crossings (typical devices with passives high at
       85 C, and ss at 1.62 V, 85 C) before extraction, and about 24 fF of wiring on each output would
       take it below 21 MHz.
     - minor
     - Kept for the drawn core, whose extracted pole is a row, and for the crossings run.
     - pending with the layout and the crossings
   * - 5
     - The 0.35 µm-wide resistor at the vcm end of each trim divider has a large head mismatch, about
       0.5 mV of offset drift at a chain gain of 47.
     - minor
     - Not changed yet. The resistor is still 0.35 µm wide (2.5 kΩ, not the 5 kΩ this table gave
       first); the offset rows pass with it at ss_cold and ff_hot.
     - ``offset`` bench

Review of the first circuit
---------------------------

Once the whole detector ran on the schematic, its netlists were read device by device and the short
benches were rerun at the crossings of the specification's ranges. The numbers below follow that
review's findings. The noise estimate, the trim through the comparator and the drawn core are entered
with their own work.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.62 V, 85 C release_fast read 65.5 ns (66.67 ns), pole_fast 21.8 MHz (21 MHz) and
       pole_slow 5.22 MHz (5.25 MHz), before any wiring of the drawn core. The low-pass outputs stayed
       at vdd for 24 ns after release while the bias chain started, and the beta multiplier then
       recovered from its start-up kick with a 10 ns time constant that the tail current followed.
     - serious
     - The beta multiplier runs at L = 0.5 µm and its branch at twice the current, so the bias is
       settled about 18 ns after release. The grounded pole capacitors are smaller (135 fF), which
       puts the fast pole at 29.3 MHz at tt on the schematic and about 28.3 MHz once the core's wiring
       adds 20 fF to each output. Rows of our own hold pole and release at -20 and 85 C at every
       corner. release_fast was then at most 40 ns at the corners on the schematic. On the extracted core it
       reads 57.0 ns at ss_cold and up to 59.9 ns at ss, 1.62 V, 85 C, inside the 66.67 ns limit but
       past the aim of three symbols (50 ns). After three recorded attempts the aim stays unmet in
       fast mode: the schematic alone reads 50.2 ns at that crossing, and about half of the extracted
       core's tail comes from the equalizer lines coupling into the gate nets
       (doc/notes/release-extracted-core.md). Slow mode meets its aim of 187 ns.
     - ``pole``, ``release``, rows pole_fast_temperature_ends, pole_slow_temperature_ends,
       release_fast_temperature_ends, release_slow_temperature_ends, and
       release_fast_three_symbols, release_slow_three_symbols with their temperature ends, the fast
       pair listed pending; ``make crossings``
   * - 1b
     - At ff, 1.98 V, -20 C the pole bench stopped with the equalizers on, because its transient
       saved the node voltages on a clock edge, the operating point fell back on gmin stepping and
       the sequencer latch landed on its metastable point.
     - serious
     - The state is saved in the middle of the low clock phase.
     - ``pole`` at ff_hot and -20 C, and at every crossing
   * - 2
     - Nothing estimated the noise at the comparator input. From .noise at the released operating point it
       is 4.35 mV rms at ff_hot in fast mode, most of it from the squarer and replica devices and the
       2.5 kΩ ends of the gate-bias dividers. With the threshold 3 steps above the trim code, the highest
       zero at ff_hot lay 3.4 sigma of that noise below the threshold once a 3-sigma offset is taken off.
     - serious
     - The ``noise`` bench prints the noise at the comparator input in each mode, with the preamplifier's
       and the StrongARM's own parts, as an estimate. The margins count the symbol before: the zeros
       after a one at ss_cold set the threshold, which no whole number of steps places in fast mode.
       The dividers' bottom resistors are 1.46 kΩ, which cuts the noise by 3%, and the threshold keeps
       the half step on with its 5 steps in both modes. With the offsets of the whole run of commit
       88e3ed3, the worst margins at 400 mVpp, less the trimmed offset, are 5.62 sigma (fast) and 6.66
       sigma (slow), both on the zeros after a one at ss_cold (see the note "Zeros after a one too
       close to the threshold").
     - ``noise`` bench at every corner; margin table in the README from ``scripts/margins.py``; rows
       fast_errors and slow_errors
   * - 4
     - A 0 V source and a 0 A source for the loop bench sat inside bakdet_bias, the second on the
       global node 0, so the cell held ideal sources and LVS of a drawn bias would not match it.
     - serious
     - The cell has neither. The loop bench rewires the follower and its sink to a new node in its own
       copy of the netlist and inserts the two sources there, and stops if the text it expects is
       missing. The phase margin is 80.7 to 84.8 degrees at the corners and crossings.
     - ``loop`` bench, row vcm_loop_margin; unit tests of the splice
   * - 5
     - The slow-mode switch's lvt NMOS was off at ss_cold (0.45 V of gate drive against 0.77 V of
       threshold) and the 4 µm PMOS alone gave 4.1 kΩ, 17 kΩ for the 1 µm fast-mode short. At ss,
       1.62 V, 85 C the outputs sit at 0.94 V, which weakens the PMOS further.
     - serious
     - lvt PMOS at L = 0.35 µm carry the switches, 12 µm in slow mode and 3 µm in the fast-mode
       shorts. The pole bench prints the highest on-resistance of the switches that are on, from their
       gds at the released operating point, on the schematic only: 0.46 to 1.03 kΩ in slow mode and 1.5
       to 4.5 kΩ for the fast-mode shorts over the corners and crossings, the highest of both at ss,
       1.62 V, 85 C.
     - ``pole`` bench, ``switch_kohm``
   * - 6
     - No wire load on the nets between the blocks.
     - minor
     - Estimates at the top level: 10 fF on lpp, lpn, vgsq, vgrep and eq, 15 fF on vcm and vgp, 20 fF
       on vbn. They stay when the core is drawn.
     - netlist read; ``pole`` and ``release``
   * - 6b
     - Size comments disagreed with the runs: the preamplifier tail carries 32 µA at ss_cold against
       60 µA in its comment, and the low-pass tail 74 to 190 µA against 150 µA.
     - minor
     - The comments of the low-pass amplifier, the comparator's preamplifier and the bias give the
       currents at tt with the ss_cold and ff_hot values where they spread.
     - netlist read against an operating point at tt, ss_cold and ff_hot
   * - 3
     - The trim nulled lpp - lpn read in the simulator, which a part can't see, and the offset row left
       the comparator out (sigma 1.16 mV at ff_hot in a 9-seed comparator run). A search on dout alone
       would find the two codes between which the decision flips, not the nearer one.
     - serious
     - An R-2R section below bit 0, driven by the new input ``half_step``, moves the gate difference by
       exactly half a step and leaves the seven bits their weights. Every trimming bench probes codes
       with it high, takes the lowest code that decides zero, and holds that code with it low. The
       offset bench trims once in fast mode and reads both modes at the corner, and prints the code
       nearest the analog null beside the trim code. A run of 30 samples at ff_hot read 7.81 mV of 3
       sigma in both modes, against 7.10 mV with the analog null.
     - ``offset`` bench, rows offset_trimmed and offset_trimmed_slow; unit tests of ``find_flip``
   * - 7
     - The ladder's PMOS bit drivers had their n-well on the vref rail, which floats in sleep;
       ``sq_v`` was read 27 ns after release, before sq settled; the squarer, the replica and their
       copies sit exactly on the L = 0.18 µm bin edge.
     - minor
     - The driver wells sit on vref itself. ``sq_v`` is the mean of sq over the second half of every
       zero that follows a zero. The drawn squarer fingers extract as ``l=0.18`` and fall in the same
       0.18 to 0.25 µm bin as the schematic's devices under signoff's hsa mode; fingers of wide
       devices stay at least 7 µm wide so they keep the schematic's width bin.
     - netlist read; ``fast_ber`` prints; LVS and the extracted netlist of the core

Review of the monitor loop
--------------------------

The loop that sets the squarer current was reviewed on its own by a reviewer who had no part in it
and read only the specification, the plan and the netlists. The reviewer ran the short benches at
the corners and crossings and scratch decks of the bias with eight mismatch seeds, untrimmed. No
serious fault was found: every release, loop and start-up case met its row, supply ramps of 10 µs
and 100 ns and a plain operating point all landed on the same point, and the phase margin was 81 to
84 degrees with no conditional stability. The four minor findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold the trim amplifier runs out of range: the trim PMOS is in triode and the monitor
       carries 72.6 against 74.1 µA (-2.2%), the loop's DC gain falls from 56 to 40 dB, and in 3 of 8
       mismatch seeds the loop sits at its limit (seed 2, -6.4%). The fixed source xmp_vcm has only
       0.27 V across it, so channel-length modulation leaves the trim device 34% of the current to
       supply.
     - minor
     - Not changed yet. A longer xmp_vcm, a trim device about four times wider, or an lvt input pair
       would keep the loop in range.
     - ``loop`` at ss_cold; rows offset_trimmed and slow_errors at ss_cold with mismatch
   * - 2
     - The monitor's gate is vcm, while the squarer's sits α·(vcm - vref/2) lower (1.2 to 2.7 mV), so
       the squarer runs 1.4 to 4.6% under the monitor's current.
     - minor
     - Not changed. The gain this moves is inside the threshold budget, which is set at the gate.
     - ``fast_ber`` prints the squarer and chain gain
   * - 3
     - The loop can't correct mismatch between the squarer device and its copy: the squarer's current
       spans -10.7% to +4.6% of the target over eight seeds at tt, -14.9% to +1.2% at ss_cold.
     - minor
     - Not changed. The chain gain moves by as much, and the threshold, set at the gate, does not.
     - rows fast_errors and slow_errors with mismatch
   * - 4
     - At release vcm_trim jumps to 0.4 to 0.66 V before bias_n is up, so vcm sags by up to 85 mV at
       ss, 1.62 V, 85 C, and release_fast there read 50.7 ns on the schematic of that review against
       the aim of 50 ns.
     - minor
     - Not changed. The limit is 66.67 ns. Holding vcm_trim at vss until bias_n is up would remove the
       sag.
     - ``release`` with rows at both temperature ends; ``make crossings``

Review of the trim logic and the model
--------------------------------------

The trim logic, its flow and the model of errors and noise were reviewed once built, by a reviewer who
had no part in them and read the specification, the plan, the README, the RTL, its benches and flow,
the trim deck in ``bakdet/detector.py``, and the model with its bench. The reviewer ran Icarus on copies
of the logic, one slow-mode trim in ngspice, a static timing run of the routed logic at four Liberty
corners, and Python checks on earlier runs' waveforms and the model bench's figures. The netlists, the
noise and pole benches and the datasheet code were not read. The reviewer found no fault at the ends of
the code range, after a change of the slow pin, in a sleep after the search, at gate level, in the
bridges' timing against dout, or in the model's equations and fits, whose burst agreement was 1.4 to
4.4%.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The logic had no sleep input, and the detector holds dout low while asleep. With the flip point
       at 80.3 (nearest code 85), a start while asleep ended done with code 5, and a sleep of 8 symbols
       from the 12th symbol of a search ended done with code 76. Nothing downstream can tell either code
       from a good one.
     - serious
     - The logic takes the detector's sleep. While it is high done is low, a search in progress goes back
       to its first probe and a start waits, and after release a probe counts only once two clock edges
       have seen sleep low. A finished code is kept through any sleep.
     - ``logic_bench`` cases for a start while asleep, a sleep during a search and a start on the first
       edge after release
   * - 2
     - ``fast_ber`` and ``slow_ber`` judged the threshold by ones after a one and zeros after a zero
       only. At ss_cold the zeros after a one sat 17.8 mV below the threshold in fast mode, 3.6 sigma
       once the 8.52 mV offset is taken off, against the aim of 4.75 sigma, and no whole number of steps
       met the aim at both ss_cold and ff_hot.
     - serious
     - The margins count the symbol before (``bakdet/margins.py``), the gate-bias dividers' bottom
       resistors are 1.46 kΩ, and the threshold holds the half step on with its 5 steps in both modes,
       which gives 5.62 sigma (fast) and 6.66 sigma (slow) at worst with the offsets of the run of commit
       88e3ed3 (4.83 and 5.67 sigma with the larger offsets of the run before the dividers changed). See finding 2 of the review of the
       first circuit and the note "Zeros after a one too close to the threshold".
     - margin table in the README from ``scripts/margins.py``; rows fast_errors and slow_errors
   * - 3
     - The model's error rate is not monotonic in amplitude, because zeros after a one fail as the
       pulses grow. ``fast_1e6_mvpp`` of 314.7 mVpp at ss_cold read as 1e-6 from there up, while the
       model's rate at 400 mVpp was 2.3e-5.
     - serious
     - The model gives the window of amplitudes that reach each rate, both edges, and its rate at
       400 mVpp in each mode, and says when the window ends below 400 mVpp.
     - ``model`` bench at every corner; unit tests of the window
   * - 4
     - The settling wait was shorter than its comment said. In the trim transients at ss, 1.8 V, 27 C the
       second vote saw a residue of 0.15 to 0.26 code after the 32- and 16-code steps, and a behavioural
       low-pass of 7.9 ns with a 6 ns gate pole gave 96 for flip points of 95.30 to 95.45.
     - minor
     - Each probe lasts six symbols, so its votes fall 3, 4 and 5 symbols after the code moves. At the
       fourth symbol the trim transients at ss sit within 0.04 of a step, at the fifth within 0.005.
     - ``logic_bench`` directed cases beyond 31.5, 47.5 and 95.5
   * - 5
     - A start pulse between two rising edges was lost and done stayed high with the old code, and the
       module's header said that a reset begins a search, which it does not.
     - minor
     - The header says that start must be high at a rising edge and that a reset begins no search.
     - ``logic_bench`` case with a short start pulse
   * - 6
     - The flow timed ss_100C_1v60 and ff_n40C_1v95 only, while ss_n40C_1v60 gives 1.78 ns of setup
       slack against 2.87 ns, and ff_100C_1v95 0.159 ns of hold slack against 0.165 ns.
     - minor
     - ``flow/report.tcl`` times the routed logic at all four Liberty corners with the derate, and the
       flow repairs at ss_n40C_1v60 and ff_100C_1v95, where setup and hold are worst.
     - ``logic_flow``, rows logic_slack_slow and logic_slack_fast
   * - 7
     - The model kept one symbol of memory. Two symbols back the transistors hold 0.8 to 0.9 mV at
       ss_cold and 400 mVpp, left out of the zeros after two ones.
     - minor
     - The model sums the residue of the three symbols before and takes the mean over the 16 histories.
     - unit test against a 1, 1, 0 train
   * - 8
     - A narrow window of the error rate was missed by the model's amplitude grid: a target 0.5% above the
       lowest rate at ss_cold was called unreached.
     - minor
     - The grid's minimum is refined before a rate is called unreached.
     - unit test with a target just above the minimum

Review of the landed detector
-----------------------------

Once the model, the logic and the datasheet had landed, a reviewer who had no part in them reran a fresh
clone's ``.ci/run``, read the netlists, the layout script, the logic and its flow, and ran short benches
on the extracted core with nominal devices, a Monte Carlo of the logic's search in noise and OpenSTA's
``report_power`` on a synthesis of the logic. A second reviewer then read the plan of the repairs against
the design as built, without simulating, and its findings follow in the same table (R1 to R7). The
findings on strong signals (3, R1, R2) are repaired by the dump mode, and those on the bias's current (8,
R5) stay open for the work that draws every block.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim search ran in a noiseless transient, but each decision near the null carries about
       0.43 step rms of white noise and 0.22 step of flicker frozen over the search. A successive
       approximation with a majority of three cannot correct a probe that goes the wrong way: a Monte
       Carlo of the RTL's search with that noise, over the 30 offset samples of CI, put offset_trimmed at
       ff_hot at 10.5 mV (white) and 11.7 mV (with flicker), and 1 to 3% of parts more than a step off.
     - serious
     - The search keeps its successive approximation and then walks a grid of half steps, counting 12
       decisions at each of up to three positions and keeping the upper of the last two only when their
       counts add to more than 12, so that noise dithers a count instead of flipping a bit. The threshold
       takes the half step as its lowest bit. Every trimming bench draws seeded noise at the comparator
       input from ``.noise`` at the trim condition, at the code just below the sample's null, white and
       flicker folded onto the deciding edges, in its own copy of the top level.
     - rows offset_trimmed and offset_trimmed_slow under the noisy trim; ``logic_bench`` figures of
       1,000 noisy trials in each mode
   * - 2
     - ``trim_search`` clocked its 36 flip-flops in sleep: 108 µW at ff_100C_1v95 and 60 MHz, about
       55 µA against the specification's 5 µA, which ``sleep.sp`` never saw.
     - serious
     - The comparator gates the logic's clock (``clk_logic``), so no cell of the logic sees a clock in
       sleep. The logic clears its wake count and holds ``done`` low from ``sleep`` without a clock, stops
       its own clock once done with a dlclkp, and keeps its probes, walk and trim in one register with
       unreset counters, for less leakage.
     - row logic_sleep (routed logic, gate-level activity, at most 2 µA) beside sleep_current;
       ``logic_bench`` and ``logic_reset``
   * - 3
     - Strong signals fail at ss_cold: 15 errors in 64 in fast mode at 1.0 and 1.4 Vpp, and 4 in 24 in
       slow mode at 0.8 Vpp, every error a zero after a one, because a one's residue grows with the
       square of the amplitude against a threshold fixed in steps.
     - serious
     - A ``dump`` pin. With it high the low-pass outputs and each slow-capacitor half are shorted for about
       1.3 ns (ss_cold) after every deciding edge, so each symbol starts from rest, and dump mode has its
       own threshold steps, 6.5 fast and 5.5 slow, from its margins at 400 mVpp and 1.4 Vpp. The mode
       without dump is unchanged, and the datasheet gives each mode's window of amplitudes.
     - rows dump_fast_errors and dump_slow_errors at 400 mVpp and 1.4 Vpp, every corner; ``residue_pct``
       of ``fast_ber`` and the dump benches; windows from ``make sensitivity`` and the model
   * - 4
     - lpn's track ran beside vss in the core: extracted lpn to vss 18.8 fF against 15.5 fF for lpp, and
       rp to vss 10.8 fF against 7.9 fF for sq.
     - minor
     - sq and rp share a track pitch with an empty track on their outer sides, lpp and lpn each sit
       between two empty tracks, each pair's tracks have one length, and lpn takes the inner track.
     - extracted netlist read after ``make layout``
   * - 5
     - The offset bench's fast and slow held runs wrote the same file names, so the slow run overwrote
       the fast one's deck, log and data.
     - minor
     - The held runs write ``zero_fast_*`` and ``zero_slow_*``.
     - ``offset`` bench
   * - 6
     - The flow's SDC took dout's earliest arrival as 1.0 ns, but the ff_hot waveform shows 0.82 to
       0.92 ns after the comparator's clock edge.
     - minor
     - dout's input delays come from transistor runs against ``clk_logic``, with margin (0.43 ns earliest,
       3.1 ns latest), and the flow prints the hold slack of the paths from dout at both fast corners.
     - row logic_slack_fast and the figures ``hold_dout_*``; ``fast_ber`` prints ``dout_delay_min_ns``
       and ``dout_delay_max_ns``
   * - 7
     - Stated figures that runs contradict: preamplifier gain 3.0 to 4.0 (2.8 to 3.3), 2R = 168 kΩ,
       the 10 kΩ loads (9.74 kΩ). The step moved 2.3% from -20 to 85 C at tt, because the 0.35 µm wide
       divider resistors were half head resistance, which has no temperature coefficient.
     - minor
     - Comments give what runs give. The divider resistors are 2.85 µm wide, head 8% of each, and the
       step in the detector at tt reads 156.16, 156.10 and 155.91 µV at -20, 27 and 85 C.
     - netlist read; margin table in the README
   * - 8
     - The bias draws 545 µA of the 1,155 µA supply current at tt, mostly two whole-size copies of a
       squarer device.
     - minor (energy)
     - Open: cut before the bias is drawn.
     - row power_fast
   * - R1
     - A dump through the release equalizer leaves 30 to 46% of the state in fast mode and 77 to 84% in
       slow mode at ss_cold.
     - serious
     - The dump has its own line, ``dump_gate``, and its own lvt PMOS switches: two of 9 µm across the
       outputs, drain and source swapped, and one of 18 µm across each slow-capacitor half. Their
       junctions and wiring took 5% of the fast pole, which the ground capacitors gave back (5.3 µm a
       side, from 6.7 µm), so pole_fast reads 23.3 MHz at ss_cold again. ``eq`` serves the release alone.
     - rows dump_state_left_fast and dump_state_left_slow (at most 2% at ss_cold), pole_fast and its
       temperature ends; doc/notes/dump-mode.md
   * - R2
     - A dump started on the latch's completion overlaps the next symbol's first pulse by a
       data-dependent amount.
     - serious
     - The dump starts a fixed delay after the deciding edge, from the comparator's gated clock through
       a delay line, about 0.7 ns at ss_cold. With the comparator alone at ss_cold, an input taken away
       from 0.3 ns after the edge changed no decision of inputs down to 0.5 mV. Dump mode decides 1.0 ns
       after the centre of a symbol's last pulse, which leaves the dump's end before the next symbol's
       first pulse at every corner; the benches delay the pulses by that much.
     - rows dump_before_pulse_fast and dump_before_pulse_slow; the dump benches print
       ``dump_start_ns``, ``dump_end_ns``, ``first_pulse_ns`` and ``state_left_pct``
   * - R3
     - A dlclkp alone leaves the flops that watch start and sleep, and the gate, on the clock: 6.7 to
       8.4 µA at ff_100C_1v95 and 60 MHz from the Liberty.
     - serious
     - The clock stops ahead of every cell of the logic, in the comparator's transistor gate, whose enable
       changes only while clk is low. The logic's own dlclkp serves only once done.
     - row logic_sleep; ``logic_bench`` cases of a release in the clock's high phase
   * - R4
     - A counted search makes each trim 1.6 to 2.9 times longer, which would take the offset bench's
       trims alone to 35 to 66 minutes on 8 cores.
     - serious
     - The cost per symbol was measured first and the smallest count that the trials support taken.
       The trim transient halts one symbol after done, its step cap is a 16th of a symbol, the offset
       bench runs no logic at tt, one noisy trim per sample and mode serves every run that holds it,
       and the pulses' breakpoints sit 60 ps apart.
     - the whole run's time in the README; doc/notes/trim-noise.md
   * - R5
     - Quarter-size copies of the squarer device in the bias would fall into other model bins.
     - serious
     - Open: the bias cut comes with the work that draws every block.
     - none yet
   * - R6
     - Counting removes white noise only; the flicker frozen over a search stays.
     - minor
     - The half step is an extra bit of the trim and the threshold, which halves the rounding residue.
     - row offset_trimmed under the noisy trim
   * - R7
     - Gating the clock once done would freeze the code, so a change of mode after done would keep the
       old mode's steps.
     - minor
     - Once done the code follows the held trim and ``slow`` without a clock.
     - ``logic_bench`` cases of a change of mode after done with unequal steps

While the dump mode was built, a tail that no dump reaches turned up. A strong symbol pumps charge onto
the squarer's gate-bias node, which recovers over several nanoseconds and lifts the next symbol through
the squarer and the low-pass stage after the dump has let go: at ss_cold in fast mode a zero after a
one at 1.4 Vpp sits 2.2% of the one's level above a settled zero (``residue_pct`` of ``fast_dump_ber``
in the run of commit 3d501a7), against 9.6% at 400 mVpp without dump. It is
why fast dump mode takes 6.5 steps and not fewer, and it sets dump mode's upper edge of amplitude
(doc/notes/dump-threshold.md). It is open, and the model, which has no memory in dump mode, leaves it out.

Drawing the dump switches renumbered the extracted core's devices, and with them the mismatch that each
of the 30 offset samples draws. On that new set of parts offset_trimmed read 10.02 mV at ff_hot against
10 mV, where the set before had read 9.61 mV, with the circuit's nominal offset unchanged. The row had no
margin. Two changes to the trim search did not help, and the row stands in ``signoff/pending`` with its
best figure. The frozen flicker of the squarer and replica is its largest term (doc/notes/offset-margin.md),
and it is open for the work that cuts and draws the bias, which also sizes the squarer's copies.

Dump mode slows the release. With ``dump`` held high from the start, the release bench at ss_cold settled
within 1 mV only after 152 ns in fast mode, against 46 ns without dump (doc/notes/dump-mode.md, one run).
The release rows judge the mode without dump, and this is open.
