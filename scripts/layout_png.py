#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py  picture of a drawn cell from its GDS
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                   # noqa: E402
from matplotlib.collections import PolyCollection                 # noqa: E402

# drawn from the bottom up: layer, colour, opacity
STYLE = [
    ((64, 20), "#d8c8a0", 0.5),    # nwell
    ((65, 20), "#3a9a3a", 0.8),    # diff
    ((65, 44), "#2f6f9f", 0.8),    # tap
    ((66, 20), "#c83030", 0.7),    # poly
    ((86, 20), "#8a4fb0", 0.25),   # rpm
    ((68, 20), "#4060d0", 0.35),   # met1
    ((69, 20), "#d070d0", 0.35),   # met2
    ((70, 20), "#40b0b0", 0.30),   # met3
    ((89, 44), "#e09030", 0.35),   # capm
    ((71, 20), "#606060", 0.25),   # met4
]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell as a PNG.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=float, default=8.0, help="inches")
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"layout_png.py: {args.gds} does not exist (make layout first)")
    library = gdstk.read_gds(str(args.gds))
    tops = library.top_level()
    if args.cell:
        tops = [c for c in library.cells if c.name == args.cell]
    if not tops:
        sys.exit(f"layout_png.py: no cell {args.cell or ''} in {args.gds}")
    cell = tops[0]

    (x0, y0), (x1, y1) = cell.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(args.width, height + 0.4), dpi=150)
    polygons = cell.get_polygons()
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"{args.png}: {cell.name}")


if __name__ == "__main__":
    main()
