#!/usr/bin/env python3
"""The trim search through ORFS on sky130hd: synthesis to routed GDS, then slack at each Liberty corner and violations."""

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
    return [f"{kind}_{corner}_ns" for corner in slow + fast for kind in ("setup", "hold")] + ["antenna_violations"]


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
        for needed in ("6_final.odb", "6_final.spef", "6_final.gds"):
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
    except (FlowError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic flow: {error}")
    figures["flow_minutes"] = (time.monotonic() - began) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
