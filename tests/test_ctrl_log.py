"""mdll_ctrl as the transistor loop bench runs it: compiled by Icarus with its parameters on the
command line (iverilog -g2012 -s mdll_ctrl -P mdll_ctrl.NAME=value) and the per-edge log on
(-DMDLL_CTRL_LOG="file"), its input ports driven by a second root (tests/cases/tb_ctrl_drive.sv)
with no register write. Checks the log's format ("time_ns code level early fine gear state", one
line a rising clk edge, the values just before the edge), that nothing is printed, the start-up
bypass from the log (S_ACQ within a few edges, the preset held through the blanking, the DAC at
the preset's level), the product's start-up with the defaults, and that a parameter outside its
register field is refused."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rtl as bench  # noqa: E402  (benches/rtl.py: the file list)

CASES = ROOT / "tests" / "cases"
PKG_TEXT = (ROOT / "rtl" / "mdll_pkg.sv").read_text()


def pkg(name: str) -> int:
    m = re.search(rf"^\s*localparam\s+int\s+{name}\s*=\s*(-?\d+)\s*;", PKG_TEXT, re.M)
    assert m, name
    return int(m.group(1))


ACQ_BLANK, BIAS_CYCLES = pkg("ACQ_BLANK"), pkg("BIAS_CYCLES")
S_BIAS, S_SOFT, S_ACQ, S_TRACK = 0, 1, 4, 5


def compile_run(tmp: Path, params: dict[str, int], cycles: int = 300):
    """Compile and run; returns (the log's lines split, vvp's stdout)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    log = tmp / "edges.txt"
    exe = tmp / "ctrl.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-s", "mdll_ctrl", "-s", "tb_ctrl_drive",
           f'-DMDLL_CTRL_LOG="{log}"', "-o", str(exe)]
    cmd += [f"-Pmdll_ctrl.{k}={v}" for k, v in params.items()]
    cmd += [str(ROOT / "rtl" / f) for f in bench.LOGIC] + [str(CASES / "tb_ctrl_drive.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stderr
    # -Wall: nothing but the note that a second root exists
    assert not [ln for ln in comp.stderr.splitlines() if ln.strip()], comp.stderr
    run = subprocess.run(["vvp", "-n", str(exe), f"+cycles={cycles}"], capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return [ln.split() for ln in log.read_text().splitlines()], run.stdout


def check_format(lines, n_edges: int) -> list[list[int]]:
    assert len(lines) == n_edges, f"{len(lines)} log lines for {n_edges} rising edges"
    out, last = [], -1.0
    for k, tok in enumerate(lines):
        assert len(tok) == 7, f"line {k}: {tok}"
        t = float(tok[0])
        assert t > last and re.fullmatch(r"\d+\.\d{4}", tok[0]), f"line {k}: time {tok[0]}"
        last = t
        out.append([t] + [int(v) for v in tok[1:]])
    # edges every 10 ns from 5 ns
    assert [round(r[0], 4) for r in out] == [5.0 + 10 * i for i in range(n_edges)]
    return out


def quiet(stdout: str) -> bool:
    """Nothing printed but the simulator's own note at $finish."""
    return all("$finish called" in ln for ln in stdout.splitlines() if ln.strip())


def test_log_with_the_bypass(tmp_path):
    preset = 87654                                   # 5.35 levels
    params = {"BYPASS": 1, "PRESET_OVR_EN": 1, "PRESET_OVR": preset, "BAND_OVR_EN": 1,
              "BAND_OVR": 3, "K_OVR_EN": 1, "K_OVR": 14, "FINE_S1": 2, "FINE_S2": 4,
              "FINE_GAIN": 200}
    lines, stdout = compile_run(tmp_path, params, cycles=300)
    assert quiet(stdout), stdout
    rows = check_format(lines, 303)
    code = [r[1] for r in rows]
    level = [r[2] for r in rows]
    fine = [r[4] for r in rows]
    gear = [r[5] for r in rows]
    state = [r[6] for r in rows]
    # the values before each edge: reset's at the first edges, S_ACQ within a few edges
    assert state[0] == S_BIAS
    acq = state.index(S_ACQ)
    assert acq <= 3 + 10, f"S_ACQ first logged at edge {acq}"
    assert set(state[:acq]) == {S_BIAS} and set(state[acq:]) <= {S_ACQ, S_TRACK}
    # the accumulator holds the preset from reset through the blanking, then steps by K << 2
    last_load = acq + ACQ_BLANK + 1                  # the line of the edge after the last load
    assert code[:last_load + 1] == [preset] * (last_load + 1)
    assert abs(code[last_load + 1] - preset) == 14 << 2
    # the DAC at the preset's level from reset on (5 in reset, dithering 5 and 6 about 5.35)
    assert level[0] == 5 and set(level[:last_load + 1]) <= {4, 5, 6, 7}
    assert abs(sum(level[:last_load + 1]) / (last_load + 1) - preset / 16384) < 0.2
    # gear from 2 down; fine at 64 while the loop is off and through the blanking (x held)
    assert gear[0] == 2 and min(gear) == 0
    assert all(f == 64 for f in fine[:last_load + 2])
    assert any(f != 64 for f in fine)
    # the early logged at each edge is the one sampled there: the LFSR's bits after the release
    lfsr, want = 0xACE1, []
    for _ in range(300):
        lfsr = ((lfsr << 1) & 0xFFFF) | (((lfsr >> 15) ^ (lfsr >> 13) ^ (lfsr >> 12)
                                           ^ (lfsr >> 10)) & 1)
        want.append(lfsr & 1)
    assert [r[3] for r in rows[4:]] == want[:299]


def test_log_with_the_defaults(tmp_path):
    """The product's reset: level 7, the accumulator at 114688, S_BIAS for BIAS_CYCLES after the
    release, then S_SOFT; fine at 64."""
    lines, stdout = compile_run(tmp_path, {}, cycles=BIAS_CYCLES + 20)
    assert quiet(stdout), stdout
    rows = check_format(lines, BIAS_CYCLES + 23)
    assert {r[1] for r in rows} == {114688} and {r[2] for r in rows} == {7}
    assert {r[4] for r in rows} == {64}
    state = [r[6] for r in rows]
    soft = state.index(S_SOFT)
    assert set(state[:soft]) == {S_BIAS} and soft == 3 + 2 + BIAS_CYCLES


@pytest.mark.parametrize("value,code,level", [(250000, 12 * 16384 + 15, 12), (100, 2 * 16384, 2),
                                              (87654, 87654, 5)])
def test_bypass_preset_clamped_to_the_range(tmp_path, value, code, level):
    """With the bypass a preset override beyond levels 2..12 (15.26 levels, 0.006 level) resets
    and loads the accumulator at its clamp, ACC_HI = 196623 or ACC_LO = 32768, and the DAC at
    level 12 or 2; one inside (5.35 levels) is taken as it is."""
    params = {"BYPASS": 1, "PRESET_OVR_EN": 1, "PRESET_OVR": value, "BAND_OVR_EN": 1,
              "BAND_OVR": 3, "K_OVR_EN": 1, "K_OVR": 14}
    lines, stdout = compile_run(tmp_path, params, cycles=40)
    assert quiet(stdout), stdout
    rows = check_format(lines, 43)
    state = [r[6] for r in rows]
    acq = state.index(S_ACQ)
    # from reset to the first loads: the clamped code, the DAC at its level (at a clamp lockdet
    # then reports the loss and, after CAL_RETRIES restarts, S_FAIL)
    assert acq <= 3 + 10 and {r[1] for r in rows[:acq + 3]} == {code}
    assert rows[0][2] == level


@pytest.mark.parametrize("name,value", [("FINE_S1", 8), ("FINE_GAIN", 256), ("BAND_OVR", 16),
                                        ("K_OVR", 128), ("PRESET_OVR", 1 << 18), ("BYPASS", 2)])
def test_parameter_out_of_range_refused(tmp_path, name, value):
    cmd = ["iverilog", "-g2012", "-s", "mdll_ctrl", f"-Pmdll_ctrl.{name}={value}", "-o",
           str(tmp_path / "x.vvp")] + [str(ROOT / "rtl" / f) for f in bench.LOGIC]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert comp.returncode != 0 and "outside its register field" in comp.stderr
