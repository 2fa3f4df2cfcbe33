"""PSRR curves of bench reg for the datasheet: one curve a corner.

    python3 -m tandemrail.psrrplot OUT_PNG RUN_DIR "TITLE"

reads RUN_DIR/spec/reg/<corner>/psrr.csv (written by benches/reg.py at each corner of a `signoff
run` or `signoff sim ... reg` output folder RUN_DIR) and draws them with
tandemrail.regbench.plot_psrr, 100 kHz to 50 MHz shaded. A corner folder without its curve fails;
so does a run folder with no corner.
"""
from __future__ import annotations

import sys
from pathlib import Path

from tandemrail import regbench

CORNER_LABELS = {"tt": "tt 1.80 V 27 C", "ss": "ss 1.71 V 125 C", "ff": "ff 1.89 V -40 C"}


def curves(run_dir: Path) -> dict[str, Path]:
    base = Path(run_dir) / "spec" / "reg"
    found = {}
    for corner, label in CORNER_LABELS.items():
        d = base / corner
        if not d.is_dir():
            continue
        csv = d / "psrr.csv"
        if not csv.is_file():
            raise FileNotFoundError(f"{csv}: bench reg wrote no PSRR curve at {corner}")
        found[label] = csv
    if not found:
        raise FileNotFoundError(f"{base}: no corner of bench reg there")
    return found


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        regbench.plot_psrr(curves(Path(argv[1])), Path(argv[0]), argv[2])
    except (OSError, regbench.RegBenchError) as exc:
        print(f"psrrplot: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
