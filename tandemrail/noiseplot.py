"""Plot of the phase-domain model's output phase noise by source, from one run of bench model.

    python3 -m tandemrail.noiseplot RUN/model/model_result.json docs/plots/phase_noise_tt_80MHz.png

The record is the one that benches/model.py writes into its run folder (model_result.json): the
model's frequency grid and L(f) in dBc/Hz for every source at the output (through the realigned
loop), their total, and the free-running ring's own L(f) for comparison. Every curve is a model
estimate from simulated sensitivities and device noise, and the plot says so.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np


class PlotError(ValueError):
    pass


def load(path: Path) -> dict:
    rec = json.loads(Path(path).read_text())
    try:
        spectra = rec["spectra"]
        f = np.asarray(spectra["f_hz"], dtype=float)
    except (KeyError, TypeError, ValueError) as exc:
        raise PlotError(f"{path}: no spectra in the record ({exc})") from None
    if f.ndim != 1 or f.size < 2 or (np.diff(f) <= 0).any():
        raise PlotError(f"{path}: the frequency grid is not increasing")
    return rec


def plot(rec: dict, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sp = rec["spectra"]
    f = np.asarray(sp["f_hz"])
    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=110)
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
    fref = rec.get("fref_hz", float("nan"))
    ax.set_title(f"Model estimate: output phase noise by source, {rec.get('corner', '?')}, "
                 f"fref {fref / 1e6:.0f} MHz, rj {rec['rj_s'] * 1e12:.2f} ps (10 kHz-40 MHz)",
                 fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m tandemrail.noiseplot RECORD.json OUT.png", file=sys.stderr)
        return 2
    print(plot(load(Path(args[0])), Path(args[1])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
