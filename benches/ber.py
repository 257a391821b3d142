#!/usr/bin/env python3
"""Error count of the whole detector on a PRBS7 symbol stream, after trim at 1.8 V and 27 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import noise as noise_bench
from bakdet import measure, stimulus
from bakdet.detector import CLOCK_SIGNALS, VREF, Conditions, Detector, gains, print_figures

SYMBOLS = {"fast": 64, "slow": 24}


def main() -> None:
    if len(sys.argv) != 2 or sys.argv[1] not in SYMBOLS:
        sys.exit(f"usage: {sys.argv[0]} fast|slow")
    mode = stimulus.MODES[sys.argv[1]]
    amplitude = float(os.environ.get("SIGNOFF_VIN_PP", "0.4"))
    conditions = Conditions.from_environment()
    detector = Detector(conditions, mode)

    # the logic trims at 1.8 V and 27 C with noise at the comparator; its threshold is then held at the corner
    trim = detector.trim(noise_bench.trim_spectrum(conditions, mode.name))
    squarer_gain, chain_gain = gains(trim.probes, trim.position)

    # symbol stream at the corner
    count = SYMBOLS[mode.name]
    bits = stimulus.prbs7(stimulus.LEAD_IN_SYMBOLS + count)
    stop = detector.symbol_edge(len(bits) - 1) + mode.period
    waves = detector.run(f"{mode.name}_symbols", conditions.supply, conditions.temperature, trim.threshold_code,
                         stop, bits, amplitude, trim.threshold_half_step, CLOCK_SIGNALS)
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
        "power_mw": 1e3 * (supply_current * conditions.supply + reference_current * VREF),
        **({"dout_delay_min_ns": 1e9 * delays[0], "dout_delay_max_ns": 1e9 * delays[1]} if delays else {}),
        "ngspice_runs": detector.runs + noise_bench.RUNS_PER_MODE,
    }
    print_figures(figures)


if __name__ == "__main__":
    main()
