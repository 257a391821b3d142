import pytest

from bakdet.splice import SpliceError, splice

NETLIST = """* two cells
.subckt first a b
m1 a b vss vss nfet
.ends first
.subckt second a b
xfollower vdd sense a vss nfet
xsink a bias vss vss nfet
.ends second
"""

REWIRES = {r"^(xfollower\s+\S+\s+\S+\s+)a\b": r"\1drive", r"^(xsink\s+)a\b": r"\1drive"}


def test_rewires_and_adds_inside_the_named_cell_only():
    text = splice(NETLIST, "second", REWIRES, ["vbreak a drive dc 0"])
    assert "xfollower vdd sense drive vss nfet" in text
    assert "xsink drive bias vss vss nfet" in text
    assert text.index("vbreak a drive dc 0") < text.index(".ends second")
    assert text.index("vbreak") > text.index(".subckt second")
    assert "m1 a b vss vss nfet" in text


def test_a_line_that_is_not_there_fails():
    with pytest.raises(SpliceError, match="matches 0 lines"):
        splice(NETLIST, "first", REWIRES, [])


def test_a_pattern_that_matches_twice_fails():
    doubled = NETLIST.replace("xsink a bias", "xsink a bias vss vss nfet\nxsink a bias")
    with pytest.raises(SpliceError, match="matches 2 lines"):
        splice(doubled, "second", REWIRES, [])


def test_a_missing_cell_fails():
    with pytest.raises(SpliceError, match="0 times"):
        splice(NETLIST, "third", REWIRES, [])


def test_a_cell_without_ends_fails():
    with pytest.raises(SpliceError, match="no .ends"):
        splice(NETLIST.replace(".ends second\n", ""), "second", REWIRES, [])
