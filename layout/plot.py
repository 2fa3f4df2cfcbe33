#!/usr/bin/env python3
"""A small picture of the drawn cell xro from its GDS (gdstk polygons, matplotlib).

    python3 layout/plot.py [--gds build/gds/xro.gds] [--out docs/plots/xro_layout.png]

Draws the flattened cell's diffusion, poly, met1..met4 and MIM layers, and writes where it came
from into the figure's title (the GDS made by `make layout` from this tree's layout/xro.py).
"""
import argparse
import os
import subprocess

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# (layer, datatype): (name, colour, alpha), bottom to top
LAYERS = [((64, 20), "nwell", "#c8e6c9", 0.5), ((65, 20), "diff", "#4caf50", 0.8),
          ((66, 20), "poly", "#e53935", 0.8), ((67, 20), "li1", "#8d6e63", 0.5),
          ((68, 20), "met1", "#1e88e5", 0.45), ((69, 20), "met2", "#ab47bc", 0.45),
          ((70, 20), "met3", "#fb8c00", 0.45), ((89, 44), "capm", "#fdd835", 0.6),
          ((71, 20), "met4", "#26a69a", 0.35)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "xro.gds"))
    ap.add_argument("--cell", default="xro")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "plots", "xro_layout.png"))
    a = ap.parse_args()
    lib = gdstk.read_gds(a.gds)
    cell = [c for c in lib.cells if c.name == a.cell][0].copy("flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, ax = plt.subplots(figsize=(16, 16 * (y1 - y0) / (x1 - x0) + 1.2), dpi=110)
    for key, name, col, alpha in LAYERS:
        polys = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=col, edgecolor="none",
                                             alpha=alpha, label=name))
    for lb in cell.labels:
        if lb.texttype == 5:
            ax.text(lb.origin[0], lb.origin[1], lb.text, fontsize=5, color="k")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "layout"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        rev, dirty = "?", ""
    ax.set_title("xro layout, %.1f x %.1f um: build/gds/xro.gds from `make layout` (layout/xro.py "
                 "at %s%s); ring row: refbuf's VDDR stage, rc1..rc4, mux, d1..d4 (each node's "
                 "bank over and under its tile boundary), over the channel and the logic row: "
                 "refbuf's front end, sel, div8" % (x1 - x0, y1 - y0, rev,
                                                   " + working tree" if dirty else ""), fontsize=8)
    ax.legend(loc="upper right", fontsize=6, ncol=len(LAYERS))
    fig.tight_layout()
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    fig.savefig(a.out)
    print("wrote", a.out)


if __name__ == "__main__":
    main()
