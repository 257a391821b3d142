"""What the datasheet reads from a sign-off run: its commit, the rows' values, the benches' printed figures."""

import csv
import hashlib
import json
import posixpath
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import measure

SOURCES = {"extracted": "extracted core with the comparator, trim ladder and bias as schematics",
           "schematic": "schematic"}


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = None
    values: list = field(default_factory=list)

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]


def read_rows(root: Path, configuration: str = "signoff/bakdet.toml") -> list:
    """Every row of the configuration and the files it includes, in the order that they stand."""
    rows, seen = [], set()

    def read(path: Path):
        if not path.exists():
            raise measure.MeasurementError(f"{path} is missing")
        with path.open("rb") as handle:
            table = tomllib.load(handle)
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(root / include)
        for spec in table.get("spec", []):
            if spec["name"] in seen:
                raise measure.MeasurementError(f"row {spec['name']} stands twice")
            seen.add(spec["name"])
            rows.append(Row(spec["name"], spec.get("about", ""), spec["figure"], spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), spec.get("stretch", False), spec.get("corners")))

    read(root / configuration)
    return rows


def read_values(path: Path, rows: list) -> None:
    """Puts each value of values.csv on its row as (where, value, unit); a row the configuration lacks fails."""
    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing")
    by_name = {row.name: row for row in rows}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise measure.MeasurementError(f"{path} does not have the columns row, where, value, unit, netlist")
        for number, line in enumerate(reader, start=2):
            row = by_name.get(line["row"])
            if row is None:
                raise measure.MeasurementError(f"{path}, line {number}: row {line['row']!r} is not configured")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise measure.MeasurementError(f"{path}, line {number}: {line['value']!r} is not a number") from None
            if line["unit"] != row.unit:
                raise measure.MeasurementError(f"{path}, line {number}: unit {line['unit']} against {row.unit}")
            row.values.append((line["where"], value))


def typical_corner(where: str) -> bool:
    """A value at tt with the corner's own temperature: nominal, or one sample of the mismatch run there."""
    corner = where.split()[0].rstrip(",") if where.split() else ""
    return corner == "tt" and "temp=" not in where and "vdd=" not in where


def summary(row: Row) -> tuple:
    """Least, typical and greatest value over the corners. The typical value is the mean of those at tt, which
    for a mean-and-3-sigma row is the sample mean; a row with none at tt has no typical value."""
    if not row.values:
        return None, None, None
    values = [value for _, value in row.values]
    typical = [value for where, value in row.values if typical_corner(where)]
    return min(values), (sum(typical) / len(typical) if typical else None), max(values)


def row_statuses(report: dict) -> dict:
    """signoff's verdict on each row, pass or fail, from its items and from the note of each stretch row."""
    spec = report["checks"]["spec"]
    statuses = {item["name"]: item["status"] for item in spec["items"]}
    for note in spec["notes"]:
        match = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if match:
            statuses[match[1]] = "pass" if match[2] == "met" else "fail"
    return statuses


def read_pending(path: Path) -> dict:
    """Keys of a pending list and their reasons."""
    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing")
    pending = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise measure.MeasurementError(f"{path}, line {number}: a key without a reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def row_pending(pending: dict, name: str) -> str:
    for key, reason in pending.items():
        if re.fullmatch(key.replace("*", ".*"), f"bakdet:spec:{name}"):
            return reason
    return None


def bench_figures(run: Path, bench: str, folder: str, names) -> dict:
    """Figures that one run of a command bench printed in its log."""
    log = run / "spec" / bench / folder / "command.log"
    if not log.exists():
        raise measure.MeasurementError(f"{log} is missing")
    try:
        return measure.parse_figures(log.read_text(errors="replace"), names)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{log}: {error}") from None


def netlist_of(run: Path, bench: str) -> str:
    """Whether a bench's runs simulated the extracted core or its schematic, from the cells that signoff gave
    them. Every run of the bench must agree."""
    headers = set()
    cell_files = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not cell_files:
        raise measure.MeasurementError(f"no run of {bench} under {run / 'spec'} left its cells")
    for path in cell_files:
        lines = path.read_text(errors="replace").splitlines()
        core = [line for line in lines if line.startswith("* bakdet_core")]
        if len(core) != 1:
            raise measure.MeasurementError(f"{path} names bakdet_core {len(core)} times")
        headers.add("extracted" if "extracted" in core[0] else "schematic")
    if len(headers) != 1:
        raise measure.MeasurementError(f"the runs of {bench} mix the extracted core and its schematic")
    return headers.pop()


def git(root: Path, *arguments) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)


def run_commit(run: Path) -> str:
    """The commit that a whole run simulated. The run lies in build/signoff/NAME of a clone, and every input
    that report.json hashes, other than built files, must equal that file at the clone's HEAD; a run made
    before the clone moved on, or on files not committed, fails here."""
    report = run / "report.json"
    if not report.exists():
        raise measure.MeasurementError(f"{report} is missing")
    root = run.resolve().parents[2]
    head = git(root, "rev-parse", "--short=7", "HEAD")
    if head.returncode != 0:
        raise measure.MeasurementError(f"{root} is not a git clone: {head.stderr.decode().strip()}")
    commit = head.stdout.decode().strip()
    inputs = json.loads(report.read_text()).get("inputs")
    if not inputs:
        raise measure.MeasurementError(f"{report} lists no inputs")
    checked = 0
    for name, digest in inputs.items():
        relative = Path(posixpath.normpath(name))
        if relative.parts[0] == "build":
            continue
        blob = git(root, "show", f"HEAD:{relative.as_posix()}")
        if blob.returncode != 0:
            raise measure.MeasurementError(f"{relative} of the run is not in commit {commit}")
        if hashlib.sha256(blob.stdout).hexdigest() != digest:
            raise measure.MeasurementError(f"{relative} of the run differs from commit {commit}")
        checked += 1
    if not checked:
        raise measure.MeasurementError(f"{report} hashes no committed file")
    return commit


def all_figures(log: Path) -> dict:
    """Every 'name = number' line of a bench's log."""
    if not log.exists():
        raise measure.MeasurementError(f"{log} is missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = measure.FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if not figures:
        raise measure.MeasurementError(f"{log} holds no figures")
    return figures


def save_plot(figure, path: Path, caption: str, limit_bytes: int = 150_000) -> None:
    """A PNG that carries its caption, so that the datasheet names the run that made it."""
    figure.savefig(path, dpi=100, metadata={"Description": caption})
    size = path.stat().st_size
    if size > limit_bytes:
        raise measure.MeasurementError(f"{path} is {size} bytes, over {limit_bytes}")


def read_caption(path: Path) -> str:
    from PIL import Image

    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing")
    with Image.open(path) as image:
        caption = image.text.get("Description", "")
    if not caption:
        raise measure.MeasurementError(f"{path} carries no caption")
    return caption


def worktree_commit(root: Path) -> str:
    """HEAD of the project, which must hold every file that a fresh simulation reads."""
    head = git(root, "rev-parse", "--short=7", "HEAD")
    if head.returncode != 0:
        raise measure.MeasurementError(f"{root} is not a git clone")
    changed = git(root, "status", "--porcelain", "--untracked-files=no", "--", "spice", "benches", "bakdet",
                  "layout", "signoff", "logic")
    if changed.returncode != 0 or changed.stdout.strip():
        raise measure.MeasurementError("the circuit, benches or layout differ from the commit; commit them first:\n"
                                       + changed.stdout.decode())
    return head.stdout.decode().strip()


def model_in_run(run: Path) -> bool:
    """Whether the run holds the model bench; a run without it must have the model on its pending list."""
    if (run / "spec" / "model").is_dir():
        return True
    pending = read_pending(run.resolve().parents[2] / "signoff" / "pending")
    if "model" not in pending:
        raise measure.MeasurementError(f"{run} has no model bench, and the model is not pending")
    return False
