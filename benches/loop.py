#!/usr/bin/env python3
"""Bench loop (a signoff command bench): the closed MDLL loop on transistors at one corner.

signoff runs this once for each corner and reference frequency, with $SIGNOFF_HEADER (the
corner's models), $SIGNOFF_NETLIST (the leaf blocks, schematic or extracted), $SIGNOFF_DIR (this
run's folder), $SIGNOFF_CORNER, $SIGNOFF_VDD and $SIGNOFF_FREF_MHZ. It prints the figures
locked, spur_dbc and power_mw as the limits file defines them (tandemrail/loopbench.py says how),
and exits non-zero when a simulation fails or its results cannot be read. A corner at which no band
holds 8 x fref is a measured miss: it prints locked = 0 and says why.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tandemrail import loopbench  # noqa: E402
from tandemrail.spice import SimulationError  # noqa: E402
from tandemrail.rawfile import RawFileError  # noqa: E402
from tandemrail.measure import MeasureError  # noqa: E402


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        print(f"loop: ${name} is not set: this bench runs under signoff", file=sys.stderr)
        sys.exit(2)
    return value


def main() -> int:
    s = loopbench.Setup(header=Path(env("SIGNOFF_HEADER")), netlist=Path(env("SIGNOFF_NETLIST")),
                        run_dir=Path(env("SIGNOFF_DIR")), corner=env("SIGNOFF_CORNER"),
                        vdd=float(env("SIGNOFF_VDD")), fref_mhz=float(env("SIGNOFF_FREF_MHZ")))
    loopbench._prepare(s)
    try:
        cal = loopbench.calibrate(s)
    except loopbench.DesignMiss as miss:
        s.say(f"calibration failed, so the loop was not closed: {miss}")
        print("locked = 0")
        return 0
    except (SimulationError, RawFileError, MeasureError, loopbench.LoopBenchError) as exc:
        print(f"loop: calibration could not run: {exc}", file=sys.stderr)
        return 1
    try:
        res = loopbench.closed_loop(s, cal)
        fig = loopbench.figures(s, res)
    except (SimulationError, RawFileError, MeasureError, loopbench.LoopBenchError) as exc:
        print(f"loop: the closed loop could not be measured: {exc}", file=sys.stderr)
        return 1
    sub = fig["sub"]
    s.say(f"last 32 cycles: mean edge error {sub['mean_err_ps']:.2f} ps, code span "
          f"{sub['code_span_pct']:.3f} % of full scale, early decisions {sub['n_early']} of 32")
    print(f"locked = {fig['locked']}")
    print(f"spur_dbc = {fig['spur_dbc']:.2f}")
    print(f"power_mw = {fig['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
