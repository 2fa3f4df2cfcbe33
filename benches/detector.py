#!/usr/bin/env python3
"""Bench detector (a signoff command bench): the timing offset of the bang-bang detector.

Under signoff (row detector_offset, 30 mismatch samples at tt, ss and ff) this runs once per corner
and sample with $SIGNOFF_HEADER (the corner's models, with the sample's seed), $SIGNOFF_NETLIST
(the leaf blocks), $SIGNOFF_DIR, $SIGNOFF_CORNER and $SIGNOFF_VDD, in two ngspice runs
(tandemrail/detbench.py): one operating point of the ring's tuning path for VDDR, then one deck
of bbpd from circuits/, its data from a ring-stage replica and its reference pair and clocks from
xro's reference path, with VDDR from a bench source at that level, in which a centring run and a
search of 4 to 9 steps move the replica's edge (one sample: the mismatch holds across the steps).
It prints offset_ps, the magnitude of the feedback-minus-reference skew of the differential
crossings at the multiplexer inputs at which the first flip-flop decides early and late alike,
to 0.25 ps within 8 ps of equal crossings; a threshold beyond that prints the skew of the
outermost step, a lower bound of 7 ps or more, and says so. It exits non-zero when a simulation
fails or the threshold cannot be read. Its line gives the steps, time points, iterations, wall
time and the simulations' CPU (user and system of the finished ngspice runs).

Operating point: band 7 and DAC level 7 at every corner, the middle of the bands and of the
loop's levels 2 to 12. VDDR is the DC level of the ring's tuning path at level 7 (bias, idac, lpf,
ldo and fdac at the fine path's zero, as in mdll; printed); the regulator itself stays out of the
search's deck (detbench's header). The other bands and VDDRs are development runs
(docs/runs/detector.md).

Without signoff's variables it is the development bench: `python3 benches/detector.py --corner ss
--temp -40 --band 15 --vddr 1.0 --seed 3` writes its own header (tandemrail.spice.write_header,
mismatch on with that seed when --seed is not 0) and takes every block from circuits/ (or
--circuits DIR), with signoff's simulator settings (a .spiceinit in the run folder); --level L
takes VDDR from the tuning path at DAC level L as the sign-off run does, and --regulated puts the
tuning path itself in the deck; --replica-ref takes the reference pair from a second copy of the
replica instead of xro, which measures the detector alone; --ref-high-ns lengthens REF's pulse for
slow points (VDDR 1.0 V, -40 C), where the reference pair crosses after the sign-off run's REFCK
has fallen (docs/failures/53); and --vt-shift DEVICE=MV puts a dc source in series with one saff
device's gate, whose effect on the threshold is that device's sensitivity to its threshold
voltage (docs/runs/detector.md).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tandemrail import detbench, spice  # noqa: E402
from tandemrail.measure import MeasureError  # noqa: E402
from tandemrail.rawfile import RawFileError  # noqa: E402

POINT = detbench.Point(band=7, level=7)
# The simulator settings that signoff gives every run (its .spiceinit, read through
# SPICE_USERINIT_DIR): a development run without them draws other mismatch samples and, with
# ngbehavior=hsa, parses the kit differently (docs/failures/28).
SIGNOFF_SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                     "set ngbehavior=hsa"]
FAILURES = (spice.SimulationError, RawFileError, MeasureError, detbench.DetBenchError)


def child_cpu() -> float:
    """User and system CPU (s) of the finished child processes (the simulations) so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def report(res: dict, seconds: float, cpu: float, out=sys.stdout) -> None:
    p = res["point"]
    thr = res["threshold_s"] * 1e12
    n = len(res["steps"])
    where = f"{p.label}, VDDR {res['vddr_v']:.4f} V"
    cost = (f"{n} steps, {res['points']} time points, {res['iterations']} iterations, "
            f"{seconds:.1f} s, simulator CPU {cpu:.1f} s")
    if res["outside"]:
        print(f"detector: {where}: threshold outside the search window (+-"
              f"{detbench.WINDOW_S * 1e12:g} ps about the centre): every resolved step decided "
              f"{'early' if thr > 0 else 'late'}, the outermost at skew {thr:+.2f} ps; the offset "
              f"is at least {abs(thr):.2f} ps ({cost})", file=out)
    else:
        print(f"detector: {where}: threshold skew {thr:+.2f} ps (bracket "
              f"{res['bracket_s'] * 1e12:.2f} ps, {cost})", file=out)
    print(f"offset_ps = {abs(thr):.3f}", file=out)


def signoff_main() -> int:
    env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                          "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"detector: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    t0, c0 = time.time(), child_cpu()
    try:
        res = detbench.run_point(spice.run, Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                                 Path(env["SIGNOFF_NETLIST"]), float(env["SIGNOFF_VDD"]), POINT)
    except FAILURES as exc:
        print(f"detector: no threshold: {exc}", file=sys.stderr)
        return 1
    report(res, time.time() - t0, child_cpu() - c0)
    return 0


def dev_main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="development run of bench detector")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--band", type=int, default=POINT.band)
    ap.add_argument("--vddr", type=float, default=1.2,
                    help="VDDR (V) from a bench source through 1 ohm (without --level)")
    ap.add_argument("--level", type=int, default=None,
                    help="VDDR at the tuning path's DC level at this DAC level, as bench detector's "
                         "sign-off run (then --vddr is not used)")
    ap.add_argument("--regulated", action="store_true",
                    help="with --level: the tuning path itself in the deck (the regulator's A/B)")
    ap.add_argument("--seed", type=int, default=0, help="mismatch seed; 0: no mismatch")
    ap.add_argument("--prior", type=int, default=0, choices=(0, 1))
    ap.add_argument("--replica-ref", action="store_true")
    ap.add_argument("--ref-high-ns", type=float, default=detbench.REF_HIGH_S * 1e9,
                    help="REF's high time (ns): longer where the reference pair crosses more "
                         "than 1.5 ns after REFCK rises (VDDR 1.0 V, -40 C)")
    ap.add_argument("--circuits", type=Path, default=spice.CIRCUITS)
    ap.add_argument("--vt-shift", default="", metavar="DEVICE=MV",
                    help="a dc source of MV millivolts in series with the gate of saff's DEVICE "
                         "(e.g. XMPCA1=20): the threshold's sensitivity to that device")
    ap.add_argument("--run", type=Path, default=spice.ROOT / "build/dev/detector/bench")
    a = ap.parse_args(argv)
    temp = spice.CORNERS[a.corner]["temp"] if a.temp is None else a.temp
    cells = {n: (a.circuits / f"{n}.spice").read_text() for n in detbench.leaves()}
    shift = ""
    if a.vt_shift:
        dev, _, mv = a.vt_shift.partition("=")
        try:
            cells["saff"] = detbench.gate_shift(cells["saff"], dev, float(mv) * 1e-3)
        except (ValueError, detbench.DetBenchError) as exc:
            print(f"detector: --vt-shift {a.vt_shift}: {exc}", file=sys.stderr)
            return 2
        shift = f"_{dev}{float(mv):+g}mV"
    point = (detbench.Point(a.band, level=a.level, regulated=a.regulated)
             if a.level is not None else detbench.Point(a.band, vddr=a.vddr))
    run = a.run.resolve() / (f"{a.corner}_{temp:g}C_{point.tag}_s{a.seed}_p{a.prior}"
                   + ("_rep" if a.replica_ref else "") + f"_h{a.ref_high_ns:g}" + shift)
    run.mkdir(parents=True, exist_ok=True)
    hdr = detbench.dev_header(run / "header.spice", a.corner, temp, a.seed)
    init = run / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SIGNOFF_SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    net = run / "cells.spice"
    net.write_text("\n".join(cells[n] for n in detbench.leaves()))
    t0, c0 = time.time(), child_cpu()
    try:
        res = detbench.run_point(spice.run, run, hdr, net, spice.CORNERS[a.corner]["vdd"],
                                 point, parents_dir=a.circuits,
                                 prior=a.prior, replica_ref=a.replica_ref,
                                 ref_high=a.ref_high_ns * 1e-9)
    except FAILURES as exc:
        print(f"detector: no threshold: {exc}", file=sys.stderr)
        return 1
    print(f"# {a.corner} {temp:g} C, seed {a.seed}, prior {a.prior}"
          + (", replica reference" if a.replica_ref else ", xro reference path")
          + (f", gate shift {a.vt_shift} mV" if a.vt_shift else ""))
    report(res, time.time() - t0, child_cpu() - c0)
    return 0


if __name__ == "__main__":
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("detector")
    sys.exit(signoff_main() if os.environ.get("SIGNOFF_HEADER") else dev_main())
