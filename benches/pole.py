#!/usr/bin/env python3
"""Fast and slow pole of the low-pass amplifier: the -3 dB point of v(lpp, lpn)/v(sq, rp), AC from vref."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bakdet import measure
from bakdet.detector import ROOT, VREF, Conditions, SimulationError, code_bits

# mid-scale plus three steps keeps the outputs near their working point
CODE = 67
PERIODS = {"fast": 1 / 60e6, "slow": 1 / 16e6}

# blocks that stay schematic when the netlist holds only the drawn core
CORE_BLOCKS = ["bias.spice", "trim.spice", "comparator.spice"]

# switches of the low-pass amplifier that are on in each mode, NMOS and PMOS with their models
LPAMP = "xdut.xcore.xlpamp"
SWITCHES = {
    "slow": {"XMSA": (("xmsan", "nfet_01v8_lvt"), ("xmsap", "pfet_01v8_lvt")),
             "XMSB": (("xmsbn", "nfet_01v8_lvt"), ("xmsbp", "pfet_01v8_lvt"))},
    "fast": {"XMFA": (("xmfan", "nfet_01v8_lvt"), ("xmfap", "pfet_01v8_lvt")),
             "XMFB": (("xmfbn", "nfet_01v8_lvt"), ("xmfbp", "pfet_01v8_lvt"))},
}



def deck(conditions: Conditions, mode: str, analysis: str, probes=None, blocks=()) -> str:
    supply, period = conditions.supply, PERIODS[mode]
    bits = code_bits(CODE)
    lines = [
        f"Pole of the low-pass amplifier, {mode} mode, {analysis}",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        *[f".include {ROOT / 'spice' / block}" for block in blocks],
        f".include {ROOT / 'spice' / 'bakdet.spice'}",
        "",
        "* supply and reference",
        f"Vdd vdd 0 {supply}",
        f"Vref vref_source 0 {VREF}" + (" ac 1" if probes is None else ""),
        "Rref vref_source vref 100",
        "",
        "* clock, mode and sleep through 1 kOhm",
        f"Vclk clk_source 0 pulse(0 {supply} {period / 2:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "Rclk clk_source clk 1k",
        f"Vslow slow_source 0 {supply if mode == 'slow' else 0}",
        "Rslow slow_source slow 1k",
        "Rdump dump 0 1k",
        f"Vsleep sleep_source 0 pwl(0 {supply} 2n {supply} 2.1n 0)" if analysis == "release" else "Vsleep sleep_source 0 0",
        "Rsleep sleep_source sleep 1k",
        "",
        "* code",
        *[f"Vcode{bit} code{bit}_source 0 {bits[bit] * supply}\nRcode{bit} code{bit}_source code{bit} 1k" for bit in range(7)],
        "Vhalf half_source 0 0",
        "Rhalf half_source half_step 1k",
        "",
        "* RF inputs terminated in the source's 50 Ohm",
        "Rinp inp 0 50",
        "Rinn inn 0 50",
        "",
        "Xdut vdd 0 inp inn vref clk slow dump sleep code6 code5 code4 code3 code2 code1 code0 dout half_step clk_logic bakdet",
        "Cdout dout 0 20f",
        "",
    ]
    if analysis == "release":
        # The state is saved in the middle of a low clock phase, with the comparator reset. Saved on an
        # edge, it is no DC solution, and the operating point falls back on gmin stepping and can land on
        # the sequencer's metastable point with the equalizers half on.
        stop = 4.25 * period
        lines += [".control", "set num_threads=1", f"tran 100p {stop:.6e} 0 0.5n", f"wrnodev {mode}_state.inc",
                  ".endc", ".end"]
    else:
        # AC from vref for the pole, or from the given source for a loop gain
        if probes is None:
            probes = ["alter vref acmag=1", "ac dec 40 100k 2g",
                      "let ratio = mag((v(xdut.lpp)-v(xdut.lpn))/(v(xdut.xcore.sq)-v(xdut.xcore.rp)))",
                      f"wrdata {mode}_ac.dat ratio"]
        lines += [f".include {mode}_nodeset.inc", ".control", "set num_threads=1", "set wr_singlescale",
                  "set wr_vecnames", "op", f"wrdata {mode}_op.dat v(xdut.eq) v(vdd)", *probes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(conditions: Conditions, name: str, text: str) -> None:
    path = conditions.folder / f"{name}.sp"
    path.write_text(text)
    with (conditions.folder / f"{name}.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=conditions.folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = (conditions.folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or any(line.lower().startswith(("error", "fatal")) for line in text.splitlines()):
        raise SimulationError(f"ngspice failed on {path}")


def released_ac(conditions: Conditions, mode: str, probes=None, blocks=()) -> None:
    """An AC run from the released operating point.

    An AC analysis sees no clock edge, and the operating point alone leaves the sequencer's latch at its
    metastable point with the equalizers half on. Every node is therefore set from a short transient
    that has released them, and the run is refused unless eq is off."""
    ngspice(conditions, f"{mode}_release", deck(conditions, mode, "release", blocks=blocks))
    state = (conditions.folder / f"{mode}_state.inc").read_text()
    (conditions.folder / f"{mode}_nodeset.inc").write_text(state.replace(".ic ", ".nodeset "))
    ngspice(conditions, f"{mode}_ac", deck(conditions, mode, "ac", probes, blocks))
    operating = measure.read_table(conditions.folder / f"{mode}_op.dat", 3, rows=1)
    eq, supply = operating[0, 1], operating[0, 2]
    if eq > 0.1 * supply:
        raise measure.MeasurementError(f"{mode} mode: the equalizers are on (eq = {eq:.3f} V) at the operating point")


def switch_probes(mode: str) -> list:
    """Lines that write the drain conductance of each switch device that is on in this mode."""
    names, lines = [], []
    for devices in SWITCHES[mode].values():
        for instance, model in devices:
            name = f"g_{instance}"
            lines.append(f"let {name} = @m.{LPAMP}.{instance}.msky130_fd_pr__{model}[gds]")
            names.append(name)
    return lines + [f"wrdata {mode}_switch.dat " + " ".join(names)]


def pole(conditions: Conditions, mode: str, switches: bool, blocks=()) -> tuple:
    probes = ["alter vref acmag=1", "ac dec 40 100k 2g",
              "let ratio = mag((v(xdut.lpp)-v(xdut.lpn))/(v(xdut.xcore.sq)-v(xdut.xcore.rp)))",
              f"wrdata {mode}_ac.dat ratio"]
    if switches:
        probes = [*switch_probes(mode), *probes]
    released_ac(conditions, mode, probes, blocks)
    response = measure.read_table(conditions.folder / f"{mode}_ac.dat", 2)
    conductances = {}
    if switches:
        row = measure.read_table(conditions.folder / f"{mode}_switch.dat", 1 + 2 * len(SWITCHES[mode]), rows=1)[0]
        conductances = {switch: (row[1 + 2 * k], row[2 + 2 * k]) for k, switch in enumerate(SWITCHES[mode])}
    return measure.pole_frequency(response[:, 0], response[:, 1]), conductances


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", action="store_true",
                        help="the netlist holds only bakdet_core; include the other blocks' schematics")
    arguments = parser.parse_args()
    conditions = Conditions.from_environment()
    blocks = CORE_BLOCKS if arguments.core else ()

    # Device probes need the schematic's instances; a drawn core is extracted without them.
    switches = re.search(r"^xmsan\s", conditions.netlist.read_text(), re.M | re.I) is not None
    conductances = {}
    for mode in PERIODS:
        frequency, seen = pole(conditions, mode, switches, blocks)
        conductances.update(seen)
        print(f"{mode}_mhz = {frequency / 1e6:.4f}")
    if switches:
        _, ohms = measure.worst_on_resistance(conductances)
        print(f"switch_kohm = {ohms / 1e3:.4f}")


if __name__ == "__main__":
    main()
