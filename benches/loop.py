#!/usr/bin/env python3
"""Bench loop (a signoff command bench): the closed MDLL loop on transistors at one corner.

signoff runs this once for each corner and reference frequency, with $SIGNOFF_HEADER (the
corner's models), $SIGNOFF_NETLIST (the leaf blocks, schematic or extracted), $SIGNOFF_DIR (this
run's folder), $SIGNOFF_CORNER, $SIGNOFF_VDD and $SIGNOFF_FREF_MHZ. It prints the
figure locked and, only when locked = 1, spur_dbc, power_mw and agree_pct, as the limits file
defines them (tandemrail/loopbench.py says how); for an unlocked run it says plainly which figures
it withholds and why. agree_pct compares the run's integral code after the reference step with the
phase-domain model's started from the run's own state at the step (tandemrail/agree.py: the
logic's registers replayed bit for bit from the run's log, the tuning path's state from the run's
levels and fine codes through this corner's measured and fitted transfer, loopbench.tuning_fit,
the ring's gain from the calibration; noiseless, an ideal bang-bang detector); the same at
+-10 % ring gain is printed beside it as a progress line and kept in trace.json, a sensitivity
that gates nothing. Before the closed loop it runs the tuning path's decks for the model (with
the ring's stand-in from bench reg's staircase) and sizes the closed loop's acquisition by the
model's own acquisition from the run's preset (tandemrail/acqstudy.py); where the model gives no
size it says so and keeps the former fixed acquisition. It prints every deck's CPU time as a
progress line. At most three ngspice processes run at once ($LOOP_PROCS may ask for fewer). It
exits non-zero when a simulation fails or its results cannot be read. A corner at which no band
holds 8 x fref, or whose select line does not pulse once a reference cycle, is a measured miss:
it prints locked = 0 and says why.
"""
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tandemrail import agree, loopbench  # noqa: E402
from tandemrail.acqstudy import StudyError  # noqa: E402
from tandemrail.blockmeas import BlockMeasError  # noqa: E402
from tandemrail.regbench import RegBenchError  # noqa: E402
from tandemrail.spice import SimulationError  # noqa: E402
from tandemrail.rawfile import RawFileError  # noqa: E402
from tandemrail.measure import MeasureError  # noqa: E402


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        print(f"loop: ${name} is not set: this bench runs under signoff", file=sys.stderr)
        sys.exit(2)
    return value


def model_codes(s, fit):
    """The phase-domain model's integral code over the 30 cycles after the same reference step,
    started from this run's own state at the step (tandemrail.agree.compare on the run's
    trace.json), with this corner's tuning path measured and fitted before the closed loop
    (loopbench.tuning_fit, whose record, with the closed loop's diagnostic, goes into trace.json
    first) and the ring's gain from the calibration; also at +-10 % ring gain. Returns compare's
    result (its "codes" the model's, "code_run" the run's)."""
    fit = loopbench.closed_loop_diagnostic(s, fit)
    loopbench.add_to_trace(s, {"tuning_fit": fit})
    trace = json.loads((s.run_dir / "trace.json").read_text())
    return agree.compare(agree.inputs_from_trace(trace))


def report_model(s, cmp) -> None:
    """Progress lines and trace.json entries of the model's side: never `name = number`."""
    s.say("model's integral code after the step, from the run's state: "
          + " ".join(f"{c:.0f}" for c in cmp["codes"]))
    rep = cmp["replay"]
    s.say(f"the model's state: the logic replayed bit for bit over {rep['checked']} edges from "
          f"edge {rep['start']} (the modulator {rep['preroll']} edges at the preset before it; "
          + ("every logged edge reproduced" if rep["parted"] is None else
             f"the log parts from the replay at edge {rep['parted']}, after the step")
          + f"); lock level {cmp['offset_level']:+.4f} level from the preset's, where the "
          f"model's detector agrees with the run's in {cmp['window_agree']} of the "
          f"{cmp['window']} cycles before the step; the model's logic restarted "
          f"{cmp['restarts']} times (a loss of lock) after the step")
    sens = ", ".join(f"{v['gain_scale']:g} x: " + ("no figure (the model's code does not move)"
                                                    if v["agree_pct"] is None
                                                    else f"{v['agree_pct']:.2f} %")
                     for v in cmp["sensitivity"].values())
    s.say(f"agreement at other ring gains (a sensitivity, not a figure): {sens}")
    loopbench.add_to_trace(s, {"code_model_after_step": [float(c) for c in cmp["codes"]],
                               "agreement": agree.record(cmp)})


def miss_figures(s) -> int:
    """A measured miss: locked = 0, and the reasons for the figures withheld."""
    for line in loopbench.withheld({"locked": 0}, None):
        s.say(line)
    for line in loopbench.figure_lines({"locked": 0}, None):
        print(line)
    return 0


def procs() -> int:
    """ngspice processes of this run at once: loopbench.MAX_PROCS, or fewer where $LOOP_PROCS
    (a whole number 1 or more) asks for fewer; anything else in it fails."""
    text = os.environ.get("LOOP_PROCS")
    if text is None:
        return loopbench.MAX_PROCS
    if not text.isdigit() or int(text) < 1:
        print(f"loop: $LOOP_PROCS is {text!r}, not a whole number 1 or more", file=sys.stderr)
        sys.exit(2)
    return min(int(text), loopbench.MAX_PROCS)


def main() -> int:
    s = loopbench.Setup(header=Path(env("SIGNOFF_HEADER")), netlist=Path(env("SIGNOFF_NETLIST")),
                        run_dir=Path(env("SIGNOFF_DIR")), corner=env("SIGNOFF_CORNER"),
                        vdd=float(env("SIGNOFF_VDD")), fref_mhz=float(env("SIGNOFF_FREF_MHZ")),
                        procs=procs())
    loopbench._prepare(s)
    try:
        return run(s)
    finally:
        wall = sum(d["wall_s"] for d in s.decks)
        cpu = loopbench.run_cpu_s(s.decks)
        for line in loopbench.deck_cpu_lines(s.decks):
            s.say(line)
        s.say(f"{len(s.decks)} decks, {cpu:.0f} s ({cpu / 60:.1f} min) of simulation CPU time, "
              f"{wall:.0f} s of wall time")


def run(s) -> int:
    try:
        cal = loopbench.calibrate(s)
    except loopbench.DesignMiss as miss:
        s.say(f"calibration failed, so the loop was not closed: {miss}")
        return miss_figures(s)
    except (SimulationError, RawFileError, MeasureError, loopbench.LoopBenchError) as exc:
        print(f"loop: calibration could not run: {exc}", file=sys.stderr)
        return 1
    try:
        fit = loopbench.tuning_fit(s, cal)
    except (SimulationError, RawFileError, BlockMeasError, RegBenchError,
            loopbench.LoopBenchError) as exc:
        print(f"loop: the tuning path's decks for the model could not run: {exc}",
              file=sys.stderr)
        return 1
    try:
        acq = loopbench.acquisition(s, cal, fit)
    except StudyError as exc:
        acq = {"error": str(exc), "acq_cycles": s.acq_cycles}
        s.say(f"the model's acquisition gives no size ({exc}): the closed loop acquires for "
              f"the bench's former fixed {s.acq_cycles} cycles")
    (s.run_dir / "acquisition.json").write_text(json.dumps(acq, indent=1))
    try:
        res = loopbench.closed_loop(s, cal)
        fig = loopbench.figures(s, res, cal)
        loopbench.add_to_trace(s, {"acquisition": acq})
    except loopbench.DesignMiss as miss:
        s.say(f"the closed loop did not run as a loop: {miss}")
        return miss_figures(s)
    except (SimulationError, RawFileError, MeasureError, loopbench.LoopBenchError) as exc:
        print(f"loop: the closed loop could not be measured: {exc}", file=sys.stderr)
        return 1
    sub = fig["sub"]
    s.say(f"last 32 cycles before the step: mean edge error {sub['mean_err_ps']:.2f} ps (the 32 "
          f"before: {sub['mean_err_prev_ps']:.2f} ps), early decisions {sub['n_early']}, late "
          f"{sub['n_late']}")
    s.say("integral code over the 30 cycles after the step: "
          + " ".join(str(int(c)) for c in fig["code_step"]))
    agree_fig = None
    try:
        cmp = model_codes(s, fit)
    except (SimulationError, RawFileError, BlockMeasError) as exc:
        print(f"loop: the tuning path's decks for the agreement could not run: {exc}",
              file=sys.stderr)
        return 1
    except (ValueError, RuntimeError) as exc:
        if fig["locked"]:
            print(f"loop: the phase-domain model could not follow the step from the run's "
                  f"state: {exc}", file=sys.stderr)
            return 1
        s.say(f"the phase-domain model could not follow the step ({exc}); the run did not "
              "lock, so no agreement figure is due")
        cmp = None
    if cmp is not None:
        if [int(c) for c in cmp["code_run"]] != [int(c) for c in fig["code_step"]]:
            print("loop: the run's code after the step read from its log differs from the "
                  "bench's", file=sys.stderr)
            return 1
        report_model(s, cmp)
        if fig["locked"]:
            agree_fig = cmp["agree_pct"]
        else:
            # for the run's record only (trace.json and a progress line), not a figure
            loopbench.add_to_trace(s, {"agreement_unlocked_pct": cmp["agree_pct"]})
            s.say(f"the agreement over the 30 cycles after the step reads "
                  f"{cmp['agree_pct']:.2f} % (not a figure: the run did not lock)")
    for line in loopbench.withheld(fig, agree_fig):
        s.say(line)
    for line in loopbench.figure_lines(fig, agree_fig):
        print(line)
    return 0


if __name__ == "__main__":
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("loop", nice=0)
    sys.exit(main())
