#!/usr/bin/env python3
"""The detector's offset over many mismatch samples (`make mismatch`): the statistics of a run of
bench detector with more samples than row detector_offset's 30.

    python3 benches/mismatch.py RUN_DIR

RUN_DIR is the output folder of `signoff sim signoff/mdll.toml detector --samples N` (one folder a
corner and sample under spec/detector/, e.g. ss_sample_17, each with the command.log that
benches/detector.py wrote). For each corner this prints the number of samples, the mean and sigma
of the signed threshold skew (ps; positive: the feedback edge decides early and late alike that
much after the reference edge), the worst |offset|, and how many samples exceed row
detector_offset's 5 ps; it writes RUN_DIR/mismatch.csv (one row a sample). A sample whose log has
no figure (a failed simulation, an unread threshold) is listed by name and makes the run exit
non-zero: it is never left out of the statistics silently. The figures are the schematic's
(bench detector's point: band 7, DAC level 7, VDDR from the tuning path's operating point).
"""
from __future__ import annotations

import csv
import math
import re
import sys
from pathlib import Path

LIMIT_PS = 5.0                      # row detector_offset's max (signoff/mdll.limits.toml)
SAMPLE_RE = re.compile(r"^(tt|ss|ff)_sample_(\d+)$")
SKEW_RE = re.compile(r"threshold skew ([+-]?\d+(?:\.\d+)?) ps")
OFFSET_RE = re.compile(r"^offset_ps = (\S+)$", re.M)


class MismatchError(RuntimeError):
    pass


def read_sample(log: Path) -> tuple[float, float]:
    """(signed threshold skew, offset) in ps from one sample's command.log; raises if either is
    missing, doubled, or the two disagree."""
    if not log.is_file():
        raise MismatchError(f"{log}: missing")
    text = log.read_text()
    skews = SKEW_RE.findall(text)
    offs = OFFSET_RE.findall(text)
    if len(skews) != 1 or len(offs) != 1:
        raise MismatchError(f"{log}: {len(skews)} threshold lines and {len(offs)} offset_ps "
                            f"lines, one of each expected")
    skew, off = float(skews[0]), float(offs[0])
    if not (math.isfinite(skew) and math.isfinite(off)) or abs(abs(skew) - off) > 0.01:
        raise MismatchError(f"{log}: threshold {skew} ps and offset_ps {off} disagree")
    return skew, off


def stats(values: list[float]) -> tuple[float, float]:
    """Mean and sample standard deviation (n - 1)."""
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else float("nan")
    return mean, sigma


def collect(run_dir: Path) -> tuple[dict, list[str]]:
    """{corner: [(sample, skew, offset)]} and the names of the samples that gave no figure."""
    base = Path(run_dir) / "spec" / "detector"
    if not base.is_dir():
        raise MismatchError(f"{base}: no bench detector run there")
    by_corner: dict[str, list[tuple[int, float, float]]] = {}
    failed = []
    for d in sorted(base.iterdir()):
        mt = SAMPLE_RE.match(d.name)
        if not (d.is_dir() and mt):
            continue
        try:
            skew, off = read_sample(d / "command.log")
        except MismatchError as exc:
            failed.append(f"{d.name} ({exc})")
            continue
        by_corner.setdefault(mt.group(1), []).append((int(mt.group(2)), skew, off))
    if not by_corner and not failed:
        raise MismatchError(f"{base}: no sample folders (CORNER_sample_N)")
    return by_corner, failed


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    run_dir = Path(argv[0])
    try:
        by_corner, failed = collect(run_dir)
    except MismatchError as exc:
        print(f"mismatch: {exc}", file=sys.stderr)
        return 1
    rows = []
    for corner in ("tt", "ss", "ff"):
        got = sorted(by_corner.get(corner, []))
        if not got:
            print(f"mismatch: {corner}: no sample gave a figure")
            continue
        skews = [s for _, s, _ in got]
        mean, sigma = stats(skews)
        n_worst, _, worst = max(got, key=lambda r: r[2])
        over = sum(1 for _, _, o in got if o > LIMIT_PS)
        print(f"mismatch: {corner}: {len(got)} samples, threshold skew mean {mean:+.3f} ps, "
              f"sigma {sigma:.3f} ps, worst |offset| {worst:.3f} ps (sample {n_worst}), "
              f"{over} over {LIMIT_PS:g} ps")
        rows += [(corner, n, s, o) for n, s, o in got]
    with open(run_dir / "mismatch.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "sample", "threshold_skew_ps", "offset_ps"])
        w.writerows(rows)
    for name in failed:
        print(f"mismatch: no figure: {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
