#!/usr/bin/env python3
"""The finer supply-ripple sweep (`make ripple`): the jitter that a rail ripple adds, at 20 ripple
frequencies a decade from 100 kHz to 50 MHz, at every corner and both references.

    python3 benches/ripple.py RUN_DIR OUT_PNG

RUN_DIR is the output folder of `signoff sim signoff/mdll.toml model` (one folder a point under
spec/model/, e.g. tt_fref_mhz_80.0). Bench model leaves there, in model/model_meas.pkl, every input
that it measured on transistors for the model (the tuning path's .ac transfer VDD -> VDDR at 20
points a decade, the ring's supply gain, the output buffer's and reference path's delay against
VDD, the loop's gain trim). For each point this runs the model of benches/model.py again on that
record twice:
  1. at the model's own sweep (8 points a decade, tandemrail.model.SUPPLY_F), whose worst must
     equal the supply_dj_ps that the bench printed in that point's command.log (to 1e-3 relative):
     a check that the record is the run's, read whole;
  2. at the finer sweep (tandemrail.model.supply_points(per_decade=PER_DECADE)), the same 10 mV
     ripple amplitude (20 mV peak to peak on the 1.8 V rail) as row supply_jitter.
It prints each point's worst ripple frequency and peak-to-peak figure at both sweeps, the worst of
all, writes OUT_PNG (peak-to-peak jitter against ripple frequency, one curve a point) and
RUN_DIR/ripple.csv (every point's finer sweep). The figures are model estimates fed by the schematic's
measured transfers. A point whose record is missing, unreadable or does not reproduce its printed
figure fails the run (non-zero exit); no point is skipped.
"""
from __future__ import annotations

import csv
import pickle
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench                # noqa: E402  (benches/model.py)
from tandemrail import model as m    # noqa: E402

PER_DECADE = 20
REPRODUCE_TOL = 1e-3
POINT_RE = re.compile(r"^(tt|ss|ff)_fref_mhz_(\d+(?:\.\d+)?)$")


class RippleError(RuntimeError):
    pass


def points(run_dir: Path) -> list[tuple[str, float, Path]]:
    """(corner, fref in Hz, point folder) of every point of a bench model run, sorted."""
    base = Path(run_dir) / "spec" / "model"
    if not base.is_dir():
        raise RippleError(f"{base}: no bench model run there")
    out = []
    for d in sorted(base.iterdir()):
        mt = POINT_RE.match(d.name)
        if d.is_dir() and mt:
            out.append((mt.group(1), float(mt.group(2)) * 1e6, d))
    if not out:
        raise RippleError(f"{base}: no point folders (CORNER_fref_mhz_F)")
    return out


def printed_dj(point_dir: Path) -> float:
    """The supply_dj_ps (ps) that bench model printed at that point."""
    log = point_dir / "command.log"
    if not log.is_file():
        raise RippleError(f"{log}: missing")
    found = re.findall(r"^supply_dj_ps = (\S+)$", log.read_text(), re.M)
    if len(found) != 1:
        raise RippleError(f"{log}: {len(found)} supply_dj_ps lines, one expected")
    return float(found[0])


def sweep_point(point_dir: Path, fref: float) -> dict:
    rec = point_dir / "model" / "model_meas.pkl"
    if not rec.is_file():
        raise RippleError(f"{rec}: missing (bench model writes it)")
    with open(rec, "rb") as fh:
        meas = pickle.load(fh)
    own = bench.run_model(meas, fref)
    want = printed_dj(point_dir)
    got = own["supply_dj_s"] * 1e12
    if abs(got - want) > REPRODUCE_TOL * max(abs(want), 1e-3):
        raise RippleError(f"{point_dir.name}: the record gives {got:.4f} ps at the model's sweep, "
                          f"the bench printed {want:.4f} ps")
    fine = bench.run_model(meas, fref, fm_hz=m.supply_points(per_decade=PER_DECADE))
    return {"own": own["supply_sweep"], "fine": fine["supply_sweep"]}


def worst(sweep) -> tuple[float, float]:
    return max(sweep, key=lambda x: x[1])


def plot(out_png: Path, curves: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    for label, sweep in curves.items():
        ax.semilogx([f for f, _ in sweep], [pp * 1e12 for _, pp in sweep], marker=".",
                    label=label)
    ax.set_xlabel("ripple frequency (Hz), 10 mV amplitude on VDD")
    ax.set_ylabel("added output jitter (ps pk-pk)")
    ax.set_title(f"Supply ripple: model, {PER_DECADE} points a decade (schematic transfers)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out_png)
    plt.close(fig)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    run_dir, out_png = Path(argv[0]), Path(argv[1])
    try:
        pts = points(run_dir)
        curves, rows = {}, []
        for corner, fref, d in pts:
            res = sweep_point(d, fref)
            label = f"{corner} {fref / 1e6:g} MHz"
            fo, ppo = worst(res["own"])
            ff, ppf = worst(res["fine"])
            print(f"ripple: {label}: worst {ppf * 1e12:.3f} ps pk-pk at {ff / 1e3:.1f} kHz "
                  f"({PER_DECADE} a decade); {ppo * 1e12:.3f} ps at {fo / 1e3:.1f} kHz at the "
                  f"model's own sweep, as the bench printed")
            curves[label] = res["fine"]
            rows += [(corner, fref / 1e6, f, pp * 1e12) for f, pp in res["fine"]]
    except (RippleError, OSError, pickle.UnpicklingError, m.ModelError) as exc:
        print(f"ripple: {exc}", file=sys.stderr)
        return 1
    corner, fref_mhz, f, pp = max(rows, key=lambda r: r[3])
    print(f"ripple: worst of all {pp:.3f} ps pk-pk at {corner} {fref_mhz:g} MHz, {f / 1e3:.1f} kHz")
    out_png.parent.mkdir(parents=True, exist_ok=True)
    with open(run_dir / "ripple.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "fref_mhz", "ripple_hz", "jitter_ps_pkpk"])
        w.writerows(rows)
    plot(out_png, curves)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
