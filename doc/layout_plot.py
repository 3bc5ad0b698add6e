#!/usr/bin/env python3
"""Datasheet picture of the drawn core, from build/gds/fro_core.gds (make layout first)."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from layers import ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, SALBLOCK  # noqa: E402

# drawn from the bottom up
LAYERS = [
    (NWELL, "NWell", "#d8e8d0"),
    (ACTIV, "Activ", "#7cc47c"),
    (SALBLOCK, "SalBlock", "#e8d0e8"),
    (GATPOLY, "GatPoly", "#d04040"),
    (METAL1, "Metal1", "#4060d0"),
    (METAL2, "Metal2", "#c0a020"),
    (METAL3, "Metal3", "#20a0a0"),
    (METAL4, "Metal4", "#a040c0"),
]


def main():
    gds = ROOT / "build" / "gds" / "fro_core.gds"
    if not gds.exists():
        sys.exit(f"no {gds}: run make layout first")
    top = gdstk.read_gds(str(gds)).top_level()
    if len(top) != 1:
        sys.exit(f"{gds}: expected one top cell, found {len(top)}")
    polygons = top[0].get_polygons()

    fig, axis = plt.subplots(figsize=(5.2, 6.4))
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            sys.exit(f"{gds}: no shapes on {name}")
        for shape in shapes:
            axis.add_patch(Polygon(shape.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.55))
        axis.plot([], [], color=colour, linewidth=6, label=name)
    (x0, y0), (x1, y1) = top[0].bounding_box()
    axis.set_xlim(x0 - 0.5, x1 + 0.5)
    axis.set_ylim(y0 - 0.5, y1 + 0.5)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title("fro_core as drawn (make layout)")
    axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "layout.png", dpi=70)
    print(f"wrote {ROOT / 'doc' / 'layout.png'}")


if __name__ == "__main__":
    main()
