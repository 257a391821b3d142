import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise as noise_bench
from bakdet import measure

SUPPLY = 1.8


def searched_code(folder: Path, null: float) -> int:
    """The code that the null search settles on in a deck whose low-pass output is (null - code) mV."""
    weights = " + ".join(f"{2**bit}*v(code{bit})" for bit in range(7))
    ports = " ".join(f"code{bit}" for bit in range(7))
    lines = ["null search on a behavioural output",
             f".subckt toy {ports}",
             f"Blp lpp 0 v = 1e-3*({null} - ({weights})/{SUPPLY})",
             "Rlpn lpn 0 1k",
             ".ends toy",
             *[f"Vcode{bit} code{bit} 0 dc {SUPPLY if bit in (0, 1, 6) else 0}" for bit in range(7)],
             f"Xdut {ports} toy",
             ".control", "op", *noise_bench.null_search(SUPPLY), ".endc", ".end"]
    (folder / "search.sp").write_text("\n".join(lines) + "\n")
    with (folder / "search.log").open("w") as log:
        subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return noise_bench.null_code(folder / "search.log")


@pytest.mark.parametrize("null, code", [(37.6, 37), (38.2, 38), (96.9, 96), (0.5, 0), (131.0, 127)])
def test_the_null_search_keeps_the_code_just_below_the_null(tmp_path, null, code):
    assert searched_code(tmp_path, null) == code


def test_a_log_without_every_bit_fails(tmp_path):
    log = tmp_path / "search.log"
    log.write_text("".join(f"null_bit{bit} = 1\n" for bit in range(6)))
    with pytest.raises(measure.MeasurementError, match="null_bit6"):
        noise_bench.null_code(log)


def test_a_garbled_bit_fails(tmp_path):
    log = tmp_path / "search.log"
    log.write_text("".join(f"null_bit{bit} = {2 if bit == 3 else 0}\n" for bit in range(7)))
    with pytest.raises(measure.MeasurementError, match="neither"):
        noise_bench.null_code(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="not written"):
        noise_bench.null_code(tmp_path / "search.log")
