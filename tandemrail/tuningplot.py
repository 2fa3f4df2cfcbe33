"""Tuning curves of bench osc for the datasheet: every band at DAC levels 2, 7 and 12.

    python3 -m tandemrail.tuningplot OUT_PNG RUN_DIR [RUN_DIR ...]

reads RUN_DIR/curves.json (written by benches/osc.py, one run at one corner and temperature) and
draws one panel a run: each band's frequency at levels 2, 7 and 12 against the band code, with the
specification's 400-640 MHz range and the 350-800 MHz design aim shaded. The figures are from the
transistor schematic (with estimated wire loads), not from an extracted layout.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

LEVELS = (2, 7, 12)


def load(run_dir: Path) -> dict:
    f = Path(run_dir) / "curves.json"
    if not f.is_file():
        raise FileNotFoundError(f"no {f}: run benches/osc.py into that folder first")
    try:
        d = json.loads(f.read_text())
        curves = {int(b): [float(x) for x in c] for b, c in d["curves"].items()}
        for key in ("corner", "vdd", "temp", "figures"):
            d[key]
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise ValueError(f"{f}: not a record of bench osc ({exc!r})") from None
    if sorted(curves) != list(range(16)) or any(len(c) != 3 for c in curves.values()):
        raise ValueError(f"{f}: curves of bands 0..15 with three levels each are needed")
    if not all(math.isfinite(x) and x > 0 for c in curves.values() for x in c):
        raise ValueError(f"{f}: a frequency that is not finite and positive")
    d["curves"] = curves
    return d


def plot(out_png: Path, run_dirs: list[Path]) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [load(r) for r in run_dirs]
    n = len(runs)
    cols = min(3, n)
    rows = math.ceil(n / cols)
    fig, axes = plt.subplots(rows, cols, figsize=(4.2 * cols, 3.3 * rows), squeeze=False,
                             sharex=True, sharey=True)
    bands = list(range(16))
    for ax, d in zip(axes.flat, runs):
        ax.axhspan(400, 640, color="tab:green", alpha=0.12, lw=0)
        ax.axhline(350, color="grey", lw=0.6, ls=":")
        ax.axhline(800, color="grey", lw=0.6, ls=":")
        for k, (lv, style) in enumerate(zip(LEVELS, ("v-", "o-", "^-"))):
            ax.plot(bands, [d["curves"][b][k] / 1e6 for b in bands], style, ms=3, lw=0.8,
                    label=f"level {lv}")
        fg = d["figures"]
        ax.set_title(f"{d['corner']} {d['vdd']:g} V {d['temp']:g} C: overlap "
                     f"{fg['overlap_min_pct']:.0f} %", fontsize=9)
        ax.set_xticks(range(0, 16, 3))
        ax.grid(alpha=0.3)
    for ax in axes.flat[n:]:
        ax.set_visible(False)
    for ax in axes[-1]:
        ax.set_xlabel("band code")
    for ax in axes[:, 0]:
        ax.set_ylabel("ring frequency / MHz")
    axes.flat[0].legend(fontsize=7)
    fig.suptitle("Bench osc tuning curves (transistor schematic, estimated wire loads); shaded: "
                 "400-640 MHz, dotted: 350 and 800 MHz", fontsize=9)
    fig.text(0.01, 0.005, "runs: " + ", ".join(Path(r).name for r in run_dirs), fontsize=6,
             color="grey", va="bottom")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    out_png = Path(out_png)
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=110)
    plt.close(fig)
    return out_png


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    print(plot(Path(argv[0]), [Path(a) for a in argv[1:]]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
