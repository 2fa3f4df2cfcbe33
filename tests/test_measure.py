"""Known-answer tests of tandemrail.measure (the loop bench's figures) and tandemrail.rawfile.

Synthetic inputs with answers worked out by hand (tones of set level, edges of set error, currents
of set mean), and raw files that ngspice writes in the test's temporary folder from the RC case
tests/cases/rc_tran.cir, read back against the case's analytic answer. The tolerances are tight
enough that a factor of 2 (6 dB), a swapped edge or a flipped sign fails.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from tandemrail.measure import (MeasureError, agree_pct, check_ring_edges, crossings,
                                crossings_diff, decisions_for_edges, edge_errors, lock_decision,
                                power_mw, settled_approach, settled_frequency,
                                sidebands_from_spectrum, spur_dbc,
                                spur_sidebands, window_mean)
from tandemrail.rawfile import RawFileError, check_stop, read, read_plots, read_raw

CASES = Path(__file__).resolve().parent / "cases"
RNG_SEED = 20261218


# ------------------------------------------------------------------------------------ crossings

T5 = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
V5 = np.array([0.0, 2.0, 0.0, -2.0, 0.0, 2.0])


def test_crossings_interpolated():
    assert np.allclose(crossings(T5, V5, 0.5, "rise"), [0.25, 4.25])
    assert np.allclose(crossings(T5, V5, 0.5, "fall"), [1.75])
    assert np.allclose(crossings(T5, V5, -1.0, "fall"), [2.5])
    assert np.allclose(crossings(T5, V5, -1.0, "rise"), [3.5])
    assert np.allclose(crossings(T5, V5, 0.5, "both"), [0.25, 1.75, 4.25])


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0])
    assert np.allclose(crossings(t, [0.0, 0.5, 1.0], 0.5, "rise"), [1.0])
    assert np.allclose(crossings(t, [1.0, 0.5, 0.0], 0.5, "fall"), [1.0])
    assert crossings(t, [1.0, 0.5, 0.0], 0.5, "rise").size == 0


def test_crossings_nonuniform_triangle():
    # Triangle wave 0..1 of period 1, sampled on a jittered grid that includes its corners:
    # the linear interpolation is exact, rises of level 0.3 at k + 0.15, falls at k + 0.85.
    rng = np.random.default_rng(RNG_SEED)
    corners = np.arange(0.0, 10.01, 0.5)
    inner = np.sort(rng.uniform(0, 10, 400))
    t = np.unique(np.concatenate([corners, inner]))
    v = 2 * np.abs(((t + 0.5) % 1.0) - 0.5)            # 0 at integers, 1 at halves
    assert np.allclose(crossings(t, v, 0.3, "rise"), np.arange(10) + 0.15, atol=1e-12)
    assert np.allclose(crossings(t, v, 0.3, "fall"), np.arange(10) + 0.85, atol=1e-12)


def test_crossings_differential_and_swapped_polarity():
    tri = V5 / 2.0
    vp = 0.9 + 0.5 * tri
    vn = 0.9 - 0.5 * tri                              # vp - vn = tri = V5 / 2
    assert np.allclose(crossings_diff(T5, vp, vn, 0.25, "rise"), [0.25, 4.25])
    assert np.allclose(crossings_diff(T5, vp, vn, 0.25, "fall"), [1.75])
    # swapping the halves turns every rise into a fall
    assert np.allclose(crossings_diff(T5, vn, vp, -0.25, "fall"), [0.25, 4.25])
    assert np.allclose(crossings_diff(T5, vn, vp, -0.25, "rise"), [1.75])
    # a sample exactly on the level is high: 0 -> 1 -> 0 -> -1 falls at the last zero, t = 2
    assert np.allclose(crossings_diff(T5, vp, vn, 0.0, "fall"), [2.0])
    assert np.allclose(crossings_diff(T5, vp, vn, 0.0, "rise"), [4.0])


def test_crossings_hysteresis_one_edge_for_a_glitch():
    t = np.arange(8.0)
    v = np.array([0.0, 0.6, 0.4, 0.45, 0.55, 1.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.5, "rise"), [1 / 1.2, 3.5])       # glitch: two rises
    # with a 0.2 band: one rise, at the last level crossing before v passes 0.7 (between t=3, 4)
    assert np.allclose(crossings(t, v, 0.5, "rise", hysteresis=0.2), [3.5])
    assert np.allclose(crossings(t, v, 0.5, "fall", hysteresis=0.2), [6.5])


def test_crossings_rejects_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 1.0, 2.0], [0, 1, 0, 1], 0.5)                # repeated time
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings(T5, V5, 0.5, "up")


# ----------------------------------------------------------------------------------------- lock

FREF = 80e6
TREF = 1 / FREF


def _edges(err_ps, n_ring=8):
    """Reference edges k * TREF and every ring edge; the ring edge of cycle k nearest the
    reference edge is err_ps[k] ps off it, the others follow at TREF / 8."""
    err = np.asarray(err_ps, dtype=float) * 1e-12
    ref = np.arange(err.size) * TREF + 100e-9
    fb = (ref + err)[:, None] + np.arange(n_ring)[None, :] * (TREF / n_ring)
    return ref, fb.ravel()


def _lock_case(err=(3.0, -7.0), prev=None, n_early=16):
    """64 reference cycles: the 32 before the judged window with errors `prev` (default: as
    `err`), the judged 32 with `err` repeated; decisions early on n_early of the judged 32."""
    errs = np.resize(np.asarray(err, dtype=float), 64)
    if prev is not None:
        errs[:32] = np.resize(np.asarray(prev, dtype=float), 32)
    dec = np.zeros(64, dtype=int)
    dec[32:32 + n_early] = 1
    dec[:32] = 1 - np.arange(32) % 2
    ref, fb = _edges(errs)
    return ref, fb, dec


def test_lock_locked_case_and_subfigures():
    ref, fb, dec = _lock_case(err=(3.0, -7.0), prev=(4.0, -8.0))
    locked, fig = lock_decision(ref, fb, dec)
    assert locked == 1
    assert fig["n_early"] == 16 and fig["n_late"] == 16
    assert fig["mean_err_ps"] == pytest.approx(5.0, abs=1e-6)          # mean of |3| and |-7|
    assert fig["mean_err_prev_ps"] == pytest.approx(6.0, abs=1e-6)
    assert fig["drift_ps"] == pytest.approx(1.0, abs=1e-6)
    assert np.allclose(fig["errors_ps"][-32:], np.resize([3.0, -7.0], 32), atol=1e-6)
    json.dumps(fig)                                        # the bench stores the sub-figures


@pytest.mark.parametrize("n_early, want", [(11, 0), (12, 1), (20, 1), (21, 0), (32, 0), (0, 0)])
def test_lock_needs_12_early_and_12_late(n_early, want):
    ref, fb, dec = _lock_case(n_early=n_early)
    locked, fig = lock_decision(ref, fb, dec)
    assert locked == want
    assert fig["n_early"] == n_early and fig["n_late"] == 32 - n_early


def test_lock_mean_error_12ps_is_unlocked():
    # +-12 ps: the signed mean is 0, so only the mean of |error| rejects it
    ref, fb, dec = _lock_case(err=(12.0, -12.0))
    locked, fig = lock_decision(ref, fb, dec)
    assert locked == 0
    assert fig["mean_err_ps"] == pytest.approx(12.0, abs=1e-6) and fig["drift_ps"] < 1e-6


def test_lock_mean_limit_on_either_side():
    assert lock_decision(*_lock_case(err=(9.5, -9.5)))[0] == 1
    assert lock_decision(*_lock_case(err=(10.5, -10.5)))[0] == 0


@pytest.mark.parametrize("prev, want", [((2.5, -2.5), 1), ((7.5, -7.5), 1), ((1.5, -1.5), 0),
                                        ((8.5, -8.5), 0)])
def test_lock_settled_against_the_32_before_in_both_directions(prev, want):
    # judged mean 5 ps: the 32 before must lie within 3 ps of it, above or below
    ref, fb, dec = _lock_case(err=(5.0, -5.0), prev=prev)
    locked, fig = lock_decision(ref, fb, dec)
    assert locked == want
    assert fig["drift_ps"] == pytest.approx(abs(5.0 - prev[0]), abs=1e-6)


def test_lock_judges_only_the_last_64_cycles():
    errs = np.resize([3.0, -7.0], 80)
    errs[:16] = 150.0                                      # acquisition before the two windows
    ref, fb = _edges(errs)
    dec = np.resize([1, 0], 80)
    dec[:16] = -1                                          # no decision logged there
    locked, fig = lock_decision(ref, fb, dec)
    assert locked == 1 and fig["mean_err_ps"] == pytest.approx(5.0, abs=1e-6)
    errs[-10] = 200.0                                      # one bad cycle inside the window
    ref, fb = _edges(errs)
    locked, fig = lock_decision(ref, fb, dec)
    assert locked == 0
    # 16 cycles of |3| and 16 of |-7| (160 ps), one 3 ps cycle replaced by 200 ps
    assert fig["mean_err_ps"] == pytest.approx((160.0 - 3.0 + 200.0) / 32, abs=1e-6)


def test_lock_pairs_the_nearest_feedback_edge():
    # ring edges late by 40 ps and early by 40 ps must both read 40 ps, not a ring period
    ref, fb, dec = _lock_case(err=(40.0, -40.0))
    _, fig = lock_decision(ref, fb, dec)
    assert fig["mean_err_ps"] == pytest.approx(40.0, abs=1e-6)
    assert np.allclose(fig["errors_ps"][:2], [40.0, -40.0], atol=1e-6)
    assert np.allclose(edge_errors(ref[:2], fb) * 1e12, [40.0, -40.0], atol=1e-6)


def test_lock_glitch_near_the_reference_fails():
    # a second crossing 30 ps after a ring edge (the multiplexer's switching near REF) would pair
    # with the reference edge as a small error: it must fail, not read as lock
    ref, fb, dec = _lock_case(err=(40.0, -40.0))
    glitch = np.sort(np.append(fb, ref[-5] + 1e-12))
    with pytest.raises(MeasureError, match="glitch"):
        lock_decision(ref, glitch, dec)
    with pytest.raises(MeasureError, match="glitch"):
        check_ring_edges(glitch, TREF / 8, ref[0], ref[-1])
    check_ring_edges(fb, TREF / 8, ref[0], ref[-1])       # a clean ring passes


def test_lock_raises_on_short_or_garbled_input():
    ref, fb, dec = _lock_case()
    with pytest.raises(MeasureError):
        lock_decision(ref[1:], fb, dec[1:])                # 63 cycles: two windows need 64
    with pytest.raises(MeasureError):
        lock_decision(ref, fb, dec[:63])                   # decisions not aligned
    bad = fb.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        lock_decision(ref, bad, dec)
    with pytest.raises(MeasureError):
        lock_decision(ref[::-1], fb, dec)                  # not increasing
    with pytest.raises(MeasureError):
        lock_decision(np.delete(ref, -7), fb, np.delete(dec, -7))   # a reference edge missing
    d2 = dec.copy()
    d2[-1] = -1                                            # a judged edge without a decision
    with pytest.raises(MeasureError):
        lock_decision(ref, fb, d2)
    d2[-1] = 2
    with pytest.raises(MeasureError):
        lock_decision(ref, fb, d2)
    with pytest.raises(MeasureError):
        lock_decision(ref, fb, dec, n_last=16)             # fewer cycles than defined
    with pytest.raises(MeasureError):
        lock_decision(ref, fb, dec, max_mean_ps=20)        # an eased limit
    with pytest.raises(MeasureError):
        lock_decision(ref, fb, dec, max_drift_ps=5)
    with pytest.raises(MeasureError):
        lock_decision(ref, fb, dec, min_each=8)


def test_decisions_pair_each_edge_with_the_next_logged_bit():
    # the detector decides at reference edge i; the logic logs that decision at clock edge i + 1
    ref = 100e-9 + TREF * np.arange(6)
    clk = ref + 35e-12                                     # REFCK a little after REFP
    logged = np.array([-1, 1, 0, 0, 1, 1])                 # bit at clock edge i
    got = decisions_for_edges(ref, clk, logged, TREF)
    assert got.tolist() == [1, 0, 0, 1, 1, -1]             # edge i <- logged[i + 1]
    # a reference edge with no clock edge near it gets no decision
    got = decisions_for_edges(ref + TREF / 2, clk, logged, TREF)
    assert got.tolist() == [-1] * 6
    # clock edges before the reference edges pair just as well (nearest, either side)
    got = decisions_for_edges(ref, ref - 40e-12, logged, TREF)
    assert got.tolist() == [1, 0, 0, 1, 1, -1]


def test_decisions_reject_garbled_input():
    ref = 100e-9 + TREF * np.arange(4)
    with pytest.raises(MeasureError):
        decisions_for_edges(ref, ref, [1, 0, 1], TREF)     # unequal log
    with pytest.raises(MeasureError):
        decisions_for_edges(ref, ref, [1, 0, 3, 1], TREF)
    with pytest.raises(MeasureError):
        decisions_for_edges(ref, ref[::-1], [1, 0, 1, 1], TREF)
    with pytest.raises(MeasureError):
        decisions_for_edges(ref, ref, [1, 0, 1, 1], 0.0)


# ------------------------------------------------------------------------------------ frequency

def _settling_edges(f_end, rel0, tau, t_stop, t0=0.0):
    """Rising edges of an oscillator whose frequency approaches f_end as
    f(t) = f_end * (1 - rel0 * exp(-t / tau)): edge k where the phase reaches k cycles."""
    t = np.linspace(t0, t_stop, 400001)
    f = f_end * (1 - rel0 * np.exp(-(t - t0) / tau))
    ph = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    k = np.arange(1, int(ph[-1]))
    return np.interp(k, ph, t)


def test_settled_frequency_waits_as_long_as_this_corner_needs():
    # a quick and a slow settling (two corners): the settle time follows the corner's own tau
    fast = settled_frequency(_settling_edges(640e6, 0.02, 10e-9, 200e-9), 0.0, 16, 5e-4)
    slow = settled_frequency(_settling_edges(640e6, 0.02, 30e-9, 300e-9), 0.0, 16, 5e-4)
    assert fast["f_hz"] == pytest.approx(640e6, rel=3e-4)
    assert slow["f_hz"] == pytest.approx(640e6, rel=3e-4)
    # 0.02 exp(-t / tau) falls under the 5e-4 band after about tau ln(40 / 2) (3.0 tau)
    assert 25e-9 < fast["t_settled"] < 60e-9
    assert 75e-9 < slow["t_settled"] < 160e-9
    assert slow["t_settled"] > 2 * fast["t_settled"]


def test_settled_frequency_not_settled_fails():
    # tau of 100 ns in a 160 ns record: still moving at the end
    with pytest.raises(MeasureError, match="not settled"):
        settled_frequency(_settling_edges(640e6, 0.02, 100e-9, 160e-9), 0.0, 16, 5e-4)
    with pytest.raises(MeasureError):
        settled_frequency(_settling_edges(640e6, 0.0, 1e-9, 40e-9), 0.0, 16, 5e-4)  # one window
    with pytest.raises(MeasureError):
        settled_frequency([1e-9, 2e-9, 2e-9, 3e-9], 0.0, 2, 5e-4)    # repeated edge


def test_settled_frequency_exact_for_a_steady_ring():
    e = 1e-9 + np.arange(200) / 500e6
    got = settled_frequency(e, 0.0, 16, 1e-6)
    assert got["f_hz"] == pytest.approx(500e6, rel=1e-12)
    assert got["t_settled"] == pytest.approx(e[199 - (199 // 16) * 16])


# ----------------------------------------------------------------------------------------- spur

FOUT = 8 * FREF


def _tone_record(upper_dbc, lower_dbc, periods=100, junk_periods=20, per_cycle=200):
    """Carrier 0.8 V peak at FOUT plus sidebands at FOUT +- FREF of the given levels, on a jittered
    grid; the first junk_periods carry a strong extra upper sideband that the window must skip."""
    rng = np.random.default_rng(RNG_SEED)
    t_end = periods * TREF
    h = 1 / FOUT / per_cycle
    t = np.arange(0, t_end / h + 1) * h
    t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * h
    a = 0.8
    v = (0.9 + a * np.cos(2 * np.pi * FOUT * t + 0.3)
         + a * 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (FOUT + FREF) * t + 1.1)
         + a * 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (FOUT - FREF) * t - 0.7))
    junk = t < junk_periods * TREF
    v[junk] += 0.3 * np.cos(2 * np.pi * (FOUT + FREF) * t[junk])
    return t, v


@pytest.mark.parametrize("up, lo", [(-30.0, -40.0), (-40.0, -30.0)])
def test_spur_unequal_sidebands_both_orders(up, lo):
    t, v = _tone_record(up, lo)
    d = spur_sidebands(t, v, FREF, FOUT)
    assert d["upper_dbc"] == pytest.approx(up, abs=0.02)
    assert d["lower_dbc"] == pytest.approx(lo, abs=0.02)
    assert d["carrier_amp"] == pytest.approx(0.8, rel=1e-3)
    assert d["spur_dbc"] == pytest.approx(-30.0, abs=0.02)
    assert spur_dbc(t, v, FREF, FOUT) == pytest.approx(-30.0, abs=0.02)
    assert d["t_stop"] == t[-1] and d["t_start"] == pytest.approx(t[-1] - 64 * TREF)


def test_spur_window_ending_at_t_end():
    # clean -30 / -40 dBc up to 90 periods, then 10 periods of a strong extra lower sideband that a
    # window ending at 90 periods must not see
    t, v = _tone_record(-30.0, -40.0, periods=100, junk_periods=0)
    late = t > 90 * TREF
    v = v.copy()
    v[late] += 0.3 * np.cos(2 * np.pi * (FOUT - FREF) * t[late])
    d = spur_sidebands(t, v, FREF, FOUT, t_end=90 * TREF)
    assert d["upper_dbc"] == pytest.approx(-30.0, abs=0.02)
    assert d["lower_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert d["t_stop"] == pytest.approx(90 * TREF) and d["t_start"] == pytest.approx(26 * TREF)
    assert spur_dbc(t, v, FREF, FOUT) > -27                 # the end of the record does see it
    with pytest.raises(MeasureError):
        spur_dbc(t, v, FREF, FOUT, t_end=60 * TREF)         # fewer than 64 periods before t_end
    with pytest.raises(MeasureError):
        spur_dbc(t, v, FREF, FOUT, t_end=t[-1] + TREF)      # beyond the record


def test_spur_longer_window():
    t, v = _tone_record(-35.0, -45.0, periods=150)
    d = spur_sidebands(t, v, FREF, FOUT, n_periods=128)
    assert d["upper_dbc"] == pytest.approx(-35.0, abs=0.02)
    assert d["lower_dbc"] == pytest.approx(-45.0, abs=0.02)


def test_spur_phase_modulated_square_wave():
    # OUT = 0.9 + 0.9 tanh(4 cos(theta)), theta = w_out t + beta sin(w_ref t): every harmonic of
    # OUT carries phase modulation, the fundamental's sidebands are J1(beta) / J0(beta) of it, and
    # the harmonics' sidebands must not alias onto fout +- fref.
    beta = 0.02
    rng = np.random.default_rng(RNG_SEED)
    h = 1 / FOUT / 120
    t = np.arange(0, 80 * TREF / h + 1) * h
    t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * h
    theta = 2 * np.pi * FOUT * t + beta * np.sin(2 * np.pi * FREF * t)
    v = 0.9 + 0.9 * np.tanh(4 * np.cos(theta))
    want = 20 * math.log10(jv(1, beta) / jv(0, beta))               # -40.0 dBc
    d = spur_sidebands(t, v, FREF, FOUT)
    assert d["upper_dbc"] == pytest.approx(want, abs=0.05)
    assert d["lower_dbc"] == pytest.approx(want, abs=0.05)


def test_spur_sharp_edges_do_not_alias():
    # tanh(30 cos(theta)): edges of about 1/60 of a cycle, strong harmonics far above fout. At 64
    # samples a reference period their sidebands alias onto fout +- fref (about -20 dBc read for
    # -40 dBc); the default sampling must read the true -40 dBc.
    beta = 0.02
    rng = np.random.default_rng(RNG_SEED)
    h = 1 / FOUT / 120
    t = np.arange(0, 70 * TREF / h + 1) * h
    t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * h
    theta = 2 * np.pi * FOUT * t + beta * np.sin(2 * np.pi * FREF * t)
    v = 0.9 + 0.9 * np.tanh(30 * np.cos(theta))
    want = 20 * math.log10(jv(1, beta) / jv(0, beta))
    d = spur_sidebands(t, v, FREF, FOUT)
    assert d["samples_per_period"] >= 2048
    assert d["upper_dbc"] == pytest.approx(want, abs=0.1)
    assert d["lower_dbc"] == pytest.approx(want, abs=0.1)
    assert spur_dbc(t, v, FREF, FOUT, samples_per_period=64) > want + 10     # the hazard itself


def test_spur_raises_on_short_record_or_bad_request():
    t, v = _tone_record(-30.0, -40.0, periods=70, junk_periods=0)
    cut = t >= t[-1] - 63.5 * TREF
    with pytest.raises(MeasureError):
        spur_dbc(t[cut], v[cut], FREF, FOUT)                      # 63.5 periods
    with pytest.raises(MeasureError):
        spur_dbc(t, v, FREF, FOUT, n_periods=32)                  # fewer than 64 by definition
    with pytest.raises(MeasureError):
        spur_dbc(t, v, FREF, FOUT * 1.001)                        # fout off a bin
    with pytest.raises(MeasureError):
        spur_dbc(t, np.full_like(t, 0.9), FREF, FOUT)             # no carrier
    v2 = v.copy()
    v2[10] = np.nan
    with pytest.raises(MeasureError):
        spur_dbc(t, v2, FREF, FOUT)


def test_spur_of_minus_infinity_fails():
    # a spectrum whose sideband is exactly zero would read -inf dBc: no measurement
    spec = np.zeros(2000, dtype=complex)
    spec[512] = 0.8
    spec[576] = 0.008
    with pytest.raises(MeasureError, match="-inf"):
        sidebands_from_spectrum(spec, 512, 64)
    spec[448] = 0.0008
    got = sidebands_from_spectrum(spec, 512, 64)
    assert got["upper_dbc"] == pytest.approx(-40.0, abs=1e-9)
    assert got["lower_dbc"] == pytest.approx(-60.0, abs=1e-9)
    assert got["spur_dbc"] == pytest.approx(-40.0, abs=1e-9)
    spec[576] = np.nan
    with pytest.raises(MeasureError):
        sidebands_from_spectrum(spec, 512, 64)


# ---------------------------------------------------------------------------------------- power

def test_power_known_ramp_current():
    # i(vdd) = -(1 mA + 1 mA * t / 1 us) on a coarse grid; window [0.5, 1.5] us falls between
    # samples; mean current 2 mA, power 1.8 V * 2 mA = 3.6 mW.
    t = np.linspace(0, 2e-6, 7)
    i = -(1e-3 + 1e-3 * t / 1e-6)
    assert power_mw(t, i, 1.8, 0.5e-6, 1.5e-6) == pytest.approx(3.6, rel=1e-12)
    assert power_mw(t, i, np.full_like(t, 1.8), 0.5e-6, 1.5e-6) == pytest.approx(3.6, rel=1e-12)


def test_power_known_step_current():
    # -5 mA up to 1 us, -1 mA after (1 ps edge); window [0.5, 2.5] us: (0.5 * 5 + 1.5 * 1) / 2 mA
    t = np.array([0.0, 1e-6, 1e-6 + 1e-12, 3e-6])
    i = np.array([-5e-3, -5e-3, -1e-3, -1e-3])
    want = 1.8 * (0.5e-6 * 5e-3 + 1e-12 * 3e-3 + (1.5e-6 - 1e-12) * 1e-3) / 2e-6 * 1e3
    assert power_mw(t, i, 1.8, 0.5e-6, 2.5e-6) == pytest.approx(want, rel=1e-9)
    assert power_mw(t, i, 1.8, 0.5e-6, 2.5e-6) == pytest.approx(3.6, rel=1e-5)


def test_power_sign_and_window_checks():
    t = np.linspace(0, 2e-6, 7)
    i = -(1e-3 + 1e-3 * t / 1e-6)
    with pytest.raises(MeasureError):
        power_mw(t, -i, 1.8, 0.5e-6, 1.5e-6)          # a sign-flipped current
    with pytest.raises(MeasureError):
        power_mw(t, i, 1.8, 0.5e-6, 2.5e-6)           # window beyond the record
    with pytest.raises(MeasureError):
        power_mw(t, i, 1.8, 1.5e-6, 0.5e-6)


# ------------------------------------------------------------------------------------ agreement

def test_agree_pct_known_answer():
    k = np.arange(31)
    model = 1000 + 10.0 * k                   # moves 300 over 30 cycles
    tr = model.copy()
    tr[5] += 30                               # 10 %
    tr[20] -= 45                              # 15 %, the larger, below the model
    assert agree_pct(tr, model) == pytest.approx(15.0, abs=1e-12)
    assert agree_pct(-tr, -model) == pytest.approx(15.0, abs=1e-12)    # falling code
    # only k = 0..30 counts
    tr_long = np.concatenate([tr, [1e6]])
    model_long = np.concatenate([model, [0.0]])
    assert agree_pct(tr_long, model_long) == pytest.approx(15.0, abs=1e-12)


def test_agree_pct_zero_denominator_and_short_input():
    # the model moves and comes back: model(30) == model(0)
    model = np.concatenate([np.linspace(0, 50, 16), np.linspace(50, 0, 15)])
    with pytest.raises(MeasureError):
        agree_pct(model + 1, model)
    with pytest.raises(MeasureError):
        agree_pct(np.zeros(31), np.full(31, 7.0))
    with pytest.raises(MeasureError):
        agree_pct(np.zeros(30), np.arange(30.0))
    with pytest.raises(MeasureError):
        agree_pct(np.full(31, np.nan), np.arange(31.0))


# ------------------------------------------------------------------------- raw files from ngspice

R, C, RL, TR = 1e3, 1e-9, 2e6, 10e-9
K = RL / (R + RL)
TAU = R * RL / (R + RL) * C


def _vout(t):
    def y(x):
        return x - TAU * (1 - np.exp(-x / TAU))
    t = np.asarray(t)
    return K * (y(t) - np.where(t > TR, y(np.maximum(t - TR, 0.0)), 0.0)) / TR


def _vin(t):
    return np.clip(np.asarray(t) / TR, 0.0, 1.0)


def _analyses():
    lines = [ln for ln in (CASES / "rc_tran.cir").read_text().splitlines()
             if ln.startswith((".tran", ".ac"))]
    assert len(lines) == 2
    return [ln[1:] for ln in lines]


def _ngspice(tmp_path: Path, writer: str, fmt: str) -> Path:
    """Run the RC case and return its raw file (transient and AC plots)."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the raw-file tests need it")
    raw = tmp_path / f"rc_{writer}_{fmt}.raw"
    deck = tmp_path / f"rc_{writer}_{fmt}.cir"
    env = {k: v for k, v in os.environ.items() if k != "SPICE_ASCIIRAWFILE"}
    body = [f"* RC case, {writer} writer, {fmt}", f".include {CASES / 'rc_tran.cir'}", ".control",
            "set num_threads=1"]
    if writer == "batch":                      # ngspice -b -r: the deck's own analyses
        cmd = [exe, "-b", "-r", str(raw), str(deck)]
        if fmt == "ascii":
            env["SPICE_ASCIIRAWFILE"] = "1"
    else:                                      # the interactive write command, both plots appended
        cmd = [exe, "-b", str(deck)]
        tran, ac = _analyses()
        body += [f"set filetype={fmt}", tran, f"write {raw}", "set appendwrite", ac,
                 f"write {raw}"]
    body += [".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    res = subprocess.run(cmd, cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stdout[-2000:] + res.stderr[-2000:]
    assert raw.is_file(), res.stdout[-2000:]
    return raw


WRITERS = [("batch", "binary"), ("batch", "ascii"), ("write", "binary"), ("write", "ascii")]


@pytest.fixture(params=WRITERS, ids=[f"{w}-{f}" for w, f in WRITERS])
def rc_raw(request, tmp_path):
    return _ngspice(tmp_path, *request.param)


def test_rawfile_rc_transient_matches_analytic(rc_raw):
    t, vec = read_raw(rc_raw, ["v(in)", "V(OUT)", "v(xdiv.mid)", "i(v1)"])
    assert set(vec) == {"v(in)", "v(out)", "v(xdiv.mid)", "i(v1)"}
    t_all, vec_all = read(rc_raw, t_stop=5e-6)               # every vector but the time
    assert np.array_equal(t_all, t) and set(vec) <= set(vec_all) and "time" not in vec_all
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-6, rel=1e-9) and t.size > 2000
    assert np.max(np.abs(vec["v(in)"] - _vin(t))) < 1e-9
    assert np.max(np.abs(vec["v(out)"] - _vout(t))) < 2e-5
    assert np.max(np.abs(vec["v(xdiv.mid)"] - _vout(t) / 2)) < 1e-5
    i_want = -(_vin(t) - _vout(t)) / R
    assert np.max(np.abs(vec["i(v1)"] - i_want)) < 2e-8
    assert vec["i(v1)"][t > 2 * TR].max() < 0            # ngspice's sign: a delivering source < 0
    # the RC charge: energy from the source over the run, against the analytic waveform
    tt = np.linspace(0, 5e-6, 200001)
    p_want = np.trapezoid(_vin(tt) * (_vin(tt) - _vout(tt)) / R, tt) / 5e-6 * 1e3
    assert power_mw(t, vec["i(v1)"], vec["v(in)"], 0.0, 5e-6) == pytest.approx(p_want, rel=1e-3)


def test_rawfile_rc_ac_complex(rc_raw):
    f, vec = read_raw(rc_raw, ["v(out)", "v(in)"], analysis="ac")
    assert f.dtype.kind == "f" and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e8)
    h = vec["v(out)"] / vec["v(in)"]
    want = K / (1 + 2j * np.pi * f * TAU)
    assert np.max(np.abs(h - want) / np.abs(want)) < 1e-9
    k3 = np.argmin(np.abs(f - 1 / (2 * np.pi * TAU)))
    assert np.angle(h[k3], deg=True) == pytest.approx(-45.0, abs=3.0)


def test_rawfile_missing_vector_and_analysis(rc_raw):
    with pytest.raises(RawFileError, match="v\\(nosuch\\)"):
        read_raw(rc_raw, ["v(out)", "v(nosuch)"])
    with pytest.raises(RawFileError):
        read_raw(rc_raw, analysis="dc")


def _tran_section(buf: bytes) -> dict:
    """Where the transient plot's header and data lie in a raw file, and its counts."""
    head = buf.index(b"Plotname: Transient")
    cands = [p for p in (buf.find(b"\nBinary:\n", head), buf.find(b"\nValues:\n", head)) if p >= 0]
    mark = min(cands)
    kind = buf[mark + 1:mark + 7].decode()
    start = mark + 9
    end = buf.find(b"Title:", start)
    end = len(buf) if end < 0 else end
    header = buf[head:mark].decode()
    nvars = int(header.split("No. Variables:")[1].split()[0])
    npts = int(header.split("No. Points:")[1].split()[0])
    return {"head": head, "start": start, "end": end, "kind": kind, "nvars": nvars, "npts": npts}


def test_rawfile_truncated_copies_raise(rc_raw, tmp_path):
    buf = rc_raw.read_bytes()
    # cut inside the plot that comes last in the file (AC or transient, by writer)
    last = read_plots(rc_raw)[-1]
    start = max(buf.rfind(b"\nBinary:\n"), buf.rfind(b"\nValues:\n")) + 9
    kind = "Binary" if buf.rfind(b"\nBinary:\n") > buf.rfind(b"\nValues:\n") else "Values"
    cuts = {"mid_data": start + (len(buf) - start) * 3 // 5,
            "in_header": start - 20}
    if kind == "Binary":
        width = len(last.names) * 8 * (2 if last.is_complex else 1)
        cuts["last_byte"] = len(buf) - 1
        cuts["record_boundary"] = start + (len(last.scale) // 2) * width   # whole records only
    else:
        lines = buf[start:].split(b"\n")
        half = len(lines) // 2
        cuts["line_boundary"] = start + sum(len(ln) + 1 for ln in lines[:half])
        body = len(buf.rstrip())              # the write command ends with a blank line: not data
        cuts["last_digit"] = body - 1         # "...e-01" cut to "...e-0", still a number
        cuts["final_newline"] = body          # every character kept, the line not ended
    for name, cut in cuts.items():
        bad = tmp_path / f"cut_{name}.raw"
        bad.write_bytes(buf[:cut])
        with pytest.raises(RawFileError):
            read_raw(bad)
        with pytest.raises(RawFileError):
            read_plots(bad)


def test_rawfile_garbled_copies_raise(rc_raw, tmp_path):
    buf = rc_raw.read_bytes()
    sec = _tran_section(buf)
    npts, nvars = sec["npts"], sec["nvars"]
    hdr = slice(sec["head"], sec["start"])

    def edit(old: bytes, new: bytes) -> bytes:
        part = buf[hdr]
        pos = part.find(old)
        assert pos >= 0, old
        return buf[:sec["head"]] + part[:pos] + new + part[pos + len(old):] + buf[sec["start"]:]

    garbles = {
        "fewer_vars": edit(b"No. Variables: %d" % nvars, b"No. Variables: %d" % (nvars - 1)),
        "more_vars": edit(b"No. Variables: %d" % nvars, b"No. Variables: %d" % (nvars + 1)),
        "text_count": edit(b"No. Points: %d" % npts, b"No. Points: x%d" % npts),
        "more_points": edit(b"No. Points: %d" % npts, b"No. Points: %d" % (npts + 1)),
        "fewer_points": edit(b"No. Points: %d" % npts, b"No. Points: %d" % (npts - 1)),
        "bad_key": edit(b"Variables:\n", b"Variablez:\n"),
        "bad_flags": edit(b"Flags: real", b"Flags: rael"),
        "renumbered": edit(b"\t1\tv(in)", b"\t7\tv(in)"),
        "no_plotname": edit(b"Plotname: Transient", b"Plotnome: Transient"),
    }
    start, end = sec["start"], sec["end"]
    if sec["kind"] == "Values":
        rows = buf[start:end].decode().split("\n")

        def with_rows(g):
            return buf[:start] + "\n".join(g).encode() + buf[end:]
        g = rows.copy()
        g[7] = g[7].replace("e", "q", 1)                    # a value that is not a number
        garbles["bad_number"] = with_rows(g)
        g = rows.copy()
        g[2] = "\tnan"
        garbles["nan"] = with_rows(g)
        tpos = [k for k, r in enumerate(rows) if r[:1] not in ("\t", "")]
        a, b = tpos[3], tpos[4]
        ta, tb = rows[a].split()[1], rows[b].split()[1]
        g = rows.copy()
        g[a] = g[a].replace(ta, tb)
        g[b] = g[b].replace(tb, ta)
        garbles["time_swapped"] = with_rows(g)
        g = rows.copy()
        g[b] = g[b].replace(tb, ta)
        garbles["time_repeated"] = with_rows(g)               # time must strictly increase
    else:
        width = nvars * 8
        arr = bytearray(buf)
        arr[start + 5 * width + 8:start + 5 * width + 16] = np.array([np.nan]).tobytes()
        garbles["nan"] = bytes(arr)
        arr = bytearray(buf)
        t3 = bytes(arr[start + 3 * width:start + 3 * width + 8])
        t4 = bytes(arr[start + 4 * width:start + 4 * width + 8])
        arr[start + 3 * width:start + 3 * width + 8] = t4
        arr[start + 4 * width:start + 4 * width + 8] = t3
        garbles["time_swapped"] = bytes(arr)
        arr = bytearray(buf)
        arr[start + 4 * width:start + 4 * width + 8] = t3
        garbles["time_repeated"] = bytes(arr)                 # time must strictly increase
        garbles["junk_after_plot"] = buf[:end] + b"\x00" * 13 + buf[end:]
    for name, data in garbles.items():
        bad = tmp_path / f"garbled_{name}.raw"
        bad.write_bytes(data)
        with pytest.raises(RawFileError):
            read_raw(bad)


def _ended_early(buf: bytes, sec: dict, keep: int) -> bytes:
    """The raw file with its transient plot's first `keep` points only, its header's count
    changed to match: a complete, consistent file of a transient that stopped early."""
    start, end, npts, nvars = sec["start"], sec["end"], sec["npts"], sec["nvars"]
    if sec["kind"] == "Binary":
        data = buf[start:start + keep * nvars * 8]
    else:
        rows = buf[start:end].decode().split("\n")
        heads = [k for k, r in enumerate(rows) if r[:1] not in ("\t", "")]
        data = ("\n".join(rows[:heads[keep]]) + "\n").encode()
    head = buf[sec["head"]:start].replace(b"No. Points: %d" % npts, b"No. Points: %d" % keep)
    return buf[:sec["head"]] + head + data + buf[end:]


def test_rawfile_transient_that_ends_early_is_refused(rc_raw, tmp_path):
    """The deck's stop time is 5 us: its own raw file reaches it; the same file with its last
    points dropped (a transient that stopped early, every record complete) reads as a plot but
    `read` with the stop time refuses it, as it refuses a stop time past the file's end by 2 %
    of the last step; 0.5 % of the last step short is within the tolerance."""
    t, _ = read(rc_raw, t_stop=5e-6)
    step = t[-1] - t[-2]
    with pytest.raises(RawFileError, match="before its stop time"):
        read(rc_raw, t_stop=t[-1] + 0.02 * step)
    read(rc_raw, t_stop=t[-1] + 0.005 * step)
    buf = rc_raw.read_bytes()
    sec = _tran_section(buf)
    for keep in (sec["npts"] - 1, sec["npts"] // 2):
        bad = tmp_path / f"early_{keep}.raw"
        bad.write_bytes(_ended_early(buf, sec, keep))
        t_bad, _ = read_raw(bad)                            # a consistent file
        assert t_bad.size == keep and t_bad[-1] < 5e-6
        with pytest.raises(RawFileError, match="before its stop time"):
            read(bad, t_stop=5e-6)
        with pytest.raises(RawFileError, match="before its stop time"):
            read_raw(bad, None, "tran", 5e-6)
    for bad_stop in (0.0, -1e-6, float("nan")):
        with pytest.raises(RawFileError):
            read(rc_raw, t_stop=bad_stop)
    with pytest.raises(TypeError):
        read(rc_raw)                                        # a transient names its stop time
    with pytest.raises(ValueError):
        read_raw(rc_raw, None, "ac", 5e-6)


def test_check_stop_known_cases():
    t = np.array([0.0, 1e-9, 2e-9, 2.5e-9])                # last step 0.5 ns
    check_stop(t, 2.5e-9)
    check_stop(t, 2.5e-9 + 0.004e-9)                       # 0.8 % of the last step short
    with pytest.raises(RawFileError, match="before its stop time"):
        check_stop(t, 2.5e-9 + 0.006e-9)                   # 1.2 %
    with pytest.raises(RawFileError, match="before its stop time"):
        check_stop(t, 3e-9)                                # a whole step short
    with pytest.raises(RawFileError):
        check_stop(t[:1], 1e-9)


# ------------------------------------------------------------------ the tail of a frequency's approach

def _jittered(edges, sigma_s=0.3e-12, seed=3):
    rng = np.random.default_rng(seed)
    return np.asarray(edges) + rng.normal(0.0, sigma_s, len(edges))


@pytest.mark.parametrize("rel0,rel_end", [(0.02, 0.018), (0.05, 0.045), (0.10, 0.09)])
def test_settled_approach_refuses_a_slow_recovery_still_off(rel0, rel_end):
    # a ring recovering with a 300 ns time constant from rel0 off, recorded until it is rel_end
    # off: never settled, in windows of any size, with or without extrapolation
    tau = 300e-9
    e = _settling_edges(640e6, rel0, tau, tau * math.log(rel0 / rel_end))
    for w in (2, 3):
        for ext in (0.0, 0.01, 0.05):
            with pytest.raises(MeasureError):
                settled_approach(e, 0.0, w, 1e-3, extrapolate_rel=ext)
    # the same recovery over a slope deck's 320 ns: the end still rel0 e^(-320/300) off (0.7 to
    # 3.4 %), which successive 16-cycle windows within 0.1 % call settled
    e = _jittered(_settling_edges(640e6, rel0, tau, 320e-9))
    if rel0 == 0.02:
        old = settled_frequency(e, 20e-9, 16, 1e-3)
        assert old["f_hz"] < 640e6 * (1 - 0.006)            # the old reading, 0.6 % low
    with pytest.raises(MeasureError, match="not settled"):
        settled_approach(e, 20e-9, 16, 1e-3)


def test_settled_approach_takes_the_asymptote_of_a_resolved_tail():
    tau = 60e-9
    # the record ends 0.03 % off the asymptote: settled, and f_inf is the final frequency
    e = _jittered(_settling_edges(640e6, 0.02, tau, 520e-9))
    got = settled_approach(e, 20e-9, 16, 1e-3)
    assert got["f_hz"] == pytest.approx(640e6, rel=5e-5)
    assert abs(got["offset_end_rel"]) < 1e-3
    assert got["tau_s"] == pytest.approx(tau, rel=0.3)
    # the record ends 0.3 % off: not settled; with extrapolation allowed to 0.5 % over a tail of
    # several tau it is, at the asymptote (not at the last window's 0.3 % low frequency)
    e = _jittered(_settling_edges(640e6, 0.02, tau, 130e-9))
    with pytest.raises(MeasureError, match="not settled"):
        settled_approach(e, 0.0, 8, 1e-3)
    got = settled_approach(e, 0.0, 8, 1e-3, extrapolate_rel=5e-3)
    assert got["f_hz"] == pytest.approx(640e6, rel=2e-4)
    assert got["f_end_hz"] < 640e6 * (1 - 2e-3)


def test_settled_approach_either_sign_and_a_factor_of_two():
    tau = 40e-9
    up = settled_approach(_settling_edges(640e6, 0.02, tau, 500e-9), 0.0, 16, 1e-3)
    down = settled_approach(_settling_edges(640e6, -0.02, tau, 500e-9), 0.0, 16, 1e-3)
    assert up["f_hz"] == pytest.approx(640e6, rel=1e-5)
    assert down["f_hz"] == pytest.approx(640e6, rel=1e-5)
    assert up["offset_end_rel"] < 0 < down["offset_end_rel"]     # below and above the asymptote
    half = settled_approach(_settling_edges(320e6, 0.02, tau, 1000e-9), 0.0, 16, 1e-3)
    assert half["f_hz"] == pytest.approx(320e6, rel=1e-5)


def test_settled_approach_of_two_poles_fits_the_tail():
    # two equal poles: f = f_end (1 - 0.02 (1 + t / tau) e^(-t / tau)); the early windows do not
    # fit one exponential, the tail does
    tau = 50e-9
    t = np.linspace(0.0, 700e-9, 400001)
    f = 640e6 * (1 - 0.02 * (1 + t / tau) * np.exp(-t / tau))
    ph = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    e = np.interp(np.arange(1, int(ph[-1])), ph, t)
    got = settled_approach(e, 0.0, 16, 1e-3)
    assert got["f_hz"] == pytest.approx(640e6, rel=2e-4)
    assert got["t_tail"] > 0.0


def test_settled_approach_fails_on_ringing_and_garbled_input():
    # a supply that rings (a damped 8 MHz swing of 0.5 %) is no exponential approach
    t = np.linspace(0.0, 400e-9, 400001)
    f = 640e6 * (1 + 0.005 * np.cos(2 * np.pi * 8e6 * t) * np.exp(-t / 2e-6))
    ph = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    e = np.interp(np.arange(1, int(ph[-1])), ph, t)
    with pytest.raises(MeasureError, match="not one exponential"):
        settled_approach(e, 0.0, 8, 1e-3)
    steady = 1e-9 + np.arange(400) / 500e6
    assert settled_approach(steady, 0.0, 16, 1e-3)["f_hz"] == pytest.approx(500e6, rel=1e-12)
    for bad in (steady[::-1], np.append(steady, np.nan), steady[:50]):
        with pytest.raises(MeasureError):
            settled_approach(bad, 0.0, 16, 1e-3)
    with pytest.raises(MeasureError):
        settled_approach(steady, 0.0, 16, 0.0)            # no tolerance
    with pytest.raises(MeasureError):
        settled_approach(steady, 0.0, 16, 1e-3, min_windows=3)


def test_settled_approach_fit_tolerance_takes_the_windows_scatter():
    # a settled ring whose 8-cycle windows scatter by about 0.03 % rms (a beat against a
    # disturbance): within a fit tolerance of 0.05 %, not within the default tol / 4 = 0.025 %
    t = np.linspace(0.0, 300e-9, 300001)
    f = 400e6 * (1 + 6e-4 * np.sin(2 * np.pi * 7.3e6 * t))
    ph = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    e = np.interp(np.arange(1, int(ph[-1])), ph, t)
    got = settled_approach(e, 20e-9, 8, 1e-3, fit_tol_rel=5e-4)
    assert got["f_hz"] == pytest.approx(400e6, rel=3e-4)
    assert 2.5e-4 < got["resid_rel"] < 5e-4
    with pytest.raises(MeasureError, match="not one exponential"):
        settled_approach(e, 20e-9, 8, 1e-3)
    with pytest.raises(MeasureError):
        settled_approach(e, 20e-9, 8, 1e-3, fit_tol_rel=0.0)


def test_first_node_voltages_reads_the_start_of_the_last_plot(tmp_path):
    """A divider's transient from its operating point: every node's voltage at the first point,
    device currents left out (the .nodeset of a following deck)."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the raw-file tests need it")
    raw = tmp_path / "div.raw"
    deck = tmp_path / "div.cir"
    deck.write_text("* divider\nv1 top 0 dc 1.5\nr1 top mid 1k\nxd mid 0 half\n"
                    ".subckt half a b\nr2 a c 500\nr3 c b 500\n.ends\n"
                    f".control\nset num_threads=1\ntran 1e-9 2e-9\nwrite {raw}\n.endc\n.end\n")
    res = subprocess.run([exe, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert res.returncode == 0, res.stdout[-2000:]
    from tandemrail.rawfile import first_node_voltages
    v = first_node_voltages(raw)
    assert v["top"] == pytest.approx(1.5, abs=1e-9)
    assert v["mid"] == pytest.approx(0.75, abs=1e-9)
    assert v["xd.c"] == pytest.approx(0.375, abs=1e-9)
    assert not any(k.startswith("i(") or "#" in k for k in v)


def test_window_mean_of_a_ramp_with_interpolated_ends():
    t = np.linspace(0.0, 10e-9, 11)
    x = 1.0 + 1e8 * t                  # 1.0 to 2.0 V
    # a window between the record's points: the mean of a ramp is its value at the middle
    assert window_mean(t, x, 2.5e-9, 7.5e-9) == pytest.approx(1.5, rel=1e-12, abs=0)
    assert window_mean(t, x, 0.0, 10e-9) == pytest.approx(1.5, rel=1e-12, abs=0)
