#!/usr/bin/env python3
"""Plot of the drawn ring core, from the layout script's own geometry: doc/plots/ring_core_layout.png."""

import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("ring_core_layout", ROOT / "layout" / "ring_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

# drawn bottom to top
STYLE = [
    ("dnwell", "#c8b4e0", 0.5), ("nwell", "#e8d8a0", 0.5), ("diff", "#5fa05f", 0.8), ("tap", "#2f7f2f", 0.8),
    ("poly", "#d04040", 0.8), ("polyres", "#802020", 0.9), ("met1", "#4060d0", 0.35), ("met2", "#8080e0", 0.3),
    ("met3", "#30a0a0", 0.35),
    ("met4", "#a040a0", 0.35), ("capm", "#f0a030", 0.5),
]


def main(output=ROOT / "doc" / "plots" / "ring_core_layout.png"):
    cell, _ = layout.build(8)
    figure, axes = plt.subplots(figsize=(9, 6.6), dpi=110)
    for name, colour, alpha in STYLE:
        number, datatype = layout.LAYERS[name]
        for polygon in cell.polygons:
            if polygon.layer == number and polygon.datatype == datatype:
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=6, ha="right", va="center", xytext=(-4, 0), textcoords="offset points")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 8, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ring_core: a halves above the channel, b halves turned below it, pairs 0, 1, 3, 2 from the left;\n"
                   "ring nodes along the channel, capacitors at the outer edges, start release on the right", fontsize=9)
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha) for _, colour, alpha in STYLE]
    axes.legend(handles, [name for name, _, _ in STYLE], fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
