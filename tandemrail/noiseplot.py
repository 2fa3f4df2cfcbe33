"""Plot of the phase-domain model's output phase noise by source, from one run of bench model.

    python3 -m tandemrail.noiseplot RUN/model/model_result.json docs/plots/phase_noise_tt_80MHz.png \
        "signoff sim ... model --corner tt --at fref_mhz=80, commit 1234567"

The record is the one that benches/model.py writes into its run folder (model_result.json): the
model's frequency grid and L(f) in dBc/Hz for every source at the output (through the realigned
loop), their total, and the free-running ring's own L(f) for comparison. Every curve is a model
estimate from simulated sensitivities and device noise: the plot says so in its title and names
the run that made it (the third argument) under the axes.
"""
from __future__ import annotations

import json
import sys
import textwrap
from pathlib import Path

import numpy as np


class PlotError(ValueError):
    pass


def load(path: Path) -> dict:
    """The record of one run; raises PlotError when it has no spectra, a frequency grid that is
    not increasing, a curve of another length, or no corner, fref_hz or rj_s."""
    try:
        rec = json.loads(Path(path).read_text())
        spectra = rec["spectra"]
        f = np.asarray(spectra["f_hz"], dtype=float)
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise PlotError(f"{path}: no spectra in the record ({exc})") from None
    if f.ndim != 1 or f.size < 2 or (np.diff(f) <= 0).any():
        raise PlotError(f"{path}: the frequency grid is not increasing")
    short = [k for k, v in spectra.items() if np.shape(v) != f.shape]
    if short:
        raise PlotError(f"{path}: curves {short} do not match the frequency grid")
    missing = [k for k in ("corner", "fref_hz", "rj_s") if k not in rec]
    if missing:
        raise PlotError(f"{path}: the record has no {missing}")
    return rec


def plot(rec: dict, out: Path, run: str) -> Path:
    """Write the plot of record `rec` to `out` (PNG), with `run`, the run that made the record,
    written under the axes; raises PlotError when `run` is empty."""
    if not run or not run.strip():
        raise PlotError("the plot must name the run that made its record")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sp = rec["spectra"]
    f = np.asarray(sp["f_hz"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name, vals in sp.items():
        if name == "f_hz":
            continue
        style = {"lw": 2.2, "color": "k"} if name == "total" else \
                {"lw": 1.0, "ls": "--", "color": "0.5"} if name == "free-running ring" else \
                {"lw": 1.2}
        ax.semilogx(f, vals, label=name, **style)
    ax.axvspan(10e3, 40e6, color="0.93", zorder=0)
    ax.set_xlim(1e3, 1e9)
    ax.set_ylim(-190, -40)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    fref = rec["fref_hz"]
    ax.set_title(f"Model estimate: output phase noise by source, {rec['corner']}, "
                 f"fref {fref / 1e6:.0f} MHz, rj {rec['rj_s'] * 1e12:.2f} ps (10 kHz-40 MHz)",
                 fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    note = textwrap.wrap(f"Model estimate, not a measurement. Run: {run.strip()}", 120)
    fig.text(0.01, 0.01, "\n".join(note), fontsize=6.5, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03 * len(note) + 0.01, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    from PIL import Image                         # matplotlib's own image library
    with Image.open(out) as im:                   # 256 colours: a small file for the docs
        small = im.convert("RGB").quantize(colors=256)
    small.save(out, optimize=True)
    return out


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        print("usage: python3 -m tandemrail.noiseplot RECORD.json OUT.png RUN", file=sys.stderr)
        return 2
    print(plot(load(Path(args[0])), Path(args[1]), args[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
