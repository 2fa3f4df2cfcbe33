"""Phase-domain model of the realigned MDLL ("Clock Multiplication Techniques Using Digital MDLLs",
Sections III, IV and VI), and the cycle-by-cycle plant that the logic's bench closes its loops
around.

Part 1 (this section): the time-domain plant, one reference cycle a step.

    DcoTable      the ring frequency for every band (0..15) and DAC level (0..14)
    default_dco   a table fitted to schematic figures at tt (see its docstring for the runs)
    Plant         the DAC level through the tuning path's pole, the ring's phase over n_div ring
                  cycles, realignment (beta = 1) and the bang-bang detector with seeded Gaussian
                  jitter; one call a reference cycle returns the detector's decision (1: early)

The plant is a model, not a simulation of transistors: its jitter is a parameter (an estimate,
normally the model's own rj estimate), and its tuning curve is a table from the oscillator bench or
the default below.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

N_BANDS = 16
N_LEVELS = 15


class ModelError(ValueError):
    """An input the model cannot use (a table of the wrong shape, a level off the DAC's range)."""


# ------------------------------------------------------------------------------ tuning table

@dataclass
class DcoTable:
    """Ring frequency in Hz, shape (16, 15): band 0..15 (0 fastest) x DAC level 0..14."""
    f_hz: np.ndarray

    def __post_init__(self):
        f = np.asarray(self.f_hz, dtype=float)
        if f.shape != (N_BANDS, N_LEVELS):
            raise ModelError(f"a DCO table is {N_BANDS} x {N_LEVELS} (band x level), "
                             f"not {f.shape}")
        if not np.isfinite(f).all() or (f <= 0).any():
            raise ModelError("a DCO table holds positive finite frequencies only")
        self.f_hz = f


# Figures that the default table is fitted to (transistors, schematic, tt 1.8 V 27 C):
#  - bench loop's calibration in the CI command's run of commit 4872597 (docs/datasheet.md): band 3
#    at 658.37 MHz (level 7) and 620.50 MHz (level 3); the same run locked band 11 at 400 MHz;
#  - benches/blocks/ring.py at VDDR 1.15 V: band 0 768 MHz, band 15 315 MHz (docs/datasheet.md).
# The bank adds capacitance linearly in the band code, so a band's frequency is f0 / (1 + a b);
# band 3 at level 7 = 658.37 MHz and band 11 = 400 MHz give a = 0.1066, f0 = 868.9 MHz (band 15 at
# 334 MHz, band steps 9.6 % at band 0 to 4.1 % at band 15). The level step is geometric,
# (658.37 / 620.50)^(1/4) = 1.0149 a level (1.49 %).
_F3_L7 = 658.37e6
_F3_L3 = 620.50e6
_F11_L7 = 400.0e6
_LEVEL_RATIO = (_F3_L7 / _F3_L3) ** 0.25


def default_dco() -> DcoTable:
    """The tuning table fitted to the schematic figures at tt named above (a model input, not a
    measurement at another corner)."""
    ratio = _F3_L7 / _F11_L7                   # (1 + 11 a) / (1 + 3 a)
    a = (ratio - 1.0) / (11.0 - 3.0 * ratio)
    f0 = _F3_L7 * (1.0 + 3.0 * a)
    bands = np.arange(N_BANDS)[:, None]
    levels = np.arange(N_LEVELS)[None, :]
    return DcoTable(f0 / (1.0 + a * bands) * _LEVEL_RATIO ** (levels - 7))


# ------------------------------------------------------------------------------------ plant

class Plant:
    """The analog side of the loop, one reference cycle a call.

    Each `reference_cycle(band, level, mode)`:
      1. the DAC level (the modulator's output, 0..14, held over the cycle) drives the tuning
         path, modelled as tuning_poles equal real poles at tuning_pole_hz (lpf and regulator
         together; one pole by default): the ring sees the mean of the filtered level over the
         cycle;
      2. the ring runs n_div cycles at ring_hz(band, filtered level); its edge lands at
         t_ring = n_div / f_ring after the cycle's start;
      3. with mode = 1 the reference edge replaced the ring's edge at the cycle's start (beta = 1,
         "Clock Multiplication Techniques Using Digital MDLLs", Section III: the error of the last
         cycle is erased), so the phase error is e = t_ring - T_ref alone; with mode = 0 the ring
         runs free and the error accumulates, e = e_prev + t_ring - T_ref, wrapped into one ring
         period;
      4. the bang-bang detector decides early (1: the ring's edge came first, e + n < 0) with a
         Gaussian timing noise n of jitter_ps rms from a generator seeded once by `seed`, plus
         noise_s[k] in cycle k where a series is given (a coloured noise: `noise_series`).

    The attribute fref_hz may be changed between calls (a reference step). `error_s` is the last
    cycle's phase error (s, positive: the ring late), `f_ring_hz` the ring frequency of that cycle.
    """

    SUBSTEPS = 8

    def __init__(self, fref_hz: float, dco: DcoTable | None = None, n_div: int = 8,
                 beta: float = 1.0, jitter_ps: float = 1.0, seed: int = 1,
                 tuning_pole_hz: float = 2e6, tuning_poles: int = 1,
                 noise_s: np.ndarray | None = None):
        if not fref_hz > 0:
            raise ModelError(f"fref_hz must be positive, not {fref_hz}")
        if n_div < 1:
            raise ModelError(f"n_div must be at least 1, not {n_div}")
        if not 0.0 <= beta <= 1.0:
            raise ModelError(f"beta is a fraction 0..1, not {beta}")
        if jitter_ps < 0 or tuning_pole_hz <= 0 or tuning_poles < 1:
            raise ModelError("jitter_ps must be >= 0, tuning_pole_hz > 0, tuning_poles >= 1")
        self.fref_hz = float(fref_hz)
        self.dco = dco if dco is not None else default_dco()
        self.n_div = int(n_div)
        self.beta = float(beta)
        self.jitter_s = jitter_ps * 1e-12
        self.tuning_pole_hz = float(tuning_pole_hz)
        self.tuning_poles = int(tuning_poles)
        self._rng = np.random.default_rng(seed)
        self.noise_s = None if noise_s is None else np.asarray(noise_s, dtype=float)
        if self.noise_s is not None and (self.noise_s.ndim != 1
                                         or not np.isfinite(self.noise_s).all()):
            raise ModelError("noise_s must be a finite 1-D series of timing errors (s)")
        self._level_state: list[float] | None = None   # each pole's filtered level
        self.error_s = 0.0
        self.f_ring_hz = float("nan")
        self.cycles = 0

    def ring_hz(self, band: float, level: float) -> float:
        """Ring frequency of a band at a (possibly fractional) DAC level, linear in level between
        the table's points; band must be a whole number 0..15, level within 0..14."""
        b = int(band)
        if b != band or not 0 <= b < N_BANDS:
            raise ModelError(f"band {band} is not one of 0..{N_BANDS - 1}")
        if not 0.0 <= level <= N_LEVELS - 1:
            raise ModelError(f"DAC level {level} is outside 0..{N_LEVELS - 1}")
        return float(np.interp(level, np.arange(N_LEVELS), self.dco.f_hz[b]))

    def _tuning_path(self, level: float, t_ref: float) -> float:
        """Advance the tuning path by one reference cycle with the DAC level held; return the
        mean filtered level over the cycle. One pole: exact. Several equal poles in cascade: each
        cycle in SUBSTEPS steps, each pole updated exactly for its input held over a step."""
        if self._level_state is None:
            self._level_state = [float(level)] * self.tuning_poles   # start settled
        w = 2.0 * math.pi * self.tuning_pole_hz
        if self.tuning_poles == 1:
            x0 = self._level_state[0]
            wt = w * t_ref
            a = math.exp(-wt)
            self._level_state[0] = level + (x0 - level) * a
            return level + (x0 - level) * (1.0 - a) / wt
        a = math.exp(-w * t_ref / self.SUBSTEPS)
        total = 0.0
        for _ in range(self.SUBSTEPS):
            u = level
            for i, x in enumerate(self._level_state):
                x_new = u + (x - u) * a
                self._level_state[i] = x_new
                u = 0.5 * (x + x_new)          # the next pole sees this step's mean
            total += u
        return total / self.SUBSTEPS

    def reference_cycle(self, band: int, level: float, mode: int) -> int:
        """One reference cycle; returns the detector's decision: 1 early (ring first), 0 late."""
        if mode not in (0, 1):
            raise ModelError(f"mode is 0 or 1, not {mode}")
        if not 0.0 <= level <= N_LEVELS - 1:
            raise ModelError(f"DAC level {level} is outside 0..{N_LEVELS - 1}")
        t_ref = 1.0 / self.fref_hz
        lvl = self._tuning_path(float(level), t_ref)
        f = self.ring_hz(band, lvl)
        t_ring = self.n_div / f
        # beta = 1: the realigned edge keeps none of the last cycle's error (beta = 0: all of it)
        keep = 1.0 - self.beta if mode == 1 else 1.0
        e = keep * self.error_s + t_ring - t_ref
        if mode == 0:
            period = 1.0 / f
            e = (e + period / 2.0) % period - period / 2.0
        return self._decide(e, f)

    def _decide(self, e: float, f: float) -> int:
        """Record the cycle's phase error e (s) and ring frequency f, and return the detector's
        decision on e with this cycle's noise (white, plus noise_s where given): 1 early."""
        self.error_s = e
        self.f_ring_hz = f
        self.cycles += 1
        noise = self._rng.normal(0.0, self.jitter_s) if self.jitter_s > 0 else 0.0
        if self.noise_s is not None:
            if self.cycles > self.noise_s.size:
                raise ModelError(f"the plant's noise series ends at {self.noise_s.size} cycles")
            noise += self.noise_s[self.cycles - 1]
        return 1 if e + noise < 0.0 else 0

# ============================================================================================
# Part 2: the logic's calibration as the model runs it (rtl/mdll_pkg.sv, bandsearch, gaintrim, seq)

TRIM_DIV_CYCLES = 21     # the gain trim's operand register, divisions, shape and limit (rtl/gaintrim.sv)
# Every constant of rtl/mdll_pkg.sv that the model reads: `read_pkg` fails without any of them,
# and the functions below take none of them from a default of their own (`pkg_value`: a dict
# that lacks one fails with ModelError). The one choice a dict makes by leaving names out:
# no PRESET_SHAPE_j at all is the straight line (`preset_shape`), for what-ifs; the package
# holds all nine.
PKG_NAMES = ["BIAS_CYCLES", "SOFTSTART_CYCLES", "BAND_SETTLE_CYCLES", "BAND_WINDOW_CYCLES",
             "TRIM_WINDOW_CYCLES", "LOCK_WINDOW_CYCLES", "MID_LEVEL", "TRIM_LO_LEVEL",
             "TRIM_HI_LEVEL", "BAND_MARGIN_COUNTS", "TRIM_TOL_COUNTS", "KTRIM_RATE_NUM",
             "KTRIM_BAND_OFS", "K_MAX", "PRESET_MARGIN_CODES", "ACQ_SHIFT", "ACQ_FLIPS",
             "ACQ_BLANK", "LOL_RUN_CYCLES", "LOCK_BALANCE", "LOCK_SPAN_CODES", "LEVEL_CODES",
             "FINE_S1", "FINE_S2", "FINE_GAIN", "FINE_LOW_S1", "FINE_LOW_S2", "FINE_LOW_GAIN",
             "FINE_LOW_BELOW_MHZ"] + [f"PRESET_SHAPE_{j}" for j in range(1, 10)]
LEVEL_CODES = 16384          # 18-bit accumulator codes a DAC level (10 fraction bits, 4 dropped)


def read_pkg(path) -> dict[str, int]:
    """The logic's constants, `localparam int NAME = <integer>;`, from rtl/mdll_pkg.sv.
    Raises ModelError when the file or any of PKG_NAMES is missing."""
    import re
    from pathlib import Path
    p = Path(path)
    if not p.is_file():
        raise ModelError(f"the logic's package {p} is missing: the lock time needs its counts")
    text = p.read_text()
    found = {m.group(1): int(m.group(2))
             for m in re.finditer(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;", text, re.M)}
    missing = [n for n in PKG_NAMES if n not in found]
    if missing:
        raise ModelError(f"{p} has no `localparam int NAME = <integer>;` for {missing}")
    return found


def pkg_value(pkg: dict[str, int], name: str) -> int:
    """The logic's constant `name` from pkg (`read_pkg`'s dict, or one built alike); raises
    ModelError when pkg lacks it: the model has no value of its own for a package constant."""
    try:
        return pkg[name]
    except KeyError:
        raise ModelError(f"the logic's package constants lack {name} (rtl/mdll_pkg.sv; "
                         f"tandemrail.model.PKG_NAMES)") from None


def div_count(f_ring_hz: float, fref_hz: float, window: int, n_div: int = 8) -> int:
    """DIV cycles counted over `window` reference cycles (fcount): floor(window f / (N fref))."""
    return int(math.floor(window * f_ring_hz / (n_div * fref_hz) + 1e-9))


def band_search(dco: DcoTable, fref_hz: float, pkg: dict[str, int], n_div: int = 8) -> dict:
    """rtl/bandsearch.sv on a tuning table: successive approximation over the four band bits for
    b, the slowest band whose count at MID_LEVEL is still >= T = BAND_WINDOW_CYCLES, then the
    nearer of b and b + 1. Returns {"band", "fail", "windows"} (windows counted)."""
    win = pkg_value(pkg, "BAND_WINDOW_CYCLES")
    mid = pkg_value(pkg, "MID_LEVEL")
    margin = pkg_value(pkg, "BAND_MARGIN_COUNTS")
    t_cnt = win

    def count(b: int) -> int:
        return div_count(float(dco.f_hz[b, mid]), fref_hz, win, n_div)

    acc_b, kept, windows = 0, {}, 0
    rejected = {}
    for bit in (3, 2, 1, 0):
        trial = acc_b | (1 << bit)
        c = count(trial)
        windows += 1
        if c >= t_cnt:
            acc_b = trial
            kept[trial] = c
        else:
            rejected[trial] = c
    if acc_b == 0:
        c0 = count(0)
        windows += 1
        kept[0] = c0
    b = acc_b
    c_b = kept[b]
    fail = (b == 0 and c_b < t_cnt - margin)
    if b == 15:
        fail = fail or c_b > t_cnt + margin
        band = 15
    else:
        c_next = rejected.get(b + 1, count(b + 1))
        band = b if (c_b - t_cnt) <= (t_cnt - c_next) else b + 1
    return {"band": band, "fail": bool(fail), "windows": windows}


def gain_trim(dco: DcoTable, band: int, fref_hz: float, pkg: dict[str, int],
              n_div: int = 8, extra_counts: tuple[int, int] = (0, 0)) -> dict:
    """rtl/gaintrim.sv: counts c_lo, c_hi of the band in use at TRIM_LO_LEVEL and TRIM_HI_LEVEL
    over TRIM_WINDOW_CYCLES (d = c_hi - c_lo), then `trim_step` (K) and the preset code
    interpolated for the target. extra_counts adds a count to c_lo and c_hi (the counter's phase
    at a window's start can give one count more than the floor). Returns {"k", "preset", "c_lo",
    "c_hi", "fail"}."""
    win = pkg_value(pkg, "TRIM_WINDOW_CYCLES")
    lo, hi = pkg_value(pkg, "TRIM_LO_LEVEL"), pkg_value(pkg, "TRIM_HI_LEVEL")
    c_lo = div_count(float(dco.f_hz[band, lo]), fref_hz, win, n_div) + extra_counts[0]
    c_hi = div_count(float(dco.f_hz[band, hi]), fref_hz, win, n_div) + extra_counts[1]
    return trim_from_counts(c_lo, c_hi, band, pkg)


def trim_step(d: int, band: int, pkg: dict[str, int]) -> int:
    """The integral step K that rtl/gaintrim.sv sets from the gain d = c_hi - c_lo (> 0) and the
    band in use, bit-exact: K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d), limited to
    1..K_MAX (round half up: floor((num + floor(d / 2)) / d), as the divider computes it).
    Raises ModelError for a gain or band out of range and when pkg lacks KTRIM_RATE_NUM,
    KTRIM_BAND_OFS or K_MAX."""
    if d <= 0:
        raise ModelError(f"the trim's gain d must be positive, not {d}")
    if int(band) != band or not 0 <= band < N_BANDS:
        raise ModelError(f"band {band} is not one of 0..{N_BANDS - 1}")
    num = pkg_value(pkg, "KTRIM_RATE_NUM") * (pkg_value(pkg, "KTRIM_BAND_OFS") + int(band))
    k_max = pkg_value(pkg, "K_MAX")
    k = (num + d // 2) // d
    return 1 if k == 0 else min(k, k_max)


def preset_shape(pkg: dict[str, int]) -> list[int]:
    """The tuning path's shape that rtl/gaintrim.sv maps its linear preset through: S(0..span),
    1/1024 level above TRIM_LO_LEVEL (PRESET_SHAPE_1..9 of rtl/mdll_pkg.sv, S(0) = 0, S(span) =
    1024 span). Without any PRESET_SHAPE_j in pkg: the straight line, S(j) = 1024 j (a what-if;
    rtl/mdll_pkg.sv holds all nine, and read_pkg requires them). Raises ModelError for a span
    other than 10 with a shape, a shape that lacks some of its nine points, or one that does
    not rise."""
    span = pkg_value(pkg, "TRIM_HI_LEVEL") - pkg_value(pkg, "TRIM_LO_LEVEL")
    if not any(f"PRESET_SHAPE_{j}" in pkg for j in range(1, 10)):
        return [1024 * j for j in range(span + 1)]
    if span != 10:
        raise ModelError(f"the preset's shape needs a span of 10 levels, not {span}")
    s = [0] + [int(pkg_value(pkg, f"PRESET_SHAPE_{j}")) for j in range(1, 10)] + [1024 * span]
    if any(b <= a for a, b in zip(s, s[1:])):
        raise ModelError(f"the preset's shape must rise: {s}")
    return s


def shaped_preset(lin: int, pkg: dict[str, int]) -> int:
    """rtl/gaintrim.sv's G_SHAPE, bit-exact: the linear estimate `lin` (codes above
    TRIM_LO_LEVEL, 0 .. span x 16384) mapped through `preset_shape`, piecewise linear between its
    whole levels: j = min(lin >> 14, span - 1), f = lin - 16384 j, 16 S(j) + ((S(j + 1) - S(j)) f
    + 512) >> 10. With the straight line it returns lin."""
    s = preset_shape(pkg)
    span = len(s) - 1
    j = min(lin >> 14, span - 1)
    f = lin - (j << 14)
    return 16 * s[j] + (((s[j + 1] - s[j]) * f + 512) >> 10)


def trim_from_counts(c_lo: int, c_hi: int, band: int, pkg: dict[str, int]) -> dict:
    """rtl/gaintrim.sv from its two counts and the band in use: fail when the band does not
    tune or does not bracket the target (TRIM_TOL_COUNTS), else K (`trim_step`) and the preset
    code interpolated for the target (linearly, then through the tuning path's shape,
    `shaped_preset`), kept PRESET_MARGIN_CODES inside the trim's levels. The function that a
    bench presetting mdll_ctrl through its registers reads the logic's K from.
    Returns {"k", "preset", "c_lo", "c_hi", "fail"}."""
    win = pkg_value(pkg, "TRIM_WINDOW_CYCLES")
    lo, hi = pkg_value(pkg, "TRIM_LO_LEVEL"), pkg_value(pkg, "TRIM_HI_LEVEL")
    tol = pkg_value(pkg, "TRIM_TOL_COUNTS")
    codes = pkg_value(pkg, "LEVEL_CODES")
    margin = pkg_value(pkg, "PRESET_MARGIN_CODES")
    d = c_hi - c_lo
    if d <= 0 or win + tol < c_lo or win > c_hi + tol:
        return {"k": 1, "preset": 7 * codes, "c_lo": c_lo, "c_hi": c_hi, "fail": True}
    dt = 0 if win <= c_lo else d if win >= c_hi else win - c_lo
    k = trim_step(d, band, pkg)
    lin = (dt * (hi - lo) * codes + d // 2) // d
    preset = lo * codes + (shaped_preset(lin, pkg) if codes == LEVEL_CODES else lin)
    preset = min(max(preset, lo * codes + margin), hi * codes - margin)
    return {"k": int(k), "preset": int(preset), "c_lo": c_lo, "c_hi": c_hi, "fail": False}


class Dsm2:
    """rtl/dsm2.sv, bit-exact: y = clamp(x) + 2 e[n-1] - e[n-2]; q = floor((y + 512) / 1024);
    e = y - 1024 q; x is the accumulator's top 14 bits (a level in units of 1/1024)."""

    def __init__(self, level0: int = 0):
        self.e1 = 0
        self.e2 = 0
        self.level = level0

    def step(self, code18: int) -> int:
        """Register one cycle; returns the level the DAC holds from this edge on."""
        x = min(max(code18 >> 4, 2 * 1024), 12 * 1024)
        y = x + 2 * self.e1 - self.e2
        q = (y + 512) >> 10
        self.e2, self.e1 = self.e1, y - 1024 * q
        self.level = min(max(q, 0), 14)
        return self.level



def fine_gain_digits(gain: int) -> list[tuple[int, int]]:
    """rtl/fine.sv's gain digits: the three most significant non-zero digits (position k, sign
    +1 or -1) of g's non-adjacent form (digit i = bit i + 1 of 3 g less bit i + 1 of g), top first;
    the top digit of a positive g is +1. Fewer than three when the form has fewer (none for 0)."""
    g = int(gain)
    if not 0 <= g <= 255:
        raise ModelError(f"fine path: gain in 0..255, not {gain}")
    t = 3 * g
    digits = []
    for i in range(8, -1, -1):
        d = ((t >> (i + 1)) & 1) - ((g >> (i + 1)) & 1)
        if d and len(digits) < 3:
            digits.append((i, d))
    return digits


def fine_gain_value(gain: int) -> int:
    """G, the value of `fine_gain_digits`: g itself for the 168 gains whose form has at most three
    digits (120 = 128 - 8, 144 = 128 + 16 among them), within 2.9 % of g for the others."""
    return sum(sign << k for k, sign in fine_gain_digits(gain))


class FinePath:
    """rtl/fine.sv, bit-exact: the fast fine path beside the modulator's slow one.

    The DAC level reaches VDDR through the post filter and the regulator's reference filter (two
    poles near 1 MHz, 150-300 ns); the fine current DAC (fdac) reaches it through the regulator's
    feedback node within 12-25 ns. The logic drives the fine DAC with the modulator's input less a
    fixed two-pole model of the slow path's response to it, so that the two paths' sum is nearly
    flat and the fine path carries only the transient. At each edge, from the registers before it:

        xs = x << FRAC                          x: the value the modulator's input register takes
        m1 <- m1 + ((xs - m1) >> s1)               at this edge (1/1024 level, 14 bits)
        m2 <- m2 + ((m1 - m2) >> s2)            two first-order sections, a = 2^-s each
        p  <- (xs - m2) G                       G: the gain's digits as registered (fine_gain_value
                                                   of the g of two edges before)
        fine <- clamp(MID + (p >> (FRAC + GAIN_SHIFT)), 0, TOP)   with p of the edge before

    so the fine code that x sets comes one edge after x, at the edge of the DAC level it gives.
    Every right shift is arithmetic (floor, as SystemVerilog's >>> on a signed value). While the
    loop is off (not S_ACQ or S_TRACK) or the path is disabled, m1 = m2 = xs and the fine code is
    MID (the fine DAC's zero) from the next edge; s1, s2 (0..7) and g (0..255) are register
    fields, registered again in the path: the sections' registers keep m1 and m2 shifted by the
    s1 and s2 of the edge before (s1q, s2q), and at an edge with the loop on and s1 unlike s1q
    m1 holds (its frame changes) while m2 steps, and likewise m2 when s2 is unlike s2q; the
    product takes the digits of the g of two edges before (they are formed in two registered
    steps).

    A new FinePath is settled (as the loop leaves it after running with these fields: the digits
    of `gain` registered, s1q = s1, s2q = s2, on_d and p as a held x gives them: p = 0); `reset()`
    is rtl/fine.sv's reset (digits 0, s1q = s2q = 0, on_d low)."""

    FRAC = 8
    GAIN_SHIFT = 8
    MID = 64
    TOP = 127

    def __init__(self, s1: int, s2: int, gain: int, enable: bool = True, x0: int = 7 * 1024):
        if not (0 <= s1 <= 7 and 0 <= s2 <= 7 and 0 <= gain <= 255):
            raise ModelError(f"fine path: s1, s2 in 0..7 and gain in 0..255, not "
                             f"{s1}, {s2}, {gain}")
        self.s1, self.s2, self.gain, self.enable = int(s1), int(s2), int(gain), bool(enable)
        self.settle(x0, on=True)

    def settle(self, x0: int, on: bool) -> None:
        """The registers as a held x0 leaves them: m1 = m2 = x0 << FRAC, p = 0, the digits of the
        present gain, s1q = s1, s2q = s2, on_d = `on` (the loop on at the edge before), fine =
        MID."""
        self.m1 = self.m2 = int(x0) << self.FRAC
        self.s1q, self.s2q = self.s1, self.s2
        self.g_reg = self.g_a = fine_gain_value(self.gain)
        self.p = 0
        self.on_d = bool(on)
        self.fine = self.MID

    def reset(self, x0: int) -> None:
        """rtl/fine.sv's asynchronous reset."""
        self.m1 = self.m2 = int(x0) << self.FRAC
        self.s1q = self.s2q = 0
        self.g_reg = self.g_a = 0
        self.p = 0
        self.on_d = False
        self.fine = self.MID

    def step(self, x: int, loop_on: bool = True) -> int:
        """Register one edge for the modulator input x; returns the fine code from this edge on."""
        xs = int(x) << self.FRAC
        on = bool(loop_on and self.enable)
        if self.on_d:
            code = min(max(self.MID + (self.p >> (self.FRAC + self.GAIN_SHIFT)), 0), self.TOP)
        else:
            code = self.MID
        m1, m2 = self.m1, self.m2
        self.p = (xs - m2) * self.g_reg
        if not on:
            self.m1 = self.m2 = xs
        else:
            self.m1 = m1 + ((xs - m1) >> self.s1) if self.s1 == self.s1q else m1
            self.m2 = m2 + ((m1 - m2) >> self.s2) if self.s2 == self.s2q else m2
        self.s1q, self.s2q = self.s1, self.s2
        self.g_reg, self.g_a = self.g_a, fine_gain_value(self.gain)
        self.on_d = on
        self.fine = code
        return code


def fine_fields(pkg: dict[str, int], fref_hz: float) -> tuple[int, int, int]:
    """The fine path's register fields (s1, s2, gain) that the SoC programs for its reference
    (rtl/mdll_pkg.sv, docs/logic.md "Fine path"): FINE_S1, FINE_S2, FINE_GAIN (the register's
    reset) for a reference of FINE_LOW_BELOW_MHZ and above, FINE_LOW_S1, FINE_LOW_S2,
    FINE_LOW_GAIN below it. Raises ModelError when the package lacks one of them."""
    names = ["FINE_S1", "FINE_S2", "FINE_GAIN", "FINE_LOW_S1", "FINE_LOW_S2", "FINE_LOW_GAIN",
             "FINE_LOW_BELOW_MHZ"]
    missing = [n for n in names if n not in pkg]
    if missing:
        raise ModelError(f"the logic's package has no {missing}: the fine path's fields")
    if not fref_hz > 0:
        raise ModelError(f"fref_hz must be positive, not {fref_hz}")
    low = fref_hz < pkg["FINE_LOW_BELOW_MHZ"] * 1e6
    pre = "FINE_LOW_" if low else "FINE_"
    return int(pkg[pre + "S1"]), int(pkg[pre + "S2"]), int(pkg[pre + "GAIN"])

# ============================================================================================
# Part 3: the realigned loop in the frequency domain ("Clock Multiplication Techniques Using
# Digital MDLLs", Section III)
#
# Units: every phase is a time error (s, the TIE of the output edge); x_vco is the free-running
# ring's TIE, n the detector's input-referred timing noise. T = T_REF = 1 / fref, N = n_div.
#
#   H_RL(s)  = 1 - beta / (1 + (beta - 1) e^{-sT}) e^{-sT/2} sinc(w T / 2)       (1)
#   H_REF(s) = N beta / (1 + (beta - 1) e^{-sT}) e^{-sT/2} sinc(w T / 2)          (2)
# with beta = 1 (the reference edge replaces the ring's: beta_MDLL = 1). H_RL carries the ring's
# own phase to the output, averaged over the cycle between realignments. Both are the limit of
# many edges a cycle; the model uses their discrete form over the N edges of a cycle (h_rl_edges,
# h_ref_edges, realigned_psd; docs/model.md, section 1): with the injected edge resetting the
# accumulated phase, edge n of cycle k reads y = x(t_k + n T / N) - x(t_k), whose in-band transfer
# is (N - 1) / N of (1) for slow noise (-1.16 dB at N = 8), while the ring's white noise, whose
# content near the multiples of fref folds into the band, comes out 0.39 dB above (1)'s.
#
# The detector samples the ring's edge just before the reference edge replaces it: it sees the
# whole error accumulated over one cycle, (1 - e^{-sT}) x_osc, not the cycle's average that H_RL
# gives (sT against sT/2 at low frequency). The integral path (equations 4, 5 with K_BB = 0):
#   K_TDC = 2 K_bb,  K_bb = 1 / (sqrt(2 pi) sigma)   (the slope of P(early) against the error, the
#                                                    detector linearised at its input jitter sigma;
#                                                    the +-1 decision doubles it)
#   code  = K fref / s x K_TDC e x e^{-s D T}        (accumulator step K counts a decision, D cycles
#                                                    of latency: resample and modulator register)
#   df    = K_DCO H_tune(s) code                     (Hz per count, through the post filter)
#   x_ctl = - df / (f_out s)                         (a faster ring moves its edges earlier)
# so the loop gain is
#   L(s) = 2 K K_bb fref K_DCO H_tune(s) e^{-s D T} (1 - e^{-sT}) / (f_out s^2),
# which at low frequency is the first-order loop w_c = 2 K K_bb K_DCO / f_out (the time-domain
# plant's pole), and
#   ring TIE   = x_vco / (1 + L)  -  L / ((1 - e^{-sT}) (1 + L)) n        (before realignment)
#   output TIE = the ring TIE realigned at the N edges (realigned_psd; for slow noise H_0 x)
#   tracking   = L / (1 + L)                              (bw_mhz: its -3 dB frequency)
#
# The fine path (FinePath, rtl/fine.sv) adds a second way from the code to VDDR. With z = e^{sT}
# and a_i = 2^-s_i, the fine code follows the modulator's input register x one edge later (its
# product has a register of its own), at the edge of the DAC level that x gives, so D edges after
# the decision as the level is:
#   M(z)   = a1 a2 z^-2 / ((1 - (1 - a1) z^-1) (1 - (1 - a2) z^-1))    the two-section model
#   fine   = 64 + G (1 - M(z)) z^-1 x,   G = g' / 2^12 fine codes a count   (x << 8, x g' >> 16;
#            x the code's top 14 bits; g' the gain's three signed digits, fine_gain_value)
# and reaches the ring as K_F H_fine(s) fine, K_F the ring's Hz a fine code (kv times fdac's VDDR
# step a code), H_fine fdac's transfer normalised to 1 at DC. The ring's Hz a count, counted from
# the DAC level's edge as H_tune is, is then
#   P(s) = K_DCO H_tune(s) + K_F G H_fine(s) (1 - M(e^{sT}))
#        = K_DCO T(s),   T(s) = H_tune(s) + rho H_fine(s) (1 - M(e^{sT})),
#   rho    = K_F G / K_DCO                                   (1: the fine path matches the slow)
# and L(s) is the line above with H_tune replaced by T(s); T(0) = 1 (M(1) = 1), so the loop's
# low-frequency gain and the trim's K rule stay as they were. When H_tune(s) = M(e^{sT}) (the model
# matches the slow path) and rho H_fine = 1, T = 1: the two paths' sum is flat. (The fine code one
# edge sooner, as before, put a factor e^{sT} on the fine term.)
# With no fine path (g = 0 or K_F = 0) L(s) is the expression above, unchanged.

def _sinc_half(f_hz, tref):
    x = np.pi * np.asarray(f_hz, dtype=float) * tref          # w T / 2
    return np.sinc(x / np.pi)                                   # sin(x) / x


def h_rl(f_hz, tref: float, beta: float = 1.0) -> np.ndarray:
    """Equation (1): the ring's phase to the output phase under realignment (complex), the limit
    of many edges a cycle; kept for comparison: the model uses h_rl_edges and realigned_psd."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    z = np.exp(-s * tref)
    return 1.0 - beta / (1.0 + (beta - 1.0) * z) * np.exp(-s * tref / 2) * _sinc_half(f_hz, tref)


def h_ref(f_hz, tref: float, n_div: int, beta: float = 1.0) -> np.ndarray:
    """Equation (2): the injected reference's phase to the output phase (complex), the limit of
    many edges a cycle (h_ref_edges is the discrete form)."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    z = np.exp(-s * tref)
    return n_div * beta / (1.0 + (beta - 1.0) * z) * np.exp(-s * tref / 2) * _sinc_half(f_hz,
                                                                                          tref)


def edge_mean(f_hz, tref: float, n_div: int) -> np.ndarray:
    """D(f) / N = (1 / N) sum_{n=0}^{N-1} e^{-j 2 pi f n T / N} (complex): a value taken at the
    injected edge and held over the N output edges of its reference cycle, seen at those edges
    (the discrete form of the hold e^{-sT/2} sinc(w T / 2) of equations (1) and (2)). It is 1 at
    DC and 0 at every multiple of fref that is not a multiple of N fref."""
    if int(n_div) != n_div or n_div < 1:
        raise ModelError(f"the edges a reference cycle must be a whole number, not {n_div!r}")
    f = np.asarray(f_hz, dtype=float)
    th = 2.0 * np.pi * f * tref / n_div
    n = np.arange(int(n_div))
    return np.exp(-1j * th[..., None] * n).mean(axis=-1)


def h_rl_edges(f_hz, tref: float, n_div: int) -> np.ndarray:
    """The discrete form of equation (1), beta = 1, for a slow perturbation: the ring's TIE x to
    the output TIE at the N edges of each reference cycle, the injected edge (n = 0) resetting
    the accumulated phase: y_{k,n} = x(t_k + n T / N) - x(t_k), so H_0 = 1 - D(f) / N. At low
    frequency |H_0| = pi f T (N - 1) / N, (N - 1) / N of equation (1)'s pi f T (-1.16 dB at
    N = 8). A perturbation with content near multiples of fref also folds in: realigned_psd."""
    return 1.0 - edge_mean(f_hz, tref, n_div)


def h_ref_edges(f_hz, tref: float, n_div: int) -> np.ndarray:
    """The discrete form of equation (2), beta = 1, for a slow reference phase: the injected
    edge's shift held over its N output edges, N D(f) / N in the equation's units (output phase
    against reference phase; D(f) / N in TIE against TIE)."""
    return n_div * edge_mean(f_hz, tref, n_div)


def _half_decade_tail(f_grid: np.ndarray, s_grid: np.ndarray) -> tuple[float, float]:
    """The spectrum beyond the grid's last point g_end, as the power law of its last decade:
    the integrals I1 over [g_end / 10, g_end / sqrt(10)] and I2 over [g_end / sqrt(10), g_end]
    (trapezoid on the grid; an integral, so that a spectrum with zeros, such as the modulator's,
    gives its envelope) fix the exponent k from I2 / I1 = 10^((k + 1) / 2). Returns the integral
    from g_end to infinity and the envelope's value at g_end; raises ModelError when the
    spectrum does not fall faster than 1 / f there (its aliases would not add up)."""
    g_end = float(f_grid[-1])
    mid, lo = g_end / math.sqrt(10.0), g_end / 10.0

    def integral(a, b):
        x = np.concatenate([[a], f_grid[(f_grid > a) & (f_grid < b)], [b]])
        y = np.exp(np.interp(np.log(x), np.log(f_grid), np.log(np.maximum(s_grid, 1e-300))))
        return float(np.trapezoid(np.where(y > 1e-290, y, 0.0), x))

    i1, i2 = integral(lo, mid), integral(mid, g_end)
    if not (i1 > 0 and i2 > 0):
        return 0.0, 0.0
    k1 = 2.0 * math.log10(i2 / i1)                       # k + 1
    if k1 > -0.1:
        raise ModelError(f"the spectrum falls as f^{k1 - 1:.2f} over its last decade (to "
                         f"{g_end:g} Hz): its aliases about the multiples of fref do not add up; "
                         f"give it on a grid that reaches its fall")
    tail = i2 / (10.0 ** (-k1 / 2.0) - 1.0)
    return tail, -k1 * tail / g_end


def realigned_psd(f_hz, f_grid, s_grid, tref: float, n_div: int) -> np.ndarray:
    """The output TIE PSD (one-sided, s^2/Hz, on f_hz) of a ring TIE x of one-sided PSD s_grid
    (on f_grid, rising, positive; x already under the loop's correction) realigned every
    reference cycle (beta = 1): at the N edges t_k + n T / N of cycle k the output is
    y_{k,n} = x(t_k + n T / N) - x(t_k), and its spectrum is the average over all N edges.

    The output is periodic with the reference (a linear periodically time-varying map of x), so
    its spectrum at f gathers x's at every f - l fref:
        S_y(f) = sum_l |H_l(f)|^2 S_x(|f - l fref|),
        H_l = 1 - D(f) / N where l is a multiple of N (the edges' own sampling), -D(f) / N else,
    with D(f) / N = edge_mean. The l = 0 term is h_rl_edges; the others fold the noise near the
    multiples of fref into the band, which for the ring's white noise (a random walk, reset each
    cycle) adds more than the l = 0 term's (N - 1) / N takes off. Terms with |f - l fref| within
    the grid are read from it (log-log interpolation, held below its first point); the rest by
    the midpoint rule on the grid's last decade continued as a power law (_half_decade_tail),
    weighted by the mean of |H_l|^2 over a period of l. f_grid must reach 10 fref."""
    f = np.asarray(f_hz, dtype=float)
    fg = np.asarray(f_grid, dtype=float)
    sg = np.asarray(s_grid, dtype=float)
    fref = 1.0 / tref
    if fg.ndim != 1 or fg.shape != sg.shape or fg.size < 4:
        raise ModelError("the spectrum needs matching frequency and value vectors, 4 or more")
    if not (np.isfinite(fg).all() and np.isfinite(sg).all()) or (fg <= 0).any() \
            or (np.diff(fg) <= 0).any() or (sg < 0).any():
        raise ModelError("the spectrum needs rising positive frequencies and finite values >= 0")
    if not (np.isfinite(f).all() and (f >= 0).all()):
        raise ModelError("the output frequencies must be finite and >= 0")
    g_max = float(fg[-1])
    if g_max < 10.0 * fref:
        raise ModelError(f"the spectrum reaches {g_max:g} Hz: the aliases need 10 fref "
                         f"({10 * fref:g} Hz) or more")
    tail, s_env = _half_decade_tail(fg, sg)
    e = edge_mean(f, tref, n_div)
    w0, w1 = np.abs(1.0 - e) ** 2, np.abs(e) ** 2
    l_lo = np.ceil((f - g_max) / fref).astype(int)          # |f - l fref| <= g_max
    l_hi = np.floor((f + g_max) / fref).astype(int)
    ls = np.arange(l_lo.min(), l_hi.max() + 1)
    g = np.abs(f[:, None] - ls[None, :] * fref)
    inside = (ls[None, :] >= l_lo[:, None]) & (ls[None, :] <= l_hi[:, None])
    lsg = np.log(np.maximum(sg, 1e-300))
    s_at = np.exp(np.interp(np.log(np.clip(g, fg[0], g_max)), np.log(fg), lsg))
    s_at = np.where(s_at > 1e-290, s_at, 0.0)                 # zeros stay zeros
    w = np.where((ls % int(n_div) == 0)[None, :], w0[:, None], w1[:, None])
    out = (w * np.where(inside, s_at, 0.0)).sum(axis=1)
    # beyond the grid, both sides: sum_l S(g_l) ~ (integral from the midpoint after the last
    # term read) / fref
    start_up = l_hi * fref + 0.5 * fref - f                 # (l_hi + 1/2) fref - f
    start_dn = f - l_lo * fref + 0.5 * fref                 # f - (l_lo - 1/2) fref
    rest = 2.0 * tail + s_env * ((g_max - start_up) + (g_max - start_dn))
    w_mean = ((n_div - 1) * w1 + w0) / n_div
    return out + w_mean * np.maximum(rest, 0.0) / fref


def k_bb(sigma_s: float) -> float:
    """The bang-bang detector linearised at Gaussian input jitter sigma (s): dP(early)/de, 1/s."""
    if not (sigma_s > 0 and math.isfinite(sigma_s)):
        raise ModelError(f"the detector's input jitter must be positive, not {sigma_s!r}")
    return 1.0 / (math.sqrt(2.0 * math.pi) * sigma_s)


def fine_codes_per_count(gain: int) -> float:
    """G: fine codes an accumulator count, g' / 2^12 with g' = fine_gain_value(gain), the gain's
    three signed digits (FinePath: x = code >> 4, (x << FRAC) g' >> (FRAC + GAIN_SHIFT); the floor
    left out)."""
    return fine_gain_value(gain) / float(1 << (FinePath.GAIN_SHIFT + 4))


def fine_model_z(f_hz, fref_hz: float, s1: int, s2: int) -> np.ndarray:
    """M(z) on z = e^{j 2 pi f / fref}: FinePath's two sections, m1 <- m1 + a1 (xs - m1), m2 <-
    m2 + a2 (m1 - m2), each from the registers before the edge, so that
    M(z) = a1 a2 z^-2 / ((1 - (1 - a1) z^-1) (1 - (1 - a2) z^-1)), a_i = 2^-s_i (complex)."""
    zi = np.exp(-2j * np.pi * np.asarray(f_hz, dtype=float) / fref_hz)
    a1, a2 = 2.0 ** -int(s1), 2.0 ** -int(s2)
    return a1 * a2 * zi ** 2 / ((1.0 - (1.0 - a1) * zi) * (1.0 - (1.0 - a2) * zi))


@dataclass
class Loop:
    """The integral loop's parameters at one corner and reference frequency."""
    fref_hz: float
    k_step: int                  # accumulator counts a decision (after the gain trim)
    kdco_hz_per_count: float     # ring Hz per accumulator count (18-bit code) in the chosen band
    sigma_s: float               # rms timing jitter at the detector's input (estimate)
    n_div: int = 8
    latency: int = 3             # reference edges from a decision to the DAC level it moves: 3 in
                                 # rtl/mdll_ctrl.sv (resample, accumulator, modulator input); 2
                                 # for a controller without the modulator's input register
    tune_f_hz: np.ndarray | None = None   # the tuning path's transfer, normalised to 1 at DC
    tune_h: np.ndarray | None = None      # (complex, on tune_f_hz); None: flat
    fine_s1: int = 0                      # the fine path's register fields (FinePath); gain 0 or
    fine_s2: int = 0                      # fine_hz_per_code 0: no fine path, L(s) as before
    fine_gain: int = 0
    fine_hz_per_code: float = 0.0         # K_F: ring Hz a fine code at DC (kv x fdac's VDDR step)
    fine_f_hz: np.ndarray | None = None   # fdac's transfer to VDDR, normalised to 1 at DC
    fine_h: np.ndarray | None = None      # (complex, on fine_f_hz); None: flat

    @property
    def tref(self) -> float:
        return 1.0 / self.fref_hz

    @property
    def f_out(self) -> float:
        return self.n_div * self.fref_hz

    @staticmethod
    def _measured(f, tf, th) -> np.ndarray:
        """A measured transfer at f: magnitude and unwrapped phase interpolated in log f, held
        beyond the measured range; flat (1) when none is given."""
        if th is None:
            return np.ones_like(f, dtype=complex)
        tf = np.asarray(tf, dtype=float)
        th = np.asarray(th, dtype=complex)
        lf = np.log(np.clip(f, tf[0], tf[-1]))
        mag = np.interp(lf, np.log(tf), np.log(np.abs(th)))
        ph = np.interp(lf, np.log(tf), np.unwrap(np.angle(th)))
        return np.exp(mag + 1j * ph)

    def tune(self, f_hz) -> np.ndarray:
        """H_tune(f): the slow path (DAC level -> VDDR), normalised to 1 at DC."""
        return self._measured(np.asarray(f_hz, dtype=float), self.tune_f_hz, self.tune_h)

    def fine_tune(self, f_hz) -> np.ndarray:
        """H_fine(f): fdac's code -> VDDR, normalised to 1 at DC."""
        return self._measured(np.asarray(f_hz, dtype=float), self.fine_f_hz, self.fine_h)

    @property
    def fine_on(self) -> bool:
        return self.fine_gain > 0 and self.fine_hz_per_code != 0.0

    @property
    def rho(self) -> float:
        """rho = K_F G / K_DCO: the fine path's DC gain against the slow path's (0 when off)."""
        if not self.fine_on:
            return 0.0
        return self.fine_hz_per_code * fine_codes_per_count(self.fine_gain) \
            / self.kdco_hz_per_count

    def tuning(self, f_hz) -> np.ndarray:
        """T(s) = H_tune(s) + rho H_fine(s) (1 - M(e^{sT})): the ring's response to a count, both
        paths, against K_DCO (H_tune alone with no fine path); the fine code comes at the DAC
        level's edge."""
        f = np.asarray(f_hz, dtype=float)
        h = self.tune(f)
        if not self.fine_on:
            return h
        mz = fine_model_z(f, self.fref_hz, self.fine_s1, self.fine_s2)
        return h + self.rho * self.fine_tune(f) * (1.0 - mz)

    def gain(self, f_hz) -> np.ndarray:
        """L(s) above (complex): H_tune alone with no fine path, T(s) with it."""
        f = np.asarray(f_hz, dtype=float)
        s = 2j * np.pi * f
        t = self.tref
        if not self.fine_on:
            return (2.0 * self.k_step * k_bb(self.sigma_s) * self.fref_hz
                    * self.kdco_hz_per_count * self.tune(f) * np.exp(-s * self.latency * t)
                    * (1.0 - np.exp(-s * t)) / (self.f_out * s ** 2))
        return (2.0 * self.k_step * k_bb(self.sigma_s) * self.fref_hz * self.kdco_hz_per_count
                * self.tuning(f) * np.exp(-s * self.latency * t) * (1.0 - np.exp(-s * t))
                / (self.f_out * s ** 2))

    def vco_to_ring(self, f_hz) -> np.ndarray:
        """A ring-side perturbation (its free-running TIE) to the ring's TIE under the loop's
        correction, before realignment: 1 / (1 + L)."""
        return 1.0 / (1.0 + self.gain(f_hz))

    def detector_to_ring(self, f_hz) -> np.ndarray:
        """The detector's input-referred timing noise to the ring's TIE through the loop's
        correction, before realignment: -L / ((1 - e^{-sT}) (1 + L))."""
        f = np.asarray(f_hz, dtype=float)
        lg = self.gain(f)
        acc = 1.0 - np.exp(-2j * np.pi * f * self.tref)
        return -lg / (acc * (1.0 + lg))

    def vco_transfer(self, f_hz) -> np.ndarray:
        """A slow ring-side perturbation to the output TIE at the N edges: h_rl_edges / (1 + L)
        (the l = 0 term of realigned_psd; output_noise adds the folded terms)."""
        return h_rl_edges(f_hz, self.tref, self.n_div) * self.vco_to_ring(f_hz)

    def detector_transfer(self, f_hz) -> np.ndarray:
        """The detector's timing noise to the output TIE at the N edges (the l = 0 term): at low
        frequency an offset moves the output by (N - 1) / (2 N) of it, the mean of the edges'
        n / N of the cycle's ramp."""
        return h_rl_edges(f_hz, self.tref, self.n_div) * self.detector_to_ring(f_hz)

    def tracking(self, f_hz) -> np.ndarray:
        lg = self.gain(f_hz)
        return lg / (1.0 + lg)

    def bandwidth_hz(self) -> float:
        """-3 dB frequency of the tracking response (first fall below 1/sqrt(2) of its DC value)."""
        f = np.logspace(2, math.log10(0.5 * self.fref_hz), 2000)
        mag = np.abs(self.tracking(f))
        below = np.nonzero(mag < mag[0] / math.sqrt(2.0))[0]
        if below.size == 0:
            raise ModelError("the tracking response does not fall 3 dB below fref / 2")
        i = int(below[0])
        lf = np.interp(mag[0] / math.sqrt(2.0), [mag[i], mag[i - 1]],
                       [math.log(f[i]), math.log(f[i - 1])])
        return float(math.exp(lf))


# ----------------------------------------------------------------------------- noise sources
#
# Each source is a one-sided PSD of the free-running ring's TIE, S_x(f) in s^2/Hz (a ring-side
# perturbation), or of the detector's timing noise. L(f) = 10 log10((2 pi f_out)^2 S_x / 2).

def _psd_values(x, name: str) -> np.ndarray:
    """A PSD's values as floats, refused unless every one is finite and >= 0."""
    a = np.asarray(x, dtype=float)
    if a.size == 0 or not np.isfinite(a).all() or (a < 0).any():
        raise ModelError(f"{name}: a PSD needs finite values >= 0")
    return a


def _positive(x: float, name: str) -> float:
    if not (isinstance(x, (int, float, np.floating, np.integer)) and math.isfinite(x) and x > 0):
        raise ModelError(f"{name} must be a positive number, not {x!r}")
    return float(x)


def tie_from_phase_psd(s_phi, f_out: float) -> np.ndarray:
    """S_x = S_phi / (2 pi f_out)^2."""
    return np.asarray(s_phi, dtype=float) / (2.0 * np.pi * f_out) ** 2


def tie_from_freq_psd(f_hz, s_f, f_out: float) -> np.ndarray:
    """A frequency noise S_f (Hz^2/Hz) of the ring as a TIE PSD: S_f / (f_out^2 (2 pi f)^2)."""
    f = np.asarray(f_hz, dtype=float)
    if f.size == 0 or not np.isfinite(f).all() or (f <= 0).any():
        raise ModelError("the offset frequencies must be finite and positive")
    sf = _psd_values(s_f, "S_f")
    try:
        fits = np.broadcast_shapes(f.shape, sf.shape) == f.shape
    except ValueError:
        fits = False
    if not fits:
        raise ModelError(f"S_f of shape {sf.shape} does not fit the frequencies' {f.shape}")
    return sf / (_positive(f_out, "f_out") ** 2 * (2.0 * np.pi * f) ** 2)


def ring_phase_psd(f_hz, gamma_q, s_white, s_total_fn, n_nodes: int) -> np.ndarray:
    """The ring's phase noise S_phi(f) (rad^2/Hz, one-sided) from the impulse sensitivity function
    and the current noise at the cycle's bias points (Hajimiri-Lee, cyclostationary form).

    gamma_q: the ISF in rad per coulomb at M phases evenly over one cycle; s_white: the white
    current noise (A^2/Hz) into the node at those phases; s_total_fn(f): (M,) the current noise at
    offset f at those phases (white and flicker). Every ring node is taken as the measured one
    (n_nodes alike, uncorrelated):
      white:   S_phi = n mean(G^2 S_w) / (2 pi f)^2
      flicker: S_phi = n mean(G sqrt(S_fl(f)))^2 / (2 pi f)^2,  S_fl = S_total - S_w >= 0
    (the flicker, slow against the cycle, is weighted by the ISF's mean: Gamma_dc)."""
    f = np.asarray(f_hz, dtype=float)
    g = np.asarray(gamma_q, dtype=float)
    sw = np.asarray(s_white, dtype=float)
    white = n_nodes * float(np.mean(g ** 2 * sw))
    out = np.empty_like(f)
    for i, fi in enumerate(f):
        sfl = np.clip(np.asarray(s_total_fn(fi), dtype=float) - sw, 0.0, None)
        out[i] = white + n_nodes * float(np.mean(g * np.sqrt(sfl))) ** 2
    return out / (2.0 * np.pi * f) ** 2


def dsm_level_psd(f_hz, fref_hz: float) -> np.ndarray:
    """The second-order modulator's error in DAC levels, one-sided (level^2/Hz): uniform error of
    variance 1/12 a sample, shaped by (1 - z^-1)^2 and held for a reference cycle (sinc)."""
    f = np.asarray(f_hz, dtype=float)
    shape = (2.0 * np.sin(np.pi * f / fref_hz)) ** 4
    return 2.0 / fref_hz / 12.0 * shape * np.sinc(f / fref_hz) ** 2


def fine_code_psd(f_hz, fref_hz: float) -> np.ndarray:
    """The fine code's own quantisation in fine codes, one-sided (code^2/Hz): FinePath's floor
    leaves an error uniform over one code (variance 1/12, its mean of -1/2 code a static offset
    that the integral path takes up), white from edge to edge (the code's fraction moves with
    every step of x), held for a reference cycle (sinc) and not shaped: it reaches VDDR through
    fdac's transfer alone. The modulator's own error does not pass the fine path, which reads the
    modulator's input, not its output: that error still reaches VDDR only through the DAC level
    and the slow path (`dsm_level_psd`)."""
    f = np.asarray(f_hz, dtype=float)
    return 2.0 / fref_hz / 12.0 * np.sinc(f / fref_hz) ** 2


def detector_tie_psd(sigma_s: float, fref_hz: float) -> float:
    """White timing noise sampled once a reference cycle, one-sided: 2 sigma^2 / fref (its
    integral from 0 to fref / 2 is sigma^2)."""
    if not (math.isfinite(sigma_s) and sigma_s >= 0):
        raise ModelError(f"the detector's rms timing noise must be >= 0, not {sigma_s!r}")
    return 2.0 * sigma_s ** 2 / _positive(fref_hz, "fref_hz")


BB_QUANT = math.pi / 2.0 - 1.0     # a +-1 decision on Gaussian input: the part of its variance
                                  # that the linear gain 2 K_bb does not carry, referred to the
                                  # input: (pi / 2 - 1) sigma^2


def accumulated_jitter(f_hz, s_x, tref: float, loop: Loop | None = None) -> float:
    """rms of the error accumulated over one reference cycle, e_k = x(t) - x(t - T), of a TIE PSD
    (s^2/Hz): sqrt(integral S_x |1 - e^{-j 2 pi f T}|^2 / |1 + L|^2 df), trapezoid in f."""
    f = np.asarray(f_hz, dtype=float)
    w = np.abs(1.0 - np.exp(-2j * np.pi * f * tref)) ** 2
    if loop is not None:
        w = w / np.abs(1.0 + loop.gain(f)) ** 2
    return float(math.sqrt(np.trapezoid(np.asarray(s_x) * w, f)))


def l_dbc(s_x, f_out: float) -> np.ndarray:
    """SSB phase noise (dBc/Hz) of a TIE PSD: 10 log10((2 pi f_out)^2 S_x / 2) (L(f) = S_phi / 2,
    S_phi the one-sided phase PSD; a zero reads as -3000 dBc/Hz)."""
    sx = _psd_values(s_x, "S_x")
    return 10.0 * np.log10(np.maximum((2.0 * np.pi * _positive(f_out, "f_out")) ** 2 * sx / 2.0,
                                      1e-300))


def output_noise(loop: Loop, f_hz, vco_sources: dict[str, np.ndarray],
                 det_psd) -> dict[str, np.ndarray]:
    """Output TIE PSD (s^2/Hz, one-sided, over the N edges of every reference cycle) by source:
    each ring-side source under the loop (vco_to_ring), the detector's own timing noise det_psd
    (one-sided, s^2/Hz on f_hz, or a constant) and the bang-bang quantisation (BB_QUANT x
    loop.sigma_s^2, sampled white) through the loop's correction (detector_to_ring), each then
    realigned in the discrete form (realigned_psd, its aliases read from the same grid).
    vco_sources: name -> free-running TIE PSD on f_hz; f_hz must reach 10 fref."""
    f = np.asarray(f_hz, dtype=float)
    hv = np.abs(loop.vco_to_ring(f)) ** 2
    hd = np.abs(loop.detector_to_ring(f)) ** 2

    def realigned(s_ring):
        return realigned_psd(f, f, s_ring, loop.tref, loop.n_div)

    out = {name: realigned(np.asarray(s, dtype=float) * hv) for name, s in vco_sources.items()}
    out["detector"] = realigned(np.broadcast_to(np.asarray(det_psd, dtype=float), f.shape) * hd)
    out["bang-bang quantisation"] = realigned(
        detector_tie_psd(math.sqrt(BB_QUANT) * loop.sigma_s, loop.fref_hz) * hd)
    return out


def detector_sigma(f_hz, vco_total, det_sigma_s: float, loop: Loop, rounds: int = 200,
                   tol: float = 1e-4) -> float:
    """The rms error at the detector's input in lock: sigma_e^2 = det_sigma^2 + the one-cycle
    accumulated TIE of the ring-side sources under the loop, whose gain (K_bb = 1 / (sqrt(2 pi)
    sigma_e)) depends on sigma_e itself. The fixed point is found by iteration from the smallest
    sigma_e the sources allow (the detector's own noise and the accumulation left by an infinitely
    fast loop, none): the locked loop's operating point. A loop started from the open-loop sigma
    can settle at a second, larger fixed point where a weak loop leaves the slow noise in; the
    lower one is the one a loop that has locked keeps. Returns sigma_e (s), left in loop.sigma_s;
    raises ModelError when the iteration does not settle."""
    sig = det_sigma_s if det_sigma_s > 0 else 1e-15
    for _ in range(rounds):
        loop.sigma_s = sig
        new = math.sqrt(det_sigma_s ** 2
                        + accumulated_jitter(f_hz, vco_total, loop.tref, loop) ** 2)
        if abs(new - sig) <= tol * new:
            loop.sigma_s = new
            return new
        sig = new
    raise ModelError(f"the detector's input jitter did not settle in {rounds} rounds "
                     f"(last {sig * 1e12:.4g} ps)")


# ============================================================================================
# Part 4: time-domain runs of the plant: acquisition and lock, a reference step, supply ripple

def run_acquisition(plant: Plant, band: int, preset: int, k_step: int, pkg: dict[str, int],
                    max_cycles: int = 20000, latency: int = 1, x_register: bool = True) -> dict:
    """The logic's S_ACQ and S_TRACK (rtl/seq.sv, lockdet.sv) around the plant, realignment on.

    The accumulator starts at the trim's preset; each cycle the detector decides on the plant's
    edge and the decision reaches the accumulator `latency` edges later (1: the resampling
    flip-flop), and the modulator registers the code from before the edge's update, so that a
    decision moves the DAC two edges later without x_register; with x_register (rtl/mdll_ctrl.sv,
    the product's controller) the modulator's input is a register of its own: three edges;
    for the first ACQ_BLANK decisions after the load the step is 0 and the reversals do not count
    (the logic reloads the preset: the closing transient of the tuning path and the regulator is
    not integrated; the modulator runs at the preset), each of them still the reference of the
    next reversal; then the step is K << gear, the gear starting at ACQ_SHIFT and dropping by one
    after ACQ_FLIPS reversals of the decision; at gear 0 the lock watch opens windows of
    LOCK_WINDOW_CYCLES:
    lock when |early - W/2| <= LOCK_BALANCE and the code's span is at most LOCK_SPAN_CODES.
    In tracking, LOL_RUN_CYCLES equal decisions in a row re-enter acquisition from the present
    code two edges later (lockdet's pulse, then seq): the gear back at ACQ_SHIFT, no load, no
    blanking, the windows ended until the gear is at 0 again (rtl/seq.sv's re-acquisition).
    The modulator (Dsm2, bit-exact) turns the code into the plant's DAC level.
    Returns {"cycles_to_lock", "cycles_to_track", "codes", "reacquisitions"}."""
    shift, flips_n = pkg_value(pkg, "ACQ_SHIFT"), pkg_value(pkg, "ACQ_FLIPS")
    blank = pkg_value(pkg, "ACQ_BLANK")
    run_n = pkg_value(pkg, "LOL_RUN_CYCLES")
    win = pkg_value(pkg, "LOCK_WINDOW_CYCLES")
    bal = pkg_value(pkg, "LOCK_BALANCE")
    span_max = pkg_value(pkg, "LOCK_SPAN_CODES")
    codes_lvl = pkg_value(pkg, "LEVEL_CODES")
    lo = pkg_value(pkg, "TRIM_LO_LEVEL") * codes_lvl
    hi = pkg_value(pkg, "TRIM_HI_LEVEL") * codes_lvl + 15
    code = int(preset)
    dsm = Dsm2(level0=min(max((code + codes_lvl // 2) // codes_lvl, 0), 14))
    x_reg = code
    pending: list[int] = []
    gear, flips, prev = shift, 0, None
    track_at = None
    w_early, w_codes = 0, []
    run, reenter, reacq = 0, 0, 0     # the run in tracking, edges to the re-entry, re-entries
    codes = [code]
    for cyc in range(max_cycles):
        # edge cyc: the cycle that ends here ran at the level registered at the last edge; the
        # detector decides; the modulator registers the code before this edge's update; the
        # accumulator takes the decision of `latency` edges before
        pending.append(plant.reference_cycle(band, dsm.level, 1))
        dsm.step(x_reg if x_register else code)
        x_reg = code
        if len(pending) <= latency:
            codes.append(code)
            continue
        d = pending.pop(0)
        if blank > 0:
            # rtl/seq.sv's blanking: acc_load held, the code stays at the preset, no reversal
            # counted; the decision is still the one the next is compared with
            blank -= 1
            prev = d
            codes.append(code)
            continue
        step = k_step << gear
        code = max(lo, code - step) if d else min(hi, code + step)
        codes.append(code)
        if track_at is None:
            if prev is not None and d != prev:
                flips += 1
                if flips == flips_n:
                    gear, flips = gear - 1, 0
            prev = d
            if gear == 0:
                track_at = cyc + 1
                run = 1
        elif reenter:
            reenter -= 1
            if reenter == 0:
                gear, flips, track_at, prev = shift, 0, None, d
                reacq += 1
        else:
            run = run + 1 if d == prev else 1
            prev = d
            if run >= run_n:
                # lockdet's run pulse at the next edge, seq's re-entry at the one after
                reenter, w_early, w_codes = 2, 0, []
                continue
            w_early += d
            w_codes.append(code)
            if len(w_codes) == win:
                if abs(w_early - win / 2) <= bal and max(w_codes) - min(w_codes) <= span_max:
                    return {"cycles_to_lock": cyc + 1, "cycles_to_track": track_at,
                            "codes": codes, "reacquisitions": reacq}
                w_early, w_codes = 0, []
    raise ModelError(f"the plant did not lock within {max_cycles} cycles (band {band}, "
                     f"K = {k_step})")


def lock_time(dco: DcoTable, fref_hz: float, pkg: dict[str, int], soft_start_s: float,
              jitter_ps: float, tuning_pole_hz: float, tuning_poles: int = 1, seed: int = 1,
              n_div: int = 8, x_register: bool = True,
              noise_s: np.ndarray | None = None, max_cycles: int = 20000) -> dict:
    """Time from reset release to the lock flag, as the logic sequences it (rtl/seq.sv):
    BIAS_CYCLES; the soft start, SOFTSTART_CYCLES or the regulator's measured soft start where
    that is longer (the band search would otherwise count a ring still ramping); the band search's
    windows of BAND_SETTLE_CYCLES + BAND_WINDOW_CYCLES; the gain trim's two windows of
    BAND_SETTLE_CYCLES + TRIM_WINDOW_CYCLES and its 21 cycles of division; then the acquisition
    and the lock watch on the plant (white jitter_ps, plus a coloured series noise_s where given),
    the plant's tuning path starting from the trim's last cycles at MID_LEVEL. A trim count can
    come out one above its floor (the counter's phase at the window's start), which moves the
    preset by up to half a level: the acquisition runs for each of the four outcomes of the two
    counts and the longest is taken. Returns the parts in cycles and the total in seconds."""
    tref = 1.0 / fref_hz
    bs, gt, parts = _calibration(dco, fref_hz, pkg, soft_start_s, n_div)
    worst = None
    for extra in ((0, 0), (1, 0), (0, 1), (1, 1)):
        g = gain_trim(dco, bs["band"], fref_hz, pkg, n_div, extra) if extra != (0, 0) else gt
        if g["fail"]:
            continue
        plant = Plant(fref_hz, dco, n_div=n_div, jitter_ps=jitter_ps, seed=seed,
                      tuning_pole_hz=tuning_pole_hz, tuning_poles=tuning_poles, noise_s=noise_s)
        # the trim's divisions run with the DAC back at MID_LEVEL and the ring free: the tuning
        # path starts the acquisition from there
        for _ in range(TRIM_DIV_CYCLES):
            plant.reference_cycle(bs["band"], pkg_value(pkg, "MID_LEVEL"), 0)
        acq = run_acquisition(plant, bs["band"], g["preset"], g["k"], pkg,
                              max_cycles=max_cycles, x_register=x_register)
        if worst is None or acq["cycles_to_lock"] > worst[1]["cycles_to_lock"]:
            worst = (g, acq, extra)
    g, acq, extra = worst
    parts = dict(parts, acquisition_and_lock=acq["cycles_to_lock"])
    total = sum(parts.values())
    return {"cycles": parts, "total_cycles": total, "lock_s": total * tref, "band": bs["band"],
            "k": g["k"], "preset": g["preset"], "acq": acq, "extra_counts": extra}


def linear_dco(f_center_hz: float, kdco_hz_per_count: float, level0: float = 7.0) -> DcoTable:
    """A table of one straight tuning line (every band alike): f = f_center at level0, slope
    kdco_hz_per_count x LEVEL_CODES a level."""
    lv = np.arange(N_LEVELS) - level0
    row = f_center_hz + kdco_hz_per_count * LEVEL_CODES * lv
    return DcoTable(np.tile(row, (N_BANDS, 1)))


def code_after_step(kdco_hz_per_count: float | None = None, fref_hz: float | None = None,
                    k_step: int | None = None, n_div: int = 8, step_frac: float = 1e-3,
                    n_cycles: int = 30, jitter_ps: float = 0.3, tuning_pole_hz: float = 2e6,
                    tuning_poles: int = 1, latency: int = 1, settle_cycles: int = 64,
                    seed: int = 1, code0: float | None = None, hz_per_count: float | None = None,
                    rel_step: float | None = None) -> np.ndarray:
    """The integral code's trajectory (18-bit accumulator codes) over n_cycles reference cycles
    after the reference frequency steps by step_frac, as the time-domain plant predicts it.

    The ring is a straight tuning line through N x fref at level 7 with kdco_hz_per_count (the
    loop's measured ring gain per accumulator count); the loop (accumulator step k_step, the
    decision taken `latency` edges later, the bit-exact modulator registering the code from before
    each edge's update, the tuning path as tuning_poles equal poles at tuning_pole_hz: fit them to
    the measured IOUT -> VDDR transfer) first runs settle_cycles at fref, locked at level 7; the
    last of them ends at edge 0, after which the reference period is 1 / (fref (1 + step_frac)).
    Returns n_cycles + 1 codes: entry k is the code that the update at reference edge k produced
    (k = 0 the step's own edge), as bench loop logs the transistor run's; with code0 the
    trajectory is shifted to start at that code. With a noiseless detector the bang-bang loop
    slews by k_step a cycle; jitter_ps spreads the decisions near balance (the transistor run is
    noiseless: a small jitter stands for the edge's interpolation in the transistor run).
    hz_per_count and rel_step are other names of kdco_hz_per_count and step_frac."""
    kdco = kdco_hz_per_count if kdco_hz_per_count is not None else hz_per_count
    step = rel_step if rel_step is not None else step_frac
    if kdco is None or fref_hz is None or k_step is None:
        raise ModelError("code_after_step needs the ring gain, fref and the step K")
    if kdco <= 0 or k_step < 1 or n_cycles < 1 or fref_hz <= 0:
        raise ModelError("code_after_step needs kdco > 0, fref > 0, k_step >= 1, n_cycles >= 1")
    dco = linear_dco(n_div * fref_hz, kdco)
    if (dco.f_hz <= 0).any():
        raise ModelError("the tuning line reaches zero frequency inside the DAC range")
    plant = Plant(fref_hz, dco, n_div=n_div, jitter_ps=jitter_ps, seed=seed,
                  tuning_pole_hz=tuning_pole_hz, tuning_poles=tuning_poles)
    code = 7 * LEVEL_CODES
    dsm = Dsm2(level0=7)
    pending: list[int] = []
    codes: list[int] = []
    lo, hi = 2 * LEVEL_CODES, 12 * LEVEL_CODES + 15
    for cyc in range(settle_cycles + n_cycles):
        if cyc == settle_cycles:
            plant.fref_hz = fref_hz * (1.0 + step)
        pending.append(plant.reference_cycle(0, dsm.level, 1))
        dsm.step(code)
        if len(pending) > latency:
            d = pending.pop(0)
            code = max(lo, code - k_step) if d else min(hi, code + k_step)
        if cyc >= settle_cycles - 1:
            codes.append(code)
    out = np.array(codes, dtype=float)
    if code0 is not None:
        out = out - out[0] + float(code0)
    return out


def supply_tie_pp(fm_hz: float, df_amp_hz: float, f_out: float, n_div: int, tref: float,
                  n_phases: int = 8, min_cycles: int = 64, df_phase: float = 0.0,
                  buf_s: float = 0.0, ref_s: float = 0.0) -> float:
    """Peak-to-peak TIE (s) of the realigned ring's output edges under a rail ripple
    cos(2 pi fm t + theta) that moves the ring's frequency by df_amp cos(2 pi fm t + theta +
    df_phase) (the ripple through the regulator, the ring's supply gain and the loop's
    correction), the output buffer's delay by buf_s cos(2 pi fm t + theta) and the reference
    path's delay by ref_s cos(2 pi fm t + theta) (both quasi-static: their delays are far below a
    ripple period; s, positive = later).

    Every reference edge replaces the ring's (beta = 1), so the n-th ring edge after the reference
    edge at t_k lands late by -(1 / f_out) integral_{t_k}^{t_k + n / f_out} df dt (n = 0..N-1;
    the N-th is the next reference edge). The reference path's delay at t_k moves the injected
    edge, and the realignment holds that shift for the N edges that follow it (the hold whose
    transfer is D(f) / N, edge_mean: equation (2)'s H_REF / N over N edges); the buffer's delay
    adds at each output edge's own time t_k + n / f_out. Edges over at least two ripple periods (and min_cycles reference cycles) and
    n_phases starting phases theta (a ripple locked to the reference would see one phase only)
    are taken; the greatest peak-to-peak is returned."""
    vals = (fm_hz, df_amp_hz, df_phase, buf_s, ref_s)
    if not all(math.isfinite(float(x)) for x in vals):
        raise ModelError("the ripple's figures must be finite")
    if fm_hz <= 0 or df_amp_hz < 0:
        raise ModelError("the ripple needs fm > 0 and an amplitude >= 0")
    n_ref = max(min_cycles, int(math.ceil(2.0 / (fm_hz * tref))) + 1)
    k = np.arange(n_ref)[:, None]
    n = np.arange(n_div)[None, :]
    t_k = k * tref
    t_kn = t_k + n / f_out
    w = 2.0 * math.pi * fm_hz
    worst = 0.0
    for th in np.arange(n_phases) * 2.0 * math.pi / n_phases:
        ph = th + df_phase
        dt = -(df_amp_hz / (w * f_out)) * (np.sin(w * t_kn + ph) - np.sin(w * t_k + ph))
        dt = dt + buf_s * np.cos(w * t_kn + th) + ref_s * np.cos(w * t_k + th) * np.ones_like(n)
        worst = max(worst, float(dt.max() - dt.min()))
    return worst


# ============================================================================================
# Part 5: from block measurements to the model's inputs

def dco_from_scan(bands, vddr_pts, f_hz, vddr_of_level) -> DcoTable:
    """The tuning table from a ring scan: f_hz[i, j] at bands[i] and VDDR vddr_pts[j] (at least
    two bands and two voltages), and VDDR at each DAC level 0..14 (from the tuning path).

    The bank adds the same capacitance with each band code, so at each VDDR the period is fitted
    as a line in the band code (least squares); the line's two coefficients are interpolated
    linearly in VDDR (and extrapolated for levels outside the scanned voltages)."""
    b = np.asarray(bands, dtype=float)
    v = np.asarray(vddr_pts, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    vl = np.asarray(vddr_of_level, dtype=float)
    if f.shape != (b.size, v.size) or b.size < 2 or v.size < 2 or vl.shape != (N_LEVELS,):
        raise ModelError(f"a scan of {b.size} bands x {v.size} voltages needs f of that shape "
                         f"(got {f.shape}) and {N_LEVELS} levels' VDDR (got {vl.shape})")
    if not np.isfinite(f).all() or (f <= 0).any() or (np.diff(v) <= 0).any():
        raise ModelError("the scan holds a frequency that is not positive, or VDDR not rising")
    coef = np.array([np.polyfit(b, 1.0 / f[:, j], 1) for j in range(v.size)])   # (V, 2)
    slope = np.array([np.polyval(np.polyfit(v, coef[:, k], 1), vl) for k in range(2)])
    period = slope[1][None, :] + slope[0][None, :] * np.arange(N_BANDS)[:, None]
    if (period <= 0).any():
        raise ModelError("the period line goes through zero within the table")
    return DcoTable(1.0 / period)


def dco_with_bands(table: DcoTable, bands, vddr_pts, f_hz, vddr_of_level,
                   scale_rest: bool = False) -> DcoTable:
    """The table with the rows of `bands` replaced by their own measurement: f_hz[i, j] at
    VDDR vddr_pts[j], linear in VDDR between the points (extrapolated beyond them), at each
    level's VDDR. scale_rest: every other row is scaled by the mean ratio of the measured rows to
    the rows they replace (a coarse table from the ring's core, corrected to the ring with its
    taps)."""
    v = np.asarray(vddr_pts, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    vl = np.asarray(vddr_of_level, dtype=float)
    if f.shape != (len(bands), v.size) or v.size < 2 or (np.diff(v) <= 0).any():
        raise ModelError("a band measurement needs f of shape (bands, voltages), VDDR rising")
    if not np.isfinite(f).all() or (f <= 0).any():
        raise ModelError("a band measurement holds a frequency that is not positive")
    out = table.f_hz.copy()
    rows = [int(b) for b in bands]
    for i, b in enumerate(rows):
        out[b] = np.polyval(np.polyfit(v, f[i], 1), vl)
    if scale_rest:
        ratio = float(np.mean(out[rows] / table.f_hz[rows]))
        rest = [b for b in range(N_BANDS) if b not in rows]
        out[rest] = table.f_hz[rest] * ratio
    return DcoTable(out)


def fit_tuning_poles(f_hz, h, max_order: int = 4) -> tuple[int, float]:
    """n equal real poles at f_p matching a measured low-pass transfer h(f) (complex, any scale):
    the -3 dB frequency of |h / h(f_low)| fixes f_p = f_3dB / sqrt(2^(1/n) - 1) for each n, and n
    is the one whose |H| at 4 f_3dB lies nearest (in dB) to the measurement."""
    f = np.asarray(f_hz, dtype=float)
    mag = np.abs(np.asarray(h)) / abs(h[0])
    below = np.nonzero(mag < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the tuning transfer does not fall 3 dB within the measured range")
    i = int(below[0])
    f3 = math.exp(np.interp(1.0 / math.sqrt(2.0), [mag[i], mag[i - 1]],
                            [math.log(f[i]), math.log(f[i - 1])]))
    f4 = 4.0 * f3
    if f4 > f[-1]:
        raise ModelError("the tuning transfer is not measured up to four times its bandwidth")
    m4 = math.exp(np.interp(math.log(f4), np.log(f), np.log(mag)))
    best = None
    for n in range(1, max_order + 1):
        fp = f3 / math.sqrt(2.0 ** (1.0 / n) - 1.0)
        model = (1.0 + (f4 / fp) ** 2) ** (-n / 2.0)
        err = abs(20.0 * math.log10(model / m4))
        if best is None or err < best[0]:
            best = (err, n, fp)
    return best[1], float(best[2])


def ring_tie_psd(f_hz, f0_hz: float, gamma_at_bias, noise_f_hz, noise_a2, n_nodes: int = 10
                 ) -> np.ndarray:
    """The free-running ring's TIE PSD (s^2/Hz) from the ISF (rad/C at the bias points) and the
    node's current noise at those points (noise_a2: (M, F) A^2/Hz on noise_f_hz), by
    ring_phase_psd: the white level is the noise at the carrier f0, the flicker the excess over
    it at each offset (log-log interpolation in frequency)."""
    nf = np.log(np.asarray(noise_f_hz, dtype=float))
    s = np.log(np.asarray(noise_a2, dtype=float))

    def at(fx):
        return np.exp(np.array([np.interp(math.log(fx), nf, row) for row in s]))

    s_phi = ring_phase_psd(f_hz, gamma_at_bias, at(f0_hz), at, n_nodes)
    return tie_from_phase_psd(s_phi, f0_hz)


def interp_loglog(f_hz, f_pts, y_pts) -> np.ndarray:
    """y(f) interpolated linearly in log f and log y (positive y), held beyond the ends."""
    return np.exp(np.interp(np.log(np.asarray(f_hz, dtype=float)), np.log(f_pts),
                            np.log(np.asarray(y_pts, dtype=float))))


SUPPLY_RIPPLE_V = 0.010          # 20 mVpp on the 1.8 V rail: 10 mV amplitude
SUPPLY_F = (100e3, 50e6, 8)      # the sweep: 100 kHz to 50 MHz, points a decade


def supply_points(f_lo: float = SUPPLY_F[0], f_hi: float = SUPPLY_F[1],
                  per_decade: int = SUPPLY_F[2]) -> np.ndarray:
    """Ripple frequencies evenly in log f from f_lo to f_hi inclusive, per_decade a decade."""
    n = int(math.ceil(math.log10(f_hi / f_lo) * per_decade)) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


def supply_dj(loop: Loop, kv_hz_per_v: float, supply_f_hz, supply_h, fm_hz=None,
              ripple_v: float = SUPPLY_RIPPLE_V, buf_s_per_v: float = 0.0,
              ref_s_per_v: float = 0.0) -> list[tuple[float, float]]:
    """Peak-to-peak TIE (s) added by a sine of amplitude ripple_v on the rail at each fm:
    VDDR moves by ripple_v H_supply(fm) (the tuning path's measured transfer, VDD to VDDR,
    complex), the ring's frequency by kv_hz_per_v times that, the loop takes off 1 / (1 + L(fm))
    of it (complex); the output buffer's delay moves by buf_s_per_v ripple_v and the reference
    path's by ref_s_per_v ripple_v, in phase with the rail (their quasi-static sensitivities to
    VDD, s/V). supply_tie_pp gives the output edges' peak-to-peak with the three in their
    phases. Returns [(fm, pp)]."""
    fm = supply_points() if fm_hz is None else np.asarray(fm_hz, dtype=float)
    sf = np.asarray(supply_f_hz, dtype=float)
    sh = np.asarray(supply_h, dtype=complex)
    if sf.shape != sh.shape or sf.size < 2:
        raise ModelError("the supply transfer needs matching frequency and value vectors")
    hs = interp_loglog(fm, sf, np.abs(sh))
    lf = np.log(np.clip(fm, sf[0], sf[-1]))
    ph = np.interp(lf, np.log(sf), np.unwrap(np.angle(sh)))
    corr = 1.0 / (1.0 + loop.gain(fm))
    out = []
    for fi, h, p, c in zip(fm, hs, ph, corr):
        d = kv_hz_per_v * ripple_v * h * np.exp(1j * p) * c
        out.append((float(fi), supply_tie_pp(fi, float(abs(d)), loop.f_out, loop.n_div,
                                             loop.tref, df_phase=float(np.angle(d)),
                                             buf_s=buf_s_per_v * ripple_v,
                                             ref_s=ref_s_per_v * ripple_v)))
    return out


K_BOLTZMANN = 1.380649e-23
GAMMA_CHANNEL = 1.0      # channel-noise factor of a short device (2/3 long-channel): the larger


def detector_sigma_pair(gm_s, temp_c: float, aperture_s: float, slope_v_per_s: float,
                        gamma: float = GAMMA_CHANNEL) -> float:
    """Timing noise (s rms) of the first flip-flop's decision from its input devices (the pfet
    pairs of both crossing comparators): each device's channel noise 4 k T gamma / gm (V^2/Hz at
    the gate) over the decision's noise bandwidth 1 / (2 aperture), against the differential
    slope of the pairs at their crossing."""
    if slope_v_per_s <= 0 or aperture_s <= 0 or any(g <= 0 for g in gm_s):
        raise ModelError("the detector's gm, aperture and the ring's slope must be positive")
    t_k = temp_c + 273.15
    s_v = sum(4.0 * K_BOLTZMANN * t_k * gamma / g for g in gm_s)
    return math.sqrt(s_v / (2.0 * aperture_s)) / slope_v_per_s


def folded_psd(f_hz, psd, fs_hz: float, n_fold: int = 40) -> tuple[np.ndarray, np.ndarray]:
    """A continuous one-sided PSD sampled at fs: its aliases folded into 0..fs/2,
    S_s(f) = sum over m of S(m fs + f) + S((m + 1) fs - f), on a grid of 512 points (log-log
    interpolation of the given PSD, zero beyond its last point)."""
    f = np.asarray(f_hz, dtype=float)
    p = np.asarray(psd, dtype=float)
    fg = np.linspace(fs_hz / 1024, fs_hz / 2, 512)
    lf, lp = np.log(f), np.log(np.maximum(p, 1e-300))

    def at(x):
        return np.where(x <= f[-1], np.exp(np.interp(np.log(x), lf, lp)), 0.0)

    out = np.zeros_like(fg)
    for m in range(n_fold):
        out += at(m * fs_hz + fg) + at((m + 1) * fs_hz - fg)
    return fg, out


def noise_series(fg_hz, psd_one_sided, fs_hz: float, n: int, seed: int = 1) -> np.ndarray:
    """A real Gaussian series of n samples at fs with the given one-sided PSD on 0..fs/2 (s^2/Hz),
    from a seeded generator: spectral amplitudes N sqrt(S df / 4) (g1 + j g2) through an inverse
    real FFT, so that the variance is the integral of S from fs / n to fs / 2."""
    if n < 4:
        raise ModelError("a noise series needs at least 4 samples")
    rng = np.random.default_rng(seed)
    n2 = 1 << int(math.ceil(math.log2(n)))
    fk = np.arange(n2 // 2 + 1) * fs_hz / n2
    df = fs_hz / n2
    sk = np.interp(fk, np.asarray(fg_hz, dtype=float), np.asarray(psd_one_sided, dtype=float))
    sk[0] = 0.0
    z = n2 * np.sqrt(sk * df / 4.0) * (rng.standard_normal(fk.size)
                                       + 1j * rng.standard_normal(fk.size))
    z[-1] = z[-1].real * math.sqrt(2.0)
    return np.fft.irfft(z, n2)[:n]


# ============================================================================================
# Part 6: the measured tuning path, the fine path and the logic's loop arithmetic, bit for bit
#
# The plant of this part works in VDDR: each path (the DAC level through the post filter, the
# idac's dump into VDDR where it has one, the fine DAC's code through the regulator's feedback
# node) is a continuous-time transfer fitted to the block's .ac (`fit_transfer`), run exactly
# (`LtiPath`: its input held between reference edges, the matrix exponential of each held
# interval, a pure delay as a shift of the input's change); the paths' outputs add on VDDR and
# the ring's frequency is f_lock + kv (VDDR - VDDR at the lock level), kv in Hz/V.

@dataclass
class TransferFit:
    """H(s) = e^{-s delay} N(s_n) / D(s_n), s_n = s / (2 pi f_norm); num, den in ascending powers
    of s_n (den[0] = 1). Units of H are the measured transfer's (V/A, V a level, V a code)."""
    num: np.ndarray
    den: np.ndarray
    delay_s: float = 0.0
    f_norm_hz: float = 1e6

    def h(self, f_hz) -> np.ndarray:
        sn = 1j * np.asarray(f_hz, dtype=float) / self.f_norm_hz
        return (np.polyval(self.num[::-1], sn) / np.polyval(self.den[::-1], sn)
                * np.exp(-2j * np.pi * np.asarray(f_hz, dtype=float) * self.delay_s))

    @property
    def dc(self) -> float:
        return float(self.num[0] / self.den[0])

    def poles_hz(self) -> np.ndarray:
        """The poles as complex frequencies (Hz): s / (2 pi)."""
        return np.roots(self.den[::-1]) * self.f_norm_hz

    def zeros_hz(self) -> np.ndarray:
        return np.roots(self.num[::-1]) * self.f_norm_hz if len(self.num) > 1 else np.array([])

    def scaled(self, k: float) -> "TransferFit":
        return TransferFit(self.num * k, self.den.copy(), self.delay_s, self.f_norm_hz)

    def state_space(self) -> tuple[np.ndarray, np.ndarray, np.ndarray, float]:
        """(A, B, C, D) in seconds: x' = A x + B u, y = C x + D u (controllable canonical form
        of N / D in s_n, time scaled by 2 pi f_norm); the delay is not in it."""
        a = np.asarray(self.den, dtype=float) / self.den[-1]
        b = np.zeros(len(a))
        b[:len(self.num)] = np.asarray(self.num, dtype=float) / self.den[-1]
        n = len(a) - 1
        if n < 1:
            raise ModelError("a transfer with no pole has no state")
        d = b[n]                            # direct term (a proper transfer)
        bb = b[:n] - d * a[:n]
        A = np.zeros((n, n))
        A[:-1, 1:] = np.eye(n - 1)
        A[-1, :] = -a[:n]
        B = np.zeros(n)
        B[-1] = 1.0
        w = 2.0 * math.pi * self.f_norm_hz
        return A * w, B * w, bb.copy(), float(d)


def one_pole(dc: float, f_pole_hz: float, delay_s: float = 0.0) -> TransferFit:
    """dc / (1 + s / (2 pi f_pole)) e^{-s delay}."""
    return TransferFit(np.array([float(dc)]), np.array([1.0, 1e6 / f_pole_hz]), delay_s, 1e6)


def _sk_fit(sn, h, n_poles, n_zeros, iters):
    den = np.zeros(n_poles + 1)
    den[0] = 1.0
    wprev = np.ones(sn.size)
    hm = np.abs(h)
    for _ in range(iters):
        w = 1.0 / (wprev * hm)
        cols = [sn ** k for k in range(n_zeros + 1)] + [-h * sn ** k
                                                         for k in range(1, n_poles + 1)]
        m = np.stack(cols, axis=1) * w[:, None]
        rhs = h * w
        mr = np.concatenate([m.real, m.imag])
        rr = np.concatenate([rhs.real, rhs.imag])
        scale = np.linalg.norm(mr, axis=0)
        sol = np.linalg.lstsq(mr / scale, rr, rcond=None)[0] / scale
        num = sol[:n_zeros + 1]
        den = np.concatenate([[1.0], sol[n_zeros + 1:]])
        r = np.roots(den[::-1])
        if (r.real > 0).any():               # reflect an unstable pole into the left half
            r = np.where(r.real > 0, -r.conj(), r)
            p = np.real(np.poly(r))[::-1]
            den = p / p[0]
        wprev = np.abs(np.polyval(den[::-1], sn))
    return num, den


def fit_transfer(f_hz, h, n_poles: int, n_zeros: int = 0, delay_s: float | None = 0.0,
                 f_max_hz: float | None = None, f_norm_hz: float = 1e6, iters: int = 40,
                 delays=None) -> TransferFit:
    """A rational transfer (n_poles, n_zeros, stable) and a pure delay fitted to a measured one
    (complex h on f_hz, any units) by Sanathanan-Koerner iteration on the relative error, up to
    f_max_hz. delay_s None: the delay is chosen from `delays` (default 0 to 200 ns in 2 ns) as the
    one of least rms relative error."""
    f = np.asarray(f_hz, dtype=float)
    hv = np.asarray(h, dtype=complex)
    if f.shape != hv.shape or f.size < 2 * (n_poles + n_zeros) + 2:
        raise ModelError("fit_transfer needs matching f and h with enough points")
    keep = f <= (f_max_hz if f_max_hz is not None else f[-1])
    f, hv = f[keep], hv[keep]
    sn = 1j * f / f_norm_hz

    def one(tau):
        hd = hv * np.exp(2j * np.pi * f * tau)
        num, den = _sk_fit(sn, hd, n_poles, n_zeros, iters)
        fit = TransferFit(num, den, float(tau), f_norm_hz)
        err = float(np.sqrt(np.mean(np.abs(fit.h(f) / hv - 1.0) ** 2)))
        return err, fit

    if delay_s is not None:
        return one(delay_s)[1]
    grid = np.arange(0.0, 201e-9, 2e-9) if delays is None else np.asarray(delays, dtype=float)
    return min((one(t) for t in grid), key=lambda x: x[0])[1]


def fit_error(fit: TransferFit, f_hz, h, f_max_hz: float | None = None) -> float:
    """rms relative error |fit / h - 1| up to f_max_hz."""
    f = np.asarray(f_hz, dtype=float)
    hv = np.asarray(h, dtype=complex)
    k = f <= (f_max_hz if f_max_hz is not None else f[-1])
    return float(np.sqrt(np.mean(np.abs(fit.h(f[k]) / hv[k] - 1.0) ** 2)))


FIT_F_MAX = 60e6                 # the fits reach 60 MHz (docs/runs/model.md run 17)
FIT_ORDERS = [(1, 0), (2, 0), (2, 1), (3, 1), (3, 2), (4, 2), (4, 3), (5, 2), (5, 3)]
FIT_GOOD = 0.01                  # the least order whose rms relative error is below


def fit_path(f_hz, h, f_max_hz: float = FIT_F_MAX) -> tuple[TransferFit, float]:
    """A measured tuning-path transfer fitted (bench model's fits, and bench loop's for the
    agreement): the least order of FIT_ORDERS (poles, zeros; the delay chosen by the fit) whose
    rms relative error up to f_max_hz is under FIT_GOOD, else the best of them: (fit, error)."""
    best = None
    for n_p, n_z in FIT_ORDERS:
        fit = fit_transfer(f_hz, h, n_p, n_z, None, f_max_hz)
        err = fit_error(fit, f_hz, h, f_max_hz)
        if err < FIT_GOOD:
            return fit, err
        if best is None or err < best[1]:
            best = (fit, err)
    return best


class LtiPath:
    """A TransferFit run in time: its input is held between changes (`set_input`, which take
    effect delay_s later), and `advance(t_end)` returns the integral of the output from the last
    time to t_end, exact for the held input (the matrix exponential of [[A, 0, B], [C, 0, D],
    [0, 0, 0]] over each held interval, cached by its length). Starts settled at u0."""

    def __init__(self, fit: TransferFit, u0: float = 0.0, t0: float = 0.0):
        self.fit = fit
        A, B, C, D = fit.state_space()
        n = A.shape[0]
        self._n = n
        m = np.zeros((n + 2, n + 2))
        m[:n, :n] = A
        m[:n, n + 1] = B
        m[n, :n] = C
        m[n, n + 1] = D
        self._m = m
        self._cache: dict[int, np.ndarray] = {}
        self.u = float(u0)
        self.x = -np.linalg.solve(A, B) * self.u
        self.t = float(t0)
        self.delay = float(fit.delay_s)
        self._events: list[tuple[float, float]] = []

    def _phi(self, h: float) -> np.ndarray:
        key = int(round(h * 1e16))
        p = self._cache.get(key)
        if p is None:
            from scipy.linalg import expm
            p = expm(self._m * (key * 1e-16))
            if len(self._cache) < 4096:
                self._cache[key] = p
        return p

    def output(self) -> float:
        A, B, C, D = None, None, self._m[self._n, :self._n], self._m[self._n, self._n + 1]
        return float(C @ self.x + D * self.u)

    def set_input(self, t: float, u: float) -> None:
        self._events.append((float(t) + self.delay, float(u)))

    def _hold(self, h: float) -> float:
        if h <= 0.0:
            return 0.0
        p = self._phi(h)
        n = self._n
        z = p[:n, :n] @ self.x + p[:n, n + 1] * self.u
        q = float(p[n, :n] @ self.x + p[n, n + 1] * self.u)
        self.x = z
        return q

    def advance(self, t_end: float) -> float:
        total = 0.0
        while self._events and self._events[0][0] <= t_end:
            te, ue = self._events.pop(0)
            total += self._hold(te - self.t)
            self.t = max(self.t, te)
            self.u = ue
        total += self._hold(t_end - self.t)
        self.t = t_end
        return total


class SupplyPlant(Plant):
    """The loop's analog side from measured transfers, one reference cycle a call.

    VDDR's deviation from its value at the lock level is the sum of the paths' outputs:
      slow: (level - level_lock) through `slow` (V a level: idac -> lpf -> ldo, the post filter);
      dump: (level - level_lock) through `dump` (V a level; the idac's off cells into VDDR, where
            the design has that path: I_cell times minus the regulator's output impedance);
      fine: (fine code - 64) through `fine` (V a code: fdac into the regulator's feedback node).
    The ring runs n_div cycles at f_lock + kv_hz_per_v x (mean VDDR deviation over the cycle),
    f_lock = n_div x the first fref (the lock level's frequency; `fref_hz` may change between
    calls: a reference step); realignment erases the last error (beta = 1), so the edge error is
    n_div / f - 1 / fref, plus first_error_s on the first cycle (the divider's release). The
    detector decides early (1) when error + noise < 0, the noise Gaussian of jitter_ps rms.
    Every path starts settled at level0 (default level_lock) and code 64. `reference_cycle(band,
    level, mode, fine=64)` keeps Plant's signature (band and mode are not used: the plant is
    one band, realigned), so that run_acquisition runs on it too.

    With a tuning table `dco` (and its `band`) the slow path keeps the table's curve: `slow` is
    then the post filter's transfer in levels a level (DC 1), its input the DAC level itself, and
    the ring runs at ring_hz(band, mean filtered level) + kv x (mean VDDR deviation of the dump and
    fine paths); level_lock is then only the default level0. The linear form above is good for a
    few tenths of a level about the lock level; the table's form for an acquisition that starts
    from the calibration's MID_LEVEL."""

    def __init__(self, fref_hz: float, kv_hz_per_v: float, level_lock: float,
                 slow: TransferFit, dump: TransferFit | None = None,
                 fine: TransferFit | None = None, n_div: int = 8, jitter_ps: float = 0.0,
                 seed: int = 1, level0: float | None = None, first_error_s: float = 0.0,
                 noise_s: np.ndarray | None = None, dco: DcoTable | None = None,
                 band: int = 0):
        super().__init__(fref_hz, dco=dco, n_div=n_div, jitter_ps=jitter_ps, seed=seed,
                         noise_s=noise_s)
        if not kv_hz_per_v > 0:
            raise ModelError(f"the ring's gain kv must be positive, not {kv_hz_per_v}")
        self.kv = float(kv_hz_per_v)
        self.level_lock = float(level_lock)
        self.f_lock = n_div * self.fref_hz
        self.table_mode = dco is not None
        self.band = int(band)
        if self.table_mode and abs(slow.dc - 1.0) > 1e-6:
            raise ModelError(f"with a tuning table the slow path is in levels a level (DC 1), "
                             f"not {slow.dc:.6g}")
        lv0 = self.level_lock if level0 is None else float(level0)
        u0 = lv0 if self.table_mode else lv0 - self.level_lock
        self.paths = {"slow": LtiPath(slow, u0)}
        if dump is not None:
            self.paths["dump"] = LtiPath(dump, u0)
        if fine is not None:
            self.paths["fine"] = LtiPath(fine, 0.0)
        self.t = 0.0
        self.first_error_s = float(first_error_s)
        self.vddr_dev = 0.0

    def reference_cycle(self, band: int, level: float, mode: int = 1, fine: int = 64) -> int:
        t_ref = 1.0 / self.fref_hz
        du = float(level) if self.table_mode else float(level) - self.level_lock
        for name, p in self.paths.items():
            p.set_input(self.t, float(fine) - 64.0 if name == "fine" else du)
        t1 = self.t + t_ref
        means = {name: p.advance(t1) / t_ref for name, p in self.paths.items()}
        self.t = t1
        if self.table_mode:
            lvl = min(max(means.pop("slow"), 0.0), N_LEVELS - 1.0)
            v = sum(means.values())
            self.vddr_dev = v
            self.level_seen = lvl
            f = self.ring_hz(self.band, lvl) + self.kv * v
        else:
            v = sum(means.values())
            self.vddr_dev = v
            f = self.f_lock + self.kv * v
        if f <= 0:
            raise ModelError("the ring's frequency fell to zero")
        e = self.n_div / f - t_ref
        if self.cycles == 0:
            e += self.first_error_s
        return self._decide(e, f)


S_ACQ, S_TRACK = 4, 5      # rtl/mdll_pkg.sv's state codes (the status register, the per-edge log)


class LoopLogic:
    """The logic's loop datapath from the loop's closing (rtl/mdll_ctrl.sv's S_ACQ and S_TRACK;
    the start-up bypass or the calibration), bit for bit, one rising clk edge a call with the
    decision `early` that the edge samples (the detector's decision on the reference edge before:
    resampled on the falling edge):
      blanking  the first ACQ_BLANK edges load the preset (no step, the gear held, prev follows);
      gear      from ACQ_SHIFT, down by one after ACQ_FLIPS reversals of early, to 0; at an edge
                with the gear at 0 (the blanking over) seq goes to S_TRACK and the lock watch on;
      run       rtl/lockdet.sv's run rule: with the watch on, LOL_RUN_CYCLES equal decisions in
                a row register lockdet's run pulse at the next edge (the count restarting), and
                at the edge after it seq re-enters S_ACQ from the present code: the gear back at
                ACQ_SHIFT, the flips at 0, the watch off, no load and no blanking
                (re-acquisition; `reacquisitions` counts them);
      step      registered: K << gear of before the edge;
      acc       18-bit, saturating at ACC_LO..ACC_HI (levels 2..12);
      dsm_x     the modulator's input register: the accumulator's top 14 bits before the edge,
                at an edge that loads the preset the preset's (the loaded code's);
      dsm2      rtl/dsm2.sv (Dsm2) on dsm_x before the edge;
      fine      FinePath on the value dsm_x takes at the edge (None: no fine path, code 64); its
                code comes one edge later, with the level of the same x.
    `edge(early)` returns (level, fine) held from this edge on; `code`, `gear`, `state` (S_ACQ or
    S_TRACK), `watch` and `dsm_x` are the registers after the edge.

    The accumulator at its clamp (ACC_LO or ACC_HI before an edge, seq's guard up: from the
    edge after the entry) is lockdet's other loss: with auto_restart the product then
    recalibrates (the bypass: the preset loaded again) and leaves this copy, which holds no
    calibration; `clamped` is set at the first such edge. Without auto_restart the product runs
    on as this copy does.

    By default the registers start as the start-up bypass leaves them at the second edge after
    the entry into S_ACQ (the entry edge sets the load, the next loads the preset): the
    accumulator, dsm_x and the fine path's sections at the preset, ACQ_BLANK edges still to load.
    After the calibration (rtl/mdll_ctrl.sv entering S_ACQ from S_TRIM) they start as the
    calibration left them at the entry edge: `code0` the accumulator before its load (CODE_RST,
    level 7), `x0` the modulator's input (MID_LEVEL x 1024) and the fine path's sections (m1 = m2
    = x0 << FRAC, as the path holds them while the loop is off), the modulator's level at x0's
    level; the first call is then the first edge after the entry, which loads the preset
    (ACQ_BLANK + 1 edges load it) and takes dsm_x from the preset, not from code0 (the loading
    edge puts the loaded code on the modulator's input); the DAC level and the fine code, one
    edge later with the level of the same x, follow at the second edge, where the fine code sees
    the step from x0 to the preset (and clamps at 0 or TOP while the model catches up)."""

    def __init__(self, preset: int, k: int, pkg: dict[str, int],
                 fine: FinePath | None = None, code0: int | None = None,
                 x0: int | None = None):
        self.shift = pkg_value(pkg, "ACQ_SHIFT")
        self.flips_n = pkg_value(pkg, "ACQ_FLIPS")
        self.blank_n = pkg_value(pkg, "ACQ_BLANK") + (0 if code0 is None else 1)
        self.run_n = pkg_value(pkg, "LOL_RUN_CYCLES")
        codes = pkg_value(pkg, "LEVEL_CODES")
        self.lo = pkg_value(pkg, "TRIM_LO_LEVEL") * codes
        self.hi = pkg_value(pkg, "TRIM_HI_LEVEL") * codes + 15
        if not 0 <= preset < 1 << 18 or not 1 <= k < 1 << 7:
            raise ModelError(f"preset {preset} or K {k} out of the logic's range")
        self.preset, self.k = int(preset), int(k)
        self.code = self.preset if code0 is None else int(code0)
        self.gear, self.flips, self.prev = self.shift, 0, 0
        self.k_step = self.k << self.shift
        self.state, self.watch = S_ACQ, False
        self.run, self.run_evt = 1, False        # lockdet's run count and its registered pulse
        self.reacquisitions = 0
        self.clamped = False
        # lockdet's clamp watch (seq's guard): up with the bypass's entry, one edge after the
        # calibration's (the accumulator still holds its old code before the load)
        self.guard = code0 is None
        self.dsm_x = self.preset >> 4 if x0 is None else int(x0)
        lvl0 = ((self.dsm_x << 4) + 8192) // 16384
        self.dsm = Dsm2(level0=min(max(lvl0, 2), 12))
        self.fine_path = fine
        if fine is not None:
            # the bypass's start: the loop on at the edge before; the calibration's: off
            fine.settle(self.dsm_x, on=code0 is None)
        self.fine = FinePath.MID

    def edge(self, early: int) -> tuple[int, int]:
        e = 1 if early else 0
        to_load = self.blank_n            # edges still to load the preset, this one included
        blank = to_load > 0
        if blank:
            code_next = self.preset
            self.blank_n -= 1
        else:
            if e:
                code_next = max(self.lo, self.code - self.k_step)
            else:
                code_next = min(self.hi, self.code + self.k_step)
        if self.guard and self.code in (self.lo, self.hi):
            self.clamped = True
        self.guard = True
        # lockdet's run count (from the registers before the edge)
        long_run = self.run >= self.run_n
        lose_run = self.watch and long_run
        if not self.watch or e != self.prev or lose_run:
            run_next = 1
        else:
            run_next = self.run if long_run else self.run + 1
        # seq: S_TRACK re-enters S_ACQ on lockdet's pulse; S_ACQ's gear and its end
        gear = self.gear
        if self.state == S_TRACK:
            if self.run_evt:
                self.state, self.watch = S_ACQ, False
                self.gear, self.flips = self.shift, 0
                self.reacquisitions += 1
        elif to_load <= 1 and self.gear == 0:
            # the timer at 0 (the last loading edge has acc_load set but the timer out)
            self.state, self.watch = S_TRACK, True
        elif not blank and e != self.prev:
            if self.flips == self.flips_n - 1:
                self.gear, self.flips = self.gear - 1, 0
            else:
                self.flips += 1
        self.prev = e
        self.run, self.run_evt = run_next, lose_run
        self.k_step = self.k << gear
        x_old = self.dsm_x
        self.dsm_x = (self.preset if blank else self.code) >> 4
        self.code = code_next
        level = self.dsm.step(x_old << 4)
        if self.fine_path is not None:
            self.fine = self.fine_path.step(self.dsm_x, True)
        return level, self.fine


LOCK_LAST = 32          # the limits file's lock definition (tandemrail/measure.py lock_decision)
LOCK_EACH = 12
LOCK_MEAN_S = 10e-12
LOCK_DRIFT_S = 3e-12


def lock_at(errors_s, decisions, end: int) -> bool:
    """The limits file's `locked` on the reference edges before index `end`: over the last 32, at
    least 12 early and 12 late decisions, mean |edge error| under 10 ps, and within 3 ps of the
    mean over the 32 before them."""
    if end < 2 * LOCK_LAST:
        return False
    e = np.abs(np.asarray(errors_s[end - 2 * LOCK_LAST:end], dtype=float))
    d = np.asarray(decisions[end - LOCK_LAST:end])
    n_early = int(d.sum())
    m1, m0 = float(e[LOCK_LAST:].mean()), float(e[:LOCK_LAST].mean())
    return (n_early >= LOCK_EACH and LOCK_LAST - n_early >= LOCK_EACH and m1 < LOCK_MEAN_S
            and abs(m1 - m0) < LOCK_DRIFT_S)


def run_loop(plant: SupplyPlant, logic: LoopLogic, n_cycles: int, step_at: int | None = None,
             step_frac: float = 1e-3) -> dict:
    """The closed loop from the logic's first edge: at edge j the logic samples the decision on
    reference edge j - 1 (0 at the first two edges), then the plant runs the cycle from edge j to
    j + 1 at the level and fine code that edge set. With step_at, the reference frequency steps
    by step_frac at that edge. Returns arrays indexed by reference edge 1..n_cycles (index 0 is
    edge 1): error_s, early, and per edge the level, fine code and accumulator code set there."""
    err, dec, lvl, fin, code = [], [], [], [], []
    f0 = plant.fref_hz
    for j in range(n_cycles):
        early = dec[j - 2] if j >= 2 else 0
        level, fine = logic.edge(early)
        if step_at is not None and j == step_at:
            plant.fref_hz = f0 * (1.0 + step_frac)
        d = plant.reference_cycle(0, level, 1, fine)
        err.append(plant.error_s)
        dec.append(d)
        lvl.append(level)
        fin.append(fine)
        code.append(logic.code)
    return {"error_s": np.array(err), "early": np.array(dec), "level": np.array(lvl),
            "fine": np.array(fin), "code": np.array(code)}


def lock_cycle(errors_s, decisions, first: int = 2 * LOCK_LAST) -> int | None:
    """The first edge count n (from `first` on) at which `lock_at` holds: the loop's first lock
    window ends at edge n; None if it never holds in the record."""
    for k in range(first, len(errors_s) + 1):
        if lock_at(errors_s, decisions, k):
            return k
    return None


# ------------------------------------------------------- the product's acquisition and lock time

def run_product_acquisition(plant: SupplyPlant, logic: LoopLogic, pkg: dict[str, int],
                            max_cycles: int = 20000) -> dict:
    """The product's S_ACQ and S_TRACK around a SupplyPlant: `run_loop`'s edge order (at edge j
    the logic takes the decision on reference edge j - 1, then the plant runs the cycle that the
    edge's level and fine code set), LoopLogic bit for bit (blanking, gear, registered step,
    modulator input register, Dsm2, FinePath), and the lock watch that run_acquisition mirrors
    from rtl/lockdet.sv: from the edge at which the gear reaches 0 (S_TRACK), windows of
    LOCK_WINDOW_CYCLES decisions; lock at the end of the first window with |early - W/2| <=
    LOCK_BALANCE and the accumulator's span at most LOCK_SPAN_CODES; a re-acquisition (LoopLogic's
    run rule: the gear back up) ends the windows until the gear is at 0 again. Returns
    {"cycles_to_lock", "cycles_to_track", "codes", "fine", "level"} (cycles from the first edge of
    S_ACQ, the accumulator's load); raises ModelError when no lock comes in max_cycles."""
    win = pkg_value(pkg, "LOCK_WINDOW_CYCLES")
    bal = pkg_value(pkg, "LOCK_BALANCE")
    span_max = pkg_value(pkg, "LOCK_SPAN_CODES")
    dec: list[int] = []
    codes, fines, levels = [], [], []
    track_at = None
    w_early, w_codes = 0, []
    for j in range(max_cycles):
        early = dec[j - 2] if j >= 2 else 0
        level, fine = logic.edge(early)
        dec.append(plant.reference_cycle(0, level, 1, fine))
        codes.append(logic.code)
        fines.append(fine)
        levels.append(level)
        if track_at is not None and logic.gear != 0:
            # a run in tracking: LoopLogic re-entered S_ACQ (the gear back up), the windows end
            track_at, w_early, w_codes = None, 0, []
        if track_at is None:
            if logic.gear == 0 and logic.blank_n == 0:
                track_at = j + 1
            continue
        w_early += early
        w_codes.append(logic.code)
        if len(w_codes) == win:
            if abs(w_early - win / 2) <= bal and max(w_codes) - min(w_codes) <= span_max:
                return {"cycles_to_lock": j + 1, "cycles_to_track": track_at, "codes": codes,
                        "fine": fines, "level": levels}
            w_early, w_codes = 0, []
    raise ModelError(f"the product's loop did not lock within {max_cycles} cycles "
                     f"(K = {logic.k})")


def _calibration(dco: DcoTable, fref_hz: float, pkg: dict[str, int], soft_start_s: float,
                 n_div: int) -> tuple[dict, dict, dict]:
    """The sequence before the loop closes (rtl/seq.sv), as `lock_time` counts it: the band
    search, the gain trim and the cycles of bias, soft start, band search and trim."""
    tref = 1.0 / fref_hz
    soft_cycles = max(pkg_value(pkg, "SOFTSTART_CYCLES"),
                      int(math.ceil(soft_start_s / tref - 1e-9)))
    bs = band_search(dco, fref_hz, pkg, n_div)
    if bs["fail"]:
        raise ModelError(f"the band search fails at fref {fref_hz / 1e6:.1f} MHz")
    gt = gain_trim(dco, bs["band"], fref_hz, pkg, n_div)
    if gt["fail"]:
        raise ModelError(f"the gain trim fails in band {bs['band']} at fref "
                         f"{fref_hz / 1e6:.1f} MHz (counts {gt['c_lo']}, {gt['c_hi']})")
    settle = pkg_value(pkg, "BAND_SETTLE_CYCLES")
    parts = {"bias": pkg_value(pkg, "BIAS_CYCLES"), "soft_start": soft_cycles,
             "band_search": bs["windows"] * (settle + pkg_value(pkg, "BAND_WINDOW_CYCLES")),
             "gain_trim": 2 * (settle + pkg_value(pkg, "TRIM_WINDOW_CYCLES"))
             + TRIM_DIV_CYCLES}
    return bs, gt, parts


def lock_time_product(dco: DcoTable, fref_hz: float, pkg: dict[str, int], soft_start_s: float,
                      slow: TransferFit, kv_hz_per_v: float, fine: TransferFit | None = None,
                      fine_fields: tuple[int, int, int] | None = None, jitter_ps: float = 0.0,
                      seed: int = 1, n_div: int = 8, noise_s: np.ndarray | None = None,
                      max_cycles: int = 20000) -> dict:
    """`lock_time` with the product's loop in the acquisition: the same sequence before the loop
    closes (bias, soft start, band search, gain trim: `_calibration`), then
    `run_product_acquisition` on a SupplyPlant of this corner's measured paths in the tuning
    table's form: `slow` the post filter's transfer in levels a level (DC 1: the measured IOUT ->
    VDDR normalised), through the table's row of the chosen band; `fine` fdac's transfer in V a
    code (the measured FB -> VDDR shape times fdac's step a code), through the ring's supply gain
    kv_hz_per_v; fine_fields (s1, s2, gain) the fine path's register fields (None or gain 0: the
    fine path off, fine = 64). The plant starts settled at MID_LEVEL (the trim's divisions run
    there), the logic from the calibration's registers (LoopLogic code0 = level 7, x0 =
    MID_LEVEL x 1024). The detector's noise: white jitter_ps and the series noise_s. As in
    lock_time the four outcomes of the trim's two counts are run and the longest counts.
    Returns the parts in cycles and the total in seconds, as lock_time does."""
    tref = 1.0 / fref_hz
    bs, gt, parts = _calibration(dco, fref_hz, pkg, soft_start_s, n_div)
    codes = pkg_value(pkg, "LEVEL_CODES")
    mid = pkg_value(pkg, "MID_LEVEL")
    on = fine is not None and fine_fields is not None and fine_fields[2] > 0
    worst = None
    for extra in ((0, 0), (1, 0), (0, 1), (1, 1)):
        g = gain_trim(dco, bs["band"], fref_hz, pkg, n_div, extra) if extra != (0, 0) else gt
        if g["fail"]:
            continue
        plant = SupplyPlant(fref_hz, kv_hz_per_v, float(mid), slow, None,
                            fine if on else None, n_div=n_div, jitter_ps=jitter_ps, seed=seed,
                            level0=float(mid), noise_s=noise_s, dco=dco, band=bs["band"])
        fp = FinePath(*fine_fields, x0=mid * 1024) if on else None
        logic = LoopLogic(g["preset"], g["k"], pkg, fp, code0=7 * codes, x0=mid * 1024)
        acq = run_product_acquisition(plant, logic, pkg, max_cycles)
        if worst is None or acq["cycles_to_lock"] > worst[1]["cycles_to_lock"]:
            worst = (g, acq, extra)
    if worst is None:
        raise ModelError("every outcome of the trim's counts fails")
    g, acq, extra = worst
    parts["acquisition_and_lock"] = acq["cycles_to_lock"]
    total = sum(parts.values())
    return {"cycles": parts, "total_cycles": total, "lock_s": total * tref, "band": bs["band"],
            "k": g["k"], "preset": g["preset"], "acq": acq, "extra_counts": extra}
