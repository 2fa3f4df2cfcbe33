"""Jitter from a phase-noise spectrum, and the -3 dB bandwidth and time constant of a step response.

    integrated_jitter(f, l_dbc, f1, f2, f0)
        rms jitter (s) of a single-sideband phase-noise spectrum L(f) in dBc/Hz over [f1, f2]:
        sigma_t = sqrt(2 * integral of 10^(L/10) df) / (2 pi f0). The spectrum is integrated
        piecewise as a power law between its points (L linear in log f, exact for a spectrum
        that is a power law between points: flat, 1/f^2, ...), and interpolated the same way at
        f1 and f2, which must lie within the given points.
    step_response(t, y, t_step)
        the -3 dB bandwidth (Hz) and time constant (s) of a recorded response to a step applied
        at t_step, fitted as a first-order response y = y0 + dy (1 - exp(-(t - t_step) / tau)):
        tau from the time to 1 - 1/e of the final change (interpolated), bandwidth 1/(2 pi tau).

Both check their input and raise JitterError (a ValueError) on what they cannot judge (nan,
unsorted, too few points, a range outside the data, a response that does not settle).
"""
from __future__ import annotations

import math

import numpy as np

from tandemrail import measure

__all__ = ["JitterError", "integrated_jitter", "integrated_phase_power", "step_response"]


class JitterError(measure.MeasureError):
    """Input that a jitter or step-response measurement cannot judge."""


def _vec(x, name: str, n_min: int) -> np.ndarray:
    """A finite 1-D vector of at least n_min values (measure's check, raised as JitterError)."""
    try:
        return measure._vector(x, name, n_min)
    except measure.MeasureError as exc:
        raise JitterError(str(exc)) from None


def _power_law_integral(f_a, f_b, s_a, s_b) -> np.ndarray:
    """Integral of s over [f_a, f_b] for s a power law through (f_a, s_a) and (f_b, s_b)."""
    k = np.log(s_b / s_a) / np.log(f_b / f_a)            # exponent
    out = np.empty_like(f_a)
    near = np.abs(k + 1.0) < 1e-9
    out[near] = s_a[near] * f_a[near] * np.log(f_b[near] / f_a[near])
    kk = k[~near]
    out[~near] = s_a[~near] * f_a[~near] / (kk + 1.0) * ((f_b[~near] / f_a[~near]) ** (kk + 1.0)
                                                          - 1.0)
    return out


def integrated_phase_power(f, l_dbc, f1: float, f2: float) -> float:
    """Integral of 10^(L/10) over [f1, f2] (rad^2 over one sideband), L piecewise a power law."""
    f = _vec(f, "f", 2)
    l_dbc = _vec(l_dbc, "L", 2)
    if f.size != l_dbc.size:
        raise JitterError(f"f has {f.size} points, L {l_dbc.size}")
    if (f <= 0).any():
        raise JitterError("f: frequencies must be positive")
    if (np.diff(f) <= 0).any():
        raise JitterError("f: frequencies must be strictly increasing")
    if not (math.isfinite(f1) and math.isfinite(f2) and 0 < f1 < f2):
        raise JitterError(f"range [{f1}, {f2}]: 0 < f1 < f2 is needed")
    if f1 < f[0] * (1 - 1e-12) or f2 > f[-1] * (1 + 1e-12):
        raise JitterError(f"range [{f1:g}, {f2:g}] Hz lies outside the spectrum's "
                          f"[{f[0]:g}, {f[-1]:g}] Hz")
    lf = np.log(f)
    # L (dB) linear in log f between points: a power law; resample at f1 and f2
    l1, l2 = np.interp([math.log(f1), math.log(f2)], lf, l_dbc)
    inner = (f > f1) & (f < f2)
    ff = np.concatenate([[f1], f[inner], [f2]])
    ll = np.concatenate([[l1], l_dbc[inner], [l2]])
    s = 10.0 ** (ll / 10.0)
    return float(_power_law_integral(ff[:-1], ff[1:], s[:-1], s[1:]).sum())


def integrated_jitter(f, l_dbc, f1: float, f2: float, f0: float) -> float:
    """rms jitter (s) of an SSB phase-noise spectrum L(f) (dBc/Hz) over [f1, f2], carrier f0."""
    if not (math.isfinite(f0) and f0 > 0):
        raise JitterError(f"carrier f0 = {f0!r} must be positive")
    return math.sqrt(2.0 * integrated_phase_power(f, l_dbc, f1, f2)) / (2.0 * math.pi * f0)


def step_response(t, y, t_step: float, settle_frac: float = 0.2) -> dict:
    """-3 dB bandwidth and time constant of a recorded step response, as a first-order response.

    t, y: the record (s, any unit), t strictly increasing, starting at or before t_step. y0 is the
    value at t_step (interpolated); the final value is the mean of the last settle_frac of the
    record, which must have stopped moving (its first and second halves agree within 2 % of the
    change). tau is the time from t_step to the first crossing of y0 + (1 - 1/e) of the change.
    Returns {"tau_s", "bw_hz", "y0", "y_final"}."""
    t = _vec(t, "t", 4)
    y = _vec(y, "y", 4)
    if t.size != y.size:
        raise JitterError(f"t has {t.size} points, y {y.size}")
    if (np.diff(t) <= 0).any():
        raise JitterError("t: times must be strictly increasing")
    if not (t[0] <= t_step < t[-1]):
        raise JitterError(f"t_step {t_step!r} lies outside the record [{t[0]}, {t[-1]}]")
    if not 0 < settle_frac < 0.5:
        raise JitterError(f"settle_frac {settle_frac!r} must lie in (0, 0.5)")
    y0 = float(np.interp(t_step, t, y))
    n_tail = max(2, int(round(settle_frac * t.size)))
    tail = y[-n_tail:]
    y_fin = float(tail.mean())
    dy = y_fin - y0
    if abs(dy) < 1e-12 * max(1.0, abs(y0)):
        raise JitterError("the response does not change: no step to measure")
    half = tail.size // 2
    if abs(tail[:half].mean() - tail[half:].mean()) > 0.02 * abs(dy):
        raise JitterError("the response has not settled at the end of the record")
    target = y0 + (1.0 - math.exp(-1.0)) * dy
    after = t >= t_step
    ta, ya = t[after], y[after]
    s = (ya - target) * np.sign(dy)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if idx.size == 0:
        if s[0] >= 0:
            raise JitterError("the response reached 63 % at the step itself: too few points")
        raise JitterError("the response never reaches 63 % of its change")
    i = int(idx[0])
    tc = ta[i] + (0.0 - s[i]) * (ta[i + 1] - ta[i]) / (s[i + 1] - s[i])
    tau = float(tc - t_step)
    return {"tau_s": tau, "bw_hz": 1.0 / (2.0 * math.pi * tau), "y0": y0, "y_final": y_fin}
