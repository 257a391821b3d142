import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import core  # noqa: E402


DECK = """* two-level deck
.subckt leaf a b vss
.param wide=4 long={2*0.5}
XM1 a b tail vss sky130_fd_pr__nfet_01v8 w={wide} l={long}
+ ad={0.29*wide} m=3
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w={wide*2} l=5
.ends leaf
.subckt top p q vss
X1 p inner vss leaf
XR1 inner q vss sky130_fd_pr__res_high_po w=0.69 l=1.5
.ends top
"""


def flat(tmp_path, text):
    (tmp_path / "deck.spice").write_text(text)
    subcircuits = {}
    core.read_spice(tmp_path / "deck.spice", subcircuits)
    devices = {}
    core.flatten(subcircuits, "top", {port: port for port in subcircuits["top"].ports}, "", devices)
    return devices


def test_sizes_follow_the_parameters(tmp_path):
    devices = flat(tmp_path, DECK)
    assert (devices["XM1"].w, devices["XM1"].l, devices["XM1"].m) == (4, 1, 3)
    assert devices["XM1"].total_width == 12
    assert (devices["XC1"].w, devices["XC1"].l) == (8, 5)
    assert (devices["XR1"].w, devices["XR1"].l) == (0.69, 1.5)


def test_a_resize_reaches_the_drawing(tmp_path):
    devices = flat(tmp_path, DECK.replace("wide=4", "wide=6"))
    assert devices["XM1"].total_width == 18
    assert devices["XC1"].w == 12


def test_nets_are_flattened_with_the_instance_prefix(tmp_path):
    devices = flat(tmp_path, DECK)
    assert devices["XM1"].nets == ["p", "inner", "x1_tail", "vss"]
    assert devices["XR1"].nets[:2] == ["inner", "q"]


def test_the_project_schematic_keeps_its_literal_squarer_length():
    _, devices = core.schematic()
    for name in ("XMSQP", "XMSQN", "XMRPA", "XMRPB"):
        assert devices[name].l == 0.18
        assert devices[name].total_width == 24


def test_islands_split_a_device_into_equal_fingers():
    device = core.Device("XMFSQ", "sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"], w=4.8, l=0.15, m=12)
    islands = core.islands_of(device, 6, 2)
    assert [island.fingers for island in islands] == [6, 6]
    assert islands[0].width == pytest.approx(4.8)
    assert (islands[0].gate, islands[0].source, islands[0].drain) == ("g", "s", "d")


def test_a_garbled_size_fails(tmp_path):
    with pytest.raises(Exception):
        flat(tmp_path, DECK.replace("wide=4", "wide=four"))


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        flat(tmp_path, ".include nowhere.spice\n" + DECK)


def test_wide_devices_keep_their_width_bin():
    device = core.Device("XMSQP", "sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"], w=24, l=0.18)
    islands = core.islands_of(device, 2, 2)
    assert [island.fingers for island in islands] == [1, 1]
    assert islands[0].width == pytest.approx(12)
    narrow = core.Device("XMIN", "sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"], w=36, l=1)
    assert core.islands_of(narrow, 2, 2)[0].width == pytest.approx(9)
