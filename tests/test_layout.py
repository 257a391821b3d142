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


SWAPPED = {"lpp": "lpn", "lpn": "lpp", "xlpamp_slowa": "xlpamp_slowb_plate", "xlpamp_slowb_plate": "xlpamp_slowa"}


def placed_pins(item, offset):
    return sorted((side, pin.net, pin.x + offset) for side, pins in (("up", item.up), ("down", item.down))
                  for pin in pins)


def mirror_image(pins, axis):
    return sorted((side, SWAPPED.get(net, net), 2 * axis - x) for side, net, x in pins)


def same_pins(first, second):
    return len(first) == len(second) and all(
        (side, net) == (other_side, other_net) and abs(x - other_x) < 0.01
        for (side, net, x), (other_side, other_net, other_x) in zip(first, second))


def lowpass_row(devices):
    side_a, pair, side_b = core.lowpass_amplifier(devices)
    row = list(reversed(side_a)) + [pair] + side_b
    offsets = core.positions(row)
    axis = offsets[len(side_a)] + pair.left + pair.width / 2
    placed = {item.cell.name: placed_pins(item, offset) for item, offset in zip(row, offsets)}
    return placed, axis


def test_the_dump_pair_is_mirrored_about_the_low_pass_axis():
    placed, axis = lowpass_row(core.schematic()[1])
    dump_a, dump_b = placed["dump_a_flipped_mirrored"], placed["dump_b_flipped"]
    assert same_pins(dump_b, mirror_image(dump_a, axis))
    assert {net for _, net, _ in dump_a} == {"lpp", "lpn", "dump_gate", "vdd"}
    assert max(x for _, _, x in dump_a) < axis < min(x for _, _, x in dump_b)


def test_each_switch_group_of_side_b_mirrors_side_a_with_the_outputs_swapped():
    placed, axis = lowpass_row(core.schematic()[1])
    for group in ("dump_{}", "switches_{}_n", "switches_{}_p"):
        side_a, side_b = placed[group.format("a") + "_flipped_mirrored"], placed[group.format("b") + "_flipped"]
        assert same_pins(side_b, mirror_image(side_a, axis))
        assert not same_pins(side_b, sorted((side, net, 2 * axis - x) for side, net, x in side_a))


def test_the_plate_dump_switches_sit_with_their_plates():
    placed, _ = lowpass_row(core.schematic()[1])
    plates = {"switches_a_p_flipped_mirrored": "xlpamp_slowa", "switches_b_p_flipped": "xlpamp_slowb_plate"}
    for name, plate in plates.items():
        group = placed[name]
        assert sum(1 for _, net, _ in group if net == "dump_gate") == 2
        assert {net for _, net, _ in group} >= {plate, "dump_gate", "lpp", "lpn", "vdd"}


def test_the_output_equalizer_faces_itself_across_the_pair():
    placed, _ = lowpass_row(core.schematic()[1])
    first, second = placed["output_equalizer_n_flipped"], placed["output_equalizer_p_flipped"]
    near = [net for _, net, _ in sorted(first, key=lambda pin: -pin[2]) if net in SWAPPED]
    far = [SWAPPED[net] for _, net, _ in sorted(second, key=lambda pin: pin[2]) if net in SWAPPED]
    assert near == far == ["lpp", "lpn"]


def test_a_mirrored_group_flips_its_pins_and_its_extent():
    item = core.Item(core.gdstk.Cell("group"), 4.0, 2.0, up=[core.Pin("lpp", 1.0, 0.5, "m1")],
                     down=[core.Pin("vss", 3.0, -0.5, "m1")], left=0.5, bottom=-1.0, top_aligned=True)
    image = core.mirrored(item, "image")
    assert [(pin.net, pin.x, pin.y) for pin in image.up] == [("lpp", -1.0, 0.5)]
    assert [(pin.net, pin.x, pin.y) for pin in image.down] == [("vss", -3.0, -0.5)]
    assert (image.left, image.width, image.top_aligned) == (-4.5, 4.0, True)


def test_a_widened_item_keeps_its_centre():
    item = core.Item(None, 2.0, 1.0, left=1.0)
    wide = core.widened(item, 3.0)
    assert (wide.left, wide.width) == (0.5, 3.0)
    assert wide.left + wide.width / 2 == item.left + item.width / 2


def test_twins_share_the_first_track_free_for_both():
    spans = {"long": (0.0, 30.0), "left": (5.0, 10.0), "right": (40.0, 50.0), "late": (20.0, 45.0)}
    tracks = core.assign_tracks(spans, [None], [("left", "right")])
    assert tracks == {"long": 1, "left": 2, "right": 2, "late": 3}
    alone = core.assign_tracks(spans, [None])
    assert alone["right"] != alone["left"]


def test_fixed_tracks_stay_reserved():
    tracks = core.assign_tracks({"lpp": (0.0, 10.0), "other": (20.0, 30.0)}, [None, "lpp", None])
    assert tracks == {"lpp": 1, "other": 3}


def test_dump_switch_fingers_keep_the_width_bin():
    devices = core.schematic()[1]
    plate = core.switch_islands(devices, ["XMDUMPSA"])[0]
    assert plate.fingers * plate.width == pytest.approx(devices["XMDUMPSA"].total_width)
    assert plate.width >= min(core.WIDEST_BIN, devices["XMDUMPSA"].w)
    wide = core.Device("XMDUMPSA", "sky130_fd_pr__pfet_01v8_lvt", ["d", "g", "s", "b"], w=18, l=0.35)
    assert [(island.fingers, island.width) for island in core.switch_islands({"XMDUMPSA": wide}, ["XMDUMPSA"])] \
        == [(2, pytest.approx(9))]


def test_a_group_of_two_flavours_fails():
    devices = core.schematic()[1]
    assert core.low_threshold(devices, ["XMDUMPA", "XMDUMPSA"]) is True
    with pytest.raises(SystemExit):
        core.low_threshold(devices, ["XMDUMPA", "XMEQLP"])


def test_a_schematic_without_a_dump_switch_fails():
    devices = dict(core.schematic()[1])
    del devices["XMDUMPB"]
    with pytest.raises(KeyError):
        core.lowpass_amplifier(devices)
