#!/usr/bin/env python3
"""Bench loop (a signoff command bench): the closed MDLL loop on transistors at one corner.

signoff runs this once for each corner and reference frequency, with $SIGNOFF_HEADER (the
corner's models), $SIGNOFF_NETLIST (the leaf blocks, schematic or extracted), $SIGNOFF_DIR (this
run's folder), $SIGNOFF_CORNER, $SIGNOFF_VDD and $SIGNOFF_FREF_MHZ. It prints the
figure locked and, only when locked = 1, spur_dbc, power_mw and agree_pct (the last when the
phase-domain model offers `tandemrail.model.code_after_step`), as the limits file defines them
(tandemrail/loopbench.py says how); for an unlocked run it says plainly which figures it withholds
and why. It exits non-zero when a simulation fails or its results cannot be read. A corner at
which no band holds 8 x fref, or whose select line does not pulse once a reference cycle, is a
measured miss: it prints locked = 0 and says why.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tandemrail import loopbench  # noqa: E402
from tandemrail.spice import SimulationError  # noqa: E402
from tandemrail.rawfile import RawFileError  # noqa: E402
from tandemrail.measure import MeasureError, agree_pct  # noqa: E402


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        print(f"loop: ${name} is not set: this bench runs under signoff", file=sys.stderr)
        sys.exit(2)
    return value


def model_codes(s, fig):
    """The phase-domain model's integral code over the 30 cycles after the same reference step,
    fed by what this run measured, or None when tandemrail.model offers no code_after_step."""
    try:
        from tandemrail import model
    except ImportError:
        return None
    fn = getattr(model, "code_after_step", None)
    if fn is None:
        return None
    g = fig["gain"]
    return fn(code0=float(fig["code_step"][0]), k_step=fig["k_step"], fref_hz=s.fref_mhz * 1e6,
              n_div=loopbench.N_DIV, rel_step=loopbench.REF_STEP,
              hz_per_count=g["hz_per_count"], n_cycles=loopbench.AFTER_STEP)


def miss_figures(s) -> int:
    """A measured miss: locked = 0, and the reasons for the figures withheld."""
    for line in loopbench.withheld({"locked": 0}, None):
        s.say(line)
    for line in loopbench.figure_lines({"locked": 0}, None):
        print(line)
    return 0


def main() -> int:
    s = loopbench.Setup(header=Path(env("SIGNOFF_HEADER")), netlist=Path(env("SIGNOFF_NETLIST")),
                        run_dir=Path(env("SIGNOFF_DIR")), corner=env("SIGNOFF_CORNER"),
                        vdd=float(env("SIGNOFF_VDD")), fref_mhz=float(env("SIGNOFF_FREF_MHZ")))
    loopbench._prepare(s)
    try:
        return run(s)
    finally:
        wall = sum(d["wall_s"] for d in s.decks)
        cpu = loopbench.run_cpu_s(s.decks)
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
        res = loopbench.closed_loop(s, cal)
        fig = loopbench.figures(s, res, cal)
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
    agree = None
    try:
        code_model = model_codes(s, fig)
    except (ValueError, RuntimeError) as exc:
        if fig["locked"]:
            print(f"loop: the phase-domain model could not follow the step: {exc}",
                  file=sys.stderr)
            return 1
        s.say(f"the phase-domain model could not follow the step ({exc}); the run did not "
              "lock, so no agreement figure is due")
        code_model = None
    if code_model is None:
        s.say("tandemrail.model gave no trajectory after the step")
    else:
        s.say("model's integral code after the step: "
              + " ".join(f"{c:.0f}" for c in code_model))
        loopbench.add_to_trace(s, {"code_model_after_step": [float(c) for c in code_model]})
        if fig["locked"]:
            try:
                agree = agree_pct(fig["code_step"], code_model)
            except MeasureError as exc:
                print(f"loop: agree_pct cannot be judged: {exc}", file=sys.stderr)
                return 1
        else:
            # for the run's record only (trace.json and a progress line), not a figure
            try:
                a = agree_pct(fig["code_step"], code_model)
                loopbench.add_to_trace(s, {"agreement_unlocked_pct": a})
                s.say(f"the agreement over the 30 cycles after the step reads {a:.2f} % (not a "
                      "figure: the run did not lock)")
            except MeasureError as exc:
                s.say(f"the agreement cannot be read ({exc})")
    for line in loopbench.withheld(fig, agree):
        s.say(line)
    for line in loopbench.figure_lines(fig, agree):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
