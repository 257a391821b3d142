#!/usr/bin/env python3
"""Plot build/layout/bakdet_core.gds into doc/layout.png."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# the datasheet's limit for its own plots
SIZE_LIMIT = 150_000

# drawing order, bottom first: (layer, datatype), colour, opacity
LAYERS = [
    ((64, 20), "#c8e6c9", 0.5),   # nwell
    ((65, 20), "#43a047", 0.8),   # diffusion
    ((65, 44), "#8d6e63", 0.6),   # tap
    ((66, 20), "#e53935", 0.8),   # poly
    ((67, 20), "#8e24aa", 0.35),  # local interconnect
    ((68, 20), "#1e88e5", 0.45),  # metal 1
    ((69, 20), "#fb8c00", 0.5),   # metal 2
    ((70, 20), "#00897b", 0.45),  # metal 3
    ((89, 44), "#fdd835", 0.5),   # MIM capacitor
    ((71, 20), "#6d4c41", 0.3),   # metal 4
]


def main() -> None:
    source = ROOT / "build" / "layout" / "bakdet_core.gds"
    target = ROOT / "doc" / "layout.png"
    if not source.exists():
        sys.exit(f"{source} is missing; run make layout first")
    library = gdstk.read_gds(str(source))
    top = [cell for cell in library.top_level() if cell.name == "bakdet_core"][0]
    flat = top.copy("flat").flatten()

    figure, axes = plt.subplots(figsize=(9, 4.2), dpi=110)
    for (layer, datatype), colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in flat.labels:
        axes.annotate(label.text, label.origin, fontsize=5, color="black")
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"bakdet_core, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    size = target.stat().st_size
    if size > SIZE_LIMIT:
        sys.exit(f"{target.relative_to(ROOT)} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {target.relative_to(ROOT)}, {size // 1024} kB")


if __name__ == "__main__":
    main()
