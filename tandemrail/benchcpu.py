"""The CPU and wall time of a bench's run, and the CI command's summary of them.

Each command bench calls `install(NAME)` first (bench loop with `nice=0`, the others at NICE: see
`install`). When its process ends (a normal return or
sys.exit), it prints one progress line (never of the form `name = number`, which signoff reads as a
figure) and writes cpu.json into its run folder ($SIGNOFF_DIR):

    child_cpu_s  user + system CPU of every finished child process (ngspice, Icarus, the flow's
                 tools: the simulators), from getrusage(RUSAGE_CHILDREN)
    self_cpu_s   user + system CPU of the bench's own Python process (RUSAGE_SELF)
    wall_s       wall time from install() to the end

A run that signoff stops at its bound is killed before it can write the file: the summary lists it
as a run without a record, never as zero.

`python3 -m tandemrail.benchcpu FOLDER [--wall S]` walks FOLDER (the CI command's build/signoff) for
every run folder that holds a command.log, and prints for each bench its runs, its CPU (the sum of
child and self), its longest run's wall time, then the sum over the benches and the runs without a
record. A bench's runs are grouped by the two folders above the bench's own under FOLDER (for
`signoff run`, the configuration and the check: mdll/spec, mdll/faults/...), so that a fault's
reruns are counted apart from the spec check's. Exit status 0 whatever it finds: it reports, it
judges nothing.
"""
from __future__ import annotations

import argparse
import atexit
import json
import os
import resource
import sys
import time
from pathlib import Path

RECORD = "cpu.json"


def _usage(who: int) -> float:
    ru = resource.getrusage(who)
    return ru.ru_utime + ru.ru_stime


NICE = 4   # the scheduling niceness of every bench but loop (docs/ci.md): the closed loop's six points
           # are the CI command's longest chains (one ngspice process each, 40 to 100 minutes),
           # started first by signoff; at NICE the other benches take the cores that they leave
           # and so do not stretch the longest chain's wall time (a weight of 423 against 1024)


def install(bench: str, nice: int = NICE) -> None:
    """Register the end-of-run line and record for bench NAME, and run the bench (with the
    simulators that it starts) at niceness `nice` above the caller's."""
    if nice:
        os.nice(nice)
    t0 = time.monotonic()
    child0, self0 = _usage(resource.RUSAGE_CHILDREN), _usage(resource.RUSAGE_SELF)

    def _report() -> None:
        rec = {"bench": bench,
               "corner": os.environ.get("SIGNOFF_CORNER", ""),
               "child_cpu_s": round(_usage(resource.RUSAGE_CHILDREN) - child0, 1),
               "self_cpu_s": round(_usage(resource.RUSAGE_SELF) - self0, 1),
               "wall_s": round(time.monotonic() - t0, 1)}
        print(f"bench {bench}: simulators' CPU {rec['child_cpu_s']:.1f} s, the bench's own "
              f"Python {rec['self_cpu_s']:.1f} s, wall {rec['wall_s']:.1f} s", file=sys.stderr,
              flush=True)
        run_dir = os.environ.get("SIGNOFF_DIR")
        if run_dir:
            try:
                (Path(run_dir) / RECORD).write_text(json.dumps(rec) + "\n")
            except OSError as exc:
                print(f"bench {bench}: its CPU record could not be written: {exc}",
                      file=sys.stderr)

    atexit.register(_report)


def read_record(path: Path) -> dict:
    """One run's record; ValueError when it is not one."""
    rec = json.loads(path.read_text())
    for key in ("bench", "child_cpu_s", "self_cpu_s", "wall_s"):
        if key not in rec:
            raise ValueError(f"{path}: no {key}")
    for key in ("child_cpu_s", "self_cpu_s", "wall_s"):
        if not isinstance(rec[key], (int, float)) or rec[key] < 0:
            raise ValueError(f"{path}: {key} is not a time")
    return rec


def group(folder: Path, run: Path, bench: str) -> str:
    """The summary's row for a run: the bench, after the folders between FOLDER and the bench's
    own folder (the configuration and the check under build/signoff)."""
    parts = Path(os.path.relpath(run, folder)).parts
    above = parts[:parts.index(bench)] if bench in parts else parts[:-1]
    return " ".join(list(above[:3]) + [bench])


def collect(folder: Path) -> tuple[dict, list[Path]]:
    """Per bench: runs, cpu_s, longest wall_s and its run folder; and the run folders (those with a
    command.log) that hold no readable record."""
    benches: dict[str, dict] = {}
    missing: list[Path] = []
    for log in sorted(Path(folder).rglob("command.log")):
        run = log.parent
        try:
            rec = read_record(run / RECORD)
        except (OSError, ValueError):
            missing.append(run)
            continue
        b = benches.setdefault(group(folder, run, rec["bench"]), {"runs": 0, "cpu_s": 0.0, "wall_max_s": 0.0,
                                               "longest": None})
        b["runs"] += 1
        b["cpu_s"] += rec["child_cpu_s"] + rec["self_cpu_s"]
        if rec["wall_s"] >= b["wall_max_s"]:
            b["wall_max_s"], b["longest"] = rec["wall_s"], run
    return benches, missing


def summary_lines(folder: Path, wall_s: float | None = None) -> list[str]:
    benches, missing = collect(folder)
    width = max([len("bench")] + [len(n) for n in benches])
    lines = [f"{'bench':<{width}} {'runs':>5} {'CPU min':>9} {'longest run, wall min':>22}  "
             "longest run"]
    total = 0.0
    for name in sorted(benches, key=lambda n: -benches[n]["cpu_s"]):
        b = benches[name]
        total += b["cpu_s"]
        where = os.path.relpath(b["longest"], folder) if b["longest"] else "-"
        lines.append(f"{name:<{width}} {b['runs']:>5} {b['cpu_s'] / 60:>9.1f} "
                     f"{b['wall_max_s'] / 60:>22.1f}  {where}")
    lines.append(f"{'sum':<{width}} {sum(b['runs'] for b in benches.values()):>5} {total / 60:>9.1f}")
    if wall_s is not None:
        lines.append(f"wall time of the whole command: {wall_s / 60:.1f} min")
    if missing:
        lines.append(f"{len(missing)} run(s) without a CPU record (stopped, crashed or not a "
                     "bench of this project): " + ", ".join(os.path.relpath(m, folder)
                                                         for m in missing))
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", type=Path)
    ap.add_argument("--wall", type=float, default=None, help="the whole command's wall time, s")
    args = ap.parse_args(argv)
    if not args.folder.is_dir():
        print(f"benchcpu: {args.folder} is not a folder", file=sys.stderr)
        return 2
    print("\n".join(summary_lines(args.folder, args.wall)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
