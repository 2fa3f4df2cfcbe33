"""Bench flow: the logic's top mdll_ctrl (rtl/) through the stock OpenROAD flow of $FLOW_HOME.

One run of make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>/flow
NUM_CORES=<the lesser of nproc and 4>: synthesis to a routed, filled and reported design on
sky130hd at 100 MHz (flow/constraint.sdc), repaired and timed at the slow and fast corners of
flow/config.mk (CORNERS: ss 100 C and ss -40 C at 1.60 V, ff -40 C at 1.95 V) with a 5 % derate on cells and nets, early and late. The flow's `make lvs`
fails as installed and is not called. Nothing is copied from $FLOW_HOME.

Prints the figures of the rows flow_* (tandemrail.flowreport, read from the flow's own files):
  period_ns         REFCK's period in the flow's final SDC (6_final.sdc)
  derate_pct        the least early/late derate on cells and nets in that SDC
  setup_slack_ns    the worst setup slack over the corners and path groups (6_report.json)
  hold_slack_ns     the worst hold slack over the corners and path groups
  route_violations  detailed routing's DRC errors plus antenna-violating nets (5_2_route.json),
                    and each of the two (route_drc_errors, route_antenna_nets)
and the run's flow_wall_s, flow_cpu_s (make and every process under it) and flow_cores; each
stage's wall and CPU time from its log goes to stderr (not a figure). A flow that fails, or a
report or stage log that is missing or cannot be read, exits non-zero with no figure.

Run folder: $SIGNOFF_DIR when signoff runs it (no_corners: the flow times its own corners), else
--out (default build/flow). The flow's work folder, <run folder>/flow, is emptied first: nothing of
an earlier run is read. The flow's output goes to <run folder>/flow.log, not to this output.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tandemrail import flowreport  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
MAX_CORES = 4


def corners(config: Path) -> list[str]:
    """The CORNERS that flow/config.mk exports (an error when it exports none)."""
    m = re.search(r"^export\s+CORNERS\s*=\s*(.+)$", config.read_text(), re.M)
    if not m or not m.group(1).split():
        raise flowreport.FlowReportError(f"{config} exports no CORNERS")
    return m.group(1).split()


def num_cores() -> int:
    return max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))


# A make above this script (make flow, make test) hands its jobserver and -j down through these;
# the flow's own make then runs its steps out of order and stops at once (seen in the CI command's
# run of 76aed7b: "No rule to make target .../2_1_floorplan.sdc" after 2 s), so they are cleared.
MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS")


def flow_env() -> dict:
    """The environment of the flow's make: this one without a parent make's variables."""
    return {k: v for k, v in os.environ.items() if k not in MAKE_VARS}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "flow",
                    help="run folder when not under signoff (default build/flow)")
    args = ap.parse_args()
    out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else args.out
    out = out.resolve()
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            print(f"bench flow: ${var} is not set", file=sys.stderr)
            return 2
    names = corners(CONFIG)
    work = out / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cores = num_cores()
    cmd = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    log = out / "flow.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        rc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=flow_env()).returncode
    wall = time.monotonic() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    print(f"bench flow: make exited {rc} after {wall:.0f} s of wall time, {cpu:.0f} s of CPU, "
          f"{cores} cores, corners {' '.join(names)} (log {log})", file=sys.stderr)
    if rc != 0:
        print(f"bench flow: the flow failed (exit {rc}); see {log}", file=sys.stderr)
        return 1
    try:
        figs = flowreport.figures(work)
        stages = flowreport.stage_times(work)
    except flowreport.FlowReportError as err:
        print(f"bench flow: {err}", file=sys.stderr)
        return 1
    for name, (s_wall, s_cpu) in stages.items():
        print(f"bench flow: stage {name}: {s_wall:.1f} s of wall time, {s_cpu:.1f} s of CPU",
              file=sys.stderr)
    for name, value in figs.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")
    print(f"flow_cores = {cores}")
    return 0


if __name__ == "__main__":
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("flow")
    sys.exit(main())
