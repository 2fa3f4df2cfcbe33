"""RTL tests of the loop datapath's blocks (rtl/acc.sv, dsm2.sv, therm.sv) and of the d_cosim glue.

Each test compiles one plain SystemVerilog testbench from tests/cases/ with Icarus Verilog, feeds it
a stimulus file written here (one line a clock cycle), and checks its trace against a bit-exact
Python model of the block written from docs/architecture.md ("Digital loop"):
  acc:   code -= K when early, += K when late, saturating at [LO, HI]; msb = code >> 4
  dsm2:  y = clamp(x, 2048, 12288) + 2 e[n-1] - e[n-2]; q = floor((y + 512) / 1024); e = y - 1024 q
  therm: level L turns on dac_t[0..L-1]
Stimuli use fixed seeds. mdll_ctrl, whose datapath they are, is tested by tests/test_logic.py,
tests/test_ctrl_log.py and bench rtl; tandemrail.cosim, which runs it in the transistor loop, by
test_cosim_build_text and test_cosim_in_ngspice below and tests/test_loopbench.py.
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
    stim += [(1, 1, 63)] * 4399 + [(1, 1, 1)]                 # down into zero (each line's k is
    stim += [(1, 0, 0), (1, 1, 0), (1, 0, 0)]                 # the next edge's step): off the
    #                                                           bottom by one, K = 0
    stim += [(0, 0, 5), (1, 1, 5), (1, 1, 5)]                 # reset again mid-run
    tr = sim(tmp_path, "tb_acc", ["acc.sv"], stim)
    assert len(tr) == len(stim)
    full, nar = 131072, 1500
    step = 0                       # the step registered at the edge before (0 from the reset)
    hit = {"full_hi": False, "full_lo": False, "nar_hi": False, "nar_lo": False}
    for (rst_n, early, k), row in zip(stim, tr):
        assert all(known(t) for t in row), f"x/z in the accumulator trace: {row}"
        pre_f, pre_n, post_f, post_n, msb_f = map(int, row)
        if not rst_n:
            # asynchronous: already at the preset before the edge, the step at 0
            assert (pre_f, pre_n, post_f, post_n) == (131072, 1500, 131072, 1500)
            full, nar, step = 131072, 1500, 0
            continue
        assert pre_f == full and pre_n == nar
        full, nar = acc_next(full, early, step), acc_next(nar, early, step, 1000, 2000)
        step = k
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


# ---------------------------------------------------------------- cosim glue

def test_cosim_build_text(tmp_path):
    """tandemrail.cosim compiles mdll_ctrl under the bench's top and writes the bridges with the
    ports in declaration order, buses MSB first, and every delay set."""
    sys.path.insert(0, str(ROOT))
    from tandemrail import cosim
    blk = cosim.build(tmp_path, cosim.preset_for_level(7.3), 8, 5, div="DIVOUT",
                      include_cells=False)
    assert blk.vvp.is_file()
    core = next(ln for ln in blk.spice.splitlines() if ln.startswith("adlf_core"))
    ins = core.split("[")[1].split("]")[0].split()
    # clk rst_n early div, then reg_we, reg_addr[3:0], reg_wdata[15:0] on the held-low node
    assert ins[:4] == ["dlf_clk_d", "dlf_rstn_d", "dlf_early_d", "dlf_div_d"]
    assert ins[4:] == ["dlf_zero_d"] * 21
    outs = core.split("[")[2].split("]")[0].split()
    assert len(outs) == 14 + 4 + 7 + 16 + 7
    assert outs[0] == "dlf_t13_d" and outs[13] == "dlf_t0_d"
    assert outs[14:18] == ["dlf_band3_d", "dlf_band2_d", "dlf_band1_d", "dlf_band0_d"]
    assert outs[18:25] == [f"dlf_{n}_d" for n in ("mode", "ldo_en", "bias_en", "div_rstb",
                                                  "lock", "lol", "cal_fail")]
    assert outs[25] == "dlf_reg_rdata15_d" and outs[40] == "dlf_reg_rdata0_d"
    assert outs[41] == "dlf_f6_d" and outs[-1] == "dlf_f0_d"
    adc = next(ln for ln in blk.spice.splitlines() if ln.startswith("adlf_in"))
    assert adc.split("[")[1].split("]")[0].split() == ["REFCK", "RSTB", "EARLY", "DIVOUT", "0"]
    text = blk.spice
    assert "in_low=0.9 in_high=0.9" in text
    assert 'simulation="ivlng"' in text and "delay=1e-11" in text
    assert "rise_delay=" in text and "t_rise=" in text
    # T0..T13 through kit buffers; without F nodes the fine code goes to observation nodes
    assert text.count("sky130_fd_sc_hd__buf_2") == 14
    assert blk.obs["fine"] == [f"dlf_fine{i}" for i in range(7)]
    assert "BYPASS=1" in text.splitlines()[0] and "K_OVR=8" in text.splitlines()[0]
    # with F nodes: seven more kit buffers, F0 from fine[0]
    blk = cosim.build(tmp_path, cosim.preset_for_level(7.3), 8, 5, include_cells=False,
                      f_nodes=[f"F{i}" for i in range(7)], prefix="dlg")
    assert blk.spice.count("sky130_fd_sc_hd__buf_2") == 21 and "fine" not in blk.obs
    assert any(ln.startswith("xdlg_fbuf0 dlg_f0_a ") and " F0 " in ln
               for ln in blk.spice.splitlines())
    assert "DIV tied low" in blk.spice.splitlines()[0]


def test_cosim_in_ngspice(tmp_path):
    """The d_cosim deck of benches/blocks/dcosim_smoke.py, shortened to 20 stepping reference
    cycles at tt: mdll_ctrl's log against tandemrail.model.LoopLogic, the sampled early, T0..T13
    and F0..F6 after the kit buffers and the observation nodes all agree (the bench exits
    non-zero otherwise)."""
    import os
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    bench = ROOT / "benches" / "blocks" / "dcosim_smoke.py"
    proc = subprocess.run([sys.executable, str(bench), "--cycles", "20", "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
