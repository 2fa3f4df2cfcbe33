#!/usr/bin/env python3
"""Bench osc (a signoff command bench): tuning curves of every band at DAC levels 2, 7 and 12.

signoff runs this once for each corner and temperature with $SIGNOFF_HEADER (the corner's models),
$SIGNOFF_NETLIST (the leaf blocks, schematic or extracted), $SIGNOFF_DIR (this run's folder),
$SIGNOFF_CORNER, $SIGNOFF_VDD and $SIGNOFF_TEMP. It prints f_low_mhz, f_high_mhz and
overlap_min_pct as the limits file defines them (tandemrail/osc.py says how), and exits non-zero
when a simulation fails, an operating point does not converge, a band does not settle or the ring
does not run differentially (from the symmetric start or in any band).

Development run (not signoff's): --corner C --temp T --leaves FOLDER --run DIR takes the models
from the kit (tandemrail.spice.write_header) and the leaf blocks from FOLDER, and writes the
curves to DIR/curves.json as well.
"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tandemrail import loopbench, osc  # noqa: E402
from tandemrail.measure import MeasureError  # noqa: E402
from tandemrail.rawfile import RawFileError  # noqa: E402
from tandemrail.spice import SimulationError  # noqa: E402


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="development run: tt, ss or ff")
    ap.add_argument("--temp", type=float, help="development run: temperature, C")
    ap.add_argument("--leaves", type=Path, help="development run: folder of the leaf blocks")
    ap.add_argument("--run", type=Path, help="development run: run folder")
    a = ap.parse_args(argv)
    if a.corner:
        if a.temp is None or not a.leaves or not a.run:
            ap.error("a development run needs --corner, --temp, --leaves and --run")
        s = osc.development_setup(a.corner, a.temp, a.leaves, a.run)
    else:
        try:
            s = osc.env_setup()
        except KeyError as exc:
            print(f"osc: ${exc.args[0]} is not set: this bench runs under signoff", file=sys.stderr)
            return 2
    try:
        res = osc.run(s)
    except (SimulationError, RawFileError, MeasureError, osc.OscBenchError,
            loopbench.LoopBenchError) as exc:
        print(f"osc: the bench could not be measured: {exc}", file=sys.stderr)
        return 1
    fig = res["figures"]
    for b, (lo, mid, hi) in sorted(res["curves"].items()):
        s.say(f"band {b:2d}: {lo / 1e6:7.1f} {mid / 1e6:7.1f} {hi / 1e6:7.1f} MHz at levels 2, 7, 12")
    slow, fast = fig["overlap_pair"]
    s.say(f"least overlap between bands {slow} and {fast}; bands monotonic: "
          f"{'yes' if fig['monotonic_bands'] else 'NO'}; levels monotonic: "
          f"{'yes' if fig['monotonic_levels'] else 'NO'}")
    (s.run_dir / "curves.json").write_text(json.dumps(
        {"corner": s.corner, "temp": s.temp, "vdd": s.vdd,
         "curves": {str(b): c for b, c in res["curves"].items()},
         "levels": {str(lv): {str(b): r for b, r in per.items()} for lv, per in res["levels"].items()},
         "figures": fig, "start_swing": res["start_swing"],
         "settles": {str(lv): r for lv, r in res["settles"].items()},
         "stand_in_ma": {str(lv): x for lv, x in res["stand_in_ma"].items()},
         "estimates": {str(lv): {str(b): x for b, x in e.items()}
                       for lv, e in res["estimates"].items()},
         "decks": res["decks"], "wall_s": res["wall_s"]},
        indent=1))
    for line in osc.figure_lines(fig):
        print(line)
    return 0


if __name__ == "__main__":
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("osc")
    sys.exit(main())
