# Power of the trim logic asleep

The trim logic sits beside the detector on the always-on supply, and its 36 flip-flops used to run on the symbol clock whatever the detector did. The comparator now has a clock gate of its own whose output, the top level's `clk_logic`, clocks the logic. Its enable is set while `clk` is low and the detector awake, and cleared while `clk` is low and it sleeps, so `clk_logic` stops low in sleep and never gives a short pulse. The sleep row (`benches/sleep.sp`) holds no logic, so the logic's share of the sleep current is judged on its own, by our row `logic_sleep`: at most 2 µA at ff_100C_1v95 with the symbol clock running at 60 MHz, so that the analog sleep current plus the logic's stays within the specification's 5 µA.

## How the flow measures it

`flow/run.py` measures the routed netlist after the timing report, in three steps that take a few seconds together.

| Step | What it does |
|---|---|
| Gate-level run | `flow/power_bench.sv` in Icarus around `6_final.v`, with the kit's cell models under `-DFUNCTIONAL` and unit delays. A behavioural gate stands for the comparator's, between a free-running 60 MHz `clk` and the logic's clock. The bench resets the logic, runs a search on a behavioural `dout` with its flip at 37.3, checks that the code applied is 42 with `half_step` high, and dumps the logic's pins over one window |
| Windows | the search, from the edge that sees `start` to `done`; 240 symbols awake after done; 240 symbols asleep, from two symbols after sleep rises, with `clk` running |
| Power | OpenROAD reads `6_final.odb` and its SPEF with the ff_100C_1v95 Liberty, `read_vcd` scoped to the logic's instance, then `report_power -corner ff_100C_1v95`; the total over 1.95 V is the figure |

The flow prints `logic_sleep_ua`, `logic_awake_ua` and `logic_search_ua`, with each window's length.

Two traps of this OpenSTA would each have given a plausible figure that is wrong. First, it gives every pin of a clock's network the clock's own activity, whatever the VCD says: with the SDC's clock on `clk`, the sleep window still gave 109 µW in the clock tree and 105 µW in the flip-flops. The power session therefore defines the clock as virtual, and the VCD sets the activity of every pin, the clock tree's too. Second, it takes activities only from names of cell pins: a VCD of the logic's nets alone annotated its 15 ports and none of its 867 cell pins, and an empty VCD or a wrong scope annotates nothing and leaves the default activity, 11 µA in that case. The bench therefore dumps two levels, the nets and the cells' ports, and the flow fails unless every cell pin took its activity from the VCD, the VCD spans exactly the window that the bench printed, and `report_power` printed one total.

The unit tests in `tests/test_flow.py` check the measurement against known answers. Eight dfrtp_1 flip-flops on a 60 MHz clock give 12.0 µA, 1.50 µA a flop, as the Liberty's 0.049 pJ a cycle at the clock pin gives, twice their current at 30 MHz less leakage, and 0.15 µA with the clock stopped. The logic synthesised from its RTL, unplaced, draws 1.6 µA asleep in the bench. With the bench's gate and the logic's own clock gate both held open, a planted bug in `tests/faults/power_clock_ungated.patch`, it draws 87 µA asleep. An empty VCD, a wrong scope, a truncated VCD, a report with no total and a netlist that never finishes its search each fail.

## Results

`make flow` gave these figures, first on the logic that ran on the symbol clock whatever it did, then on the logic with the counted walk and a clock gate of its own (`logic/clock_gate.sv`, a dlclkp under `ifdef SYNTHESIS`), with the stock settings and with the settings that the flow now keeps.

| Supply current at ff_100C_1v95 | No clock gate in the logic | Own clock gate, stock settings | Own clock gate, flow's settings |
|---|---|---|---|
| Asleep, `logic_sleep_ua` | 1.56 µA | 2.33 µA | 2.04 µA |
| Awake after done | 110.5 µA | 3.52 µA | 3.18 µA |
| Searching | 133.5 µA | 148.7 µA | 120.6 µA |

Asleep, no pin moves and the figure is leakage alone. Awake after done, the logic's own gate leaves only its clock pin on the running clock, about 1.1 µA above the leakage. Without it, the clock tree gave about half of the 110 µA and the flip-flops' clock pins most of the rest.

The larger logic leaks more. In the last run its 40 flip-flops give 0.70 µA, 35 of them dfrtp_1, which the Liberty gives 35.4 nW each against 27.5 nW for a dfxtp_1 without reset. The 21 buffers that placement adds, nine of them on flip-flops' outputs, give 0.15 µA, and the gates the rest. The flow therefore maps no half-adder cells, buffers no ports, and builds its clock tree of clkbuf_4 without dummy loads, which cut the leakage from 2.33 to 2.04 µA and the search's current by a fifth. Area-driven mapping in ABC, tried with the port buffers and the large clock buffers already gone, made it worse (2.45 µA, with 169 nand2_1), and a core utilisation of 50% (2.05 µA) or placement that is not timing-driven (2.11 µA) did not help. That logic therefore missed the row's 2 µA by 0.04 µA.

The fix was in the logic. One register now holds the bits that the probes keep, then the walk's position, then the trim, and the position that a probe applies is decoded from it and the bit under test, where two registers of eight bits held them before. The search's counters take no reset, because a search sets them at its start and no output reads them before. The routed logic then has 25 flip-flops (11 dfrtp_1, 3 dfstp_1 and 11 dfxtp_1) and one dlclkp_1, and `make flow` gave 1.65 µA asleep, 2.74 µA awake after done and 101 µA searching, with the same search as before: the logic bench's figures did not move in any digit.
