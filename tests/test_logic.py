import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic"))

import icarus

def test_figure_read():
    assert icarus.figure("cases = 400\nfailures = 3\n", "failures") == 3


def test_figure_missing_fails():
    with pytest.raises(ValueError):
        icarus.figure("cases = 400\n", "failures")


def test_figure_twice_fails():
    with pytest.raises(ValueError):
        icarus.figure("failures = 0\nfailures = 1\n", "failures")


def test_figure_garbled_fails():
    with pytest.raises(ValueError):
        icarus.figure("failures = x\n", "failures")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "trim_search.sv"
    broken.write_text((icarus.LOGIC / "trim_search.sv").read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError):
        icarus.run("reset", tmp_path / "run", design=[broken])


def test_half_step_left_low_is_caught(tmp_path):
    slipped = tmp_path / "trim_search.sv"
    slipped.write_text((icarus.LOGIC / "trim_search.sv").read_text().replace("half_step <= 1'b1;", "half_step <= 1'b0;"))
    assert icarus.run("bench", tmp_path / "run", design=[slipped]) > 0


def test_a_search_that_ignores_sleep_is_caught(tmp_path):
    slipped = tmp_path / "trim_search.sv"
    slipped.write_text((icarus.LOGIC / "trim_search.sv").read_text().replace("|| (state == PROBE && !ready)", ""))
    assert icarus.run("bench", tmp_path / "run", design=[slipped]) > 0


def test_a_shorter_settling_wait_is_caught(tmp_path):
    slipped = tmp_path / "trim_search.sv"
    slipped.write_text((icarus.LOGIC / "trim_search.sv").read_text().replace("SETTLE = 6", "SETTLE = 5"))
    assert icarus.run("bench", tmp_path / "run", design=[slipped]) > 0
