#!/usr/bin/env python3
"""Plot build/gds/labhar_rect.gds into doc/img/labhar_rect_layout.png."""
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent

# layer, colour, opacity; drawn bottom up
LAYERS = [
    ((31, 0), "#d8c070", 0.5, "NWell"),
    ((1, 0), "#2e8b57", 0.8, "Activ"),
    ((5, 0), "#c03030", 0.8, "GatPoly"),
    ((128, 0), "#a050a0", 0.8, "PolyRes"),
    ((8, 0), "#3060c0", 0.5, "Metal1"),
    ((10, 0), "#30a0c0", 0.4, "Metal2"),
    ((30, 0), "#8080ff", 0.4, "Metal3"),
    ((50, 0), "#c080c0", 0.4, "Metal4"),
    ((67, 0), "#b0b0b0", 0.35, "Metal5"),
    ((36, 0), "#f0a040", 0.35, "MIM"),
    ((126, 0), "#606060", 0.3, "TopMetal1"),
]


def main():
    gds = ROOT / "build" / "gds" / "labhar_rect.gds"
    out = ROOT / "doc" / "img" / "labhar_rect_layout.png"
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    figure, axes = plt.subplots(figsize=(7.5, 5.2), dpi=110)
    for layer, colour, alpha, name in LAYERS:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for label in cell.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=8, weight="bold", color="black")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"labhar_rect, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"plot_rect: wrote {out.relative_to(ROOT)} from {gds.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
