#!/usr/bin/env python3
"""Draw bakdet_core into build/layout/bakdet_core.gds."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GRID = 0.005

# GDS layers (layer, datatype)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
MET3_LABEL = (70, 5)

# routing: one M3 track per net in each channel, M1 stubs from the device row, M4 stubs from the capacitors
TRACK_WIDTH = 0.34
TRACK_PITCH = 0.8
STUB_WIDTH = 0.17
SPINE_PITCH = 0.8
ITEM_GAP = 1.5
CAPACITOR_GAP = 1.3
ISLAND_GAP = 0.4

# lower edge of the widest width bin of the MOS models
WIDEST_BIN = 7.0

# widest finger of a switch below that bin
SWITCH_FINGER = 4.5

# metal 3 keeps 1.2 um from the bottom plate of a MIM capacitor that it does not belong to
CAP_CLEARANCE = 1.22


def snap(value: float) -> float:
    return round(value / GRID) * GRID


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# schematic

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    m: int = 1

    @property
    def total_width(self) -> float:
        return self.w * self.m


@dataclass
class Subcircuit:
    ports: list
    params: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)


def evaluate(text: str, params: dict) -> float:
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    return float(eval(text, {"__builtins__": {}}, dict(params)))


def read_spice(path: Path, subcircuits: dict) -> None:
    """Subcircuits of a deck and of its includes, with joined continuation lines."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_spice(path.parent / words[1].strip("\"'"), subcircuits)
        elif keyword == ".subckt":
            current = Subcircuit(ports=[word.lower() for word in words[2:] if "=" not in word])
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword == ".param" and current is not None:
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                current.params[name.lower()] = evaluate(value, current.params)
        elif current is not None:
            current.lines.append(line)


def flatten(subcircuits: dict, name: str, nets: dict, prefix: str, devices: dict) -> None:
    subcircuit = subcircuits[name]
    for line in subcircuit.lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        assignments = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
        positional = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
        target = positional[-1].lower()
        local = [word.lower() for word in positional[:-1]]
        mapped = [nets.get(net, prefix + net) for net in local]
        if target in subcircuits:
            flatten(subcircuits, target, dict(zip(subcircuits[target].ports, mapped)),
                    prefix + words[0].lower() + "_", devices)
            continue
        device = Device(name=words[0].upper(), model=target, nets=mapped)
        for key in ("w", "l", "nf", "m"):
            if key in assignments:
                value = evaluate(assignments[key], subcircuit.params)
                setattr(device, key, int(round(value)) if key in ("nf", "m") else value)
        if device.nf != 1:
            sys.exit(f"{device.name}: nf is not drawn; give its fingers as m")
        if device.name in devices:
            sys.exit(f"{device.name} appears twice in the schematic")
        devices[device.name] = device


def schematic() -> tuple:
    """The ports of bakdet_core and its devices, flattened."""
    subcircuits = {}
    read_spice(ROOT / "spice" / "core.spice", subcircuits)
    core = subcircuits["bakdet_core"]
    devices = {}
    flatten(subcircuits, "bakdet_core", {port: port for port in core.ports}, "", devices)
    return core.ports, devices


# placed items and their pins

@dataclass
class Pin:
    net: str
    x: float
    y: float
    layer: str  # "m1" from the device row, "m4" from the capacitor row


@dataclass
class Item:
    cell: gdstk.Cell
    width: float
    height: float
    up: list = field(default_factory=list)    # pins to the channel above, local coordinates
    down: list = field(default_factory=list)  # pins to the channel below
    left: float = 0.0                         # left edge of the drawing in local coordinates
    bottom: float = 0.0
    spines: list = field(default_factory=list)
    top_aligned: bool = False                 # sits at the top of the device row


# transistors

@dataclass
class Island:
    fingers: int
    width: float
    length: float
    gate: str
    source: str
    drain: str


def islands_of(device: Device, fingers: int, parts: int = 1) -> list:
    """A schematic device split into parts of equal fingers, each finger of equal width.

    The kit's models are binned by width as well as length, and every width from 7 um up shares one
    bin, so a device drawn 7 um wide or more in the schematic keeps fingers of at least 7 um."""
    drain, gate, source = device.nets[:3]
    while fingers > 1 and device.total_width / (fingers * parts) < min(WIDEST_BIN, device.w) - 1e-9:
        fingers -= 1
    finger_width = snap(device.total_width / (fingers * parts))
    return [Island(fingers, finger_width, device.l, gate, source, drain) for _ in range(parts)]


def dummy_of(island: Island, net: str) -> Island:
    return Island(island.fingers, island.width, island.length, net, net, net)


def contacts(low: float, high: float, size: float, pitch: float, margin: float) -> list:
    count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-9) + 1)
    first = snap((low + high) / 2 - (count - 1) / 2 * pitch)
    return [round(first + index * pitch, 3) for index in range(count)]


def mos_group(name: str, islands: list, polarity: str, lvt: bool, bulk: str) -> Item:
    """A row of transistor islands inside one tap ring, diffusion tops aligned.

    Gates are contacted above the diffusion and leave upwards on M1, sources and drains leave
    downwards on M1, and the ring is contacted at its two lower corners."""
    cell = gdstk.Cell(name)
    top = 0.0
    x = 0.0
    gates, strips, gate_x = [], [], []
    diff_extents = []
    bottom = 0.0
    for island in islands:
        length = island.length
        strip = max(0.36, 0.54 - length)
        pitch = length + strip
        outer = (strip - 0.17) / 2 + 0.17 + 0.06
        x_diff0 = x
        first_poly = x_diff0 + outer + length / 2
        x_diff1 = first_poly + (island.fingers - 1) * pitch + length / 2 + outer
        y_diff0 = top - island.width
        rectangle(cell, DIFF, x_diff0, y_diff0, x_diff1, top)
        diff_extents.append((x_diff0, y_diff0, x_diff1, top))
        bottom = min(bottom, y_diff0)

        # gates and their contacts
        pad = max(0.33, length)
        for finger in range(island.fingers):
            center = first_poly + finger * pitch
            rectangle(cell, POLY, center - length / 2, y_diff0 - 0.13, center + length / 2, top + 0.155)
            rectangle(cell, POLY, center - pad / 2, top + 0.155, center + pad / 2, top + 0.485)
            square(cell, LICON, center, top + 0.32, 0.17)
            rectangle(cell, LI, center - pad / 2, top + 0.235, center + pad / 2, top + 0.405)
            square(cell, MCON, center, top + 0.32, 0.17)
            rectangle(cell, MET1, center - 0.145, top + 0.205, center + 0.145, top + 0.435)
            gates.append(Pin(island.gate, center, top + 0.32, "m1"))
            gate_x.append(center)

        # source and drain strips
        for index in range(island.fingers + 1):
            center = first_poly - pitch / 2 + index * pitch
            net = island.source if index % 2 == 0 else island.drain
            for y in contacts(y_diff0, top, 0.17, 0.34, 0.08):
                square(cell, LICON, center, y, 0.17)
            for y in contacts(y_diff0, top, 0.17, 0.36, 0.06):
                square(cell, MCON, center, y, 0.17)
            rectangle(cell, LI, center - 0.085, y_diff0, center + 0.085, top)
            rectangle(cell, MET1, center - 0.115, y_diff0, center + 0.115, top)
            strips.append(Pin(net, center, y_diff0, "m1"))
        x = x_diff1 + ISLAND_GAP

    # one contact strip over every gate pad, as npc may not be split
    rectangle(cell, NPC, min(gate_x) - 0.185, top + 0.135, max(gate_x) + 0.185, top + 0.505)

    # implants and threshold adjust over the diffusion
    x_left = min(extent[0] for extent in diff_extents)
    x_right = max(extent[2] for extent in diff_extents)
    implant = NSDM if polarity == "n" else PSDM
    rectangle(cell, implant, x_left - 0.125, bottom - 0.125, x_right + 0.125, top + 0.125)
    if lvt:
        rectangle(cell, LVTN, x_left - 0.18, bottom - 0.18, x_right + 0.18, top + 0.18)

    # tap ring
    ring_x0, ring_x1 = x_left - 0.34 - 0.085, x_right + 0.34 + 0.085
    ring_y0, ring_y1 = bottom - 0.70 - 0.085, top + 0.745 + 0.085
    tap_implant = PSDM if polarity == "n" else NSDM
    for x0, y0, x1, y1 in ((ring_x0, ring_y0, ring_x1, ring_y0), (ring_x0, ring_y1, ring_x1, ring_y1),
                           (ring_x0, ring_y0, ring_x0, ring_y1), (ring_x1, ring_y0, ring_x1, ring_y1)):
        rectangle(cell, TAP, x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085)
        rectangle(cell, LI, x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085)
        rectangle(cell, tap_implant, x0 - 0.21, y0 - 0.21, x1 + 0.21, y1 + 0.21)
    for y in (ring_y0, ring_y1):
        for x_contact in contacts(ring_x0, ring_x1, 0.17, 0.34, 0.17):
            square(cell, LICON, x_contact, y, 0.17)
    for x_side in (ring_x0, ring_x1):
        for y_contact in contacts(ring_y0 + 0.34, ring_y1 - 0.34, 0.17, 0.34, 0.0):
            square(cell, LICON, x_side, y_contact, 0.17)
    bulk_pins = []
    for x_side in (ring_x0, ring_x1):
        square(cell, MCON, x_side, ring_y0, 0.17)
        rectangle(cell, MET1, x_side - 0.145, ring_y0 - 0.115, x_side + 0.145, ring_y0 + 0.115)
        bulk_pins.append(Pin(bulk, x_side, ring_y0, "m1"))
    if polarity == "p":
        rectangle(cell, NWELL, ring_x0 - 0.265, ring_y0 - 0.265, ring_x1 + 0.265, ring_y1 + 0.265)

    left, right = ring_x0 - 0.3, ring_x1 + 0.3
    low, high = ring_y0 - 0.3, ring_y1 + 0.3
    return Item(cell, right - left, high - low, up=gates, down=strips + bulk_pins, left=left, bottom=low)


# kit generators

def magic_devices(requests: list) -> dict:
    """Draw resistors and capacitors with the kit's own generators, one GDS file each."""
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc make {name type params} {",
              "  load $name -quiet",
              "  box values 0 0 0 0",
              "  sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]",
              "  gds write $name.gds",
              "}"]
    for name, kind, params in requests:
        values = " ".join(f"{key} {value}" for key, value in params.items())
        script.append(f"make {name} {kind} {{{values}}}")
    script.append("quit -noprompt")
    (folder / "draw.tcl").write_text("\n".join(script) + "\n")
    for stale in folder.glob("*.gds"):
        stale.unlink()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set; it must name the folder that holds sky130A")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "draw.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    (folder / "draw.log").write_text(result.stdout + result.stderr)
    cells = {}
    for name, _, _ in requests:
        path = folder / f"{name}.gds"
        if result.returncode != 0 or not path.exists():
            sys.exit(f"magic did not draw {name}; see {folder / 'draw.log'}")
        library = gdstk.read_gds(str(path))
        cell = [candidate for candidate in library.top_level() if candidate.name == name][0]
        cells[name] = cell
    return cells


def resistor_pads(generated: gdstk.Cell, count: int) -> tuple:
    """The M1 end pads of a generated resistor array, left to right."""
    pads = [polygon.bounding_box() for polygon in generated.polygons if (polygon.layer, polygon.datatype) == MET1]
    tops = sorted((pad for pad in pads if pad[0][1] > 0), key=lambda pad: pad[0][0])
    bottoms = sorted((pad for pad in pads if pad[0][1] < 0), key=lambda pad: pad[0][0])
    if len(tops) != count or len(bottoms) != count:
        sys.exit(f"{generated.name}: expected {count} resistors, found {len(tops)} pads on top")
    return tops, bottoms


def center(box) -> float:
    return (box[0][0] + box[1][0]) / 2


def resistor_array(generated: gdstk.Cell, nets: list) -> Item:
    """A generated resistor array in the device row, each resistor's first net on top."""
    tops, bottoms = resistor_pads(generated, len(nets))
    up = [Pin(first, center(pad), pad[1][1] - 0.2, "m1") for (first, _), pad in zip(nets, tops)]
    down = [Pin(second, center(pad), pad[0][1] + 0.2, "m1") for (_, second), pad in zip(nets, bottoms)]
    (x0, y0), (x1, y1) = generated.bounding_box()
    return Item(generated, x1 - x0, y1 - y0, up=up, down=down, left=x0, bottom=y0)


def stack_to_m4(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    square(cell, MET2, x, y, 0.38)
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET3, x, y, 0.5)
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET4, x, y, 0.4)


def strapped_resistor_array(generated: gdstk.Cell, name: str, nets: list, strap: str) -> Item:
    """A generated resistor array in the capacitor row: the top ends share one strap, which leaves
    on both sides, and the bottom ends leave downwards on M4."""
    tops, bottoms = resistor_pads(generated, len(nets))
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(generated))
    (x0, y0), (x1, y1) = generated.bounding_box()
    strap_y0, strap_y1 = min(pad[0][1] for pad in tops), max(pad[1][1] for pad in tops)
    side = 1.0
    rectangle(cell, MET1, x0 - side - 0.25, strap_y0, x1 + side + 0.25, strap_y1)
    down = []
    for x in (x0 - side, x1 + side):
        stack_to_m4(cell, x, (strap_y0 + strap_y1) / 2)
        down.append(Pin(strap, x, (strap_y0 + strap_y1) / 2, "m4"))
    for net, pad in zip(nets, bottoms):
        y = (pad[0][1] + pad[1][1]) / 2
        stack_to_m4(cell, center(pad), y)
        down.append(Pin(net, center(pad), y, "m4"))
    return Item(cell, x1 - x0 + 2 * side + 1.0, y1 - y0, down=down, left=x0 - side - 0.5, bottom=y0)


def capacitor(cell: gdstk.Cell, top_net: str, bottom_net: str) -> Item:
    """Pins of a generated MIM capacitor: the top plate's M4 and the bottom plate's M4 strip."""
    plates = sorted((polygon.bounding_box() for polygon in cell.polygons
                     if (polygon.layer, polygon.datatype) == MET4),
                    key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    strip, plate = plates[0], plates[-1]
    # the top plate leaves at its edge next to the strip, which faces the capacitors' axis of symmetry
    down = [Pin(top_net, plate[1][0] - 0.3, plate[0][1] + 0.2, "m4"),
            Pin(bottom_net, (strip[0][0] + strip[1][0]) / 2, strip[0][1] + 0.2, "m4")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Item(cell, x1 - x0, y1 - y0, down=down, left=x0, bottom=y0)


def mirrored(item: Item, name: str) -> Item:
    """An item flipped left to right, so that a pair is symmetric about the space between them."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(item.cell, x_reflection=True, rotation=math.pi))
    up = [Pin(pin.net, -pin.x, pin.y, pin.layer) for pin in item.up]
    down = [Pin(pin.net, -pin.x, pin.y, pin.layer) for pin in item.down]
    return Item(cell, item.width, item.height, up=up, down=down, left=-(item.left + item.width), bottom=item.bottom,
                top_aligned=item.top_aligned)


def flipped(item: Item, name: str) -> Item:
    """A device group upside down: its sources and drains leave upwards and its gates downwards."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(item.cell, x_reflection=True))
    up = [Pin(pin.net, pin.x, -pin.y, pin.layer) for pin in item.down]
    down = [Pin(pin.net, pin.x, -pin.y, pin.layer) for pin in item.up]
    return Item(cell, item.width, item.height, up=up, down=down, left=item.left, bottom=-(item.bottom + item.height),
                top_aligned=True)


def widened(item: Item, width: float) -> Item:
    """An item in a wider slot, centred in it."""
    return replace(item, width=width, left=item.left - (width - item.width) / 2)


def spine_column(nets: list) -> Item:
    cell = gdstk.Cell(f"spines_{'_'.join(net for net in nets if net)}")
    return Item(cell, len(nets) * SPINE_PITCH, 0.0, left=-SPINE_PITCH / 2, bottom=0.0,
                spines=[(net, index * SPINE_PITCH) for index, net in enumerate(nets) if net])


# low-pass amplifier

def switch_islands(devices: dict, names: list) -> list:
    return [islands_of(devices[name], max(1, math.ceil(devices[name].total_width / SWITCH_FINGER)))[0]
            for name in names]


def low_threshold(devices: dict, names: list) -> bool:
    kinds = {devices[name].model.endswith("_lvt") for name in names}
    if len(kinds) != 1:
        sys.exit(f"{', '.join(names)}: one transistor group needs one threshold flavour")
    return kinds.pop()


def switch_group(devices: dict, name: str, names: list, polarity: str, bulk: str) -> Item:
    """Switches upside down, so that their sources and drains meet the outputs' channel above the row."""
    group = mos_group(name, switch_islands(devices, names), polarity, low_threshold(devices, names), bulk)
    return flipped(group, f"{name}_flipped")


def lowpass_amplifier(devices: dict) -> tuple:
    """The low-pass pair and the switch groups on its outputs, upside down, each side's from the pair outwards.

    Each group of side b holds the devices of its counterpart on side a with lpp and lpn, and slowa and
    slowb_plate, swapped, and is drawn as its mirror image, so that both outputs and both plates see the
    same devices at the same distances. The output equalizer's NMOS and PMOS face each other across the
    pair without a mirror, as both run from lpp to lpn, and each pair of groups takes slots of one width."""
    input_p = islands_of(devices["XMINP"], 2, 2)
    input_n = islands_of(devices["XMINN"], 2, 2)
    input_islands = [dummy_of(input_p[0], "vss"), input_p[0], input_n[0], input_n[1], input_p[1],
                     dummy_of(input_p[0], "vss")]
    pair = flipped(mos_group("lowpass_pair", input_islands, "n", False, "vss"), "lowpass_pair_flipped")
    side_a = [switch_group(devices, "output_equalizer_n", ["XMEQLN"], "n", "vss"),
              switch_group(devices, "dump_a", ["XMDUMPA"], "p", "vdd"),
              switch_group(devices, "switches_a_n", ["XMFAN", "XMSAN"], "n", "vss"),
              switch_group(devices, "switches_a_p", ["XMDUMPSA", "XMFAP", "XMSAP"], "p", "vdd")]
    side_b = [switch_group(devices, "output_equalizer_p", ["XMEQLP"], "p", "vdd"),
              switch_group(devices, "dump_b", ["XMDUMPB"], "p", "vdd"),
              switch_group(devices, "switches_b_n", ["XMFBN", "XMSBN"], "n", "vss"),
              switch_group(devices, "switches_b_p", ["XMDUMPSB", "XMFBP", "XMSBP"], "p", "vdd")]
    side_a = side_a[:1] + [mirrored(item, f"{item.cell.name}_mirrored") for item in side_a[1:]]
    for index, (first, second) in enumerate(zip(side_a, side_b)):
        width = max(first.width, second.width)
        side_a[index], side_b[index] = widened(first, width), widened(second, width)
    return side_a, pair, side_b


def positions(row: list) -> list:
    """Offsets of the items of a row, left to right, ITEM_GAP apart."""
    x, offsets = 0.0, []
    for item in row:
        offsets.append(x - item.left)
        x += item.width + ITEM_GAP
    return offsets


# channels

def via_stack(cell, x, y):
    square(cell, MET1, x, y, 0.32)
    square(cell, VIA1, x, y, 0.15)
    square(cell, MET2, x, y, 0.38)
    square(cell, VIA2, x, y, 0.2)


def assign_tracks(spans: dict, fixed: list, twins: list = ()) -> dict:
    """Tracks for the nets of one channel: fixed ones first (None keeps a track empty), the rest packed
    from the left, each pair of twins in its turn on the first track free for both."""
    tracks, taken = {}, []

    def free(index, low, high):
        return all(high + 1.2 < start or end + 1.2 < low for start, end in taken[index])

    def assign(nets):
        for index in range(len(taken) + 1):
            if index == len(taken):
                taken.append([])
            if all(free(index, *spans[net]) for net in nets):
                for net in nets:
                    tracks[net] = index
                    taken[index].append(spans[net])
                return

    for net in fixed:
        if net is None or net in spans:
            if net is not None:
                tracks[net] = len(taken)
            taken.append([(-math.inf, math.inf)])
    partners = {net: twin for twin in twins if all(net in spans for net in twin) for net in twin}
    for net, _ in sorted(spans.items(), key=lambda entry: entry[1][0]):
        if net not in tracks:
            assign(partners.get(net, [net]))
    return tracks


def draw_channel(cell, pins: list, spines: list, base: float, direction: int, fixed: list, pairs: list,
                 twins: list = ()):
    """Route one channel; direction +1 puts track 0 next to the row below, -1 next to the row above."""
    spans = {}
    for net, x in [(pin.net, pin.x) for pin in pins] + spines:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for first, second in pairs:
        if first in spans and second in spans:
            low = min(spans[first][0], spans[second][0])
            high = max(spans[first][1], spans[second][1])
            spans[first] = spans[second] = (low, high)
    tracks = assign_tracks(spans, fixed, twins)
    count = max(tracks.values()) + 1 if tracks else 0
    track_y = {net: base + direction * (0.6 + index * TRACK_PITCH) for net, index in tracks.items()}
    for net, (low, high) in spans.items():
        y = track_y[net]
        rectangle(cell, MET3, low - 0.4, y - TRACK_WIDTH / 2, high + 0.4, y + TRACK_WIDTH / 2)
    for pin in pins:
        y = track_y[pin.net]
        if pin.layer == "m1":
            rectangle(cell, MET1, pin.x - STUB_WIDTH / 2, pin.y, pin.x + STUB_WIDTH / 2, y)
            via_stack(cell, pin.x, y)
        else:
            rectangle(cell, MET4, pin.x - 0.17, pin.y, pin.x + 0.17, y - direction * 0.17)
            square(cell, VIA3, pin.x, y, 0.2)
    return {net: (low, high, track_y[net]) for net, (low, high) in spans.items()}, 0.6 + count * TRACK_PITCH + 0.4


# floorplan

def main() -> None:
    ports, devices = schematic()
    device = devices.__getitem__

    # squarer and replica: one array, each device in two islands, dummies at the ends
    square_units = {name: islands_of(device(name), 2, 2) for name in ("XMSQP", "XMSQN", "XMRPA", "XMRPB")}
    order = ["XMSQP", "XMRPA", "XMRPB", "XMSQN", "XMSQN", "XMRPB", "XMRPA", "XMSQP"]
    used = {name: 0 for name in square_units}
    square_islands = []
    for name in order:
        square_islands.append(square_units[name][used[name]])
        used[name] += 1
    square_islands = [dummy_of(square_islands[0], "vss")] + square_islands + [dummy_of(square_islands[-1], "vss")]

    # squarer and replica footers, ABBA
    footer_sq = islands_of(device("XMFSQ"), max(1, device("XMFSQ").m // 2), 2)
    footer_rp = islands_of(device("XMFRP"), max(1, device("XMFRP").m // 2), 2)
    footer_islands = [footer_sq[0], footer_rp[0], footer_rp[1], footer_sq[1]]

    # triode loads, ABBA with dummies
    load_sq = islands_of(device("XMLSQ"), 2, 2)
    load_rp = islands_of(device("XMLRP"), 2, 2)
    load_islands = [dummy_of(load_sq[0], "vdd"), load_sq[0], load_rp[0], load_rp[1], load_sq[1],
                    dummy_of(load_sq[0], "vdd")]

    # tail and its footer
    tail = device("XMTAIL")
    foot = device("XMFOOT")
    tail_islands = islands_of(tail, tail.m) + islands_of(foot, foot.m)

    # input inverters and the dump pulse's buffer
    inverter_devices_n = ["XMSLN", "XMSW1N", "XMSW2N", "XMEQ1N", "XMEQ2N", "XMDUMPN"]
    inverter_devices_p = ["XMSLP", "XMSW1P", "XMSW2P", "XMEQ1P", "XMEQ2P", "XMDUMPP"]
    inverter_n = [islands_of(device(name), 1)[0] for name in inverter_devices_n]
    inverter_p = [islands_of(device(name), 1)[0] for name in inverter_devices_p]

    # low-pass pair and the switches on its outputs
    side_a, lowpass_pair, side_b = lowpass_amplifier(devices)

    # resistors and capacitors from the kit's generators
    def capacitor_params(name):
        return {"w": device(name).w, "l": device(name).l}

    def resistor_request(cell_name, names):
        real = [device(name) for name in names if name not in ("vss", "vdd")]
        first = real[0]
        if any((resistor.w, resistor.l) != (first.w, first.l) for resistor in real):
            sys.exit(f"{cell_name}: one generated array needs resistors of one size")
        params = {"w": first.w, "l": first.l, "nx": len(names), "guard": 0}
        return cell_name, f"sky130_fd_pr__res_high_po_{resistor_kind(first.w)}", params

    def resistor_nets(names, dummy):
        return [(dummy, dummy) if name in ("vss", "vdd") else tuple(device(name).nets[:2]) for name in names]

    # resistor arrays with their dummies
    gate_resistors = ["vss", "XRGA", "XRGP", "XRGN", "XRGB", "vss"]
    load_resistors = ["vdd", "XRLP", "vdd", "XRLN", "vdd"]
    input_capacitors = ["XCCP", "XCRA", "XCRB", "XCCN"]
    pole_capacitors = ["XCSLOWA", "XCGP", "XCFIXA", "XCFIXB", "XCGN", "XCSLOWB"]
    capacitors = input_capacitors + pole_capacitors
    requests = [resistor_request("gate_resistors", gate_resistors),
                resistor_request("load_resistors", load_resistors)]
    requests += [(name.lower(), "sky130_fd_pr__cap_mim_m3_1", capacitor_params(name)) for name in capacitors]
    generated = magic_devices(requests)

    # device row, left to right
    row = [
        mos_group("inverters_n", inverter_n, "n", low_threshold(devices, inverter_devices_n), "vss"),
        mos_group("inverters_p", inverter_p, "p", low_threshold(devices, inverter_devices_p), "vdd"),
        spine_column(["awake", "slowb", "slowi", "eqb", "eqi"]),
        resistor_array(generated["gate_resistors"], resistor_nets(gate_resistors, "vss")),
        spine_column(["vss", "vdd"]),
        mos_group("lowpass_tail", tail_islands, "n", False, "vss"),
        mos_group("squarer_footers", footer_islands, "n", False, "vss"),
        mos_group("squarer", square_islands, "n", False, "vss"),
        mos_group("squarer_equalizer_n", switch_islands(devices, ["XMEQSN"]), "n",
                  low_threshold(devices, ["XMEQSN"]), "vss"),
        mos_group("squarer_equalizer_p", switch_islands(devices, ["XMEQSP"]), "p",
                  low_threshold(devices, ["XMEQSP"]), "vdd"),
        mos_group("squarer_loads", load_islands, "p", True, "vdd"),
        # the low-pass amplifier upside down, so that its outputs meet the capacitors above without a spine
        spine_column(["xlpamp_tail"]),
        *reversed(side_a),
        lowpass_pair,
        *side_b,
    ]

    # capacitor row: input capacitors, then the pole capacitors mirrored about the load resistors
    items = {name: capacitor(generated[name.lower()], *device(name).nets[:2]) for name in capacitors}
    for name in ("XCRB", "XCCN", "XCFIXB", "XCGN", "XCSLOWB"):
        items[name] = mirrored(items[name], f"{name.lower()}_mirrored")
    if any(device(name).nets[1] != "vdd" for name in load_resistors if name != "vdd"):
        sys.exit("the load resistors' strap assumes that their second ends are on vdd")
    load_array = strapped_resistor_array(generated["load_resistors"], "load_resistor_array",
                                         [nets[0] for nets in resistor_nets(load_resistors, "vdd")], "vdd")
    half = len(pole_capacitors) // 2
    pole_row = [items[name] for name in pole_capacitors[:half]] + [load_array] + \
        [items[name] for name in pole_capacitors[half:]]
    top_row = [items[name] for name in input_capacitors] + pole_row

    top = gdstk.Cell("bakdet_core")
    row_pins_up, row_pins_down, spines = [], [], []
    row_height = max(item.height for item in row)

    # positions in the device row, upside-down groups at its top so that their outputs reach the channel above
    placements = positions(row)
    lifts = []
    for item, offset in zip(row, placements):
        lift = row_height - item.height if item.top_aligned else 0.0
        lifts.append(lift)
        for pin in item.up:
            row_pins_up.append(Pin(pin.net, pin.x + offset, pin.y - item.bottom + lift, pin.layer))
        for pin in item.down:
            row_pins_down.append(Pin(pin.net, pin.x + offset, pin.y - item.bottom + lift, pin.layer))
        for net, spine_x in item.spines:
            spines.append((net, spine_x + offset))

    # x positions of the capacitor row: the load resistors' centre over the low-pass pair, so that the two
    # outputs mirror each other, and the input capacitors to the left
    axis = placements[row.index(lowpass_pair)] + lowpass_pair.left + lowpass_pair.width / 2
    pole_start = axis - sum(item.width + CAPACITOR_GAP for item in pole_row[:half]) - load_array.width / 2
    input_width = sum(item.width + CAPACITOR_GAP for item in top_row[:len(input_capacitors)])
    x = min(0.0, pole_start - input_width)
    cap_placements, cap_pins = [], []
    for index, item in enumerate(top_row):
        if index == len(input_capacitors):
            x = pole_start
        offset = x - item.left
        cap_placements.append(offset)
        cap_pins.append([Pin(pin.net, pin.x + offset, pin.y - item.bottom, pin.layer) for pin in item.down])
        x += item.width + CAPACITOR_GAP

    pairs = [("sq", "rp"), ("lpp", "lpn")]
    # Each net of a pair has the same neighbours: sq and rp share a track pitch with an empty track on
    # their outer sides, and lpp and lpn each sit between two empty tracks, two apart, as coupling between
    # them counts twice in the pole. The supplies come next, so that the capacitors over the low-pass
    # amplifier sit low. The outer output's stubs run longer beside the supplies' stubs, which gives it
    # about 2 fF more to ground, and the tail's track runs over side a only, which gives lpp and slowa
    # 0.7 fF more, so lpp takes the inner track. In fast mode, each plate counted with its own output,
    # lpp and lpn then see 43.6 and 44.9 fF to ground, where lpn on the inner track gave 45.6 and 43.0 fF.
    lower_fixed = [None, "sq", "rp", None, "vss", "vdd"]
    upper_fixed = [None, "lpp", None, None, "lpn", None, "vss", "vdd"]

    # the slow capacitor's free plates mirror each other about the axis, on one track
    upper_twins = [("xlpamp_slowa", "xlpamp_slowb_plate")]

    # channel below the device row, its height from a trial routing first
    scratch = gdstk.Cell("scratch")
    _, lower_height = draw_channel(scratch, [Pin(p.net, p.x, 0, p.layer) for p in row_pins_down], spines,
                                   0.0, -1, lower_fixed, pairs)
    row_bottom = lower_height
    lower_pins = [Pin(pin.net, pin.x, pin.y + row_bottom, pin.layer) for pin in row_pins_down]
    lower_tracks, _ = draw_channel(top, lower_pins, spines, row_bottom, -1, lower_fixed, pairs)

    # channel above the device row; each capacitor sits just above the tracks that pass under it
    row_top = row_bottom + row_height
    every_cap_pin = [pin for pins in cap_pins for pin in pins]
    trial, _ = draw_channel(scratch, [Pin(p.net, p.x, 0, p.layer) for p in row_pins_up + every_cap_pin],
                            spines, 0.0, 1, upper_fixed, pairs, upper_twins)
    cap_bottoms = []
    for item, offset in zip(top_row, cap_placements):
        x0, x1 = offset + item.left, offset + item.left + item.width
        under = [y for low, high, y in trial.values() if low - 0.4 < x1 + CAP_CLEARANCE and high + 0.4 > x0 - CAP_CLEARANCE]
        cap_bottoms.append(row_top + max(under, default=0.0) + TRACK_WIDTH / 2 + CAP_CLEARANCE)

    # mirrored pairs at one height
    for group in (range(len(input_capacitors)), range(len(input_capacitors), len(top_row))):
        first, last = group[0], group[-1]
        for index in range(len(group) // 2):
            pair = (first + index, last - index)
            height = max(cap_bottoms[pair[0]], cap_bottoms[pair[1]])
            cap_bottoms[pair[0]] = cap_bottoms[pair[1]] = height
    upper_pins = [Pin(pin.net, pin.x, pin.y + row_bottom, pin.layer) for pin in row_pins_up]
    for pins, bottom in zip(cap_pins, cap_bottoms):
        upper_pins += [Pin(pin.net, pin.x, pin.y + bottom, pin.layer) for pin in pins]
    upper_tracks, _ = draw_channel(top, upper_pins, spines, row_top, 1, upper_fixed, pairs, upper_twins)

    # spines between the channels
    for net, spine_x in spines:
        if net not in lower_tracks or net not in upper_tracks:
            sys.exit(f"spine {net} has no track in one of the channels")
        low, high = lower_tracks[net][2], upper_tracks[net][2]
        rectangle(top, MET2, spine_x - 0.15, low, spine_x + 0.15, high)
        for y in (low, high):
            square(top, MET2, spine_x, y, 0.38)
            square(top, VIA2, spine_x, y, 0.2)
    for net in set(lower_tracks) & set(upper_tracks):
        if net not in dict(spines):
            sys.exit(f"{net} has tracks above and below the device row but no spine")

    # place the cells
    for item, offset, lift in zip(row, placements, lifts):
        if item.spines:
            continue
        top.add(gdstk.Reference(item.cell, (snap(offset), snap(row_bottom - item.bottom + lift))))
    for item, offset, bottom in zip(top_row, cap_placements, cap_bottoms):
        top.add(gdstk.Reference(item.cell, (snap(offset), snap(bottom - item.bottom))))

    # labels on the tracks
    for net in ports + ["sq", "rp"]:
        tracks = upper_tracks if net in upper_tracks else lower_tracks
        if net not in tracks:
            sys.exit(f"port {net} has no track")
        left, _, y = tracks[net]
        top.add(gdstk.Label(net, (snap(left), snap(y)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    library = gdstk.Library("bakdet", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(BUILD / "bakdet_core.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"bakdet_core: {x1 - x0:.1f} x {y1 - y0:.1f} um")


def resistor_kind(width: float) -> str:
    kinds = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
    for value, name in kinds.items():
        if abs(width - value) < 1e-6:
            return name
    sys.exit(f"res_high_po has no width {width}")


if __name__ == "__main__":
    main()
