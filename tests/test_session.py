from pathlib import Path
from types import SimpleNamespace

import pytest

from bakdet import detector

STUB = """stub detector
Vdd vdd 0 1.8
Vref vref 0 1.2
{codes}
Xdut code0 code1 vdd dout stub
.subckt stub code0 code1 vdd dout
Rp code0 lpp 1k
Cp lpp 0 1p
Rn code1 lpn 2k
Cn lpn 0 1p
Rg code0 vgrep 1k
Rs vgsq 0 1k
Rd vdd dout 1k
Rl dout 0 1k
Xcore code1 core
.ends
.subckt core a
Rq a sq 1k
Rr sq rp 1k
Rt rp 0 1k
.ends
.control
set wr_singlescale
set wr_vecnames
save {signals}
{analysis}
.endc
.end
"""


class StubDetector:
    def __init__(self, folder: Path):
        self.conditions = SimpleNamespace(folder=folder)
        self.mode = SimpleNamespace(name="fast", label="fast")
        self.runs = 0

    def deck(self, title, supply, temperature, code, stimulus_file, stop, data_file, half_step=False):
        codes = "\n".join(f"Vcode{bit} code{bit} 0 {level * supply}"
                          for bit, level in enumerate(detector.code_bits(code)))
        analysis = "\n".join(detector.analysis(stop, data_file)) if data_file else ""
        return STUB.format(codes=codes, signals=" ".join(detector.SIGNALS), analysis=analysis)


def test_each_run_of_a_session_sees_its_own_code(tmp_path):
    stub = StubDetector(tmp_path)
    with detector.Session(stub, "stub", 1.8, 27, 20e-9) as session:
        one = session.run("one", 1)
        two = session.run("two", 2)
        three = session.run("three", 3)
    assert one["v(xdut.lpp)"][-1] == pytest.approx(1.8, abs=1e-3)
    assert one["v(xdut.lpn)"][-1] == pytest.approx(0.0, abs=1e-3)
    assert two["v(xdut.lpp)"][-1] == pytest.approx(0.0, abs=1e-3)
    assert two["v(xdut.lpn)"][-1] == pytest.approx(1.8, abs=1e-3)
    assert three["lp"][-1] == pytest.approx(0.0, abs=1e-3)
    assert stub.runs == 3
    assert "end of bakdet run 3" in (tmp_path / "stub.log").read_text()


def test_a_failed_run_in_a_session_raises(tmp_path):
    stub = StubDetector(tmp_path)
    with detector.Session(stub, "stub", 1.8, 27, 20e-9) as session:
        session.run("good", 1)
        session.stop = -1e-9
        with pytest.raises(detector.SimulationError, match="TSTOP"):
            session.run("bad", 1)


def test_a_session_whose_ngspice_ends_raises(tmp_path):
    stub = StubDetector(tmp_path)
    with detector.Session(stub, "stub", 1.8, 27, 20e-9) as session:
        session.process.kill()
        session.process.wait()
        with pytest.raises(detector.SimulationError, match="ended"):
            session.run("late", 1)
