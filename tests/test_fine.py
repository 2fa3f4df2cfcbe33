"""rtl/fine.sv (the fast fine path) against its bit-exact reference, tandemrail.model.FinePath.

A plain testbench (tests/cases/tb_fine.sv) is compiled with Icarus and fed a stimulus file written
here, one line a clock cycle: rst_n, on (the loop on and the path enabled), x (the modulator's
input as dsm_x takes it), s1, s2, g. Its trace gives the fine code before and after each edge and
the two sections' registers m1, m2 after it; every value must equal the model's, cycle for cycle.
The stimuli (fixed seeds) run every pair (s1, s2) of 0..7 with several gains, x as holds, steps,
random walks, full-scale jumps and both ends of its 14 bits, the loop switched off and on, resets,
and the fields changed at single cycles; the fine code must reach both clamps, 0 and 127.
"""
from __future__ import annotations

import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from tandemrail.model import FinePath  # noqa: E402

GAINS = [0, 1, 37, 64, 116, 128, 200, 255]
X_MAX = (1 << 14) - 1


def run_tb(tmp: Path, stim: list[tuple[int, ...]], x0: int) -> list[list[str]]:
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    exe = tmp / "tb_fine.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-I", str(CASES), "-s", "tb_fine", f"-Ptb_fine.X0={x0}",
           "-o", str(exe), str(RTL / "fine.sv"), str(CASES / "tb_fine.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stderr
    assert comp.stderr.strip() == "", comp.stderr
    inp, out = tmp / "tb_fine.in", tmp / "tb_fine.out"
    inp.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in stim))
    run = subprocess.run(["vvp", "-n", str(exe), f"+in={inp}", f"+out={out}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return [ln.split() for ln in out.read_text().splitlines() if ln.strip()]


def x_segment(rng: random.Random, x: int, n: int) -> list[int]:
    """n values of x from x on: holds, steps, random walks and full-scale jumps."""
    out = []
    while len(out) < n:
        kind = rng.choice(("hold", "step", "walk", "jump", "end"))
        m = rng.randint(3, 40)
        if kind == "step":
            x = rng.randint(2 * 1024, 12 * 1024)
        elif kind == "jump":
            x = rng.choice((2 * 1024, 12 * 1024)) if rng.random() < 0.7 else rng.randint(0, X_MAX)
        elif kind == "end":
            x = rng.choice((0, X_MAX))
        for _ in range(m):
            if kind == "walk":
                x = min(max(x + rng.randint(-96, 96), 0), X_MAX)
            out.append(x)
    return out[:n]


def stimulus(seed: int) -> list[tuple[int, int, int, int, int, int]]:
    rng = random.Random(seed)
    stim = [(0, 0, 7 * 1024, 3, 3, 116)] * 2                       # reset
    x = 7 * 1024
    pairs = [(a, b) for a in range(8) for b in range(8)]
    rng.shuffle(pairs)
    for i, (s1, s2) in enumerate(pairs):
        g = GAINS[i % len(GAINS)]
        xs = x_segment(rng, x, 120)
        x = xs[-1]
        on = 1
        for j, xv in enumerate(xs):
            if rng.random() < 0.03:                                 # the loop off for a while
                on = 1 - on
            rst = 0 if rng.random() < 0.002 else 1
            ss1, ss2, gg = s1, s2, g
            if rng.random() < 0.02:                                 # a field changed for a cycle
                ss1, ss2, gg = rng.randint(0, 7), rng.randint(0, 7), rng.randint(0, 255)
            stim.append((rst, on, xv, ss1, ss2, gg))
    # the clamps: full-scale steps at the largest gain and the shortest model
    for _ in range(4):
        for xv, n in ((2 * 1024, 30), (12 * 1024, 30), (0, 20), (X_MAX, 20)):
            stim += [(1, 1, xv, 0, 0, 255)] * n
    return stim


def model_trace(stim, x0: int) -> list[tuple[int, int, int, int]]:
    fp = FinePath(3, 3, 116, enable=True, x0=x0)
    out = []
    for rst, on, x, s1, s2, g in stim:
        if not rst:
            fp.s1, fp.s2, fp.gain = s1, s2, g
            fp.reset(x0)
            out.append((fp.fine, fp.fine, fp.m1, fp.m2))
            continue
        pre = fp.fine
        fp.s1, fp.s2, fp.gain = s1, s2, g
        post = fp.step(x, loop_on=bool(on))
        out.append((pre, post, fp.m1, fp.m2))
    return out


@pytest.mark.parametrize("seed,x0", [(11, 7 * 1024), (12, 7 * 1024), (13, 9999)])
def test_fine_matches_model(tmp_path, seed, x0):
    stim = stimulus(seed)
    tr = run_tb(tmp_path, stim, x0)
    want = model_trace(stim, x0)
    assert len(tr) == len(want) == len(stim)
    seen = set()
    for i, (row, w) in enumerate(zip(tr, want)):
        assert all(t.lstrip("-").isdigit() for t in row), f"cycle {i}: x/z in the trace: {row}"
        got = tuple(int(t) for t in row)
        assert got == w, f"cycle {i} (inputs {stim[i]}): RTL {got}, model {w}"
        seen.add(w[1])
    assert {0, 127} <= seen, "the fine code never reached a clamp"
    assert len(seen) > 64, f"only {len(seen)} distinct fine codes"
    pairs = {(s[3], s[4]) for s in stim if s[0] and s[1]}
    assert len(pairs) == 64


def test_fine_off_holds_mid(tmp_path):
    """Loop off: fine = 64 whatever x does, and both sections follow x << 8 at once."""
    rng = random.Random(5)
    stim = [(0, 0, 7168, 3, 3, 116)] + [(1, 0, rng.randint(0, X_MAX), rng.randint(0, 7),
                                          rng.randint(0, 7), rng.randint(0, 255))
                                         for _ in range(300)]
    tr = run_tb(tmp_path, stim, 7168)
    for (rst, on, x, *_), row in zip(stim[1:], tr[1:]):
        pre, post, m1, m2 = map(int, row)
        assert post == 64 and m1 == m2 == x << 8
