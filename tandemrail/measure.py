"""Measurements of the loop bench (signoff/mdll.limits.toml, bench loop): locked, spur_dbc,
power_mw and agree_pct, and the edge finding they rest on.

Each function takes plain arrays (seconds, volts, amperes, codes) as tandemrail.rawfile.read_raw
returns them or as the bench samples them, checks them, and raises MeasureError (a ValueError) on
input it cannot judge instead of returning a figure. The definitions are those of the comments on
bench loop in the locked limits file; where a function fixes a choice of its own, its docstring says
so.
"""
from __future__ import annotations

import math

import numpy as np

__all__ = ["MeasureError", "crossings", "crossings_diff", "lock_decision", "spur_sidebands",
           "spur_dbc", "power_mw", "agree_pct", "LOCK_CYCLES", "LOCK_MEAN_PS", "LOCK_SPAN_PCT",
           "SPUR_MIN_PERIODS", "AGREE_CYCLES"]

# The figures' fixed numbers, from the limits file's comments on bench loop.
LOCK_CYCLES = 32        # "over the last 32 reference cycles"
LOCK_MEAN_PS = 10.0     # mean |ring feedback edge - reference edge| "under 10 ps"
LOCK_SPAN_PCT = 1.0     # integral code "spans under 1% of its full scale"
SPUR_MIN_PERIODS = 64   # "a whole number (64 or more) of reference periods"
AGREE_CYCLES = 30       # "over the next 30 reference cycles"


class MeasureError(ValueError):
    """Input that a measurement cannot judge (too short, garbled, or out of its definition)."""


def _vector(x, name: str, min_len: int = 1) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a numeric vector") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} values, at least {min_len} needed")
    if not np.isfinite(a).all():
        raise MeasureError(f"{name}: {int((~np.isfinite(a)).sum())} non-finite values")
    return a


def _increasing(a: np.ndarray, name: str) -> None:
    if a.size > 1 and (np.diff(a) <= 0).any():
        k = int(np.argmax(np.diff(a) <= 0))
        raise MeasureError(f"{name}: not strictly increasing at index {k + 1} "
                           f"({a[k]!r} then {a[k + 1]!r})")


def _waveform(t, v, tname="t", vname="v") -> tuple[np.ndarray, np.ndarray]:
    t = _vector(t, tname, 2)
    v = _vector(v, vname, 2)
    if t.size != v.size:
        raise MeasureError(f"{tname} has {t.size} points, {vname} {v.size}")
    _increasing(t, tname)
    return t, v


# ---------------------------------------------------------------------------------------- edges

def _simple_crossings(t, s, rising: bool) -> tuple[np.ndarray, np.ndarray]:
    """Indices i and times of crossings of s = 0 between samples i and i+1.

    A sample counts as high when s >= 0. A rising crossing lies between a low sample and the next,
    high, one; a falling crossing between a high sample and the next, low, one. The time is the
    linear interpolation of s between the two samples (exactly t[i+1] when s[i+1] == 0).
    """
    hi = s >= 0
    if rising:
        idx = np.nonzero(~hi[:-1] & hi[1:])[0]
    else:
        idx = np.nonzero(hi[:-1] & ~hi[1:])[0]
    s0, s1 = s[idx], s[idx + 1]
    tc = t[idx] + (0.0 - s0) * (t[idx + 1] - t[idx]) / (s1 - s0)
    return idx, tc


def crossings(t, v, level: float = 0.0, direction: str = "rise",
              hysteresis: float = 0.0) -> np.ndarray:
    """Times at which v crosses `level`, linearly interpolated between samples.

    direction: "rise", "fall" or "both". With hysteresis h > 0 a rising crossing counts only once
    v has been below level - h since the last counted rising crossing and then goes above
    level + h (falling alike); the time reported is still that of the crossing of `level` itself
    (the last one before v leaves the band), so that ringing near the level gives one edge.
    """
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise MeasureError(f"level {level!r} is not finite")
    if not (math.isfinite(hysteresis) and hysteresis >= 0):
        raise MeasureError(f"hysteresis {hysteresis!r} must be finite and >= 0")
    s = v - level
    out = []
    for rising in ((True,) if direction == "rise" else (False,) if direction == "fall"
                   else (True, False)):
        idx, tc = _simple_crossings(t, s, rising)
        if hysteresis > 0:
            state = np.where(s > hysteresis, 1, np.where(s < -hysteresis, -1, 0))
            nz = np.nonzero(state)[0]
            if nz.size == 0:
                tc = tc[:0]
            else:
                st = state[nz]
                want = (st[:-1] == -1) & (st[1:] == 1) if rising else \
                       (st[:-1] == 1) & (st[1:] == -1)
                j = nz[1:][want]                    # first sample past the band
                k = np.searchsorted(idx, j, side="left") - 1   # last level crossing before j
                if (k < 0).any():
                    raise MeasureError("internal: a band crossing without a level crossing")
                tc = tc[k]
        out.append(tc)
    return np.sort(np.concatenate(out))


def crossings_diff(t, vp, vn, level: float = 0.0, direction: str = "rise",
                   hysteresis: float = 0.0) -> np.ndarray:
    """Crossings of the differential signal vp - vn through `level` (see `crossings`)."""
    t, vp = _waveform(t, vp, "t", "vp")
    _, vn = _waveform(t, vn, "t", "vn")
    return crossings(t, vp - vn, level, direction, hysteresis)


# ----------------------------------------------------------------------------------------- lock

def lock_decision(ref_edges, fb_edges, early_bits, codes, full_scale: float,
                  n_last: int = LOCK_CYCLES, max_mean_ps: float = LOCK_MEAN_PS,
                  max_span_pct: float = LOCK_SPAN_PCT) -> tuple[int, dict]:
    """The limits file's `locked`: 1 when, over the last 32 reference cycles, the detector reported
    both early and late, the mean |ring feedback edge - reference edge| at the multiplexer inputs is
    under 10 ps, and the integral code spans under 1 % of its full scale; else 0.

    ref_edges: times (s) of the reference edges at the multiplexer inputs (REFP - REFN rising
        crossings), one a reference cycle, strictly increasing.
    fb_edges: times (s) of the ring feedback edges at the multiplexer inputs (FBP - FBN rising
        crossings), strictly increasing; every ring edge may be given: each of the last n_last
        reference edges is paired with the nearest feedback edge, before or after it.
    early_bits: the detector's decision of each reference cycle, 1 = early, 0 = late.
    codes: the integral code of each reference cycle.
    full_scale: the width of the integral code's range (e.g. 2**18 for an 18-bit accumulator).

    The last n_last entries of ref_edges, early_bits and codes are judged, the last entry of each
    being the last reference cycle; each must hold at least n_last, and the judged reference
    periods must agree within 5 % (else an edge is missing or doubled). n_last may only be raised
    above 32 and the two limits only tightened, never eased.
    Returns (locked, figures) with figures = {"early_and_late": 0/1, "n_early", "n_late",
    "mean_err_ps", "code_span_pct", "errors_ps": per-cycle signed fb - ref in ps}, plain Python
    numbers and lists (JSON-serialisable).
    """
    if int(n_last) != n_last or n_last < LOCK_CYCLES:
        raise MeasureError(f"n_last = {n_last}: the definition judges at least {LOCK_CYCLES} "
                           "cycles")
    if not (0 < max_mean_ps <= LOCK_MEAN_PS):
        raise MeasureError(f"max_mean_ps = {max_mean_ps}: the limit is {LOCK_MEAN_PS} ps or "
                           "tighter, never eased")
    if not (0 < max_span_pct <= LOCK_SPAN_PCT):
        raise MeasureError(f"max_span_pct = {max_span_pct}: the limit is {LOCK_SPAN_PCT} % or "
                           "tighter, never eased")
    n = int(n_last)
    ref = _vector(ref_edges, "ref_edges", n)
    fb = _vector(fb_edges, "fb_edges", 1)
    bits = _vector(early_bits, "early_bits", n)
    code = _vector(codes, "codes", n)
    _increasing(ref, "ref_edges")
    _increasing(fb, "fb_edges")
    if not np.isin(bits, (0.0, 1.0)).all():
        raise MeasureError("early_bits: values other than 0 and 1")
    try:
        fs = float(full_scale)
    except (TypeError, ValueError):
        raise MeasureError(f"full_scale {full_scale!r} is not a number") from None
    if not (math.isfinite(fs) and fs > 0):
        raise MeasureError(f"full_scale {full_scale!r} must be finite and > 0")

    ref = ref[-n:]
    bits = bits[-n:]
    code = code[-n:]
    per = np.diff(ref)
    med = float(np.median(per))
    if np.max(np.abs(per - med)) > 0.05 * med:
        k = int(np.argmax(np.abs(per - med)))
        raise MeasureError(f"ref_edges: reference period {per[k]:.6g} s against a median of "
                           f"{med:.6g} s inside the judged cycles (a missing or doubled edge)")
    # Nearest feedback edge to each reference edge.
    j = np.searchsorted(fb, ref)
    before = fb[np.clip(j - 1, 0, fb.size - 1)]
    after = fb[np.clip(j, 0, fb.size - 1)]
    d_before = np.where(j > 0, before - ref, np.inf)
    d_after = np.where(j < fb.size, after - ref, np.inf)
    err = np.where(np.abs(d_after) <= np.abs(d_before), d_after, d_before)
    mean_err_ps = float(np.mean(np.abs(err)) * 1e12)
    n_early = int(bits.sum())
    n_late = n - n_early
    both = int(n_early > 0 and n_late > 0)
    span_pct = float((code.max() - code.min()) / fs * 100.0)
    locked = int(both == 1 and mean_err_ps < max_mean_ps and span_pct < max_span_pct)
    return locked, {"early_and_late": both, "n_early": n_early, "n_late": n_late,
                    "mean_err_ps": mean_err_ps, "code_span_pct": span_pct,
                    "errors_ps": [float(e) for e in err * 1e12]}


# ----------------------------------------------------------------------------------------- spur

def spur_sidebands(t, v, fref_hz: float, fout_hz: float, n_periods: int = SPUR_MIN_PERIODS,
                   samples_per_period: int | None = None, t_end: float | None = None) -> dict:
    """The reference sidebands of OUT against its carrier, both sides.

    The last n_periods (>= 64) whole reference periods of the record, ending at its last point (or
    at t_end, when given, which must lie inside the record), are resampled evenly (linear
    interpolation of the simulator's points; the window's start taken, its end left out, as one
    period of the DFT wants) at samples_per_period points a reference period and transformed by an
    FFT with a rectangular window. In lock every component
    of OUT is a multiple of fref, and the window holds a whole number of reference periods, so every
    component falls exactly on a bin and the rectangular window is exact (a taper would only smear
    the carrier into the sidebands' bins). The carrier is the bin at fout = (fout/fref) * n_periods
    bins, the sidebands those n_periods bins either side.

    samples_per_period defaults to the next power of two at or above twice the record's own point
    density in the window, and at least 2048 (256 a cycle at N = 8), so that harmonics of OUT and
    their sidebands do not alias onto fout +- fref. fout must fall on a bin (within 0.001 bin).
    Returns {"upper_dbc", "lower_dbc", "spur_dbc" (the larger), "carrier_amp" (V, peak),
    "upper_amp", "lower_amp", "t_start", "t_stop", "n_periods", "samples_per_period"}.
    """
    t, v = _waveform(t, v, "t", "v")
    if int(n_periods) != n_periods or n_periods < SPUR_MIN_PERIODS:
        raise MeasureError(f"n_periods = {n_periods}: the definition takes {SPUR_MIN_PERIODS} "
                           "or more whole reference periods")
    n = int(n_periods)
    if not (math.isfinite(fref_hz) and fref_hz > 0 and math.isfinite(fout_hz) and fout_hz > 0):
        raise MeasureError(f"fref_hz {fref_hz!r} and fout_hz {fout_hz!r} must be finite and > 0")
    span = n / fref_hz
    if t_end is None:
        t_stop = float(t[-1])
    else:
        if not (math.isfinite(t_end) and t[0] < t_end <= t[-1]):
            raise MeasureError(f"t_end = {t_end!r} s is not inside the record "
                               f"[{t[0]:.6g}, {t[-1]:.6g}] s")
        t_stop = float(t_end)
    t_start = t_stop - span
    if t_start < t[0] - 1e-9 * span:
        raise MeasureError(f"record of {(t[-1] - t[0]) * fref_hz:.3f} reference periods is shorter "
                           f"than the {n} the spur window needs")
    t_start = max(t_start, float(t[0]))
    k_c = fout_hz / fref_hz * n
    if abs(k_c - round(k_c)) > 1e-3:
        raise MeasureError(f"fout = {fout_hz} Hz is {k_c:.4f} bins of fref/{n}: not on a bin, the "
                           "window does not hold whole output cycles (in lock fout = N * fref)")
    k_c = int(round(k_c))
    if k_c - n < 1:
        raise MeasureError("fout - fref is not above zero frequency")
    if samples_per_period is None:
        inside = int(np.count_nonzero((t >= t_start) & (t <= t_stop)))
        spp = max(2048, 1 << int(math.ceil(math.log2(max(2.0, 2.0 * inside / n)))))
    else:
        spp = int(samples_per_period)
    m = n * spp
    if 2 * (k_c + n) >= m:
        raise MeasureError(f"{spp} samples a reference period do not reach fout + fref")
    if m > 1 << 25:
        raise MeasureError(f"{m} samples: too many for the spur FFT; pass samples_per_period")
    tk = t_start + np.arange(m) * (span / m)
    x = np.interp(tk, t, v)
    spec = np.fft.rfft(x) * (2.0 / m)              # peak amplitude of each cosine component
    amp_c = float(abs(spec[k_c]))
    if not amp_c > 0:
        raise MeasureError("no carrier at fout: OUT has no component there")
    amp_u = float(abs(spec[k_c + n]))
    amp_l = float(abs(spec[k_c - n]))
    with np.errstate(divide="ignore"):
        up = float(20 * np.log10(amp_u / amp_c))
        lo = float(20 * np.log10(amp_l / amp_c))
    return {"upper_dbc": up, "lower_dbc": lo, "spur_dbc": max(up, lo), "carrier_amp": amp_c,
            "upper_amp": amp_u, "lower_amp": amp_l, "t_start": t_start, "t_stop": t_stop,
            "n_periods": n, "samples_per_period": spp}


def spur_dbc(t, v, fref_hz: float, fout_hz: float, n_periods: int = SPUR_MIN_PERIODS,
             samples_per_period: int | None = None, t_end: float | None = None) -> float:
    """The limits file's `spur_dbc`: the larger sideband at fout +- fref against the carrier, dBc
    (see spur_sidebands for the window and sampling)."""
    return spur_sidebands(t, v, fref_hz, fout_hz, n_periods, samples_per_period,
                          t_end)["spur_dbc"]


# ---------------------------------------------------------------------------------------- power

def power_mw(t, i_supply, vdd, t_start: float, t_stop: float) -> float:
    """Mean power (mW) delivered by a supply source over [t_start, t_stop].

    i_supply is the ngspice branch current of the supply's voltage source, i(vdd). ngspice counts
    a source's current positive when it flows into the source's + terminal (through the source to
    its - terminal), so a source that delivers power shows a negative current; the power delivered
    is therefore -vdd * i(vdd). vdd is the source's voltage, a number or a vector on t (e.g.
    v(vdd_src) when the source feeds the rail through a resistor; the power then includes that
    resistor's small loss). The mean is the trapezoidal integral of -vdd * i(vdd) between the
    record's points (the window's ends interpolated), divided by the window: exact for the
    simulator's piecewise-linear current when vdd is a number.

    Raises MeasureError if the window is not inside the record (a window end within 1e-9 of the
    record's span past it is taken as the record's end) or if the source absorbs power on
    average (a positive mean i(vdd): the wrong vector, or a current already sign-flipped).
    """
    t, i = _waveform(t, i_supply, "t", "i_supply")
    if np.ndim(vdd) == 0:
        try:
            u = np.full_like(t, float(vdd))
        except (TypeError, ValueError):
            raise MeasureError(f"vdd {vdd!r} is not a number") from None
        if not np.isfinite(u).all():
            raise MeasureError(f"vdd {vdd!r} is not finite")
    else:
        _, u = _waveform(t, vdd, "t", "vdd")
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_stop > t_start):
        raise MeasureError(f"window [{t_start!r}, {t_stop!r}] is empty or not finite")
    slack = 1e-9 * (t[-1] - t[0])                 # a nominal stop time a rounding past the end
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window [{t_start:.6g}, {t_stop:.6g}] s is not inside the record "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    t_start, t_stop = max(t_start, float(t[0])), min(t_stop, float(t[-1]))
    p = -u * i                                     # power delivered by the source, W
    inner = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inner], [t_stop]))
    pp = np.concatenate(([np.interp(t_start, t, p)], p[inner], [np.interp(t_stop, t, p)]))
    mean_w = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)) / (t_stop - t_start))
    if mean_w < 0:
        raise MeasureError(f"the source absorbs {-mean_w * 1e3:.4g} mW on average: i_supply must "
                           "be ngspice's branch current of the supply source (negative when it "
                           "delivers power), not sign-flipped")
    return mean_w * 1e3


# ------------------------------------------------------------------------------------ agreement

def agree_pct(code_tr, code_model) -> float:
    """The limits file's `agree_pct`: 100 * max_k |code_tr(k) - code_model(k)| /
    |code_model(30) - code_model(0)| over k = 0..30, k = 0 being the reference cycle of the step.

    Both sequences are the integral code a reference cycle from the step on; each must hold at
    least 31 entries, and the first 31 are judged. Raises MeasureError when the model's code does
    not move over the 30 cycles (zero denominator).
    """
    n = AGREE_CYCLES + 1
    a = _vector(code_tr, "code_tr", n)[:n]
    b = _vector(code_model, "code_model", n)[:n]
    den = abs(b[AGREE_CYCLES] - b[0])
    if den == 0:
        raise MeasureError("code_model(30) == code_model(0): the model's code does not move, "
                           "agree_pct is undefined")
    return float(100.0 * np.max(np.abs(a - b)) / den)
