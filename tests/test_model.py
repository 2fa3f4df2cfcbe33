"""Tests of the phase-domain model (tandemrail/model.py) with known answers."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from tandemrail import jitter
from tandemrail import model as m


# ------------------------------------------------------------------------------------ plant

def test_default_dco_hits_its_fitted_points():
    d = m.default_dco()
    assert d.f_hz.shape == (16, 15)
    assert d.f_hz[3, 7] == pytest.approx(658.37e6, rel=1e-9)
    assert d.f_hz[3, 3] == pytest.approx(620.50e6, rel=1e-9)
    assert d.f_hz[11, 7] == pytest.approx(400.0e6, rel=1e-9)
    # band 0 fastest, every band slower than the one before; levels rise
    assert (np.diff(d.f_hz[:, 7]) < 0).all()
    assert (np.diff(d.f_hz, axis=1) > 0).all()


def test_dco_table_shape_and_values_checked():
    with pytest.raises(m.ModelError):
        m.DcoTable(np.ones((15, 16)))
    bad = np.ones((16, 15))
    bad[2, 3] = np.nan
    with pytest.raises(m.ModelError):
        m.DcoTable(bad)


def test_ring_hz_interpolates_in_level():
    p = m.Plant(80e6)
    f6, f7 = p.dco.f_hz[3, 6], p.dco.f_hz[3, 7]
    assert p.ring_hz(3, 6.25) == pytest.approx(0.75 * f6 + 0.25 * f7, rel=1e-12)
    for band, level in [(16, 3), (-1, 3), (2.5, 3), (3, 14.5), (3, -0.1)]:
        with pytest.raises(m.ModelError):
            p.ring_hz(band, level)


def test_realigned_error_is_one_cycle_of_frequency_error():
    # band 3 level 7: 658.37 MHz, 8 cycles = 12.151 ns against 12.5 ns at 80 MHz: 349 ps early
    p = m.Plant(80e6, jitter_ps=0.0)
    assert p.reference_cycle(3, 7, 1) == 1
    assert p.error_s == pytest.approx(8 / 658.37e6 - 12.5e-9, rel=1e-9, abs=0)
    assert p.reference_cycle(3, 7, 1) == 1
    assert p.error_s == pytest.approx(8 / 658.37e6 - 12.5e-9, rel=1e-9, abs=0)   # erased each cycle
    # a slow ring reads late (0)
    q = m.Plant(80e6, jitter_ps=0.0)
    assert q.reference_cycle(11, 7, 1) == 0
    assert q.error_s == pytest.approx(8 / 400e6 - 12.5e-9, rel=1e-9)


def test_free_running_error_accumulates():
    f = m.default_dco().f_hz[3, 7]
    fref = f / 8 * (1 - 1e-4)             # reference 1e-4 slow: the ring 1.2 ps early a cycle
    p = m.Plant(fref, jitter_ps=0.0)
    p.reference_cycle(3, 7, 0)
    e1 = p.error_s
    p.reference_cycle(3, 7, 0)
    assert p.error_s == pytest.approx(2 * e1, rel=1e-9, abs=0)
    assert e1 == pytest.approx(8 / f - 1 / fref, rel=1e-9, abs=0)
    assert e1 < 0


def test_tuning_pole_delays_a_level_step():
    p = m.Plant(80e6, jitter_ps=0.0, tuning_pole_hz=2e6)
    p.reference_cycle(3, 4, 1)
    p.reference_cycle(3, 10, 1)
    # mean of a first-order step over one cycle: 10 - 6 (1 - a) / wt, wt = 2 pi 2e6 12.5e-9
    wt = 2 * np.pi * 2e6 * 12.5e-9
    lvl = 10 - 6 * (1 - np.exp(-wt)) / wt
    assert p.f_ring_hz == pytest.approx(p.ring_hz(3, lvl), rel=1e-12)
    assert p.f_ring_hz < p.ring_hz(3, 6)


def test_jitter_is_seeded_and_spreads_decisions():
    f = m.default_dco().f_hz[3, 7]
    a = m.Plant(f / 8, jitter_ps=5.0, seed=7)
    b = m.Plant(f / 8, jitter_ps=5.0, seed=7)
    da = [a.reference_cycle(3, 7, 1) for _ in range(400)]
    db = [b.reference_cycle(3, 7, 1) for _ in range(400)]
    assert da == db
    assert 150 < sum(da) < 250           # zero error: early half the time


def test_plant_rejects_bad_arguments():
    for kw in [dict(fref_hz=0), dict(fref_hz=80e6, n_div=0), dict(fref_hz=80e6, beta=1.5),
               dict(fref_hz=80e6, jitter_ps=-1)]:
        with pytest.raises(m.ModelError):
            m.Plant(**kw)
    p = m.Plant(80e6)
    with pytest.raises(m.ModelError):
        p.reference_cycle(3, 7, 2)
    with pytest.raises(m.ModelError):
        p.reference_cycle(3, 15, 1)


# ------------------------------------------------------------------------ logic's calibration

# The logic's constants of these tests' known answers, every one stated (the model has no default
# for a package constant): the timing of an earlier package (soft start 400, band window 64) and
# a calibration without the package's margins or blanking (band margin 8, preset margin 0,
# ACQ_BLANK 0); the trim's rule is RULE below.
PKG = {"BIAS_CYCLES": 32, "SOFTSTART_CYCLES": 400, "BAND_SETTLE_CYCLES": 16,
       "BAND_WINDOW_CYCLES": 64, "TRIM_WINDOW_CYCLES": 128, "LOCK_WINDOW_CYCLES": 64,
       "MID_LEVEL": 7, "BAND_MARGIN_COUNTS": 8, "TRIM_LO_LEVEL": 2, "TRIM_HI_LEVEL": 12,
       "TRIM_TOL_COUNTS": 1, "LEVEL_CODES": 16384, "PRESET_MARGIN_CODES": 0, "ACQ_SHIFT": 2,
       "ACQ_FLIPS": 4, "ACQ_BLANK": 0, "LOL_RUN_CYCLES": 32, "LOCK_BALANCE": 16,
       "LOCK_SPAN_CODES": 2048}
PKG_SV = Path(__file__).resolve().parent.parent / "rtl" / "mdll_pkg.sv"


def test_read_pkg(tmp_path):
    p = tmp_path / "pkg.sv"
    p.write_text("package p;\n" + "".join(f"    localparam int {k} = {v};\n"
                                          for k, v in PKG.items()) + "endpackage\n")
    with pytest.raises(m.ModelError, match="K_MAX"):
        m.read_pkg(p)                                    # the trim's rule and the fine path lack
    with pytest.raises(m.ModelError):
        m.read_pkg(tmp_path / "missing.sv")
    # the package itself: every constant the model reads, with the package's own values
    text = PKG_SV.read_text()
    pkg = m.read_pkg(PKG_SV)
    assert set(m.PKG_NAMES) <= set(pkg)
    assert (pkg["BAND_MARGIN_COUNTS"], pkg["PRESET_MARGIN_CODES"], pkg["ACQ_BLANK"],
            pkg["MID_LEVEL"]) == (4, 4096, 16, 7)
    # the package's text lacking any one of them fails, naming it
    for name in m.PKG_NAMES:
        line = re.search(rf"^\s*localparam\s+int\s+{name}\s*=.*\n", text, re.M)
        assert line, name
        p.write_text(text.replace(line.group(0), ""))
        with pytest.raises(m.ModelError, match=name):
            m.read_pkg(p)


def test_model_functions_take_no_default_for_a_package_constant():
    """A dict that lacks a constant fails with ModelError naming it, in every function that
    reads it (no stand-in value: BAND_MARGIN_COUNTS 8 against the package's 4, ACQ_BLANK 0 against
    16 were such defaults)."""
    d = m.default_dco()
    full = {**m.read_pkg(PKG_SV)}
    band = m.band_search(d, 80e6, full)["band"]
    g = m.gain_trim(d, band, 80e6, full)
    calls = {
        "band_search": (lambda pk: m.band_search(d, 80e6, pk),
                        ("BAND_WINDOW_CYCLES", "MID_LEVEL", "BAND_MARGIN_COUNTS")),
        "gain_trim": (lambda pk: m.gain_trim(d, band, 80e6, pk),
                      ("TRIM_WINDOW_CYCLES", "TRIM_LO_LEVEL", "TRIM_HI_LEVEL", "TRIM_TOL_COUNTS",
                       "LEVEL_CODES", "PRESET_MARGIN_CODES", "KTRIM_RATE_NUM",
                       "KTRIM_BAND_OFS", "K_MAX", "PRESET_SHAPE_5")),
        "run_acquisition": (lambda pk: m.run_acquisition(
            m.Plant(80e6, d, jitter_ps=1.0), band, g["preset"], g["k"], pk, max_cycles=50),
            ("ACQ_SHIFT", "ACQ_FLIPS", "ACQ_BLANK", "LOL_RUN_CYCLES", "LOCK_WINDOW_CYCLES",
             "LOCK_BALANCE", "LOCK_SPAN_CODES", "LEVEL_CODES", "TRIM_LO_LEVEL",
             "TRIM_HI_LEVEL")),
        "LoopLogic": (lambda pk: m.LoopLogic(g["preset"], g["k"], pk),
                      ("ACQ_SHIFT", "ACQ_FLIPS", "ACQ_BLANK", "LOL_RUN_CYCLES", "LEVEL_CODES",
                       "TRIM_LO_LEVEL", "TRIM_HI_LEVEL")),
        "lock_time": (lambda pk: m.lock_time(d, 80e6, pk, 3e-6, 1.0, 2e6, 1, max_cycles=50),
                      ("BIAS_CYCLES", "SOFTSTART_CYCLES", "BAND_SETTLE_CYCLES", "MID_LEVEL")),
    }
    for fn, names in calls.values():
        for name in names:
            short = {k: v for k, v in full.items() if k != name}
            with pytest.raises(m.ModelError, match=name):
                fn(short)


def test_band_search_picks_the_nearer_band_from_either_side():
    d = m.default_dco()
    # band 3 at level 7 runs 658.37 MHz, band 4 slower: for 8 x fref between them, the nearer
    f3, f4 = d.f_hz[3, 7], d.f_hz[4, 7]
    near3 = (0.8 * f3 + 0.2 * f4) / 8
    near4 = (0.2 * f3 + 0.8 * f4) / 8
    assert m.band_search(d, near3, PKG)["band"] == 3
    assert m.band_search(d, near4, PKG)["band"] == 4
    # out of range: slower than band 15 can reach, faster than band 0
    assert m.band_search(d, d.f_hz[15, 7] / 8 * 0.7, PKG)["fail"]
    assert m.band_search(d, d.f_hz[0, 7] / 8 * 1.3, PKG)["fail"]


RULE = {"KTRIM_RATE_NUM": 40, "KTRIM_BAND_OFS": 4, "K_MAX": 63}
RATE = {**PKG, **RULE}


def test_gain_trim_k_goes_as_one_over_the_gain():
    d = m.default_dco()
    fref = d.f_hz[3, 7] / 8
    g = m.gain_trim(d, 3, fref, RATE)
    # counts at levels 2 and 12 over 128 cycles: 128 f / (8 fref)
    c_lo = int(128 * d.f_hz[3, 2] / (8 * fref))
    c_hi = int(128 * d.f_hz[3, 12] / (8 * fref))
    assert (g["c_lo"], g["c_hi"]) == (c_lo, c_hi)
    assert g["k"] == round(40 * (4 + 3) / (c_hi - c_lo))
    # the preset lies at level 7 within a count's resolution (10 levels over c_hi - c_lo)
    assert g["preset"] / m.LEVEL_CODES == pytest.approx(7.0, abs=10 / (c_hi - c_lo))
    # a gain twice as large halves K
    d2 = m.DcoTable(d.f_hz[3, 7] * (1 + 2 * (d.f_hz / d.f_hz[:, 7:8] - 1)))
    g2 = m.gain_trim(d2, 3, fref, RATE)
    assert g2["k"] == pytest.approx(g["k"] / 2, abs=1)
    # a band that does not bracket the target fails
    assert m.gain_trim(d, 0, fref, RATE)["fail"]
    with pytest.raises(m.ModelError, match="KTRIM_RATE_NUM"):
        m.gain_trim(d, 3, fref, PKG)                   # the rule's constants missing


def test_trim_step_known():
    """K = round(40 (4 + band) / d), half up: band 4, d 17: 320 / 17 = 18.8 -> 19; band 13, d 16:
    680 / 16 = 42.5 -> 43; band 2, d 18: 13.3 -> 13; band 15, d 17: 44.7 -> 45. Swapping the
    bands of two trims swaps their K."""
    assert m.trim_step(17, 4, RATE) == 19
    assert m.trim_step(16, 13, RATE) == 43
    assert m.trim_step(18, 2, RATE) == 13
    assert m.trim_step(17, 15, RATE) == 45
    assert (m.trim_step(17, 13, RATE), m.trim_step(17, 4, RATE)) == (40, 19)
    assert m.trim_step(16, 4, RATE) == 20 and m.trim_step(8, 4, RATE) == 40   # half the gain
    assert m.trim_step(1, 15, RATE) == 63 and m.trim_step(2000, 0, RATE) == 1
    assert m.trim_step(17, 4, {**RATE, "KTRIM_BAND_OFS": 9}) == 31          # 520 / 17 = 30.6
    for d, band in ((0, 4), (-3, 4), (17, 16), (17, -1), (17, 2.5)):
        with pytest.raises(m.ModelError):
            m.trim_step(d, band, RATE)
    for name in ("KTRIM_BAND_OFS", "KTRIM_RATE_NUM", "K_MAX"):
        with pytest.raises(m.ModelError, match=name):
            m.trim_step(17, 4, {k: v for k, v in RATE.items() if k != name})


def test_trim_from_counts_preset_and_failures():
    """The preset by interpolation, kept PRESET_MARGIN_CODES off the ends; the band moves K only;
    no gain or a band that does not bracket the target fails."""
    pk = {**RATE, "PRESET_MARGIN_CODES": 4096}
    a = m.trim_from_counts(119, 137, 4, pk)
    b = m.trim_from_counts(119, 137, 13, pk)
    assert (a["k"], b["k"]) == (18, 38)                  # 320 / 18 = 17.8, 680 / 18 = 37.8
    assert a["preset"] == b["preset"] == 2 * 16384 + (9 * 163840 + 9) // 18
    assert m.trim_from_counts(128, 134, 4, pk)["preset"] == 2 * 16384 + 4096
    assert m.trim_from_counts(122, 128, 4, pk)["preset"] == 12 * 16384 - 4096
    for c_lo, c_hi in ((128, 128), (138, 119), (130, 150), (100, 126)):
        assert m.trim_from_counts(c_lo, c_hi, 4, pk)["fail"], (c_lo, c_hi)


SHAPE = {f"PRESET_SHAPE_{j}": v for j, v in
         enumerate((730, 1506, 2338, 3234, 4200, 5241, 6362, 7567, 8859), start=1)}


def test_shaped_preset_known():
    """The straight line (no PRESET_SHAPE_j) returns the linear estimate unchanged; with a shape,
    the whole levels of the estimate land on the shape's points (16 codes a 1/1024 level) and a
    place between two of them is interpolated: half way from level 5 (3234) to 6 (4200) of the
    estimate gives 16 x 3234 + (966 x 8192 + 512) >> 10 = 59472; the last segment reaches its
    end at 10 levels. A shape that does not rise, or a span other than 10, fails."""
    for lin in (0, 1, 8191, 16384, 81920, 163839, 163840):
        assert m.shaped_preset(lin, RATE) == lin
    pk = {**RATE, **SHAPE}
    assert m.preset_shape(pk)[5] == 4200 and m.preset_shape(pk)[10] == 10240
    assert m.shaped_preset(0, pk) == 0
    assert m.shaped_preset(5 * 16384, pk) == 16 * 4200
    assert m.shaped_preset(4 * 16384 + 8192, pk) == 16 * 3234 + (966 * 8192 + 512 >> 10) == 59472
    assert m.shaped_preset(163840, pk) == 163840
    assert m.shaped_preset(9 * 16384 + 8192, pk) == 16 * 8859 + (1381 * 8192 + 512 >> 10)
    # the shape moves a target half way between the counts from level 7 down to 6.10
    a = m.trim_from_counts(125, 131, 4, {**pk, "PRESET_MARGIN_CODES": 4096})
    assert a["preset"] == 2 * 16384 + 16 * 4200
    with pytest.raises(m.ModelError, match="rise"):
        m.shaped_preset(8192, {**pk, "PRESET_SHAPE_4": 2338})
    with pytest.raises(m.ModelError, match="span"):
        m.preset_shape({**pk, "TRIM_HI_LEVEL": 11})


def test_shaped_preset_on_a_concave_row():
    """On a row whose level-to-frequency curve is the shape itself (the ring gains twice as much
    a level at level 2 as at 12), the shaped preset lands within 0.05 level of the exact level
    for targets across the band, where the straight line misses by up to 0.9 level."""
    pk = {**RATE, **SHAPE, "TRIM_WINDOW_CYCLES": 1024, "PRESET_MARGIN_CODES": 0}
    pts = np.array(m.preset_shape(pk)) / 1024 + 2          # levels where x = 0, 0.1 .. 1
    f2, f12 = 360e6, 440e6
    levels = np.arange(m.N_LEVELS)
    row = f2 + (f12 - f2) * np.interp(levels, pts, np.linspace(0, 1, 11))
    worst_line = 0.0
    for f_target in np.linspace(370e6, 430e6, 7):
        exact = float(np.interp(f_target, row, levels))
        c_lo = int(1024 * f2 / f_target)
        c_hi = int(1024 * f12 / f_target)
        shaped = m.trim_from_counts(c_lo, c_hi, 8, pk)["preset"] / 16384
        line = m.trim_from_counts(c_lo, c_hi, 8, {**pk, **{k: 1024 * j for j, k in
                                                         enumerate(SHAPE, start=1)}})
        assert shaped == pytest.approx(exact, abs=0.05), f_target
        worst_line = max(worst_line, abs(line["preset"] / 16384 - exact))
    assert worst_line > 0.5


def test_gain_trim_follows_the_reference():
    """On the default table, 640 MHz (80 MHz reference) falls in band 3 and 400 MHz (50 MHz) in
    band 11: with the same gain in counts K grows by (4 + 11) / (4 + 3) = 2.14."""
    d = m.default_dco()
    full = {**RATE, "BAND_WINDOW_CYCLES": 64, "MID_LEVEL": 7, "BAND_MARGIN_COUNTS": 8}
    ks = {}
    for fref in (80e6, 50e6):
        bs = m.band_search(d, fref, full)
        g = m.gain_trim(d, bs["band"], fref, full)
        ks[fref] = (bs["band"], g["k"], g["c_hi"] - g["c_lo"])
    (b80, k80, d80), (b50, k50, d50) = ks[80e6], ks[50e6]
    assert (b80, b50) == (3, 11)
    assert k80 == m.trim_step(d80, 3, full) and k50 == m.trim_step(d50, 11, full)
    assert k50 / k80 == pytest.approx(15 / 7 * d80 / d50, rel=0.06)


def test_dsm2_mean_level_and_range():
    s = m.Dsm2()
    code = int(6.3 * m.LEVEL_CODES)
    lv = [s.step(code) for _ in range(4000)]
    assert np.mean(lv) == pytest.approx(6.3, abs=2e-3)
    assert set(lv) <= set(range(4, 10))
    # clamped input: below level 2 reads as 2
    s2 = m.Dsm2()
    assert np.mean([s2.step(0) for _ in range(100)]) == pytest.approx(2.0)


# ------------------------------------------------------------------------ transfer functions

def test_h_rl_and_h_ref_with_beta_one():
    t = 12.5e-9
    f = np.array([1e3, 1e5])
    # low frequency: H_RL ~ s T / 2, H_REF ~ N
    assert np.abs(m.h_rl(f, t)) == pytest.approx(np.pi * f * t, rel=1e-3)
    assert np.abs(m.h_ref(f, t, 8)) == pytest.approx(8.0, rel=1e-4)
    # at fref the sinc is zero: the ring's phase passes whole, the reference's not at all
    assert abs(m.h_rl(80e6, t)) == pytest.approx(1.0, abs=1e-9)
    assert abs(m.h_ref(80e6, t, 8)) == pytest.approx(0.0, abs=1e-9)
    # a partial realignment (beta = 0.5) leaves three times the ring noise at low frequency
    assert abs(m.h_rl(1e5, t, beta=0.5)) > 1.5 * abs(m.h_rl(1e5, t))


# ------------------------------------------------- the realigned transfer in its discrete form
#
# A seeded Monte Carlo of edge times: the free-running ring's edges t_m = m T / N + x_m, and the
# realigned output's edges, cycle k's edge n at k T + (t_{kN+n} - t_{kN}) (the injected edge n = 0
# resets the accumulated phase), the output's TIE read at all N edges and its spectrum averaged
# over 17 bins of a Welch estimate (Hann, 8192 edges, half overlap). 2^22 edges give 1023
# segments, about 2 % rms a point (seeds 1 and 2 read within 2.3 %); the tolerance of 6 %
# (0.25 dB) passes the discrete form and fails equation (1)'s limit form, which misses by 8 to
# 30 % at these offsets.

N_EDGES, FREF_MC = 8, 80e6
T_MC = 1.0 / FREF_MC
F_OUT_MC = N_EDGES * FREF_MC
MC_TOL = 0.06
F_GRID_MC = np.logspace(2, math.log10(2e9), 900)


def _realigned_tie(x, n_div=N_EDGES):
    """The output's TIE at every edge from the free-running ring's TIE x (one value an edge)."""
    m_idx = np.arange(x.size)
    t_free = m_idx * T_MC / n_div + x
    k, n = m_idx // n_div, m_idx % n_div
    t_out = k * T_MC + (t_free - t_free[k * n_div])
    return t_out - (k * T_MC + n * T_MC / n_div)


def _welch(y, fs, seg=8192):
    w = np.hanning(seg)
    segs = np.lib.stride_tricks.sliding_window_view(y, seg)[::seg // 2]
    p = 2.0 * np.mean(np.abs(np.fft.rfft(segs * w, axis=1)) ** 2, axis=0) / (fs * np.sum(w ** 2))
    return np.fft.rfftfreq(seg, 1.0 / fs), p


def _band_ratio(fq, p, f0, s_fn):
    """MC over the discrete form, and the limit form over it, on 17 bins about f0."""
    i = int(np.argmin(np.abs(fq - f0)))
    fb, pb = fq[i - 8:i + 9], p[i - 8:i + 9]
    pred = m.realigned_psd(fb, F_GRID_MC, s_fn(F_GRID_MC), T_MC, N_EDGES)
    limit = np.abs(m.h_rl(fb, T_MC)) ** 2 * s_fn(fb)
    return pb.mean() / pred.mean(), limit.mean() / pred.mean()


def test_edge_mean_and_the_discrete_transfers_known():
    f = np.array([0.0, 1e3, 80e6, 160e6, 640e6])
    d = m.edge_mean(f, T_MC, 8)
    assert abs(d[0] - 1) < 1e-15 and abs(d[4] - 1) < 1e-12      # DC and N fref: every edge alike
    assert abs(d[2]) < 1e-12 and abs(d[3]) < 1e-12              # fref, 2 fref: the edges cancel
    # low frequency: |H_0| = pi f T (N - 1) / N, 7/8 of equation (1)'s pi f T; the lag is
    # (N - 1) / 2 edges (the mean edge) against equation (1)'s half cycle
    h = m.h_rl_edges(np.array([1e3, 1e5]), T_MC, 8)
    assert np.abs(h) == pytest.approx(np.pi * np.array([1e3, 1e5]) * T_MC * 7 / 8, rel=1e-4,
                                      abs=0)
    # +j (the ring's phase leads), less theta mean(n^2) / (2 mean(n)) = theta (2N - 1) / 6,
    # theta = 2 pi f T / N
    theta = 2 * np.pi * np.array([1e3, 1e5]) * T_MC / 8
    assert np.angle(h) == pytest.approx(np.pi / 2 - theta * 15 / 6, abs=1e-6)
    assert np.abs(m.h_rl_edges([1e5], T_MC, 8)) / np.abs(m.h_rl([1e5], T_MC)) == pytest.approx(
        7 / 8, rel=1e-4)
    assert m.h_ref_edges([0.0], T_MC, 8)[0] == pytest.approx(8.0)
    assert abs(m.h_ref_edges([80e6], T_MC, 8)[0]) < 1e-11
    # one edge a cycle is reset at every edge: nothing of the ring passes
    assert np.abs(m.h_rl_edges([1e5, 3e7], T_MC, 1)) == pytest.approx([0.0, 0.0], abs=1e-12)
    with pytest.raises(m.ModelError):
        m.edge_mean([1e5], T_MC, 2.5)


def test_realigned_psd_of_a_random_walk_is_its_closed_form():
    # white frequency noise: per-edge period jitter sigma, a random walk reset every cycle; the
    # output at edge n is the sum of n steps, cycles independent, so its time-averaged
    # autocorrelation is R(lag) = sigma^2 / N sum_{a=0}^{N-1-lag} a and
    # S_y(f) = 2 tau (R(0) + 2 sum_lag R(lag) cos(2 pi f lag tau)), tau = T / N
    sig, n_div, tau = 1e-13, 8, T_MC / 8
    c = 2 * sig ** 2 / (tau * (2 * np.pi) ** 2)          # S_x = c / f^2 (one-sided)
    r = [sig ** 2 / n_div * sum(range(n_div - lag)) for lag in range(n_div)]
    f = np.array([1e4, 1e6, 2e7, 3.9e7, 1e8])
    exact = 2 * tau * (r[0] + 2 * sum(r[lag] * np.cos(2 * np.pi * f * lag * tau)
                                      for lag in range(1, n_div)))
    got = m.realigned_psd(f, F_GRID_MC, c / F_GRID_MC ** 2, T_MC, n_div)
    assert got == pytest.approx(exact, rel=1e-3, abs=0)
    # in band: (N - 1)(2N - 1) / 6 against equation (1)'s N^2 / 4, +0.39 dB at N = 8
    lim = np.abs(m.h_rl(f[:2], T_MC)) ** 2 * c / f[:2] ** 2
    assert got[:2] / lim == pytest.approx(7 * 15 / 6 / 16, rel=2e-3)


def test_realigned_psd_of_slow_noise_is_the_l0_term():
    # a spectrum that ends far below fref folds nothing in: |H_0|^2 S alone, -1.16 dB from
    # equation (1) at N = 8
    f = np.array([1e4, 1e5, 1e6])
    s = 1e-30 / F_GRID_MC ** 2 / (1 + (F_GRID_MC / 2e6) ** 8)
    got = m.realigned_psd(f, F_GRID_MC, s, T_MC, 8)
    want = np.abs(m.h_rl_edges(f, T_MC, 8)) ** 2 * 1e-30 / f ** 2 / (1 + (f / 2e6) ** 8)
    assert got == pytest.approx(want, rel=1e-4, abs=0)
    assert 10 * np.log10(got[0] / (np.abs(m.h_rl(1e4, T_MC)) ** 2 * 1e-30 / 1e8)) == \
        pytest.approx(20 * np.log10(7 / 8), abs=0.01)


@pytest.mark.parametrize("f0, limit_off", [(1e6, 0.08), (5e6, 0.08), (2e7, 0.1)])
def test_realigned_psd_against_monte_carlo_white_ring_noise(f0, limit_off):
    rng = np.random.default_rng(1)
    sig = 1e-13                                            # per-edge period jitter
    x = np.cumsum(rng.normal(0.0, sig, 2 ** 22))
    fq, p = _welch(_realigned_tie(x), F_OUT_MC)
    c = 2 * sig ** 2 / (T_MC / N_EDGES * (2 * np.pi) ** 2)
    mc, limit = _band_ratio(fq, p, f0, lambda g: c / g ** 2)
    assert mc == pytest.approx(1.0, abs=MC_TOL)
    assert limit < 1.0 - limit_off                         # the limit form reads too low here


@pytest.mark.parametrize("f0, limit_off", [(1e6, 0.25), (5e6, 0.2), (2e7, 0.12)])
def test_realigned_psd_against_monte_carlo_flicker_ring_noise(f0, limit_off):
    # a TIE of a / f^3 (flicker frequency noise), synthesised as the edges' samples of it: the
    # sampled spectrum is the sum of its aliases about the multiples of N fref
    rng = np.random.default_rng(2)
    n, a = 2 ** 22, 1e-12
    fk = np.fft.rfftfreq(n, 1.0 / F_OUT_MC)

    def s_fn(g):
        return a / np.maximum(g, fk[1]) ** 3

    sd = sum(s_fn(np.abs(fk[1:] - j * F_OUT_MC)) for j in range(-20, 21))
    amp = np.zeros(fk.size, dtype=complex)
    amp[1:] = np.sqrt(sd * n * F_OUT_MC / 4) * (rng.normal(size=fk.size - 1)
                                                + 1j * rng.normal(size=fk.size - 1))
    amp[-1] = amp[-1].real
    x = np.fft.irfft(amp, n=n)
    fq, p = _welch(_realigned_tie(x), F_OUT_MC)
    mc, limit = _band_ratio(fq, p, f0, s_fn)
    assert mc == pytest.approx(1.0, abs=MC_TOL)
    assert limit > 1.0 + limit_off                         # the limit form reads too high here


@pytest.mark.parametrize("fm", [1e5, 1e6, 1e7])
def test_realigned_transfer_of_a_supply_tone(fm):
    # a slow supply tone moves the ring's frequency: its TIE a sine of amplitude A at fm; the
    # output's line at fm (least squares over 2^18 edges) has amplitude |H_0(fm)| A
    n = np.arange(2 ** 18)
    t = n * T_MC / N_EDGES
    amp = 1e-12
    y = _realigned_tie(amp * np.sin(2 * np.pi * fm * t))
    basis = np.stack([np.cos(2 * np.pi * fm * t), np.sin(2 * np.pi * fm * t)], axis=1)
    c, *_ = np.linalg.lstsq(basis, y, rcond=None)
    got = abs(c[0] + 1j * c[1]) / amp
    assert got == pytest.approx(abs(m.h_rl_edges(fm, T_MC, N_EDGES)), rel=1e-4, abs=0)
    assert got / abs(m.h_rl(fm, T_MC)) < 0.88              # equation (1): 1 / 0.875 too high
    # the edge swapped (the reset at the cycle's last edge, n = N): (N + 1) / N, not (N - 1) / N
    k = n // N_EDGES
    y_late = amp * np.sin(2 * np.pi * fm * t) - amp * np.sin(2 * np.pi * fm * (k + 1) * T_MC)
    c2, *_ = np.linalg.lstsq(basis, y_late, rcond=None)
    assert abs(c2[0] + 1j * c2[1]) / amp > 1.2 * got


@pytest.mark.parametrize("grid, s, err", [
    (np.logspace(3, 8, 100), None, "10 fref"),                      # grid too short
    (F_GRID_MC, "flat", "do not add up"),                           # no fall: aliases diverge
    (F_GRID_MC, "negative", "finite values"),
    (F_GRID_MC, "nan", "finite values"),
    (F_GRID_MC[::-1], None, "rising"),
])
def test_realigned_psd_refuses_garbled_spectra(grid, s, err):
    vals = 1e-30 / grid ** 2
    if s == "flat":
        vals = np.full(grid.size, 1e-30)
    elif s == "negative":
        vals = vals.copy()
        vals[10] = -vals[10]
    elif s == "nan":
        vals = vals.copy()
        vals[10] = np.nan
    with pytest.raises(m.ModelError, match=err):
        m.realigned_psd(np.array([1e6]), grid, vals, T_MC, 8)


def test_k_bb():
    assert m.k_bb(1e-12) == pytest.approx(1 / (np.sqrt(2 * np.pi) * 1e-12))
    with pytest.raises(m.ModelError):
        m.k_bb(0.0)


def test_loop_bandwidth_is_the_first_order_pole():
    # w_c = 2 K K_bb K_DCO / f_out, flat tuning, no latency: bw = w_c / (2 pi) for w_c T << 1
    lp = m.Loop(80e6, 4, 560.0, 1e-12, latency=0)
    wc = 2 * 4 * m.k_bb(1e-12) * 560.0 / 640e6
    assert lp.bandwidth_hz() == pytest.approx(wc / (2 * np.pi), rel=0.03)
    # twice the jitter halves it; twice K doubles it
    assert m.Loop(80e6, 4, 560.0, 2e-12, latency=0).bandwidth_hz() == pytest.approx(
        lp.bandwidth_hz() / 2, rel=0.03)
    assert m.Loop(80e6, 8, 560.0, 1e-12, latency=0).bandwidth_hz() == pytest.approx(
        lp.bandwidth_hz() * 2, rel=0.05)


def test_transfers_at_low_frequency():
    lp = m.Loop(80e6, 4, 560.0, 1e-12)
    f = np.array([1e3])
    # a detector offset d moves the output by (N - 1) / (2 N) of it: the cycle's ramp puts edge
    # n at n d / N, and the mean over n = 0..7 is 7 / 16 (equation (1)'s limit form gave 1 / 2)
    assert abs(lp.detector_transfer(f)[0]) == pytest.approx(7 / 16, rel=0.01)
    # the loop takes ring-side noise off far below its bandwidth: |H| ~ pi f T x f / bw
    assert abs(lp.vco_transfer(f)[0]) < np.pi * 1e3 * 12.5e-9 * 0.05


def test_time_domain_plant_matches_the_loop_pole():
    # linearised loop: per cycle the code error shrinks by g = 2 K K_bb K_DCO / (N fref^2)
    fref, k, kdco, sig = 80e6, 4, 560.0, 3e-12
    g = 2 * k * m.k_bb(sig) * kdco / (8 * fref ** 2)
    n_runs, n_cyc = 60, 120
    mean = np.zeros(n_cyc)
    for seed in range(n_runs):
        plant = m.Plant(fref, m.linear_dco(8 * fref, kdco), jitter_ps=sig * 1e12, seed=seed,
                        tuning_pole_hz=1e9)
        code = 7 * m.LEVEL_CODES + 200            # 200 counts off: 0.11 MHz, 1.7 ps a cycle
        for c in range(n_cyc):
            mean[c] += code - 7 * m.LEVEL_CODES
            d = plant.reference_cycle(0, code / m.LEVEL_CODES, 1)
            code += -k if d else k
    mean /= n_runs
    # time to fall to 1/e of 200 against 1/g cycles (within the spread of 60 runs)
    n_e = int(np.argmax(mean < 200 * np.exp(-1)))
    assert n_e == pytest.approx(1 / g, rel=0.25)


# ----------------------------------------------------------------------------- noise sources

def test_ring_phase_psd_white_and_flicker():
    f = np.array([1e4, 1e6])
    g = np.array([1e12, -1e12, 1e12, -1e12])          # rad/C, zero mean: no flicker upconversion
    sw = np.full(4, 1e-23)
    white_only = m.ring_phase_psd(f, g, sw, lambda fx: sw * (1 + 1e6 / fx), 10)
    assert white_only == pytest.approx(10 * 1e24 * 1e-23 / (2 * np.pi * f) ** 2, rel=1e-9, abs=0)
    g2 = np.full(4, 1e12)                              # all positive: Gamma_dc = 1e12
    both = m.ring_phase_psd(f, g2, sw, lambda fx: sw * (1 + 1e6 / fx), 10)
    fl = 10 * (1e12 * np.sqrt(1e-23 * 1e6 / f)) ** 2 / (2 * np.pi * f) ** 2
    assert both == pytest.approx(white_only + fl, rel=1e-9, abs=0)


def test_accumulated_jitter_of_a_random_walk():
    # white frequency noise: S_phi = h / f^2 gives a one-cycle variance h T / (2 f0^2)
    f0, t, h = 640e6, 12.5e-9, 1e-2
    f = np.logspace(0, 11, 20000)
    sx = m.tie_from_phase_psd(h / f ** 2, f0)
    want = np.sqrt(h * t / (2 * f0 ** 2))
    assert m.accumulated_jitter(f, sx, t) == pytest.approx(want, rel=0.02, abs=0)


def test_dsm_level_psd_integrates_to_its_variance():
    # (1 - z^-1)^2 on white of 1/12: variance 6/12 over the band 0..fref/2 (sinc of the hold aside)
    fref = 80e6
    f = np.linspace(1, fref / 2, 200001)
    v = np.trapezoid(m.dsm_level_psd(f, fref) / np.sinc(f / fref) ** 2, f)
    assert v == pytest.approx(6 / 12, rel=1e-3)


def test_detector_sigma_pair():
    s = m.detector_sigma_pair((1e-4, 1e-4), 27.0, 100e-12, 10e-3 / 1e-12)
    want = np.sqrt(2 * 4 * 1.380649e-23 * 300.15 / 1e-4 / 200e-12) / 1e10
    assert s == pytest.approx(want, rel=1e-9, abs=0)
    with pytest.raises(m.ModelError):
        m.detector_sigma_pair((1e-4, 0.0), 27.0, 100e-12, 1e10)


def test_detector_sigma_settles_and_adds_in_quadrature():
    lp = m.Loop(80e6, 4, 560.0, 1e-12)
    f = np.logspace(3, 9, 400)
    none = m.detector_sigma(f, np.zeros_like(f), 0.5e-12, lp)
    assert none == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    sx = m.tie_from_phase_psd(1e-2 / f ** 2, 640e6)
    s = m.detector_sigma(f, sx, 0.5e-12, lp)
    assert s > 0.5e-12 and lp.sigma_s == s
    # a ring term of the detector's size (open loop sqrt(h T / (2 f0^2)) = 0.39 ps at h = 10):
    # the fixed point s^2 = (0.5 ps)^2 + the one-cycle accumulation under the loop whose K_bb is
    # taken at s itself
    sx = m.tie_from_phase_psd(10.0 / f ** 2, 640e6)
    s = m.detector_sigma(f, sx, 0.5e-12, lp)
    acc = m.accumulated_jitter(f, sx, lp.tref, lp)
    assert acc > 0.1e-12
    assert s ** 2 == pytest.approx(0.5e-12 ** 2 + acc ** 2, rel=1e-3, abs=0)
    # the detector's own term alone sets s where the ring is silent: 2 ps in, 2 ps out
    assert m.detector_sigma(f, np.zeros_like(f), 2e-12, lp) == pytest.approx(2e-12, rel=1e-6,
                                                                           abs=0)


# --------------------------------------- known answers of the spectra that feed random_jitter

def test_tie_from_freq_psd_white_fm_accumulates_its_known_variance():
    # white frequency noise S_f (Hz^2/Hz, one-sided) on a ring at f_out: the TIE over T is
    # -(1 / f_out) integral_0^T df dt, of variance S_f T / (2 f_out^2) (two-sided level S_f / 2)
    f0, t, s_f = 640e6, 12.5e-9, 4e4
    f = np.logspace(0, 11, 20000)
    sx = m.tie_from_freq_psd(f, np.full(f.size, s_f), f0)
    want = math.sqrt(s_f * t / (2 * f0 ** 2))                 # 0.295 ps
    assert m.accumulated_jitter(f, sx, t) == pytest.approx(want, rel=0.01, abs=0)
    # the same as a phase noise: S_phi = S_f / f^2 (a frequency noise's phase)
    assert sx == pytest.approx(m.tie_from_phase_psd(s_f / f ** 2, f0), rel=1e-12, abs=0)
    # a tone: df = D cos(2 pi fm t) gives a TIE sine of D / (2 pi fm f_out); its power D^2 / 2
    # in Hz^2 spread over one bin of width b gives S_x b = (D / (2 pi fm f_out))^2 / 2
    d, fm, b = 1e5, 1e6, 10.0
    s_tone = m.tie_from_freq_psd(np.array([fm]), np.array([d ** 2 / 2 / b]), f0)[0]
    assert s_tone * b == pytest.approx((d / (2 * np.pi * fm * f0)) ** 2 / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("f, s_f, f_out", [
    (np.array([1e3, 0.0]), np.array([1.0, 1.0]), 640e6),        # a zero offset
    (np.array([1e3, 1e4]), np.array([1.0, -1.0]), 640e6),       # a negative PSD
    (np.array([1e3, 1e4]), np.array([1.0, np.nan]), 640e6),
    (np.array([1e3, 1e4]), np.array([1.0, 1.0, 1.0]), 640e6),   # lengths differ
    (np.array([1e3, 1e4]), np.array([1.0, 1.0]), 0.0),          # no carrier
])
def test_tie_from_freq_psd_refuses_garbled_input(f, s_f, f_out):
    with pytest.raises(m.ModelError):
        m.tie_from_freq_psd(f, s_f, f_out)


def test_l_dbc_known_level_and_its_integral():
    # S_phi = 2e-10 rad^2/Hz one-sided is L = S_phi / 2 = -100 dBc/Hz
    f0 = 640e6
    sx = 2e-10 / (2 * np.pi * f0) ** 2
    assert m.l_dbc(np.array([sx]), f0)[0] == pytest.approx(-100.0, abs=1e-9)
    # white TIE of rms sigma sampled at fs: S_x = 2 sigma^2 / fs over 0..fs/2; integrated by
    # tandemrail.jitter over [f1, f2] it gives sigma sqrt((f2 - f1) / (fs / 2))
    sig, fs, f1, f2 = 1e-12, 80e6, 1e4, 4e7
    f = np.logspace(3, 7.7, 50)
    l = m.l_dbc(np.full(f.size, 2 * sig ** 2 / fs), f0)
    got = jitter.integrated_jitter(f, l, f1, f2, f0)
    assert got == pytest.approx(sig * math.sqrt((f2 - f1) / (fs / 2)), rel=1e-9, abs=0)
    # a seeded series of that rms: its periodogram through l_dbc and jitter gives its rms
    rng = np.random.default_rng(5)
    x = rng.normal(0.0, sig, 2 ** 16)
    fq = np.fft.rfftfreq(x.size, 1.0 / fs)[1:-1]
    p = 2 * np.abs(np.fft.rfft(x)[1:-1]) ** 2 / (fs * x.size)
    k = 256                                          # mean over bins of 256: a smooth spectrum
    fb = fq[:fq.size // k * k].reshape(-1, k).mean(axis=1)
    pb = p[:fq.size // k * k].reshape(-1, k).mean(axis=1)
    rms = jitter.integrated_jitter(fb, m.l_dbc(pb, f0), fb[0], fb[-1], f0)
    assert rms == pytest.approx(np.std(x) * math.sqrt((fb[-1] - fb[0]) / (fs / 2)), rel=0.02)
    for bad in (np.array([sx, -sx]), np.array([np.nan])):
        with pytest.raises(m.ModelError):
            m.l_dbc(bad, f0)
    with pytest.raises(m.ModelError):
        m.l_dbc(np.array([sx]), -f0)


def test_detector_tie_psd_holds_its_variance():
    # sigma a sample at fref: 2 sigma^2 / fref over 0..fref/2 integrates back to sigma^2
    sig, fref = 1.5e-12, 50e6
    assert m.detector_tie_psd(sig, fref) * fref / 2 == pytest.approx(sig ** 2, rel=1e-12, abs=0)
    # against a seeded series' Welch estimate
    rng = np.random.default_rng(6)
    fq, p = _welch(rng.normal(0.0, sig, 2 ** 20), fref)
    assert np.mean(p[4:-4]) == pytest.approx(m.detector_tie_psd(sig, fref), rel=0.02)
    for bad in ((-1e-12, fref), (float("nan"), fref), (sig, 0.0), (sig, -fref)):
        with pytest.raises(m.ModelError):
            m.detector_tie_psd(*bad)


def test_bang_bang_quantisation_is_the_decision_left_out_of_its_gain():
    # a +-1 decision on Gaussian e of rms s: the linear gain K = 2 K_bb = sqrt(2 / pi) / s
    # carries E[d e]; what is left, d - K e, has variance 1 - 2 / pi, referred to the input
    # (pi / 2 - 1) s^2
    s = 3e-12
    rng = np.random.default_rng(7)
    e = rng.normal(0.0, s, 400000)
    d = np.sign(e)
    kg = 2 * m.k_bb(s)
    assert np.mean(d * e) / np.mean(e * e) == pytest.approx(kg, rel=0.01)
    assert np.var(d - kg * e) / kg ** 2 == pytest.approx(m.BB_QUANT * s ** 2, rel=0.02)
    assert m.BB_QUANT == pytest.approx(math.pi / 2 - 1, rel=1e-12)


def test_output_noise_detector_terms_at_low_frequency():
    # far inside the loop's bandwidth the loop follows the detector: the ring's cycle error is
    # the detector's noise, and the output (edges at n / N of it) is (N - 1) / (2 N) = 7 / 16 of
    # it; the detector's own white 2 sig^2 / fref and the bang-bang term 2 (pi / 2 - 1)
    # sigma_e^2 / fref each pass as (7 / 16)^2
    fref, sig_d, sig_e = 80e6, 0.4e-12, 1.2e-12
    lp = m.Loop(fref, 4, 560.0, sig_e)                       # bandwidth near 0.15 MHz
    f = np.logspace(3, math.log10(2e9), 600)
    out = m.output_noise(lp, f, {"ring": np.zeros(f.size)}, m.detector_tie_psd(sig_d, fref))
    assert out["detector"][0] == pytest.approx((7 / 16) ** 2 * 2 * sig_d ** 2 / fref, rel=0.01,
                                               abs=0)
    assert out["bang-bang quantisation"][0] == pytest.approx(
        (7 / 16) ** 2 * 2 * (math.pi / 2 - 1) * sig_e ** 2 / fref, rel=0.01, abs=0)
    assert np.all(out["ring"] == 0.0)
    # the sign: an early reading (positive n) moves the ring, and so the output, late-negative
    assert lp.detector_transfer(np.array([1e3]))[0].real == pytest.approx(-7 / 16, rel=0.01)
    # a ring source alone far above the bandwidth and below fref / 2 passes as realigned_psd
    sx = m.tie_from_phase_psd(1e-2 / f ** 2, 8 * fref)
    ring = m.output_noise(lp, f, {"ring": sx}, 0.0)["ring"]
    i = int(np.argmin(np.abs(f - 2e7)))
    want = m.realigned_psd(f[i:i + 1], f, sx, lp.tref, 8)[0]
    assert ring[i] == pytest.approx(want, rel=0.02)

# ----------------------------------------------------------------------- model inputs, runs

def test_dco_from_scan_recovers_a_period_line():
    bands, v = [0, 5, 10, 15], [1.1, 1.2]
    per = lambda b, vv: (1.2e-9 + 0.12e-9 * b) * (1.2 / vv)   # linear in band at each VDDR
    f = np.array([[1 / per(b, x) for x in v] for b in bands])
    vl = np.linspace(1.1, 1.2, 15)
    d = m.dco_from_scan(bands, v, f, vl)
    assert d.f_hz[7, 0] == pytest.approx(1 / per(7, 1.1), rel=1e-9)
    assert d.f_hz[7, 14] == pytest.approx(1 / per(7, 1.2), rel=1e-9)
    with pytest.raises(m.ModelError):
        m.dco_from_scan(bands, v, f[:, :1], vl)


def test_fit_tuning_poles():
    f = np.logspace(3, 9, 300)
    for n, fp in [(1, 2e6), (2, 4e6), (3, 5e6)]:
        h = (1 + 1j * f / fp) ** -n
        got_n, got_fp = m.fit_tuning_poles(f, 3 * h)
        assert got_n == n
        assert got_fp == pytest.approx(fp, rel=0.01)
    with pytest.raises(m.ModelError):
        m.fit_tuning_poles(f, np.ones_like(f))


def test_supply_tie_pp_slow_ripple():
    # fm far below fref: df nearly constant over a cycle; the edges before the reference edge
    # drift by up to (N - 1) / f_out x df / f_out either way: pp = 2 (N - 1) df / f_out^2
    df, f_out = 1e5, 640e6
    pp = m.supply_tie_pp(1e4, df, f_out, 8, 12.5e-9)
    assert pp == pytest.approx(2 * 7 * df / f_out ** 2, rel=0.01, abs=0)
    # a faster ripple (fm = fref / 2) turns sign within the cycle: less
    assert m.supply_tie_pp(40e6, df, f_out, 8, 12.5e-9) < pp
    assert m.supply_tie_pp(1e4, 2 * df, f_out, 8, 12.5e-9) == pytest.approx(2 * pp, rel=1e-6, abs=0)


def test_supply_points_cover_the_sweep():
    p = m.supply_points()
    assert p[0] == pytest.approx(100e3) and p[-1] == pytest.approx(50e6)
    assert len(p) >= 4 * np.log10(500) + 1


def test_code_after_step_slews_k_a_cycle_when_noiseless():
    c = m.code_after_step(560.0, 80e6, 16, jitter_ps=0.0, tuning_pole_hz=5e6, tuning_poles=3)
    # the loop bench's names of the arguments, and its starting code
    c_b = m.code_after_step(code0=1000.0, k_step=16, fref_hz=80e6, n_div=8, rel_step=1e-3,
                            hz_per_count=560.0, n_cycles=30, jitter_ps=0.0, tuning_pole_hz=5e6,
                            tuning_poles=3)
    assert c_b == pytest.approx(c - c[0] + 1000.0)
    assert len(c) == 31
    d = np.diff(c)
    # the step needs 640 kHz / 560 Hz = 1143 counts: 30 cycles of +16 after the latency
    assert (d[1:] == 16).all()
    assert c[-1] - c[0] == pytest.approx(16 * 28, abs=32)
    # a step down slews down
    c2 = m.code_after_step(560.0, 80e6, 16, step_frac=-1e-3, jitter_ps=0.0)
    assert c2[-1] < c2[0]


def test_acquisition_blanking_holds_the_preset():
    """ACQ_BLANK decisions after the load leave the code at the preset and count no reversal
    (rtl/seq.sv's held load); then the first step is K << ACQ_SHIFT; with ACQ_BLANK = 0 the code
    steps from the first decision on; without the constant the run fails (no default)."""
    d = m.default_dco()
    base = dict(RATE, ACQ_SHIFT=2, ACQ_FLIPS=4)
    band = m.band_search(d, 80e6, base)["band"]
    g = m.gain_trim(d, band, 80e6, base)
    preset, k = g["preset"], g["k"]

    def run(pkg):
        plant = m.Plant(80e6, d, jitter_ps=1.0, seed=3, tuning_pole_hz=2e6)
        return m.run_acquisition(plant, band, preset, k, pkg)
    a0 = run(dict(base, ACQ_BLANK=0))
    assert a0["codes"][:2] == [preset] * 2 and abs(a0["codes"][2] - preset) == k << 2
    with pytest.raises(m.ModelError, match="ACQ_BLANK"):
        run({key: v for key, v in base.items() if key != "ACQ_BLANK"})
    for blank in (1, 5, 16):
        a = run(dict(base, ACQ_BLANK=blank))
        c = a["codes"]
        # the load edge (the decision not yet through its flip-flop) and the blanked decisions
        assert c[:blank + 2] == [preset] * (blank + 2)
        assert abs(c[blank + 2] - preset) == k << 2
        assert a["cycles_to_track"] > blank


def test_lock_time_counts_the_sequence():
    d = m.default_dco()
    r = m.lock_time(d, 80e6, RATE, 3e-6, 1.0, 5e6, 3)
    c = r["cycles"]
    assert c["bias"] == 32 and c["soft_start"] == 400
    assert c["band_search"] in (4 * 80, 5 * 80)
    # two windows, the operand register, 18 division cycles, the preset's shape and the limit
    assert c["gain_trim"] == 2 * (16 + 128) + 21
    assert r["lock_s"] == pytest.approx(r["total_cycles"] / 80e6)
    # a regulator slower than the logic's wait lengthens the soft start
    r2 = m.lock_time(d, 80e6, RATE, 10e-6, 1.0, 5e6, 3)
    assert r2["cycles"]["soft_start"] == 800


# ------------------------------------------------------------ block measurements (no simulator)

from tandemrail import blockmeas as bm   # noqa: E402


def _kicked_edges(t0, kicks, shifts, n_edges, drift=0.0):
    """Edges of a ring of period t0 (drifting by `drift` a cycle) whose kicks move every later
    edge by `shifts` (s, positive: later) from the second edge after each kick on."""
    e, t, p, moved = [], 0.0, t0, 0.0
    k = list(zip(kicks, shifts))
    pending = []
    for _ in range(n_edges):
        t += p
        p += drift
        while k and k[0][0] < t:
            pending.append([k.pop(0)[1], 0])
        for item in pending:
            item[1] += 1
            if item[1] == 2:
                moved += item[0]
        e.append(t + moved)
    return np.array(e)


def test_isf_from_edges_reads_shift_sign_and_phase():
    t0 = 1.5e-9
    kicks = [(12 + 4.618 * j + 0.25) * t0 for j in range(6)]
    shifts = [-2e-12, 1e-12, -3e-12, 0.5e-12, -1e-12, 2e-12]   # earlier edge: phase advanced
    e = _kicked_edges(t0, kicks, shifts, 60, drift=-0.04e-12)
    got_t0, ph, g = bm.isf_from_edges(e, kicks, 2e-15)
    # expected: each kick's phase after the last edge before it, its shift as -2 pi dt / T / dq
    want_ph = [(k - e[e < k][-1]) / t0 for k in kicks]
    want_g = [-2 * np.pi * s / t0 / 2e-15 for s in shifts]
    order = np.argsort(want_ph)
    assert ph == pytest.approx(np.array(want_ph)[order], abs=2e-3)
    assert g == pytest.approx(np.array(want_g)[order], abs=1e11)     # 0.05 ps of shift
    assert got_t0 == pytest.approx(t0, rel=1e-3)
    with pytest.raises(bm.BlockMeasError):
        bm.isf_from_edges(e[:8], kicks, 2e-15)


def test_fit_gamma_recovers_a_fourier_series():
    ph = np.linspace(0, 1, 30, endpoint=False) + 0.01
    g = 1e12 * (0.3 + np.sin(2 * np.pi * ph) - 0.5 * np.cos(4 * np.pi * ph))
    fn = bm._fit_gamma(ph, g)
    x = np.linspace(0, 1, 7)
    assert fn(x) == pytest.approx(1e12 * (0.3 + np.sin(2 * np.pi * x)
                                          - 0.5 * np.cos(4 * np.pi * x)), rel=1e-6, abs=1e3)


def test_read_op_values(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text(" 0 1.15 0 1.18\n")
    assert bm.read_op_values(p, 2, "t") == [1.15, 1.18]
    with pytest.raises(bm.BlockMeasError):
        bm.read_op_values(p, 3, "t")                 # a value missing
    p.write_text(" 0 nan 0 1.18\n")
    with pytest.raises(bm.BlockMeasError):
        bm.read_op_values(p, 2, "t")
    with pytest.raises(bm.BlockMeasError):
        bm.read_op_values(tmp_path / "none.txt", 2, "t")


def test_flat_xro_maps_ports_and_keeps_inner_nets():
    text = (".subckt xro VDD VSS A B\nxd1 VDD VSS A M dcell\nxd2 VDD VSS M B dcell\n"
            ".ends xro\n")
    lines = bm.flat_xro(text, {"VDD": "VDDR", "VSS": "0", "A": "IN", "B": "OUT"})
    assert lines == ["xd1_r VDDR 0 IN M dcell", "xd2_r VDDR 0 M OUT dcell"]
    with pytest.raises(bm.BlockMeasError):
        bm.flat_xro(text, {"VDD": "VDDR"})


def test_noise_series_has_its_spectrum():
    fs = 80e6
    fg = np.linspace(fs / 1024, fs / 2, 512)
    white = np.full(fg.size, 2 * (2e-12) ** 2 / fs)           # 2 ps rms, white
    x = m.noise_series(fg, white, fs, 1 << 16, seed=3)
    assert np.std(x) == pytest.approx(2e-12, rel=0.02, abs=0)
    assert abs(np.corrcoef(x[:-1], x[1:])[0, 1]) < 0.02
    # a low-pass spectrum: neighbouring samples correlate
    red = white * (1 / (1 + (fg / 1e6) ** 2))
    y = m.noise_series(fg, red, fs, 1 << 16, seed=3)
    assert np.corrcoef(y[:-1], y[1:])[0, 1] > 0.8
    np.testing.assert_array_equal(x, m.noise_series(fg, white, fs, 1 << 16, seed=3))


def test_folded_psd_keeps_the_variance():
    fs = 80e6
    f = np.logspace(3, np.log10(2e9), 2000)
    s = 1e-30 / (1 + (f / 30e6) ** 2)
    fg, sf = m.folded_psd(f, s, fs)
    assert np.trapezoid(sf, fg) == pytest.approx(np.trapezoid(s, f), rel=0.03, abs=0)


def test_plant_adds_the_noise_series():
    f = m.default_dco().f_hz[3, 7]
    p = m.Plant(f / 8, jitter_ps=0.0, noise_s=np.array([-1e-12, 1e-12, -1e-12]))
    assert [p.reference_cycle(3, 7, 1) for _ in range(3)] == [1, 0, 1]
    with pytest.raises(m.ModelError):
        p.reference_cycle(3, 7, 1)                       # the series has ended


def test_gain_trim_extra_counts():
    d = m.default_dco()
    fref = d.f_hz[3, 7] / 8
    g = m.gain_trim(d, 3, fref, RATE)
    g1 = m.gain_trim(d, 3, fref, RATE, extra_counts=(1, 0))
    assert (g1["c_lo"], g1["c_hi"]) == (g["c_lo"] + 1, g["c_hi"])
    assert g1["preset"] < g["preset"]           # a faster-looking ring at level 2: lower preset


def test_lock_time_agrees_with_the_logic_bench():
    # bench rtl (docs/logic.md): RTL around this plant, default table, 1 ps of detector noise,
    # single 2 MHz tuning pole, the package's trim (KTRIM_RATE_NUM = 40, KTRIM_BAND_OFS = 4,
    # ACQ_SHIFT = 2, ACQ_BLANK = 16) and start-up (SOFTSTART_CYCLES = 512, BAND_WINDOW_CYCLES = 32,
    # the preset's shape with PRESET_SHAPE_5 = 4200): lock at 25.83 us at 50 MHz and 17.58 us at
    # 80 MHz (build/dev/blank/rtl1; without the blanking 25.55 and 17.51 us; before, with 400, 64
    # and the straight line: 24.25 and 16.44 us); with KTRIM_RATE_NUM = 52 and K_MAX = 127 (KW 7)
    # 25.55 and 16.91 us (build/dev/k52/rtl3)
    pkg = m.read_pkg(Path(__file__).resolve().parent.parent / "rtl" / "mdll_pkg.sv")
    d = m.default_dco()
    trim = tuple(pkg[k] for k in ("KTRIM_RATE_NUM", "KTRIM_BAND_OFS", "ACQ_SHIFT",
                                         "ACQ_BLANK", "SOFTSTART_CYCLES", "BAND_WINDOW_CYCLES",
                                         "PRESET_SHAPE_5"))
    figures = {(40, 4, 2, 0, 512, 32, 4200): (25.55e-6, 17.51e-6),
               (40, 4, 2, 16, 512, 32, 4200): (25.83e-6, 17.58e-6),
               (52, 4, 2, 16, 512, 32, 4200): (25.55e-6, 16.91e-6)}
    assert trim in figures, f"no bench rtl lock times recorded for the package's trim {trim}"
    want50, want80 = figures[trim]
    for fref, want in ((50e6, want50), (80e6, want80)):
        r = m.lock_time(d, fref, pkg, 0.0, 1.0, 2e6, 1)
        assert r["lock_s"] == pytest.approx(want, rel=0.05)


def test_ring_core_lines_choose_by_the_ring_nets():
    lines = ["x1 VDDR 0 FBP FBN REFP REFN SEL SELB MP MN mux",
             "xa VDDR 0 R0P R0N R1P R1N dcell",                   # a reference-path stage: out
             "xb R1P 0 B0 B1 B2 B3 bank"]                         # its bank: out
    pairs = [("MP", "MN", "D1P", "D1N"), ("D1P", "D1N", "D2P", "D2N"),
             ("D2P", "D2N", "OUTP", "OUTN"), ("OUTP", "OUTN", "FBN", "FBP")]
    lines += [f"xd{i} VDDR 0 {a} {b} {c} {d} dcell" for i, (a, b, c, d) in enumerate(pairs)]
    lines += [f"xk{n} {n} 0 B0 B1 B2 B3 bank" for n in bm.RING_NODES]
    core = bm.ring_core_lines(lines)
    assert len(core) == 15 and not any(ln.startswith(("xa ", "xb ")) for ln in core)
    with pytest.raises(bm.BlockMeasError):
        bm.ring_core_lines(lines[:-1])                    # a bank missing


def test_dco_with_bands_replaces_rows():
    d = m.default_dco()
    vl = np.linspace(1.1, 1.2, 15)
    f = np.array([[500e6, 600e6]])
    d2 = m.dco_with_bands(d, [4], [1.1, 1.2], f, vl)
    assert d2.f_hz[4, 0] == pytest.approx(500e6) and d2.f_hz[4, 14] == pytest.approx(600e6)
    assert d2.f_hz[4, 7] == pytest.approx(550e6)
    np.testing.assert_array_equal(d2.f_hz[3], d.f_hz[3])
    with pytest.raises(m.ModelError):
        m.dco_with_bands(d, [4], [1.2, 1.1], f, vl)


def test_dco_with_bands_scales_the_other_rows():
    d = m.default_dco()
    vl = np.linspace(1.1, 1.2, 15)
    # the measured band 3 runs 5 % slower than the table at every level
    f = np.array([[0.95 * d.f_hz[3, 0], 0.95 * d.f_hz[3, 14]]])
    d2 = m.dco_with_bands(d, [3], [1.1, 1.2], f, vl, scale_rest=True)
    ratio = np.mean(d2.f_hz[3] / d.f_hz[3])
    assert d2.f_hz[10] == pytest.approx(d.f_hz[10] * ratio, rel=1e-12)
    assert ratio == pytest.approx(0.95, rel=0.01)


def test_supply_dj_sweep_in_either_order():
    lp = m.Loop(80e6, 4, 560.0, 5e-12)
    f = np.logspace(4, 9, 200)
    h = 0.05 / (1 + 1j * f / 2e6)                 # a supply transfer falling past 2 MHz
    fm = [200e3, 5e6]
    a = m.supply_dj(lp, 1.6e9, f, h, fm)
    b = m.supply_dj(lp, 1.6e9, f, h, fm[::-1])
    assert dict(a) == pytest.approx(dict(b), rel=1e-6, abs=0)
    assert max(pp for _, pp in a) == max(pp for _, pp in b)
    # the slow ripple: 10 mV x 0.05 x 1.6 GHz/V = 0.8 MHz, less the loop's share, over 7 edges
    want = 2 * 7 * 0.8e6 * abs(h[0]) / 0.05 / 640e6 ** 2 * abs(1 / (1 + lp.gain(200e3)))
    assert dict(a)[200e3] == pytest.approx(want, rel=0.05, abs=0)


# ------------------------------------------------------------ phase-noise plot (noiseplot)

def test_noiseplot_reads_a_record_and_names_its_run(tmp_path):
    import json
    from tandemrail import noiseplot as npl
    rec = {"corner": "tt", "fref_hz": 80e6, "rj_s": 2.96e-12,
           "spectra": {"f_hz": [1e3, 1e5, 1e7], "total": [-110.0, -105.0, -140.0],
                       "ring": [-160.0, -135.0, -138.0]}}
    good = tmp_path / "rec.json"
    good.write_text(json.dumps(rec))
    out = npl.plot(npl.load(good), tmp_path / "p.png", "run 1, tt 80 MHz")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 60000
    with pytest.raises(npl.PlotError):
        npl.plot(rec, tmp_path / "q.png", "  ")                 # a plot must name its run
    bad = [{**rec, "spectra": {**rec["spectra"], "f_hz": [1e3, 1e7, 1e5]}},   # not increasing
           {**rec, "spectra": {**rec["spectra"], "ring": [-160.0, -135.0]}},  # a short curve
           {k: v for k, v in rec.items() if k != "rj_s"},
           {k: v for k, v in rec.items() if k != "spectra"}]
    for i, r in enumerate(bad):
        p = tmp_path / f"bad{i}.json"
        p.write_text(json.dumps(r))
        with pytest.raises(npl.PlotError):
            npl.load(p)
    with pytest.raises(npl.PlotError):
        npl.load(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{\"spectra\": ")
    with pytest.raises(npl.PlotError):
        npl.load(tmp_path / "garbled.json")


# ------------------------------------------------- the rail's direct paths to the output edge

def test_supply_tie_pp_buffer_and_reference_path_alone():
    f_out, tref = 640e6, 12.5e-9
    # a slow ripple: either delay swings by twice its amplitude
    assert m.supply_tie_pp(1e4, 0.0, f_out, 8, tref, buf_s=2e-12) == pytest.approx(4e-12,
                                                                                  rel=0.01, abs=0)
    assert m.supply_tie_pp(1e4, 0.0, f_out, 8, tref, ref_s=3e-12) == pytest.approx(6e-12,
                                                                                  rel=0.01, abs=0)
    # a ripple at fref: the realignment holds the reference path's delay of each reference edge,
    # which then sees one phase only; the buffer's delay follows each output edge's own time
    assert m.supply_tie_pp(80e6, 0.0, f_out, 8, tref, ref_s=3e-12) < 1e-16
    assert m.supply_tie_pp(80e6, 0.0, f_out, 8, tref, buf_s=2e-12) == pytest.approx(4e-12,
                                                                                   rel=0.01, abs=0)


def test_supply_tie_pp_adds_the_paths_with_their_signs():
    f_out, tref = 640e6, 12.5e-9
    df = 1e5
    a = 7 * df / f_out ** 2              # the tuning path's drift over a cycle's 7 free edges
    # slow ripple: the n-th edge moves by cos (buf - n a / 7 x 7); a buffer delay that falls as
    # the ring speeds up (the same sign as the drift) adds, the other sign subtracts
    same = m.supply_tie_pp(1e4, df, f_out, 8, tref, buf_s=-a)
    other = m.supply_tie_pp(1e4, df, f_out, 8, tref, buf_s=a)
    assert same == pytest.approx(4 * a, rel=0.02, abs=0)
    assert other == pytest.approx(2 * a, rel=0.02, abs=0)
    # a frequency deviation in antiphase is the other sign of the deviation
    flip = m.supply_tie_pp(1e4, df, f_out, 8, tref, buf_s=a, df_phase=math.pi)
    assert flip == pytest.approx(same, rel=1e-6, abs=0)


def test_supply_tie_pp_refuses_garbled_figures():
    with pytest.raises(m.ModelError):
        m.supply_tie_pp(1e6, 1e5, 640e6, 8, 12.5e-9, buf_s=float("nan"))
    with pytest.raises(m.ModelError):
        m.supply_tie_pp(1e6, 1e5, 640e6, 8, 12.5e-9, ref_s=float("inf"))
    with pytest.raises(m.ModelError):
        m.supply_tie_pp(-1e6, 1e5, 640e6, 8, 12.5e-9)


def test_supply_dj_adds_the_direct_paths():
    lp = m.Loop(80e6, 4, 560.0, 5e-12)
    f = np.logspace(4, 9, 200)
    h = 1e-9 / (1 + 1j * f / 2e6)                # a tuning path that passes next to nothing
    fm = [200e3, 5e6]
    a = dict(m.supply_dj(lp, 1.6e9, f, h, fm, buf_s_per_v=-300e-12))
    b = dict(m.supply_dj(lp, 1.6e9, f, h, fm[::-1], buf_s_per_v=-300e-12, ref_s_per_v=-80e-12))
    # 10 mV x 300 ps/V = 3 ps amplitude, 6 ps pp; with the reference path in phase 3.8 ps, 7.6 pp
    assert a[200e3] == pytest.approx(6e-12, rel=0.01, abs=0)
    assert b[200e3] == pytest.approx(7.6e-12, rel=0.01, abs=0)
    with pytest.raises(m.ModelError):
        m.supply_dj(lp, 1.6e9, f[:-1], h, fm)


def _tap_wave(t, period, t_rise, edge, vddr):
    ph = np.mod(t - t_rise, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - period / 2) / edge, 0, 1)
    return vddr * (up - down)


def test_buffer_delays_known_delay_and_swapped_taps():
    t = np.arange(0, 20e-9, 5e-12)
    per, vddr, vdd = 1.6e-9, 1.2, 1.8
    tapp = _tap_wave(t, per, 0.1e-9, 60e-12, vddr)
    tapn = vddr - tapp
    out = _tap_wave(t, per, 0.4e-9, 60e-12, vdd)          # 300 ps after each tap edge
    d = bm.buffer_delays(t, tapp, tapn, out, vdd, t_after=2e-9)
    assert d.size >= 10
    assert np.median(d) == pytest.approx(300e-12, abs=1e-12)
    # the taps swapped: the crossing is the tap's falling edge, 800 ps earlier than OUT's cause
    ds = bm.buffer_delays(t, tapn, tapp, out, vdd, t_after=2e-9)
    assert np.median(ds) == pytest.approx(1.1e-9, abs=2e-12)


def test_buffer_delays_refuses_short_or_garbled_input():
    t = np.arange(0, 3e-9, 5e-12)
    per = 1.6e-9
    tapp = _tap_wave(t, per, 0.1e-9, 60e-12, 1.2)
    out = _tap_wave(t, per, 0.4e-9, 60e-12, 1.8)
    with pytest.raises(bm.BlockMeasError):
        bm.buffer_delays(t, tapp, 1.2 - tapp, out, 1.8)     # two edges only
    with pytest.raises(bm.BlockMeasError):
        bm.buffer_delays(t, tapp, 1.2 - tapp, out, float("nan"))
    with pytest.raises(Exception):
        bm.buffer_delays(t[:-5], tapp, 1.2 - tapp, out, 1.8)


def test_delay_slope_known_and_in_either_order():
    s = bm.delay_slope([1.79, 1.81], [303e-12, 297e-12])
    assert s == pytest.approx(-300e-12, rel=1e-9, abs=0)
    assert bm.delay_slope([1.81, 1.79], [297e-12, 303e-12]) == pytest.approx(s, rel=1e-9, abs=0)
    dp = bm.DirectPaths([1.79, 1.81], [1100e-12, 1099e-12], [303e-12, 297e-12], [20, 20])
    assert dp.s_buf == pytest.approx(-300e-12, rel=1e-9, abs=0)
    assert dp.s_ref == pytest.approx(-50e-12, rel=1e-9, abs=0)
    for v, d in (([1.8, 1.8], [1e-12, 2e-12]), ([1.79, 1.81], [1e-12, float("nan")]),
                 ([1.79], [1e-12]), ([1.79, 1.81], [1e-12])):
        with pytest.raises(bm.BlockMeasError):
            bm.delay_slope(v, d)
