#!/usr/bin/env python3
"""NOT A SIGN-OFF BENCH. Development deck of the closed loop.

Runs the loop bench's calibration and closed loop (tandemrail/loopbench.py) with any chosen leaf
blocks replaced by the behavioural stand-ins of benches/dev/behavioural.spice, so that the loop can
be closed on behavioural blocks first and each block swapped for its transistors one at a time.
Models come from tandemrail.spice.write_header at the chosen corner; the sign-off bench
(benches/loop.py) takes its models and blocks from signoff instead.

    python3 benches/dev/loop_dev.py --behavioural all --out /path/to/run
    python3 benches/dev/loop_dev.py --behavioural bias,idac,lpf,ldo --out /path/to/run
    python3 benches/dev/loop_dev.py --behavioural none --head --steps-loop 50 --out /path/to/run

--head takes every transistor leaf and parent from git HEAD (or --rev REV) instead of the
working tree (a run insulated from blocks being edited); --steps-freq and --steps-loop set the time steps a ring cycle of the
frequency-only and the realigned decks (for the step-count checks in docs/runs/loop.md).
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from tandemrail import loopbench, spice  # noqa: E402

BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural.spice"


def behavioural_blocks() -> dict[str, str]:
    text = BEHAVIOURAL.read_text()
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\w+)\s.*?^\.ends[^\n]*", text, re.M | re.S):
        out[m.group(1)] = m.group(0)
    preamble = text.split(".subckt", 1)[0]
    preamble = "\n".join(ln for ln in preamble.splitlines()
                         if ln.startswith((".param", ".func", ".model")))
    models = "\n".join(re.findall(r"^\.model bh_\w+ [^\n]*", text, re.M))
    out["__preamble__"] = preamble + "\n" + models
    return out


def git_head(path: str, rev: str = "HEAD") -> str:
    """A file as committed at git HEAD (or another commit)."""
    return subprocess.run(["git", "show", f"{rev}:{path}"], cwd=spice.ROOT, check=True,
                          capture_output=True, text=True).stdout


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--behavioural", default="all",
                    help="comma-separated leaf blocks to replace, 'all' or 'none'")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--fref", type=float, default=80.0)
    ap.add_argument("--acq", type=int, default=loopbench.ACQ_CYCLES,
                    help="closed-loop cycles of acquisition before the 64-cycle lock window")
    ap.add_argument("--k", type=int, default=None, help="integral step (default: the gain trim's)")
    ap.add_argument("--steps-freq", type=int, default=20)
    ap.add_argument("--steps-loop", type=int, default=35)
    ap.add_argument("--head", action="store_true", help="transistor leaves from git HEAD")
    ap.add_argument("--rev", default="HEAD", help="with --head: the commit to take them from")
    ap.add_argument("--out", required=True)
    ap.add_argument("--calibrate-only", action="store_true")
    ap.add_argument("--override", action="append", default=[],
                    help="BLOCK=FILE: take that leaf from another file (a trial variant)")
    ap.add_argument("--save", default="", help="comma-separated extra vectors of the closed loop")
    ap.add_argument("--closed-only", action="store_true", help="reuse calibration.json")
    ap.add_argument("--parents", default=None, help="folder of xro/bbpd/mdll (default circuits/)")
    a = ap.parse_args()

    run = Path(a.out).resolve()
    run.mkdir(parents=True, exist_ok=True)
    beh = behavioural_blocks()
    swap = set(spice.LEAVES) if a.behavioural == "all" else (
        set() if a.behavioural == "none" else set(a.behavioural.split(",")))
    parts = [beh["__preamble__"]]
    over = dict(x.split("=", 1) for x in a.override)
    for leaf in spice.LEAVES:
        if leaf in over:
            parts.append(Path(over[leaf]).read_text())
        elif leaf in swap:
            parts.append(beh[leaf])
        elif a.head:
            parts.append(git_head(f"circuits/{leaf}.spice", a.rev))
        else:
            parts.append((spice.CIRCUITS / f"{leaf}.spice").read_text())
    netlist = run / "cells.spice"
    netlist.write_text("* leaf blocks; behavioural: " + ",".join(sorted(swap)) + "\n"
                       + "\n".join(parts) + "\n")
    parents = Path(a.parents) if a.parents else None
    if a.head and parents is None:
        parents = run / "parents_head"
        parents.mkdir(exist_ok=True)
        for p in spice.PARENTS:
            (parents / f"{p}.spice").write_text(git_head(f"circuits/{p}.spice", a.rev))
    header = spice.write_header(run / "header.spice", a.corner)
    vdd = spice.CORNERS[a.corner]["vdd"]
    s = loopbench.Setup(header=header, netlist=netlist, run_dir=run, corner=a.corner, vdd=vdd,
                        fref_mhz=a.fref, k_step=a.k, acq_cycles=a.acq,
                        steps_freq=a.steps_freq, steps_loop=a.steps_loop,
                        parents_dir=parents,
                        extra_saves=[x for x in a.save.split(",") if x])
    loopbench._prepare(s)
    if a.closed_only:
        cal = json.loads((run / "calibration.json").read_text())
    else:
        cal = loopbench.calibrate(s)
    if a.calibrate_only:
        return 0
    res = loopbench.closed_loop(s, cal)
    fig = loopbench.figures(s, res, cal)
    sub = {k: v for k, v in fig["sub"].items() if k != "errors_ps"}
    spur = "none" if fig["spur_dbc"] is None else f"{fig['spur_dbc']:.2f} dBc"
    print(f"dev: locked {fig['locked']}, spur {spur}, power {fig['power_mw']:.3f} mW, {sub}")
    print("dev: code after the step " + " ".join(str(int(c)) for c in fig["code_step"]))
    print("dev: decks " + json.dumps(s.decks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
