#!/usr/bin/env python3
"""Error count of the whole detector on a PRBS7 symbol stream, after trim at 1.8 V and 27 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import noise as noise_bench
from bakdet import dump, measure, stimulus
from bakdet.detector import CLOCK_SIGNALS, VREF, Conditions, Detector, gains, print_figures

SYMBOLS = {"fast": 64, "slow": 24}
# The dump switches conduct while the core's dump_gate is low.
DUMP_SIGNALS = ["v(clk)", "v(xdut.xcore.dump_gate)"]


def plate_signals(netlist: str) -> list:
    """The slow capacitor's free plates, by their names in the extracted core or in the schematic."""
    names = ("xlpamp_slowa", "xlpamp_slowb_plate") if "xlpamp_slowa" in netlist else ("xlpamp.slowa", "xlpamp.slowb_plate")
    return [f"v(xdut.xcore.{name})" for name in names]


def dump_figures(waves: dict, detector: Detector, bits, counted, plates) -> dict:
    """The dump's timing after each deciding edge, the state it leaves and the room before the next pulse."""
    mode, supply = detector.mode, detector.conditions.supply
    time = waves["time"]
    # the clock edge at the run's end has no dump in the run
    kept = time < detector.symbol_edge(counted[-1]) + mode.period / 2
    pulses = measure.dump_pulses(time[kept], waves["v(clk)"][kept], supply - waves["v(xdut.xcore.dump_gate)"][kept],
                                 supply)
    voltages = {"lp": waves["lp"]}
    if mode.name == "slow":
        voltages["plate_a"] = waves["v(xdut.lpp)"] - waves[plates[0]]
        voltages["plate_b"] = waves["v(xdut.lpn)"] - waves[plates[1]]
    edges = [detector.symbol_edge(k) for k in counted]
    read = pulses[(pulses[:, 0] > edges[0] - mode.period / 2) & (pulses[:, 0] < edges[-1] + mode.period / 2)]
    left = dump.state_left(time, voltages, read, [bits[k] for k in counted], edges)
    delays = read[:, 1:] - read[:, :1]
    first = dump.first_pulse_start(mode.period, mode.pulses_per_symbol, mode.edge_after_last_pulse, stimulus.SIGMA)
    figures = {
        "dump_start_min_ns": 1e9 * delays[:, 0].min(),
        "dump_start_ns": 1e9 * delays[:, 0].max(),
        "dump_end_ns": 1e9 * delays[:, 1].max(),
        "dump_width_min_ns": 1e9 * (delays[:, 1] - delays[:, 0]).min(),
        "first_pulse_ns": 1e9 * first,
        "dump_room_ns": 1e9 * (first - delays[:, 1].max()),
    }
    figures.update({f"state_left_{name}_pct": 100 * value for name, value in left.items()})
    figures["state_left_pct"] = 100 * abs(dump.worst(left)[1])
    return figures


def main() -> None:
    arguments = sys.argv[1:]
    dumping = "--dump" in arguments
    rates = [argument for argument in arguments if argument != "--dump"]
    if len(rates) != 1 or rates[0] not in SYMBOLS or arguments.count("--dump") > 1:
        sys.exit(f"usage: {sys.argv[0]} fast|slow [--dump]")
    mode = (stimulus.DUMP_MODES if dumping else stimulus.MODES)[rates[0]]
    amplitude = float(os.environ.get("SIGNOFF_VIN_PP", "0.4"))
    conditions = Conditions.from_environment()
    detector = Detector(conditions, mode)

    # The logic trims at 1.8 V and 27 C with noise at the comparator, in the mode that will be used; its
    # threshold is then held at the corner. The noise is that of the rate's own .noise run, since a dump
    # after each edge leaves the noise at the next edge within a few percent of its steady value.
    trim = detector.trim(noise_bench.trim_spectrum(conditions, mode.name))
    squarer_gain, chain_gain = gains(trim.probes, trim.position)

    # symbol stream at the corner
    count = SYMBOLS[mode.name]
    bits = stimulus.prbs7(stimulus.LEAD_IN_SYMBOLS + count)
    stop = detector.symbol_edge(len(bits) - 1) + mode.period
    plates = plate_signals(conditions.netlist.read_text()) if mode.dump and mode.name == "slow" else []
    signals = CLOCK_SIGNALS + (DUMP_SIGNALS + plates if mode.dump else [])
    waves = detector.run(f"{mode.label}_symbols", conditions.supply, conditions.temperature, trim.threshold_code,
                         stop, bits, amplitude, trim.threshold_half_step, signals)
    time = waves["time"]
    counted = range(stimulus.LEAD_IN_SYMBOLS, len(bits))
    reads = [detector.symbol_edge(k) + mode.period / 2 for k in counted]
    decided = measure.decisions(time, waves["v(dout)"], reads, conditions.supply)
    errors = measure.count_errors([bits[k] for k in counted], decided)

    # signal at the comparator, just before each deciding edge
    before = np.interp([detector.symbol_edge(k) - 0.2e-9 for k in counted], time, waves["lp"])
    ones = [level for k, level in zip(counted, before) if bits[k] and bits[k - 1]]
    zeros = [level for k, level in zip(counted, before) if not bits[k] and not bits[k - 1]]
    if not ones or not zeros:
        raise measure.MeasurementError("the stream has no settled ones or zeros")
    every_one = [level for k, level in zip(counted, before) if bits[k]]
    every_zero = [level for k, level in zip(counted, before) if not bits[k]]

    # power over the counted symbols
    window = (detector.symbol_edge(stimulus.LEAD_IN_SYMBOLS - 1), stop)
    supply_current = -measure.window_mean(time, waves["i(vdd)"], *window)
    reference_current = -measure.window_mean(time, waves["i(vref)"], *window)

    # sq settled, over the second half of zeros that follow zeros
    quiet = [measure.window_mean(time, waves["v(xdut.xcore.sq)"], detector.symbol_edge(k) - mode.period / 2,
                                 detector.symbol_edge(k)) for k in counted if not bits[k] and not bits[k - 1]]
    # dout from the logic's clock, over the whole stream
    # A stream decided all zeros, as below the sensitivity, moves dout never: its errors still count.
    delays = None
    if measure.crossings(time, waves["v(dout)"], conditions.supply / 2).size:
        delays = measure.clock_to_output(time, waves["v(clk_logic)"], waves["v(dout)"], conditions.supply / 2,
                                         mode.period)
    else:
        print("dout never changed over the stream, so no delay from clk_logic is read")

    figures = {
        "errors": errors,
        "undecided": sum(1 for got in decided if got is None),
        "trim_code": trim.code,
        "trim_half_step": int(trim.half_step),
        "threshold_code": trim.threshold_code,
        "threshold_half_step": int(trim.threshold_half_step),
        **trim.noise_figures(),
        "squarer_gain": squarer_gain,
        "chain_gain": chain_gain,
        "sq_v": float(np.mean(quiet)),
        "signal_mv": 1e3 * (np.mean(ones) - np.mean(zeros)),
        "lowest_one_mv": 1e3 * min(every_one),
        "highest_zero_mv": 1e3 * max(every_zero),
        "residue_pct": 100 * dump.residue(before, [bits[k] for k in counted]),
        "power_mw": 1e3 * (supply_current * conditions.supply + reference_current * VREF),
        **({"dout_delay_min_ns": 1e9 * delays[0], "dout_delay_max_ns": 1e9 * delays[1]} if delays else {}),
        **(dump_figures(waves, detector, bits, counted, plates) if mode.dump else {}),
        "ngspice_runs": detector.runs + noise_bench.RUNS_PER_MODE,
    }
    print_figures(figures)


if __name__ == "__main__":
    main()
