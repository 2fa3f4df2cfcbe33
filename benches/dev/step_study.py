#!/usr/bin/env python3
"""NOT A SIGN-OFF BENCH. The realigned decks' time step, compared on short decks from a preset.

Takes the folder of a bench loop run (`signoff sim signoff/mdll.toml loop ...`: its header.spice,
cells.spice and calibration.json, written once the calibration has run) and runs the realigned
deck of the closed loop (loopbench._loop_deck: MODE 1, the modulator dithering at the preset code
with the step K held at 0, so that both decks follow the same trajectory; the calibration's
preset voltages and release) for --cycles reference cycles at each --steps (time steps a cycle
of loopbench.F_LOOP_STEP), side by side, with signoff's simulator settings (its .spiceinit,
through SPICE_USERINIT_DIR). Prints, for each step, ngspice's own statistics (Newton iterations,
accepted and rejected time points) and the process's CPU time, and the ring's edges against the
first step's: every rising feedback edge at the multiplexer inputs after the release, paired by
index, and each reference cycle's edge error (the select pulse's covered feedback edge against
the reference edge), their largest and rms differences.

    python3 benches/dev/step_study.py RUN_FOLDER --out build/step_tt80 --cycles 16 --steps 35,45
"""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from tandemrail import loopbench, measure  # noqa: E402


def run_one(run: Path, out: Path, cal: dict, corner: str, vdd: float, fref: float, steps: int,
            cycles: int) -> dict:
    sub = out / f"steps_{steps}"
    sub.mkdir(parents=True, exist_ok=True)
    s = loopbench.Setup(header=run / "header.spice", netlist=run / "cells.spice", run_dir=sub,
                        corner=corner, vdd=vdd, fref_mhz=fref, steps_loop=steps, procs=1)
    loopbench._prepare(s)
    tag = f"step_{steps}"
    res = loopbench._loop_deck(s, cal, tag, mode=1, k_step=0, n_cycles=cycles, save_nodes=[],
                               title=f"step study: {steps} steps a cycle, {corner}",
                               t_release=cal["t_release"])
    t, v = res["t"], res["v"]
    ref, fb = loopbench._mux_edges(t, v)
    rises = measure.crossings(t, v["v(xmdll.xro.sel)"], vdd / 2, "rise", loopbench.EDGE_HYST)
    rises = rises[rises > res["t_release"]]
    rises = rises[rises <= res["t_stop"] - 0.5 / s.fout]
    err = loopbench.select_errors(rises, fb, ref)
    st = dict(s.decks[-1])
    st.update({"fb_edges_s": fb[fb > res["t_release"]].tolist(), "edge_error_s": err.tolist(),
               "tmax_ps": 1e12 / loopbench.F_LOOP_STEP / steps})
    return st


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("run", help="a bench loop run folder with calibration.json")
    ap.add_argument("--out", required=True)
    ap.add_argument("--cycles", type=int, default=16)
    ap.add_argument("--steps", default="35,45")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--fref", type=float, required=True)
    ap.add_argument("--spiceinit", required=True, help="folder of signoff's .spiceinit")
    ap.add_argument("--procs", type=int, default=2, help="decks at once (1: one after another)")
    a = ap.parse_args()
    run, out = Path(a.run).resolve(), Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(Path(a.spiceinit).resolve())
    cal = json.loads((run / "calibration.json").read_text())
    steps = [int(x) for x in a.steps.split(",")]
    s0 = loopbench.Setup(header=run / "header.spice", netlist=run / "cells.spice", run_dir=out,
                         corner=a.corner, vdd=a.vdd, fref_mhz=a.fref,
                         procs=max(1, min(a.procs, len(steps))))
    rows = loopbench.side_by_side(s0, [lambda n=n: run_one(run, out, cal, a.corner, a.vdd,
                                                           a.fref, n, a.cycles) for n in steps])
    base = rows[0]
    for n, r in zip(steps, rows):
        fa, fb = np.array(base["fb_edges_s"]), np.array(r["fb_edges_s"])
        k = min(fa.size, fb.size)
        d = (fb[:k] - fa[:k]) * 1e12
        ea, eb = np.array(base["edge_error_s"]), np.array(r["edge_error_s"])
        j = min(ea.size, eb.size)
        de = (eb[:j] - ea[:j]) * 1e12
        r["vs_first"] = {"fb_edges": int(k), "fb_max_ps": float(np.max(np.abs(d))),
                         "fb_rms_ps": float(np.sqrt(np.mean(d ** 2))),
                         "cycles": int(j), "err_max_ps": float(np.max(np.abs(de))),
                         "err_rms_ps": float(np.sqrt(np.mean(de ** 2)))}
        print(f"step_study: {n} steps a cycle ({r['tmax_ps']:.1f} ps): {r['cpu_s']:.0f} s of "
              f"CPU, {r['iterations']} Newton iterations, {r['accepted']} accepted and "
              f"{r['rejected']} rejected time points; against {steps[0]} steps: feedback edges "
              f"{r['vs_first']['fb_max_ps']:.2f} ps at most ({r['vs_first']['fb_rms_ps']:.2f} "
              f"rms over {k}), edge errors {r['vs_first']['err_max_ps']:.2f} ps at most "
              f"({r['vs_first']['err_rms_ps']:.2f} rms over {j} cycles); edge errors "
              + " ".join(f"{x * 1e12:.1f}" for x in r["edge_error_s"]))
    (out / "step_study.json").write_text(json.dumps(
        [{k: v for k, v in r.items() if k != "fb_edges_s"} for r in rows], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
