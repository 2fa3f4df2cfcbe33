"""Tests of the logic's bench helpers (tests/rtl_bench/expect.py, benches/rtl.py) with known
answers, the RTL's lint and synthesis checks (Icarus -Wall, Yosys with no latch), and the unit-level
cocotb cases of single modules (bandsearch, gaintrim, lockdet, fcount, udiv) through the bench's
runner. A test that cannot run (no Icarus, no Yosys, no cocotb) fails."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tandemrail.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "rtl_bench"))
sys.path.insert(0, str(ROOT / "benches"))
import rtl as bench  # noqa: E402  (benches/rtl.py)
from expect import (acceptable_bands, parse_results, pkg_constants, therm_level,  # noqa: E402
                    trim_expect, window_counts)

PKG_NAMES = ("BIAS_CYCLES", "SOFTSTART_CYCLES", "BAND_SETTLE_CYCLES", "BAND_WINDOW_CYCLES",
             "TRIM_WINDOW_CYCLES", "LOCK_WINDOW_CYCLES")


# ------------------------------------------------------------------ package constants

def test_pkg_constants_known_text():
    text = ("package p;\n  localparam int A_B = 12;\n localparam int NEG = -3;\n"
            "  localparam logic [3:0] NOT_INT = 4'd2;\n  localparam int EXPR = 2 * 3;\n"
            "endpackage\n")
    got = pkg_constants(text)
    assert got == {"A_B": 12, "NEG": -3}
    with pytest.raises(KeyError, match="EXPR"):
        pkg_constants(text, need=("A_B", "EXPR"))


def test_pkg_has_timing_constants_in_model_form():
    """The six timing constants stand one a line as `localparam int NAME = <integer>;`, and the
    whole start-up fits the specification's 30 us at 50 MHz with room for acquisition."""
    text = (ROOT / "rtl" / "mdll_pkg.sv").read_text()
    for name in PKG_NAMES:
        assert len(re.findall(rf"^\s*localparam int {name} = \d+;\s*$", text, re.M)) == 1, name
    c = pkg_constants(text, need=PKG_NAMES)
    search = 5 * (c["BAND_SETTLE_CYCLES"] + c["BAND_WINDOW_CYCLES"])
    trim = 2 * (c["BAND_SETTLE_CYCLES"] + c["TRIM_WINDOW_CYCLES"]) + 22
    fixed = c["BIAS_CYCLES"] + c["SOFTSTART_CYCLES"] + search + trim + c["LOCK_WINDOW_CYCLES"]
    assert fixed / 50e6 < 26e-6, f"{fixed} cycles before acquisition: {fixed / 50:.1f} us"


# ------------------------------------------------------------------ thermometer level

def test_therm_level():
    assert therm_level(0) == 0
    assert therm_level(0b1111111) == 7
    assert therm_level((1 << 14) - 1) == 14
    for bad in (0b1011, 0b10, 1 << 13):
        with pytest.raises(ValueError):
            therm_level(bad)
    with pytest.raises(ValueError):
        therm_level(1 << 14)
    with pytest.raises(ValueError):
        therm_level(-1)


# ------------------------------------------------------------------ window counts and bands

def test_window_counts_known():
    ring = {0: 640e6, 1: 320e6, 2: 1280e6}
    got = window_counts(lambda b, lv: ring[b] * (1 + 0.01 * (lv - 7)), 80e6, 64, 7, range(3))
    assert got == pytest.approx([64.0, 32.0, 128.0])
    got = window_counts(lambda b, lv: ring[b] * (1 + 0.01 * (lv - 7)), 80e6, 128, 12, range(1))
    assert got == pytest.approx([128 * 1.05])
    for fref, win in ((0, 64), (80e6, 0)):
        with pytest.raises(ValueError):
            window_counts(lambda b, lv: 1.0, fref, win, 7)


def test_acceptable_bands_both_orders():
    # nearest is the faster neighbour, then the slower one; slack widens to the other
    assert acceptable_bands([70.0, 65.0, 61.0, 58.0], 64, 0.0) == {1}
    assert acceptable_bands([70.0, 66.5, 63.5, 58.0], 64, 0.0) == {2}
    assert acceptable_bands([58.0, 61.0, 65.0, 70.0], 64, 0.0) == {2}
    assert acceptable_bands([70.0, 65.0, 61.0, 58.0], 64, 2.0) == {1, 2}
    with pytest.raises(ValueError):
        acceptable_bands([], 64, 1.0)


# ------------------------------------------------------------------ gain trim formulas

# the trim's constants as the tests below were worked out for (the package's own may differ)
TRIM_PKG = {"TRIM_WINDOW_CYCLES": 128, "KTRIM_RATE_NUM": 37, "KTRIM_BAND_OFS": 4, "K_MAX": 63,
            "TRIM_LO_LEVEL": 2, "TRIM_HI_LEVEL": 12, "TRIM_TOL_COUNTS": 1,
            "PRESET_MARGIN_CODES": 4096, "LEVEL_CODES": 16384}


def trim(c_lo, c_hi, band=4, pkg=TRIM_PKG):
    return trim_expect(c_lo, c_hi, band, pkg)


def test_trim_expect_preset_known():
    """The preset by interpolation (d = 19, 9 counts above c_lo: level 2 + 90 / 19), the middle
    of the span, 1/4 level off either clamp; it does not depend on the band."""
    assert trim(119, 138)[2] == 2 * 16384 + (9 * 163840 + 9) // 19 == 110376
    assert trim(125, 131)[2] == 7 * 16384
    assert trim(128, 134)[2] == 2 * 16384 + 4096
    assert trim(122, 128)[2] == 12 * 16384 - 4096
    assert trim(119, 138, band=13)[2] == trim(119, 138, band=2)[2] == 110376


def test_trim_expect_k_known():
    """K = round(37 (4 + band) / d): band 4 (640 MHz at tt) and 13 (400 MHz) with d = 17 give
    round(17.41) = 17 and round(37.0) = 37; half the gain doubles K; the band's order matters
    (a swapped band gives the other K); K is limited to 1..K_MAX."""
    assert trim(120, 137, band=4)[:2] == (False, 17)
    assert trim(120, 137, band=13)[1] == 37
    assert trim(120, 137, band=0)[1] == 9           # 148 / 17 = 8.71
    assert trim(124, 132, band=4)[1] == 37          # d = 8: 296 / 8
    assert trim(119, 138, band=4)[1] == 16          # d = 19: 296 / 19 = 15.6
    assert trim(100, 138, band=4)[1] == 8           # twice the gain of 19, half the K
    assert trim(120, 137, band=15)[1] == 41         # 703 / 17 = 41.35
    assert trim(128, 129, band=15)[1] == 63         # limited to K_MAX
    assert trim(20, 300, band=0)[1] == 1            # 148 / 280: at least 1
    # round half up, as the divider: 37 x 8 = 296 over d = 16 is 18.5 -> 19
    assert trim(120, 136, band=4)[1] == 19
    with pytest.raises(Exception):
        trim(120, 137, band=16)


def test_trim_expect_failures():
    for c_lo, c_hi in ((128, 128), (138, 119), (130, 150), (100, 126)):
        for band in (0, 5, 15):
            assert trim(c_lo, c_hi, band)[0], (c_lo, c_hi, band)
    for c_lo, c_hi in ((129, 150), (100, 127)):
        assert not trim(c_lo, c_hi)[0], (c_lo, c_hi)


def test_trim_expect_needs_its_constants():
    for name in ("KTRIM_BAND_OFS", "KTRIM_RATE_NUM"):
        short = {k: v for k, v in TRIM_PKG.items() if k != name}
        with pytest.raises(ModelError, match=name):
            trim(120, 137, band=4, pkg=short)


def gaintrim_instance(text: str) -> str:
    """The text of mdll_ctrl's gaintrim instance (its connection list)."""
    m = re.search(r"\bgaintrim\s+(#\s*\([^;]*?\)\s*)?u_\w+\s*\((.*?)\);", text, re.S)
    if m is None:
        raise ValueError("no gaintrim instance")
    return m.group(2)


def test_gaintrim_instance_reader():
    text = "gaintrim u_g (\n .clk, .band, .k(k)\n);\nother u_o (.band);"
    assert re.search(r"\.band\b", gaintrim_instance(text))
    assert not re.search(r"\.band\b", gaintrim_instance("gaintrim u_g (.clk, .k(k));"))
    with pytest.raises(ValueError):
        gaintrim_instance("udiv u_d (.clk);")


def test_gaintrim_has_its_band():
    """The trim scales K with the band in use: mdll_ctrl must drive gaintrim's band input (the
    port has no default); the package's two constants of the rule are there and K's numerator
    fits its 16 bits and K its KW bits."""
    c = pkg_constants(need=("KTRIM_RATE_NUM", "KTRIM_BAND_OFS", "K_MAX", "KW"))
    wired = re.search(r"\.band\b", gaintrim_instance((ROOT / "rtl" / "mdll_ctrl.sv").read_text()))
    assert wired, "mdll_ctrl does not connect gaintrim's band"
    assert 1 <= c["K_MAX"] < 1 << c["KW"]
    assert c["KTRIM_RATE_NUM"] * (c["KTRIM_BAND_OFS"] + 15) < 1 << 16


# ------------------------------------------------------------------ results and case names

XML_OK = """<testsuites><testsuite name="all" tests="3">
<testcase name="a" classname="m"/><testcase name="b" classname="m"><failure message="x"/></testcase>
<testcase name="c" classname="m"><error message="y"/></testcase></testsuite></testsuites>"""


def test_parse_results(tmp_path):
    f = tmp_path / "r.xml"
    f.write_text(XML_OK)
    assert parse_results(f, ["a", "b", "c"]) == {"a": True, "b": False, "c": False}
    assert parse_results(f, ["c", "a"]) == {"c": False, "a": True}
    with pytest.raises(RuntimeError, match="did not run"):
        parse_results(f, ["a", "d"])
    with pytest.raises(RuntimeError, match="no results"):
        parse_results(tmp_path / "missing.xml", ["a"])
    f.write_text(XML_OK[: len(XML_OK) // 2])       # truncated
    with pytest.raises(RuntimeError, match="garbled"):
        parse_results(f, ["a"])


def test_case_names():
    names = bench.case_names("ctrl_cases")
    for need in ("reset_no_unknowns", "lock_50mhz", "lock_80mhz", "fail_below_range",
                 "fail_above_range", "step_loss_of_lock", "registers"):
        assert need in names
    assert len(names) == len(set(names))
    with pytest.raises(bench.BenchError):
        bench.case_names("__init__")


# ------------------------------------------------------------------ lint and synthesis

def rtl_files() -> list[str]:
    return [str(ROOT / "rtl" / f) for f in bench.LOGIC]


def test_every_rtl_file_in_the_bench():
    on_disk = {p.name for p in (ROOT / "rtl").glob("*.sv")}
    assert on_disk == set(bench.LOGIC)


def test_icarus_compiles_without_warnings(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    proc = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "mdll_ctrl", "-o",
                           str(tmp_path / "ctrl.vvp"), *rtl_files()],
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr.strip() == "", proc.stderr


@pytest.mark.parametrize("name,value,ok", [
    ("SOFTSTART_CYCLES", 1024, True), ("SOFTSTART_CYCLES", 1025, False),
    ("BIAS_CYCLES", 0, False), ("ACQ_BLANK", 1023, True), ("ACQ_BLANK", 1024, False),
    ("BAND_SETTLE_CYCLES", 1100, False), ("BAND_WINDOW_CYCLES", 1024, False),
    ("TRIM_WINDOW_CYCLES", 1023, True), ("TRIM_WINDOW_CYCLES", 1024, False)])
def test_timer_constants_that_overflow_stop_elaboration(tmp_path, name, value, ok):
    """A timing constant that its 10-bit timer or window cannot hold stops elaboration (seq's,
    fcount's and mdll_ctrl's generate-time $error) instead of being cut by the cast; the largest
    that fits elaborates. Icarus on a copy of rtl/ with the one constant changed."""
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    text = (ROOT / "rtl" / "mdll_pkg.sv").read_text()
    new, n = re.subn(rf"^(\s*localparam int {name} = )\d+;", rf"\g<1>{value};", text, flags=re.M)
    assert n == 1, name
    (tmp_path / "mdll_pkg.sv").write_text(new)
    files = [str(tmp_path / "mdll_pkg.sv")] + [f for f in rtl_files()
                                               if not f.endswith("mdll_pkg.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-s", "mdll_ctrl", "-o", str(tmp_path / "c.vvp"),
                           *files], capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    if ok:
        assert proc.returncode == 0, out
    else:
        assert proc.returncode != 0, f"{name} = {value} elaborated"
        guards = ("outside the timer", "outside the window")
        assert any(g in out for g in guards), out


def test_yosys_synthesises_without_latches(tmp_path):
    """read_slang, synth: no latch, no warning but ABC's note on a combinational network."""
    assert shutil.which("yosys"), "Yosys is not installed"
    files = " ".join(sorted(rtl_files()))
    proc = subprocess.run(["yosys", "-p", f"read_slang {files}; hierarchy -top mdll_ctrl; "
                           "synth -top mdll_ctrl; check -assert; stat"],
                          capture_output=True, text=True, timeout=600, cwd=tmp_path)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    log = proc.stdout
    assert not re.search(r"\$_?DLATCH|\$dlatch", log), "a latch was inferred"
    warnings = [ln for ln in log.splitlines() if "warning" in ln.lower()
                and "network is combinational" not in ln and "0 warnings" not in ln]
    assert not warnings, warnings
    flops = sum(int(m) for m in re.findall(r"^\s+(\d+)\s+\$_DFF", log, re.M))
    assert flops > 300, f"only {flops} flip-flops: the design was optimised away"


def levels_from_port(netlist: dict, top: str, port: str) -> dict[str, int]:
    """Cells between an input port and each flip-flop it reaches, in a flattened Yosys JSON
    netlist of generic cells: the flip-flop's output net (its name) -> the largest number of
    combinational cells on a path from the port to its D (0: the port drives D). Any cell whose
    type holds "DFF" is a flip-flop; a loop of combinational cells raises ValueError."""
    mod = netlist["modules"][top]
    cells = mod["cells"]
    names: dict[int, str] = {}
    for n, net in sorted(mod["netnames"].items(), key=lambda kv: (kv[0].count("."), kv[0])):
        for i, b in enumerate(net["bits"]):
            if isinstance(b, int) and b not in names:
                names[b] = f"{n}[{i}]" if len(net["bits"]) > 1 else n
    sinks: dict[int, list[tuple[str, str]]] = {}
    for name, c in cells.items():
        for pin, bits in c["connections"].items():
            if c["port_directions"][pin] == "input":
                for b in bits:
                    sinks.setdefault(b, []).append((name, pin))
    memo: dict[int, dict[str, int]] = {}
    busy: set[int] = set()

    def reach(bit: int) -> dict[str, int]:
        if bit in memo:
            return memo[bit]
        if bit in busy:
            raise ValueError("a combinational loop")
        busy.add(bit)
        out: dict[str, int] = {}
        for name, pin in sinks.get(bit, []):
            c = cells[name]
            if "DFF" in c["type"]:
                if pin == "D":
                    q = names.get(c["connections"]["Q"][0], name)
                    out[q] = max(out.get(q, 0), 0)
                continue
            for q, bits in c["connections"].items():
                if c["port_directions"][q] == "output":
                    for ob in bits:
                        for k, v in reach(ob).items():
                            out[k] = max(out.get(k, -1), v + 1)
        busy.discard(bit)
        memo[bit] = out
        return out

    return reach(mod["ports"][port]["bits"][0])


def test_levels_from_port_known():
    """A port through a NOT and an AND to one flop, straight to another; a loop refused."""
    def cell(t, **conn):
        return {"type": t, "connections": {k: [v] for k, v in conn.items()},
                "port_directions": {k: ("output" if k in ("Y", "Q") else "input") for k in conn}}
    net = {"modules": {"t": {"ports": {"e": {"bits": [2]}},
                             "netnames": {"e": {"bits": [2]}, "qa": {"bits": [5]},
                                          "qb": {"bits": [6]}},
                             "cells": {"n": cell("$_NOT_", A=2, Y=3),
                                       "a": cell("$_AND_", A=3, B=6, Y=4),
                                       "fa": cell("$_DFF_P_", D=4, C=9, Q=5),
                                       "fb": cell("$_DFF_P_", D=2, C=9, Q=6)}}}}
    assert levels_from_port(net, "t", "e") == {"qa": 2, "qb": 0}
    net["modules"]["t"]["cells"]["a"] = cell("$_AND_", A=3, B=4, Y=4)
    with pytest.raises(ValueError):
        levels_from_port(net, "t", "e")


def test_early_reaches_each_flop_through_one_cell(tmp_path):
    """`early` (the detector's decision, 2.0 ns after the falling clk edge: 3 ns to the rising
    edge at 100 MHz, flow/constraint.sdc) is the last select of every register that it feeds:
    in the flattened generic netlist it reaches each flip-flop's D through at most one cell (the
    multiplexer), and it reaches the accumulator, seq's gear and flips and lockdet's counts."""
    assert shutil.which("yosys"), "Yosys is not installed"
    files = " ".join(rtl_files())
    out = tmp_path / "net.json"
    proc = subprocess.run(["yosys", "-q", "-p", f"read_slang {files}; hierarchy -top mdll_ctrl; "
                           f"synth -flatten -top mdll_ctrl; write_json {out}"],
                          capture_output=True, text=True, timeout=600, cwd=tmp_path)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    import json
    levels = levels_from_port(json.loads(out.read_text()), "mdll_ctrl", "early")
    deep = {k: v for k, v in levels.items() if v > 1}
    assert not deep, f"early reaches these flops through more than one cell: {deep}"
    for need in ("code[0]", "code[17]", "gear[0]", "u_seq.flips[0]", "u_lockdet.run[0]",
                 "u_lockdet.n_early[6]"):
        assert any(k.endswith(need) for k in levels), f"early does not reach {need}"


# ------------------------------------------------------------------ unit cases (cocotb)

@pytest.mark.parametrize("top,module", [s for s in bench.SUITES if s[0] != "mdll_ctrl"])
def test_unit_cases(tmp_path, top, module):
    results = bench.run_suite(top, module, tmp_path)
    failed = [n for n, ok in results.items() if not ok]
    assert results and not failed, f"{module}: failed {failed} (logs in {tmp_path / top})"
