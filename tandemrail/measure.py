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

__all__ = ["MeasureError", "crossings", "crossings_diff", "decisions_for_edges", "edge_errors",
           "check_ring_edges", "lock_decision", "settled_frequency", "settled_approach", "sidebands_from_spectrum", "spur_sidebands",
           "spur_dbc", "power_mw", "agree_pct", "LOCK_CYCLES", "LOCK_MEAN_PS", "LOCK_MIN_EACH",
           "LOCK_DRIFT_PS", "SPUR_MIN_PERIODS", "AGREE_CYCLES"]

# The figures' fixed numbers, from the limits file's comments on bench loop.
LOCK_CYCLES = 32        # "over the last 32 reference cycles"
LOCK_MEAN_PS = 10.0     # mean |ring feedback edge - reference edge| "under 10 ps"
LOCK_MIN_EACH = 12      # "at least 12 early AND at least 12 late"
LOCK_DRIFT_PS = 3.0     # that mean "differs by less than 3 ps from the mean over the 32 cycles before"
GLITCH_FRACTION = 0.5   # feedback edges closer than this many ring periods are not a ring's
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


# ------------------------------------------------------------------------------------ frequency


def _window_bounds(e: np.ndarray, t_start: float, w: int, min_windows: int
                   ) -> tuple[np.ndarray, int]:
    """The edges from t_start on, cut into whole windows of w periods that end at the last edge:
    (the windows' bounding edges, their number). MeasureError when fewer than min_windows fit."""
    e = e[e >= t_start]
    n_win = (e.size - 1) // w
    if n_win < min_windows:
        raise MeasureError(f"{e.size} edges after {t_start:.6g} s: fewer than {min_windows} "
                           f"windows of {w} periods")
    e = e[e.size - 1 - n_win * w:]
    return e[::w], n_win

def settled_frequency(edges, t_start: float, window_cycles: int = 16, tol_rel: float = 5e-4,
                      min_windows: int = 2) -> dict:
    """The frequency of an oscillator once it has settled, from its rising edges (s).

    From t_start on, the edges are cut into consecutive windows of window_cycles whole periods
    and each window's frequency is measured. The record has settled from the first window w after
    which every window's frequency lies within tol_rel of the mean of them all (at least
    min_windows windows): a start-up or a supply still moving shows as a trend across the
    windows, not as a fixed wait that suits one corner. Returns {"f_hz": the frequency over the
    settled windows' edges, "t_settled": the settled span's first edge, "windows_hz": every
    window's frequency, "n_settled": the windows used}. Raises MeasureError when fewer than
    min_windows windows fit, or when the last min_windows windows still do not agree (not
    settled within the record).
    """
    e = _vector(edges, "edges", 2)
    _increasing(e, "edges")
    if int(window_cycles) != window_cycles or window_cycles < 2:
        raise MeasureError(f"window_cycles = {window_cycles!r}: at least 2 whole periods")
    if not (math.isfinite(tol_rel) and 0 < tol_rel < 0.1):
        raise MeasureError(f"tol_rel = {tol_rel!r} must lie in (0, 0.1)")
    w = int(window_cycles)
    bounds, n_win = _window_bounds(e, t_start, w, min_windows)
    f_win = w / np.diff(bounds)
    for k in range(n_win - min_windows + 1):
        tail = f_win[k:]
        if np.max(np.abs(tail - tail.mean())) <= tol_rel * tail.mean():
            f = (n_win - k) * w / (bounds[-1] - bounds[k])
            return {"f_hz": float(f), "t_settled": float(bounds[k]),
                    "windows_hz": [float(x) for x in f_win], "n_settled": n_win - k}
    raise MeasureError("not settled: the last windows' frequencies "
                       + ", ".join(f"{x / 1e6:.3f}" for x in f_win[-min_windows:])
                       + f" MHz differ by more than {tol_rel * 100:.3f} %")


def _exp_fit(t, f, taus):
    """Least-squares fit of f = c + a exp(-(t - t[-1]) / tau) over a grid of tau (and the constant
    f = c): for each tau the best c and a are linear. Returns (sse, c, a, tau) of the best;
    tau = inf for the constant."""
    n = t.size
    best = (float(np.sum((f - f.mean()) ** 2)), float(f.mean()), 0.0, math.inf)
    one = np.ones(n)
    for tau in taus:
        x = np.exp(-(t - t[-1]) / tau)
        m = np.column_stack([one, x])
        coef, *_ = np.linalg.lstsq(m, f, rcond=None)
        sse = float(np.sum((m @ coef - f) ** 2))
        if sse < best[0] * (1 - 1e-12):
            best = (sse, float(coef[0]), float(coef[1]), float(tau))
    return best


def settled_approach(edges, t_start: float, window_cycles: int = 16, tol_rel: float = 1e-3,
                     min_windows: int = 6, fit_tol_rel: float | None = None,
                     extrapolate_rel: float = 0.0) -> dict:
    """The frequency that an oscillator approaches, from its rising edges (s), with the tail of
    its approach fitted: a supply still moving on a slow pole shows as a trend whose size a fit
    gives, where successive windows that agree (`settled_frequency`) can hide it (a ring 1.8 %
    off and recovering with a 300 ns time constant moves by under 0.15 % in a 25 ns window).

    From t_start on, the edges are cut into consecutive windows of window_cycles whole periods
    (whole windows ending at the last edge); each window gives its frequency at its middle. The
    tail from window k on is fitted with f(t) = f_inf + a exp(-(t - t_last) / tau) (t_last: the
    last window's middle; tau on a log grid from a quarter window to 30 spans, and the constant
    f = f_inf) by least squares; the tail is the longest (smallest k) whose fit leaves an rms
    residual within fit_tol_rel (default tol_rel / 4) of f_inf, over at least min_windows windows.
    No such tail: MeasureError (the approach is not one exponential within the record: ringing, a
    step, or two modes of like size).

    a / f_inf is the record's end offset from the asymptote. Settled when |a| / f_inf <= tol_rel
    (the record ends within tol_rel of where it is going), or, with extrapolate_rel > 0, when the
    tail spans at least one tau (the approach's curvature is resolved) and |a| / f_inf <=
    extrapolate_rel. Otherwise MeasureError (not settled: the message gives the fit). Returns
    {"f_hz": f_inf, "f_end_hz": the last window's frequency, "offset_end_rel": a / f_inf,
    "tau_s", "resid_rel": the fit's rms residual / f_inf, "t_tail": the tail's first window's
    start, "n_tail": its windows, "windows_hz", "t_windows_s"}."""
    e = _vector(edges, "edges", 2)
    _increasing(e, "edges")
    if int(window_cycles) != window_cycles or window_cycles < 2:
        raise MeasureError(f"window_cycles = {window_cycles!r}: at least 2 whole periods")
    if not (math.isfinite(tol_rel) and 0 < tol_rel < 0.1):
        raise MeasureError(f"tol_rel = {tol_rel!r} must lie in (0, 0.1)")
    if int(min_windows) != min_windows or min_windows < 4:
        raise MeasureError(f"min_windows = {min_windows!r}: at least 4 (a fit of three unknowns)")
    fit_tol = tol_rel / 4 if fit_tol_rel is None else float(fit_tol_rel)
    if not (math.isfinite(fit_tol) and fit_tol > 0):
        raise MeasureError(f"fit_tol_rel = {fit_tol_rel!r} must be positive")
    if not (math.isfinite(extrapolate_rel) and 0 <= extrapolate_rel < 0.1):
        raise MeasureError(f"extrapolate_rel = {extrapolate_rel!r} must lie in [0, 0.1)")
    w = int(window_cycles)
    bounds, n_win = _window_bounds(e, t_start, w, min_windows)
    f_win = w / np.diff(bounds)
    t_win = 0.5 * (bounds[:-1] + bounds[1:])
    t_w = float(np.median(np.diff(bounds)))
    fit = None
    for k in range(n_win - min_windows + 1):
        tt, ff = t_win[k:], f_win[k:]
        span = float(bounds[-1] - bounds[k])
        taus = np.geomspace(t_w / 4, 30 * span, 240)
        sse, c, a, tau = _exp_fit(tt, ff, taus)
        rms = math.sqrt(sse / tt.size) / c
        if rms <= fit_tol:
            fit = (k, c, a, tau, rms, span)
            break
        if fit is None or rms < fit[4]:
            best = (k, c, a, tau, rms, span)
    if fit is None:
        k, c, a, tau, rms, span = best
        raise MeasureError(f"the frequency's approach is not one exponential: the best tail fit "
                           f"(from {bounds[k]:.6g} s) leaves {rms * 100:.4f} % rms, against "
                           f"{fit_tol * 100:.4f} %")
    k, c, a, tau, rms, span = fit
    off = a / c
    out = {"f_hz": float(c), "f_end_hz": float(f_win[-1]), "offset_end_rel": float(off),
           "tau_s": float(tau), "resid_rel": float(rms), "t_tail": float(bounds[k]),
           "n_tail": int(n_win - k), "windows_hz": [float(x) for x in f_win],
           "t_windows_s": [float(x) for x in t_win]}
    if abs(off) <= tol_rel:
        return out
    if extrapolate_rel > 0 and tau <= span and abs(off) <= extrapolate_rel:
        return out
    raise MeasureError(f"not settled: the record ends {off * 100:+.3f} % from the fitted "
                       f"asymptote {c / 1e6:.3f} MHz (tau {tau * 1e9:.0f} ns over a "
                       f"{span * 1e9:.0f} ns tail, fit residual {rms * 100:.4f} %), against "
                       f"{tol_rel * 100:.3f} %")


# ----------------------------------------------------------------------------------------- lock

def decisions_for_edges(ref_edges, clk_times, early_logged, tref: float) -> np.ndarray:
    """The detector decision that judged each reference edge, from the logic's per-edge log.

    ref_edges: reference edges at the multiplexer inputs (s), strictly increasing.
    clk_times: the logic's clock edges (REFCK rising, s) at which early_logged was sampled,
        strictly increasing; early_logged[i]: the EARLY that the logic sampled at clock edge i
        (1 early, 0 late, -1 unknown).
    tref: the reference period (s).

    The detector's first flip-flop decides at the rising reference edge (REFCK); the second
    resamples that decision on the falling edge (REFCKB), so the logic samples it at the next
    rising edge: the decision on reference edge i is early_logged[i + 1]. Each reference edge is
    matched with the clock edge nearest to it, which must lie within a quarter reference period
    (REFCK is timed with REFP). Returns one int a reference edge: 1, 0, or -1 where no decision
    was logged for it (no clock edge near it, the run's last clock edge, or an unknown bit).
    """
    ref = _vector(ref_edges, "ref_edges", 1)
    clk = _vector(clk_times, "clk_times", 1)
    bits = _vector(early_logged, "early_logged", clk.size)
    if bits.size != clk.size:
        raise MeasureError(f"clk_times has {clk.size} entries, early_logged {bits.size}")
    _increasing(ref, "ref_edges")
    _increasing(clk, "clk_times")
    if not np.isin(bits, (-1.0, 0.0, 1.0)).all():
        raise MeasureError("early_logged: values other than 1, 0 and -1")
    if not (math.isfinite(tref) and tref > 0):
        raise MeasureError(f"tref {tref!r} must be finite and > 0")
    i = np.searchsorted(clk, ref)
    lo = np.clip(i - 1, 0, clk.size - 1)
    hi = np.clip(i, 0, clk.size - 1)
    j = np.where(np.abs(clk[lo] - ref) <= np.abs(clk[hi] - ref), lo, hi)
    near = np.abs(clk[j] - ref) <= tref / 4
    nxt = j + 1
    out = np.full(ref.size, -1, dtype=int)
    ok = near & (nxt < clk.size)
    out[ok] = bits[nxt[ok]].astype(int)
    return out


def edge_errors(ref_edges, fb_edges) -> np.ndarray:
    """Each reference edge's nearest ring feedback edge (before or after it) minus the reference
    edge (s), one a reference edge."""
    ref = _vector(ref_edges, "ref_edges", 1)
    fb = _vector(fb_edges, "fb_edges", 1)
    _increasing(ref, "ref_edges")
    _increasing(fb, "fb_edges")
    j = np.searchsorted(fb, ref)
    before = fb[np.clip(j - 1, 0, fb.size - 1)]
    after = fb[np.clip(j, 0, fb.size - 1)]
    d_before = np.where(j > 0, before - ref, np.inf)
    d_after = np.where(j < fb.size, after - ref, np.inf)
    return np.where(np.abs(d_after) <= np.abs(d_before), d_after, d_before)


def check_ring_edges(fb_edges, t_ring: float, t0: float, t1: float) -> None:
    """Raise MeasureError when two feedback edges in [t0, t1] lie closer than half a ring period:
    a glitch (a second crossing near the reference edge, where the multiplexer switches) and not
    a ring's edge, which would pair with the reference edge and read as a small error."""
    fb = _vector(fb_edges, "fb_edges", 1)
    _increasing(fb, "fb_edges")
    e = fb[(fb >= t0) & (fb <= t1)]
    if e.size < 2:
        raise MeasureError(f"fewer than two feedback edges in [{t0:.6g}, {t1:.6g}] s")
    gaps = np.diff(e)
    k = int(np.argmin(gaps))
    if gaps[k] < GLITCH_FRACTION * t_ring:
        raise MeasureError(f"feedback edges at {e[k]:.6g} s and {e[k + 1]:.6g} s are "
                           f"{gaps[k] * 1e12:.1f} ps apart, less than half the ring period of "
                           f"{t_ring * 1e12:.1f} ps: a glitch, not a ring's edge")


def lock_decision(ref_edges, fb_edges, decisions, n_div: int = 8, n_last: int = LOCK_CYCLES,
                  max_mean_ps: float = LOCK_MEAN_PS, min_each: int = LOCK_MIN_EACH,
                  max_drift_ps: float = LOCK_DRIFT_PS) -> tuple[int, dict]:
    """The limits file's `locked`: 1 when, over the last 32 reference cycles (before the reference
    step), the detector reported at least 12 early and at least 12 late decisions, the mean
    |ring feedback edge - reference edge| at the multiplexer inputs is under 10 ps, and that mean
    differs by less than 3 ps from the mean over the 32 cycles before them; else 0.

    ref_edges: the reference edges at the multiplexer inputs (REFP - REFN rising crossings), one a
        reference cycle, strictly increasing, the last one the last judged (the caller leaves out
        the edges from the reference step on); at least 2 * n_last of them.
    fb_edges: the ring feedback edges at the multiplexer inputs (FBP - FBN rising crossings),
        strictly increasing, every ring edge; each reference edge is paired with the nearest one.
    decisions: the detector's decision on each reference edge (`decisions_for_edges`: 1 early,
        0 late, -1 none), aligned with ref_edges; every judged edge must have one.
    n_div: ring cycles a reference cycle; feedback edges closer than half a ring period
        (tref / n_div) anywhere in the two windows are a glitch and raise MeasureError.

    The judged reference periods must agree within 5 % (else an edge is missing or doubled).
    n_last may only be raised and the limits only tightened, never eased. Returns (locked, figures)
    with figures = {"n_early", "n_late", "mean_err_ps" (last n_last), "mean_err_prev_ps" (the
    n_last before), "drift_ps", "errors_ps" (signed, the last 2 * n_last)}, plain Python numbers.
    """
    if int(n_last) != n_last or n_last < LOCK_CYCLES:
        raise MeasureError(f"n_last = {n_last}: the definition judges at least {LOCK_CYCLES} "
                           "cycles")
    if not (0 < max_mean_ps <= LOCK_MEAN_PS):
        raise MeasureError(f"max_mean_ps = {max_mean_ps}: the limit is {LOCK_MEAN_PS} ps or "
                           "tighter, never eased")
    if not (0 < max_drift_ps <= LOCK_DRIFT_PS):
        raise MeasureError(f"max_drift_ps = {max_drift_ps}: the limit is {LOCK_DRIFT_PS} ps or "
                           "tighter, never eased")
    if int(min_each) != min_each or min_each < LOCK_MIN_EACH:
        raise MeasureError(f"min_each = {min_each}: the definition asks for {LOCK_MIN_EACH} or "
                           "more of each decision")
    if int(n_div) != n_div or n_div < 1:
        raise MeasureError(f"n_div = {n_div!r} must be a positive integer")
    n = int(n_last)
    ref = _vector(ref_edges, "ref_edges", 2 * n)
    dec = _vector(decisions, "decisions", ref.size)
    if dec.size != ref.size:
        raise MeasureError(f"ref_edges has {ref.size} entries, decisions {dec.size}: they must "
                           "be aligned, one decision a reference edge")
    fb = _vector(fb_edges, "fb_edges", 2)
    _increasing(ref, "ref_edges")
    _increasing(fb, "fb_edges")
    ref = ref[-2 * n:]
    dec = dec[-n:]
    if not np.isin(dec, (0.0, 1.0)).all():
        raise MeasureError("decisions: a judged reference edge without a decision (-1) or a "
                           "value other than 0 and 1")
    per = np.diff(ref)
    med = float(np.median(per))
    if np.max(np.abs(per - med)) > 0.05 * med:
        k = int(np.argmax(np.abs(per - med)))
        raise MeasureError(f"ref_edges: reference period {per[k]:.6g} s against a median of "
                           f"{med:.6g} s inside the judged cycles (a missing or doubled edge)")
    t_ring = med / int(n_div)
    check_ring_edges(fb, t_ring, ref[0] - t_ring, ref[-1] + t_ring)
    err = edge_errors(ref, fb)
    mean_last = float(np.mean(np.abs(err[-n:])) * 1e12)
    mean_prev = float(np.mean(np.abs(err[:n])) * 1e12)
    drift = abs(mean_last - mean_prev)
    n_early = int(dec.sum())
    n_late = n - n_early
    locked = int(n_early >= min_each and n_late >= min_each and mean_last < max_mean_ps
                 and drift < max_drift_ps)
    return locked, {"n_early": n_early, "n_late": n_late, "mean_err_ps": mean_last,
                    "mean_err_prev_ps": mean_prev, "drift_ps": drift,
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
    out = sidebands_from_spectrum(spec, k_c, n)
    out.update({"t_start": t_start, "t_stop": t_stop, "n_periods": n, "samples_per_period": spp})
    return out


def sidebands_from_spectrum(spec, k_c: int, n: int) -> dict:
    """Carrier (bin k_c) and the sidebands n bins either side of a peak-amplitude spectrum.

    Raises MeasureError when there is no carrier, or when a sideband is exactly zero or not finite:
    a figure of -inf dBc says the record or its sampling is wrong (a constant or synthetic OUT),
    never that the spur is infinitely small."""
    a = np.abs(np.asarray(spec))
    if a.ndim != 1 or not (0 < k_c - n and k_c + n < a.size):
        raise MeasureError(f"bins {k_c} +- {n} are not inside a spectrum of {a.size} bins")
    amp_c, amp_u, amp_l = float(a[k_c]), float(a[k_c + n]), float(a[k_c - n])
    if not (math.isfinite(amp_c) and amp_c > 0):
        raise MeasureError("no carrier at fout: OUT has no component there")
    for name, amp in (("upper", amp_u), ("lower", amp_l)):
        if not (math.isfinite(amp) and amp > 0):
            raise MeasureError(f"the {name} sideband is {amp!r}: a spur of -inf dBc (or not a "
                               "number) is no measurement")
    up = float(20 * np.log10(amp_u / amp_c))
    lo = float(20 * np.log10(amp_l / amp_c))
    return {"upper_dbc": up, "lower_dbc": lo, "spur_dbc": max(up, lo), "carrier_amp": amp_c,
            "upper_amp": amp_u, "lower_amp": amp_l}


def spur_dbc(t, v, fref_hz: float, fout_hz: float, n_periods: int = SPUR_MIN_PERIODS,
             samples_per_period: int | None = None, t_end: float | None = None) -> float:
    """The limits file's `spur_dbc`: the larger sideband at fout +- fref against the carrier, dBc
    (see spur_sidebands for the window and sampling)."""
    return spur_sidebands(t, v, fref_hz, fout_hz, n_periods, samples_per_period,
                          t_end)["spur_dbc"]


# ---------------------------------------------------------------------------------------- power

def window_mean(t, x, t_start: float, t_stop: float) -> float:
    """The mean of x(t) over [t_start, t_stop] inside the record: the trapezoidal integral between
    the record's points, the window's ends interpolated, divided by the window (exact for the
    simulator's piecewise-linear waveform). The caller checks that the window lies in the record."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    inner = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inner], [t_stop]))
    xx = np.concatenate(([np.interp(t_start, t, x)], x[inner], [np.interp(t_stop, t, x)]))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t_stop - t_start))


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
    mean_w = window_mean(t, -u * i, t_start, t_stop)   # power delivered by the source, W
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
