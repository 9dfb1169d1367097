"""Draw a block's GDS from build/gds as a small PNG: python3 scripts/plot_layout.py CELL [CELL ...]."""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# drawing layers of the kit, bottom up, with their colours
LAYERS = [
    ("nwell", (64, 20), "#c8b8e8"),
    ("diffusion", (65, 20), "#5fb35f"),
    ("tap", (65, 44), "#3d7f3d"),
    ("poly", (66, 20), "#d04040"),
    ("li1", (67, 20), "#8a8ad8"),
    ("met1", (68, 20), "#3070c0"),
    ("met2", (69, 20), "#d08a30"),
    ("met3", (70, 20), "#30a0a0"),
    ("mim", (89, 44), "#b0b030"),
    ("met4", (71, 20), "#a050a0"),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]


def plot(name):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"plot_layout: build/gds/{name}.gds has no cell {name}; run make layout")
    box = cell.dbbox()
    figure, axes = plt.subplots(figsize=(6, 6 * box.height() / box.width() + 0.6), dpi=110)
    for label, layer, colour in LAYERS:
        shapes = polygons(layout, cell, layer)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor=colour,
                                               alpha=0.45, linewidth=0.3, label=label))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{name}, {box.width():.1f} x {box.height():.1f} um (drawn, make layout)", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    out = ROOT / "doc" / "img" / f"layout_{name}.png"
    figure.savefig(out)
    plt.close(figure)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    for cell_name in sys.argv[1:] or ["clkin_buf", "interp", "cml2cmos"]:
        plot(cell_name)
