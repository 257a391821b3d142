#!/usr/bin/env python3
"""The trim search through ORFS on sky130hd: synthesis to routed GDS, then slack at each Liberty corner, violations,
and the routed logic's power asleep, awake and searching."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
THREADS = 2
TIMEOUT = 1800

# power of the routed logic at the fast hot corner, at the fast symbol rate
POWER_CORNER = "ff_100C_1v95"
POWER_PERIOD_NS = 1000.0 / 60.0
POWER_BENCH = FLOW / "power_bench.sv"
POWER_SCOPE = "power_bench/trim"
POWER_TIMEOUT = 300
WINDOWS = {"sleep": "logic_sleep_ua", "awake": "logic_awake_ua", "search": "logic_search_ua"}


class FlowError(RuntimeError):
    """A step of the flow failed or left no report."""


def read_figures(text: str, names) -> dict:
    """Numbers printed as 'name = value'; each name must appear once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            if match[1] in found:
                raise FlowError(f"{match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise FlowError(f"unreadable value in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no value for {', '.join(missing)}")
    return found


def route_violations(report: Path) -> int:
    """Violations in the detailed router's DRC report, which it writes even when there are none."""
    if not report.exists():
        raise FlowError(f"{report} was not written")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))


def make_variable(command: list, environment: dict, name: str) -> str:
    """A variable as the flow's make sees it, through its print- target."""
    result = subprocess.run([*command, f"print-{name}"], env=environment, capture_output=True, text=True,
                            timeout=120)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow does not set {name}")
    return match[1].strip()


def corner_names(files: str) -> list:
    """Corner names of a list of sky130hd Liberty files, as report.tcl names them."""
    names = []
    for path in files.split():
        match = re.fullmatch(r"sky130_fd_sc_hd__(\w+)\.lib", Path(path).name)
        if not match:
            raise FlowError(f"{path} is not a sky130hd Liberty file")
        names.append(match[1])
    if not names:
        raise FlowError("no Liberty file in the list")
    return names


def figure_names(slow: list, fast: list) -> list:
    return ([f"{kind}_{corner}_ns" for corner in slow + fast for kind in ("setup", "hold")]
            + [f"setup_dout_{corner}_ns" for corner in slow] + [f"hold_dout_{corner}_ns" for corner in fast]
            + ["antenna_violations"])


def rtl_sources(logic: Path) -> list:
    """Every RTL source under the logic's folder but its benches and co-simulation wrapper."""
    return sorted(path for path in logic.rglob("*") if path.suffix in (".sv", ".v") and path.is_file()
                  and not {"bench", "cosim"} & set(path.relative_to(logic).parts[:-1]))


def clock_gates(netlist: Path) -> int:
    """Clock-gate cells in a sky130hd netlist."""
    return len(re.findall(r"^\s*sky130_fd_sc_hd__dlclkp_\d+\s", netlist.read_text(), re.MULTILINE))


def judged(figures: dict, route: int, slow: list, fast: list) -> dict:
    """The worst of setup and hold over each group of corners."""
    def worst(corners):
        return min(figures[f"{kind}_{corner}_ns"] for corner in corners for kind in ("setup", "hold"))
    return {
        "slack_slow_ns": worst(slow),
        "slack_fast_ns": worst(fast),
        "violations": route + int(figures["antenna_violations"]),
        "route_violations": route,
        **figures,
    }


def kit_models() -> list:
    """The kit's Verilog models of the sky130hd cells."""
    folder = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.exists():
            raise FlowError(f"{model} does not exist")
    return models


def platform_lefs() -> list:
    """Technology and cell LEF of the flow's sky130hd platform, for a design read from Verilog."""
    folder = Path(os.environ.get("FLOW_HOME", ""), "platforms", "sky130hd", "lef")
    lefs = [folder / "sky130_fd_sc_hd.tlef", folder / "sky130_fd_sc_hd_merged.lef"]
    for lef in lefs:
        if not lef.exists():
            raise FlowError(f"{lef} does not exist")
    return lefs


def compile_power_bench(netlist: Path, folder: Path, bench: Path = POWER_BENCH) -> Path:
    """The power bench around a gate-level netlist, with the cells' functional models and unit delays."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "power_bench.vvp"
    compiled.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(compiled),
                             *map(str, kit_models()), str(netlist.resolve()), str(bench.resolve())],
                            cwd=folder, capture_output=True, text=True, timeout=POWER_TIMEOUT)
    (folder / "power_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not compiled.exists():
        raise FlowError(f"iverilog failed on the power bench ({result.returncode}); see {folder / 'power_bench.log'}")
    return compiled


def simulate_window(compiled: Path, window: str) -> tuple:
    """The VCD of one window of the power bench and the window's length in ns."""
    folder = compiled.parent
    vcd = folder / f"{window}.vcd"
    vcd.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(compiled), f"+window={window}", f"+vcd={vcd}"], cwd=folder,
                            capture_output=True, text=True, timeout=POWER_TIMEOUT)
    (folder / f"{window}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the power bench failed in its {window} window ({result.returncode}); "
                        f"see {folder / f'{window}.log'}")
    length = read_figures(result.stdout, ["window_ns", "threshold_code"])["window_ns"]
    if not vcd.exists():
        raise FlowError(f"the power bench wrote no {vcd.name}")
    return vcd, length


def vcd_span_ns(text: str) -> float:
    """Time from the first to the last timestamp of a VCD."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise FlowError("the VCD has no timescale")
    unit_ns = int(scale[1]) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[scale[2]]
    stamps = [int(stamp) for stamp in re.findall(r"^#(\d+)\s*$", text, re.MULTILINE)]
    if len(stamps) < 2:
        raise FlowError("the VCD holds fewer than two timestamps")
    return (stamps[-1] - stamps[0]) * unit_ns


def check_window(vcd: Path, length_ns: float) -> None:
    """The VCD must span the window that the bench printed."""
    span = vcd_span_ns(vcd.read_text(errors="replace"))
    if abs(span - length_ns) > 0.01 + 1e-6 * length_ns:
        raise FlowError(f"{vcd.name} spans {span:.3f} ns, not the window's {length_ns:.3f} ns")


def power_session(design: Path, spef, vcd: Path, liberty: Path, corner: str, top: str = "trim_search",
                  scope: str = POWER_SCOPE, period_ns: float = POWER_PERIOD_NS) -> str:
    """What OpenROAD prints of the power over one VCD window: pins annotated and report_power."""
    lefs = [] if design.suffix == ".odb" else platform_lefs()
    script = vcd.with_suffix(".tcl")
    script.write_text("".join(f"read_lef {{{lef}}}\n" for lef in lefs) + f"source {{{FLOW / 'power.tcl'}}}\n")
    environment = dict(os.environ, POWER_DESIGN=str(design.resolve()), POWER_SPEF=str(spef.resolve()) if spef else "",
                       POWER_VCD=str(vcd.resolve()), POWER_LIBERTY=str(liberty.resolve()), POWER_CORNER=corner,
                       POWER_TOP=top, POWER_SCOPE=scope, POWER_PERIOD_NS=f"{period_ns:.6f}")
    session = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=environment, capture_output=True,
                             text=True, timeout=POWER_TIMEOUT)
    output = session.stdout + session.stderr
    vcd.with_suffix(".power").write_text(output)
    if session.returncode != 0:
        raise FlowError(f"the power session failed on {vcd.name} ({session.returncode}); "
                        f"see {vcd.with_suffix('.power')}")
    return output


def read_power(text: str) -> float:
    """Total power in W from a power session, once every pin of the design took its activity from the VCD."""
    pins = read_figures(text, ["annotated_pins", "unannotated_pins"])
    if pins["annotated_pins"] == 0:
        raise FlowError("no pin took its activity from the VCD: it is empty, or its scope is not the design")
    if pins["unannotated_pins"] > 0:
        raise FlowError(f"{pins['unannotated_pins']:.0f} pins took no activity from the VCD")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"report_power printed {len(totals)} total lines, not one")
    try:
        total = float(totals[0][3])
    except ValueError:
        raise FlowError(f"unreadable total power {totals[0][3]!r}") from None
    if not total >= 0:
        raise FlowError(f"total power {total} is not a power")
    return total


def supply_volts(corner: str) -> float:
    """The supply of a sky130hd Liberty corner, from its name (1v95 is 1.95 V)."""
    match = re.fullmatch(r"\w+_(\d)v(\d\d)", corner)
    if not match:
        raise FlowError(f"{corner} names no supply")
    return float(f"{match[1]}.{match[2]}")


def supply_current_ua(text: str, corner: str) -> float:
    """Mean supply current in uA from a power session at a corner."""
    return 1e6 * read_power(text) / supply_volts(corner)


def logic_power(netlist: Path, design: Path, spef: Path, liberty: Path, folder: Path) -> dict:
    """The routed logic's supply current asleep, awake after done and searching, at the power corner."""
    compiled = compile_power_bench(netlist, folder)
    figures = {}
    for window, name in WINDOWS.items():
        vcd, length = simulate_window(compiled, window)
        check_window(vcd, length)
        figures[name] = supply_current_ua(power_session(design, spef, vcd, liberty, POWER_CORNER), POWER_CORNER)
        figures[f"{window}_window_ns"] = length
    return figures


def main() -> None:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "orfs"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        sys.exit("FLOW_HOME does not hold the OpenROAD flow")
    environment = dict(os.environ, LOGIC_DIR=str(ROOT / "logic"), FLOW_DIR=str(FLOW), WORK_HOME=str(work),
                       NUM_CORES=str(THREADS), DESIGN_CONFIG=str(FLOW / "config.mk"))
    variables = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
                 f"NUM_CORES={THREADS}"]
    began = time.monotonic()
    try:
        # RTL that the flow reads
        listed = sorted(Path(path) for path in make_variable(variables, environment, "VERILOG_FILES").split())
        if listed != rtl_sources(ROOT / "logic"):
            raise FlowError(f"the flow reads {', '.join(map(str, listed))}, not every RTL source under logic/")

        # synthesis to the final GDS
        log = work / "flow.log"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        with log.open("w") as output:
            result = subprocess.run([*variables, "finish"], env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        if result.returncode != 0:
            raise FlowError(f"the flow failed ({result.returncode}); see {log}")

        # slack and antennas on the routed design
        results = work / "results" / "sky130hd" / "trim_search" / "base"
        reports = work / "reports" / "sky130hd" / "trim_search" / "base"
        for needed in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
            if not (results / needed).exists():
                raise FlowError(f"the flow left no {needed}")
        slow_files = make_variable(variables, environment, "TIMING_SLOW_LIB_FILES")
        fast_files = make_variable(variables, environment, "TIMING_FAST_LIB_FILES")
        slow, fast = corner_names(slow_files), corner_names(fast_files)
        for path in (slow_files + " " + fast_files).split():
            if not Path(path).exists():
                raise FlowError(f"{path} does not exist")
        session = subprocess.run(["openroad", "-threads", str(THREADS), "-no_init", "-exit", str(FLOW / "report.tcl")],
                                 env=dict(environment, RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
                                          TRIM_SEARCH_SDC=str(FLOW / "trim_search.sdc"),
                                          TIMING_SLOW_LIB_FILES=slow_files, TIMING_FAST_LIB_FILES=fast_files),
                                 capture_output=True, text=True, timeout=TIMEOUT)
        (work / "report.log").write_text(session.stdout + session.stderr)
        if session.returncode != 0:
            raise FlowError(f"the timing session failed ({session.returncode}); see {work / 'report.log'}")
        figures = judged(read_figures(session.stdout, figure_names(slow, fast)),
                         route_violations(reports / "5_route_drc.rpt"), slow, fast)

        # power of the routed logic asleep, awake and searching
        libraries = dict(zip(slow + fast, (slow_files + " " + fast_files).split()))
        if POWER_CORNER not in libraries:
            raise FlowError(f"the flow does not time {POWER_CORNER}")
        figures.update(logic_power(results / "6_final.v", results / "6_final.odb", results / "6_final.spef",
                                   Path(libraries[POWER_CORNER]), work / "power"))
        figures["clock_gates"] = clock_gates(results / "6_final.v")
    except (FlowError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic flow: {error}")
    figures["flow_minutes"] = (time.monotonic() - began) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
