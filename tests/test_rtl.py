"""RTL tests of the digital loop filter (rtl/acc.sv, dsm2.sv, therm.sv, dfilt.sv).

Each test compiles one plain SystemVerilog testbench from tests/cases/ with Icarus Verilog, feeds it
a stimulus file written here (one line a clock cycle), and checks its trace against a bit-exact
Python model of the block written from docs/architecture.md ("Digital loop"):
  acc:   code -= K when early, += K when late, saturating at [LO, HI]; msb = code >> 4
  dsm2:  y = clamp(x, 2048, 12288) + 2 e[n-1] - e[n-2]; q = floor((y + 512) / 1024); e = y - 1024 q
  therm: level L turns on dac_t[0..L-1]
  dfilt: two-flop reset release synchroniser, acc (limits at levels 2..12) -> dsm2 -> therm
Stimuli use fixed seeds.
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



def test_icarus_is_installed():
    """Every case below needs Icarus: a machine without it fails here (and below), never skips."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"

W = 18
FULL = (1 << W) - 1
LEVEL_UNIT = 1024 * 16
# dfilt imports the logic's package: its acquisition constants are read from it
DFILT_FILES = ["mdll_pkg.sv", "acc.sv", "dsm2.sv", "therm.sv", "dfilt.sv"]


def _pkg_constant(name: str) -> int:
    import re
    m = re.search(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;",
                  (RTL / "mdll_pkg.sv").read_text(), re.M)
    assert m, f"rtl/mdll_pkg.sv has no localparam int {name}"
    return int(m.group(1))


ACQ_SHIFT = _pkg_constant("ACQ_SHIFT")
ACQ_FLIPS = _pkg_constant("ACQ_FLIPS")
ACQ_BLANK = _pkg_constant("ACQ_BLANK")


def sim(tmp: Path, tb: str, rtl: list[str], stim: list[tuple[int, ...]] | None,
        params: dict[str, int] | None = None, top: str | None = None) -> list[list[str]]:
    """Compile tests/cases/<tb>.sv with the named rtl files, run it on the stimulus, return the
    trace's lines split into fields."""
    exe = tmp / f"{tb}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-I", str(CASES), "-s", top or tb, "-o", str(exe)]
    for name, val in (params or {}).items():
        cmd.append(f"-P{name}={val}")
    cmd += [str(RTL / f) for f in rtl] + [str(CASES / f"{tb}.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stderr
    out = tmp / f"{tb}.out"
    args = ["vvp", "-n", str(exe), f"+out={out}"]
    if stim is not None:
        inp = tmp / f"{tb}.in"
        inp.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in stim))
        args.append(f"+in={inp}")
    run = subprocess.run(args, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return [ln.split() for ln in out.read_text().splitlines() if ln.strip()]


def known(tok: str) -> bool:
    return not any(ch in tok.lower() for ch in "xz")


# ---------------------------------------------------------------- models

def acc_next(code: int, early: int, k: int, lo: int = 0, hi: int = FULL) -> int:
    nxt = code - k if early else code + k
    return min(max(nxt, lo), hi)


class Dsm2:
    def __init__(self) -> None:
        self.e1 = self.e2 = 0

    def step(self, x: int) -> int:
        xc = min(max(x, 2 * 1024), 12 * 1024)
        y = xc + 2 * self.e1 - self.e2
        q = min(max((y + 512) >> 10, 0), 14)
        self.e2, self.e1 = self.e1, y - 1024 * q
        return q


def therm_bits(level: int) -> str:
    """dac_t[13:0] as %b prints it (MSB first)."""
    lev = min(level, 14)
    return "".join("1" if i < lev else "0" for i in reversed(range(14)))


# ---------------------------------------------------------------- acc

def test_acc_steps_and_saturation(tmp_path):
    rng = random.Random(1)
    stim = [(0, 0, 0)] * 2                                    # reset
    stim += [(1, rng.randint(0, 1), rng.randint(0, 63)) for _ in range(2000)]
    stim += [(1, 0, 63)] * 2300                               # up into the top limit
    stim += [(1, 1, 63)] * 4400                               # down into zero
    stim += [(1, 0, 1), (1, 1, 0), (1, 0, 0)]                 # off the bottom by one, K = 0
    stim += [(0, 0, 5), (1, 1, 5), (1, 1, 5)]                 # reset again mid-run
    tr = sim(tmp_path, "tb_acc", ["acc.sv"], stim)
    assert len(tr) == len(stim)
    full, nar = 131072, 1500
    hit = {"full_hi": False, "full_lo": False, "nar_hi": False, "nar_lo": False}
    for (rst_n, early, k), row in zip(stim, tr):
        assert all(known(t) for t in row), f"x/z in the accumulator trace: {row}"
        pre_f, pre_n, post_f, post_n, msb_f = map(int, row)
        if not rst_n:
            # asynchronous: already at the preset before the edge
            assert (pre_f, pre_n, post_f, post_n) == (131072, 1500, 131072, 1500)
            full, nar = 131072, 1500
            continue
        assert pre_f == full and pre_n == nar
        full, nar = acc_next(full, early, k), acc_next(nar, early, k, 1000, 2000)
        assert post_f == full, f"full range: got {post_f}, want {full}"
        assert post_n == nar, f"narrow range: got {post_n}, want {nar}"
        assert msb_f == post_f >> 4
        hit["full_hi"] |= full == FULL
        hit["full_lo"] |= full == 0
        hit["nar_hi"] |= nar == 2000
        hit["nar_lo"] |= nar == 1000
    assert all(hit.values()), f"a saturation limit was never reached: {hit}"


def test_acc_holds_at_limits(tmp_path):
    """Many steps past each limit: the code sits at the limit, never wraps."""
    stim = [(0, 0, 0)] + [(1, 0, 63)] * 2200 + [(1, 1, 63)] * 4400
    tr = sim(tmp_path, "tb_acc", ["acc.sv"], stim)
    posts = [int(r[2]) for r in tr[1:]]
    up, dn = posts[:2200], posts[2200:]
    assert all(b >= a for a, b in zip(up, up[1:])), "the code fell while stepping up"
    assert all(b <= a for a, b in zip(dn, dn[1:])), "the code rose while stepping down"
    assert up[-1] == FULL and up.count(FULL) > 100
    assert dn[-1] == 0 and dn.count(0) > 100


# ---------------------------------------------------------------- dsm2

DSM_INPUTS = [0, 1, 2047, 2048, 2049, 3000, 5000, 7 * 1024, 7 * 1024 + 1, 7475, 7 * 1024 + 512,
              9999, 12287, 12288, 12289, 16383]


@pytest.mark.parametrize("x", DSM_INPUTS)
def test_dsm2_mean_and_range(tmp_path, x):
    n = 1024
    stim = [(0, x)] + [(1, x)] * n
    tr = sim(tmp_path, "tb_dsm2", ["dsm2.sv"], stim)
    assert all(known(t) for row in tr for t in row)
    levels = [int(r[1]) for r in tr[1:]]
    assert len(levels) == n
    assert all(0 <= q <= 14 for q in levels), f"level outside 0..14: {min(levels)}..{max(levels)}"
    xc = min(max(x, 2048), 12288)
    # the mean over 1024 cycles equals the clamped input within 1/1024 of a level
    err = sum(levels) * 1024 - n * xc            # in 1/1024 levels, summed over n cycles
    assert abs(err) < n, f"x={x}: mean {sum(levels) / n:.6f}, input {xc / 1024:.6f}"
    m = Dsm2()
    assert levels == [m.step(x) for _ in range(n)], "differs from the error-feedback model"


def test_dsm2_random_inputs_bit_exact(tmp_path):
    """Per-cycle random inputs over the whole 14-bit range, with a reset in the middle."""
    rng = random.Random(7)
    xs = [rng.randint(0, (1 << 14) - 1) for _ in range(3000)]
    xs[1000:1300] = [0] * 150 + [16383] * 150                 # both clamps, abruptly
    rst = [1] * len(xs)
    rst[0] = rst[2000] = 0
    tr = sim(tmp_path, "tb_dsm2", ["dsm2.sv"], list(zip(rst, xs)))
    m = Dsm2()
    for i, (r, x, row) in enumerate(zip(rst, xs, tr)):
        pre, post = int(row[0]), int(row[1])
        if not r:
            m = Dsm2()
            assert pre == 0 and post == 0, f"cycle {i}: reset does not clear the level"
            continue
        want = m.step(x)
        assert post == want, f"cycle {i}: level {post}, model {want}"
        assert 1 <= post <= 13, "a clamped input must give levels 1..13"


def test_dsm2_shapes_error():
    """Model-only sanity: the running error of the error-feedback loop stays bounded (second-order
    shaping telescopes the sum to e[n-1] - e[n-2])."""
    m = Dsm2()
    x = 7475
    s = 0
    for n in range(1, 5000):
        s += m.step(x) * 1024 - x
        assert abs(s) < 1024


# ---------------------------------------------------------------- therm

def test_therm_code(tmp_path):
    tr = sim(tmp_path, "tb_therm", ["therm.sv"], None)
    assert len(tr) == 16
    for lev, (l_str, bits) in enumerate(tr):
        assert int(l_str) == lev
        assert bits == therm_bits(lev), f"level {lev}: {bits}"


# ---------------------------------------------------------------- dfilt

def reset_level(preset):
    """The level dfilt's modulator holds through reset: the preset's nearest, within 2..12."""
    return min(12, max(2, (preset + 8192) // 16384))


def dfilt_model(stim, preset, k):
    """Per-cycle (pre_code, pre_level, post_code, post_level) of dfilt under its async reset: the
    blanking (ACQ_BLANK edges after the release: the code held at the preset, the gear held as at
    the release), the acquisition gear (K << ACQ_SHIFT, one gear down after every ACQ_FLIPS
    reversals of early), the registered step and the registered modulator input, as rtl/dfilt.sv
    describes them."""
    lo, hi = 2 * LEVEL_UNIT, 12 * LEVEL_UNIT + 15
    rs0 = rs1 = 0
    l0 = reset_level(preset)

    def cleared():
        return {"code": preset, "level": l0, "dsm": Dsm2(), "x": preset >> 4,
                "gear": ACQ_SHIFT, "flips": 0, "prev": 0, "k": k << ACQ_SHIFT,
                "blank": ACQ_BLANK}
    st = cleared()
    out = []
    for rst_n, early in stim:
        if not rst_n:
            rs0 = rs1 = 0
            st = cleared()
            out.append((st["code"], st["level"], st["code"], st["level"]))
            continue
        pre = (st["code"], st["level"])
        if rs1:                                   # out of reset before this edge
            level = st["dsm"].step(st["x"])
            x = st["code"] >> 4
            if st["blank"]:                       # blanked: the preset reloaded, gear held
                st.update(level=level, x=x, code=preset, blank=st["blank"] - 1, prev=early)
                rs1, rs0 = rs0, 1
                out.append((*pre, st["code"], st["level"]))
                continue
            code = acc_next(st["code"], early, st["k"], lo, hi)
            k_next = k << st["gear"]
            if st["gear"] and early != st["prev"]:
                if st["flips"] == ACQ_FLIPS - 1:
                    st["gear"] -= 1
                    st["flips"] = 0
                else:
                    st["flips"] += 1
            st.update(level=level, x=x, code=code, k=k_next, prev=early)
        rs1, rs0 = rs0, 1
        out.append((*pre, st["code"], st["level"]))
    return out


@pytest.mark.parametrize("level,k", [(7.3, 8), (2.05, 63), (11.97, 63)])
def test_dfilt_chain(tmp_path, level, k):
    preset = int(round(level * LEVEL_UNIT))
    rng = random.Random(3)
    stim = [(0, 0)] * 3
    stim += [(1, rng.randint(0, 1)) for _ in range(800)]
    stim += [(1, 1)] * 400 + [(1, 0)] * 400               # into both limits when K is large
    stim += [(0, 1)] + [(1, rng.randint(0, 1)) for _ in range(200)]
    tr = sim(tmp_path, "tb_dfilt", DFILT_FILES, stim,
             params={"tb_dfilt.PRESET": preset, "tb_dfilt.K": k})
    want = dfilt_model(stim, preset, k)
    assert len(tr) == len(want)
    for i, (row, w) in enumerate(zip(tr, want)):
        assert all(known(t) for t in row), f"cycle {i}: x/z on the outputs after reset: {row}"
        got = (int(row[0]), row[1], int(row[2]), row[3])
        exp = (w[0], therm_bits(w[1]), w[2], therm_bits(w[3]))
        assert got == exp, f"cycle {i}: got {got}, model {exp}"
    assert max(w[3] for w in want) <= 13


@pytest.mark.parametrize("early", [0, 1])
def test_dfilt_blanking(tmp_path, early):
    """After the release the code holds the preset for ACQ_BLANK edges whatever early says (the
    modulator runs at the preset), then steps by K << ACQ_SHIFT; the reversals during the blanking
    do not count: ACQ_FLIPS - 1 reversals right after it leave the step at K << ACQ_SHIFT."""
    assert 12 <= ACQ_BLANK <= 16
    preset, k = int(round(6.4 * LEVEL_UNIT)), 9
    n_pre = 3
    # two edges of the release's synchroniser, then ACQ_BLANK blanked edges that alternate (they
    # would drop the gear if they counted), then a reversal pattern of ACQ_FLIPS - 1 reversals
    blanked = [(early + j) % 2 for j in range(ACQ_BLANK)]
    # (after the blanking the gear starts as at the release, the last blanked decision taken as
    # the previous one, as in rtl/seq.sv)
    after, prev, revs = [], blanked[-1], 0
    for j in range(12):
        b = early if j < 3 else (1 - after[-1] if revs < ACQ_FLIPS - 1 else after[-1])
        revs += b != prev
        after.append(b)
        prev = b
    assert revs == ACQ_FLIPS - 1
    stim = [(0, 0)] * n_pre + [(1, early)] * 2 + [(1, b) for b in blanked]
    stim += [(1, b) for b in after]
    tr = sim(tmp_path, "tb_dfilt", DFILT_FILES, stim,
             params={"tb_dfilt.PRESET": preset, "tb_dfilt.K": k})
    codes = [int(row[2]) for row in tr]                  # the code after each edge
    first = n_pre + 2                                    # the first edge after the release
    assert codes[:first + ACQ_BLANK] == [preset] * (first + ACQ_BLANK)
    levels = {row[3] for row in tr[first:first + ACQ_BLANK]}
    assert levels <= {therm_bits(6), therm_bits(7)}      # the modulator dithers about level 6.4
    steps = [b - a for a, b in zip(codes[first + ACQ_BLANK - 1:], codes[first + ACQ_BLANK:])]
    want = [(-1 if e else 1) * (k << ACQ_SHIFT) for e in after]
    assert steps == want, (steps, want)
    assert tr and [tuple(r) for r in tr] == [tuple(map(str, (w[0], therm_bits(w[1]), w[2],
                                                              therm_bits(w[3]))))
                                             for w in dfilt_model(stim, preset, k)]


def test_dfilt_no_x_after_reset(tmp_path):
    """Outputs are defined as soon as rst_n is low, before any clock edge (asynchronous assert),
    and stay defined through the release."""
    stim = [(0, 0), (1, 0), (1, 1), (1, 0), (1, 1)]
    tr = sim(tmp_path, "tb_dfilt", DFILT_FILES, stim,
             params={"tb_dfilt.PRESET": 119603, "tb_dfilt.K": 8})
    # pre-edge: the asynchronous reset gives the preset code and the preset's level (7.3 -> 7)
    assert int(tr[0][0]) == 119603 and tr[0][1] == therm_bits(7)
    for row in tr:
        assert all(known(t) for t in row), row


# ---------------------------------------------------------------- cosim glue

def test_cosim_build_text(tmp_path):
    """tandemrail.cosim compiles the RTL and writes the bridges with the ports in declaration
    order, buses MSB first, and every delay set."""
    sys.path.insert(0, str(ROOT))
    from tandemrail import cosim
    blk = cosim.build(tmp_path, cosim.preset_for_level(7.3), 8, include_cells=False,
                      code_nodes=[f"C{i}" for i in range(18)])
    assert blk.vvp.is_file()
    core = next(ln for ln in blk.spice.splitlines() if ln.startswith("adlf_core"))
    outs = core.split("[")[2].split("]")[0].split()
    assert outs[0] == "dlf_t13_d" and outs[13] == "dlf_t0_d"
    assert outs[14] == "dlf_c17_d" and outs[-1] == "dlf_c0_d"
    text = blk.spice
    assert "in_low=0.9 in_high=0.9" in text
    assert 'simulation="ivlng"' in text and "delay=1e-11" in text
    assert "rise_delay=" in text and "t_rise=" in text
    assert text.count("sky130_fd_sc_hd__buf_2") == 14


def test_cosim_in_ngspice(tmp_path):
    """The d_cosim deck of benches/blocks/dcosim_smoke.py, shortened to 20 reference cycles at tt:
    the code steps, the sampled early, the bridged code nodes and T0..T13 after the kit buffers
    all agree with the RTL (the bench exits non-zero otherwise)."""
    import os
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    bench = ROOT / "benches" / "blocks" / "dcosim_smoke.py"
    proc = subprocess.run([sys.executable, str(bench), "--cycles", "20", "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
