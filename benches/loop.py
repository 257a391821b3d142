#!/usr/bin/env python3
"""Loop gain of the bias loops that set vcm, by double injection at the break between the follower and vcm."""

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bakdet import measure
from bakdet.detector import Conditions
from bakdet.splice import splice
from pole import released_ac

# The follower and its sink move to vcm_drive, and a 0 V source and a 0 A source join it to vcm. The
# break's positive side is vcm (the loop's input) and its negative side the follower's source (the
# loop's output). The voltage run injects in series, the current run into vcm from ground.
REWIRES = {r"^(xmn_follower\s+vdd\s+vcm_sense\s+)vcm(\s)": r"\1vcm_drive\2",
           r"^(xmn_follower_sink\s+)vcm(\s)": r"\1vcm_drive\2"}
BREAK = ["vloop vcm vcm_drive dc 0 ac 0", "iloop 0 vcm dc 0 ac 0"]
PROBES = ["alter v.xdut.xbias.vloop acmag=1", "ac dec 40 10k 10g",
          "let voltage_ratio = -v(xdut.xbias.vcm_drive)/v(xdut.vcm)",
          "let voltage_real = real(voltage_ratio)", "let voltage_imag = imag(voltage_ratio)",
          "wrdata fast_voltage.dat voltage_real voltage_imag",
          "alter v.xdut.xbias.vloop acmag=0", "alter i.xdut.xbias.iloop acmag=1", "ac dec 40 10k 10g",
          "let returned = i(v.xdut.xbias.vloop)",
          "let current_ratio = returned/(1 - returned)",
          "let current_real = real(current_ratio)", "let current_imag = imag(current_ratio)",
          "wrdata fast_current.dat current_real current_imag"]


def main() -> None:
    conditions = Conditions.from_environment()
    broken = conditions.folder / "loop_break.spice"
    broken.write_text(splice(conditions.netlist.read_text(), "bakdet_bias", REWIRES, BREAK))
    released_ac(replace(conditions, netlist=broken), "fast", PROBES)
    voltage = measure.read_table(conditions.folder / "fast_voltage.dat", 3)
    current = measure.read_table(conditions.folder / "fast_current.dat", 3)
    if not np.allclose(voltage[:, 0], current[:, 0]):
        raise measure.MeasurementError("the two injection runs have different frequencies")
    loop = measure.double_injection(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])
    crossing, margin = measure.phase_margin(voltage[:, 0], loop)
    print(f"dc_gain_db = {20 * np.log10(abs(loop[0])):.3f}")
    print(f"crossing_mhz = {crossing / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")


if __name__ == "__main__":
    main()
