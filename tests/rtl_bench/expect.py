"""Expected values and readers for the logic's bench (pure Python, tested in tests/test_logic.py).

    pkg_constants    the `localparam int NAME = <integer>;` constants of rtl/mdll_pkg.sv
    therm_level      DAC level from the thermometer code dac_t (refuses a code that is not one)
    window_counts    DIV counts a window of reference cycles gives for each band at a DAC level
    acceptable_bands the bands a counting band search may pick: nearest to the target, within slack
    trim_expect      K and accumulator preset that the gain trim computes from two counts
    parse_results    per-case pass/fail from cocotb's results.xml, every expected case present
    fine_expect      the fine path's codes (tandemrail.model.FinePath) for per-edge x and loop state
    BYPASS_RUN       the configuration of the bypass suite's build (mdll_ctrl's parameters)
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PKG = ROOT / "rtl" / "mdll_pkg.sv"
_CONST = re.compile(r"^\s*localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(-?\d+)\s*;", re.M)
N_DIV = 8
LEVEL_CODES = 16384

# The bypass suite (tests/rtl_bench/bypass_cases.py) runs mdll_ctrl built with these parameters
# (benches/rtl.py passes them as iverilog -P mdll_ctrl.NAME=value), as the transistor loop bench
# configures it: the start-up bypass, the band, K and the preset overridden. At 80 MHz on the
# default table band 3 brackets 640 MHz at level 5.09; the preset is 5.35 levels (0.26 above) and
# not a multiple of 16, and K is the trim's on that table (14).
BYPASS_FREF_HZ = 80e6
BYPASS_RUN = {"BYPASS": 1, "PRESET_OVR_EN": 1, "PRESET_OVR": 87654, "BAND_OVR_EN": 1,
              "BAND_OVR": 3, "K_OVR_EN": 1, "K_OVR": 14}


def pkg_constants(text: str | None = None, need: tuple[str, ...] = ()) -> dict[str, int]:
    """The integer constants of the package text (rtl/mdll_pkg.sv by default); raises KeyError when
    a name in `need` is missing."""
    if text is None:
        text = PKG.read_text()
    found = {m.group(1): int(m.group(2)) for m in _CONST.finditer(text)}
    missing = [n for n in need if n not in found]
    if missing:
        raise KeyError(f"constants missing from the package: {', '.join(missing)}")
    return found


def therm_level(dac_t: int, width: int = 14) -> int:
    """DAC level of a thermometer code (level L sets bits 0..L-1); ValueError otherwise."""
    if not 0 <= dac_t < 1 << width:
        raise ValueError(f"dac_t {dac_t} does not fit {width} bits")
    level = bin(dac_t).count("1")
    if dac_t != (1 << level) - 1:
        raise ValueError(f"dac_t {dac_t:0{width}b} is not a thermometer code")
    return level


def window_counts(ring_hz, fref_hz: float, window: int, level: float,
                  bands: range = range(16)) -> list[float]:
    """Expected DIV counts (ring / N_DIV) in `window` reference cycles for each band at `level`;
    ring_hz(band, level) gives the ring frequency in Hz."""
    if fref_hz <= 0 or window <= 0:
        raise ValueError("fref_hz and window must be positive")
    return [window * ring_hz(b, level) / (N_DIV * fref_hz) for b in bands]


def acceptable_bands(counts: list[float], target: float, slack: float) -> set[int]:
    """Bands whose count misses the target by at most the nearest band's miss plus `slack` counts
    (the counter's quantisation): what a correct search may return."""
    if not counts:
        raise ValueError("no band counts")
    miss = [abs(c - target) for c in counts]
    best = min(miss)
    return {b for b, m in enumerate(miss) if m <= best + slack}


def trim_expect(c_lo: int, c_hi: int, band: int, pkg: dict[str, int]) -> tuple[bool, int, int]:
    """(fail, K, preset) that rtl/gaintrim.sv computes from its two counts and the band in use
    (docs/logic.md), with the package constants `pkg`: the model's bit-exact copy,
    tandemrail.model.trim_from_counts, which the bench thus holds to the RTL."""
    from tandemrail.model import trim_from_counts
    r = trim_from_counts(int(c_lo), int(c_hi), band, pkg)
    return (True, 0, 0) if r["fail"] else (False, r["k"], r["preset"])


def fine_expect(xs: list[int], on: list[bool], s1: int, s2: int, gain: int,
                x0: int, before: tuple[int, int, int] | None = None) -> list[int]:
    """The fine code after each edge: xs[n] the value the modulator's input register took at edge
    n, on[n] the loop on (S_ACQ or S_TRACK before the edge, and the path enabled); the registers
    start at x0 << 8 with the loop off at the edge before (reset, or a held input), registered
    with the fields `before` (s1, s2, gain; default the same fields) when these were written at
    that edge. tandemrail.model.FinePath, the reference of rtl/fine.sv."""
    from tandemrail.model import FinePath
    fp = FinePath(*(before or (s1, s2, gain)), enable=True, x0=x0)
    fp.settle(x0, on=False)
    fp.s1, fp.s2, fp.gain = s1, s2, gain
    return [fp.step(x, loop_on=o) for x, o in zip(xs, on)]


def parse_results(xml_path: Path, expected: list[str]) -> dict[str, bool]:
    """Case name -> passed, from cocotb's results.xml; raises RuntimeError when the file is missing
    or garbled or when an expected case did not run (the simulator stopped early)."""
    xml_path = Path(xml_path)
    if not xml_path.is_file():
        raise RuntimeError(f"no results file {xml_path}: the simulation did not finish")
    try:
        root = ET.parse(xml_path).getroot()
    except ET.ParseError as exc:
        raise RuntimeError(f"garbled results file {xml_path}: {exc}") from exc
    got: dict[str, bool] = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"a test case without a name in {xml_path}")
        bad = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        got[name] = not bad
    missing = [n for n in expected if n not in got]
    if missing:
        raise RuntimeError(f"cases that did not run: {', '.join(missing)}")
    return {n: got[n] for n in expected}
