"""Plots for the datasheet from one bench-loop run.

    python3 -m tandemrail.plots RUN_DIR OUT_DIR

reads RUN_DIR/trace.json (written by tandemrail/loopbench.py and benches/loop.py) and writes
OUT_DIR/lock_transient_<corner>_<fref>MHz.png: the ring-to-reference edge error at the multiplexer
inputs and the integral code, per reference cycle, with the 64-cycle lock window shaded and the
0.1 % reference step marked (transistor schematic); and OUT_DIR/step_response_<corner>_<fref>MHz.png:
the integral code over the 30 cycles after the step, the transistor run against the phase-domain
model fed by the same run (the row agreement's comparison).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _trace(run_dir: Path) -> tuple[Path, dict]:
    """The run's trace.json (its path and contents); FileNotFoundError when the run left none."""
    trace_file = Path(run_dir) / "trace.json"
    if not trace_file.is_file():
        raise FileNotFoundError(f"no {trace_file}: run bench loop first")
    return trace_file, json.loads(trace_file.read_text())


def _save(plt, fig, out_dir: Path, name: str) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / name
    fig.savefig(out)
    plt.close(fig)
    return out


def lock_transient(run_dir: Path, out_dir: Path) -> Path:
    plt = _pyplot()
    _, tr = _trace(run_dir)
    err = tr["edge_error_ps"]
    codes = tr["codes"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    a1.plot(range(len(err)), err, ".-", ms=2, lw=0.6)
    a1.axhline(10, color="r", lw=0.5, ls="--")
    a1.axhline(-10, color="r", lw=0.5, ls="--")
    a1.set_ylabel("FB - REF edge (ps)")
    a1.set_ylim(max(min(err), -100), min(max(err), 100))
    a1.set_title(f"Closed loop on transistors (schematic), {tr['corner']}, "
                 f"fref {tr['fref_mhz']:g} MHz, N = 8")
    a2.plot(range(len(codes)), [c / 16384 for c in codes], lw=0.8)
    a2.set_ylabel("integral code (DAC levels)")
    if "step_edge_s" in tr:
        # the lock window (the 64 cycles before the reference step) and the step itself
        k = min(range(len(tr["ref_edges_s"])),
                key=lambda i: abs(tr["ref_edges_s"][i] - tr["step_edge_s"]))
        for ax in (a1, a2):
            ax.axvspan(k - 64, k, color="0.9", zorder=0)
            ax.axvline(k, color="k", lw=0.5, ls=":")
    a2.set_xlabel("reference cycle")
    fig.tight_layout()
    return _save(plt, fig, out_dir, f"lock_transient_{tr['corner']}_{tr['fref_mhz']:g}MHz.png")


def step_response(run_dir: Path, out_dir: Path) -> Path:
    plt = _pyplot()
    trace_file, tr = _trace(run_dir)
    if "code_model_after_step" not in tr:
        raise KeyError(f"{trace_file} has no model trajectory: the run did not reach agree_pct")
    tx, mo = tr["code_after_step"], tr["code_model_after_step"]
    if len(tx) != len(mo) or not tx:
        raise ValueError(f"{trace_file}: {len(tx)} transistor codes against {len(mo)} model codes")
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(range(len(tx)), [c - tx[0] for c in tx], ".-", lw=0.8, label="transistors (schematic)")
    ax.plot(range(len(mo)), [c - mo[0] for c in mo], "x--", lw=0.8, label="phase-domain model")
    ax.set_xlabel("reference cycle after the +0.1 % reference step")
    ax.set_ylabel("integral code change (counts)")
    ax.set_title(f"Step response, {tr['corner']}, fref {tr['fref_mhz']:g} MHz, K {tr['k_step']}")
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    return _save(plt, fig, out_dir, f"step_response_{tr['corner']}_{tr['fref_mhz']:g}MHz.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__)
        sys.exit(2)
    print(lock_transient(Path(sys.argv[1]), Path(sys.argv[2])))
    print(step_response(Path(sys.argv[1]), Path(sys.argv[2])))
