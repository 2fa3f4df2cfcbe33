"""Known answers for the fine path in the loop: its discrete transfer, the loop gain with both
paths (tandemrail/model.py Part 3), the fine code's quantisation, the product's acquisition
(Part 6) and bench model's fdac helpers (tandemrail/blockmeas.py, benches/model.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from tandemrail import blockmeas as bm
from tandemrail import model as m

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------ the fine path's transfer

def _sections_impulse(s1, s2, n):
    """FinePath's arithmetic in floats (no floor, no clamp) for an impulse of x: d_k."""
    a1, a2 = 2.0 ** -s1, 2.0 ** -s2
    m1 = m2 = 0.0
    d = []
    for k in range(n):
        xs = 1.0 if k == 0 else 0.0
        d.append(xs - m2)
        m1, m2 = m1 + a1 * (xs - m1), m2 + a2 * (m1 - m2)
    return np.array(d)


@pytest.mark.parametrize("s1, s2", [(4, 3), (3, 3), (2, 5), (0, 1)])
def test_fine_model_z_is_the_sections_transfer(s1, s2):
    # the z-transform of the sections' impulse response, sum d_k z^-k, is 1 - M(z)
    fref = 80e6
    d = _sections_impulse(s1, s2, 4000)
    f = np.array([1e4, 3e5, 1e6, 5e6, 2e7, 3.9e7])
    zi = np.exp(-2j * np.pi * f / fref)
    dz = np.array([np.sum(d * z ** np.arange(d.size)) for z in zi])
    assert np.max(np.abs(dz - (1.0 - m.fine_model_z(f, fref, s1, s2)))) < 1e-9
    # M has two edges of delay: one edge less (z^-1) would be off by far more
    wrong = 1.0 - m.fine_model_z(f, fref, s1, s2) * np.exp(2j * np.pi * f / fref)
    assert np.max(np.abs(dz - wrong)) > 1e-2


def test_fine_path_codes_follow_g_one_minus_m():
    # a step of x by 64 (1/16 level) at gain 128: one edge later the code is 64 + floor(G (1 - M)
    # step), G in codes a count (g / 4096) and the step 64 x 16 counts, within the floor's one code
    s1, s2, g = 4, 3, 128
    fp = m.FinePath(s1, s2, g, x0=7 * 1024)
    d = _sections_impulse(s1, s2, 60)
    step = np.cumsum(d)                      # (1 - M) applied to a unit step
    counts = 64 * 16
    assert fp.step(7 * 1024 + 64) == 64      # the edge that takes x: the code of before
    for k in range(59):
        code = fp.step(7 * 1024 + 64)
        want = 64 + m.fine_codes_per_count(g) * counts * step[k]
        assert want - 1.0 <= code <= want + 0.05     # the sections' own floors: a few LSB
    assert m.fine_codes_per_count(g) == 128 / 4096


def test_gain_digits_known():
    # the non-adjacent form's top three digits: 120 = 128 - 8, 144 = 128 + 16, 255 = 256 - 1 exact;
    # 171 = 10101011b = 256 - 64 - 16 - 4 - 1 (NAF 1 0 -1 0 -1 0 -1 0 -1) keeps 256 - 64 - 16 = 176
    assert m.fine_gain_digits(120) == [(7, 1), (3, -1)]
    assert m.fine_gain_digits(144) == [(7, 1), (4, 1)]
    assert m.fine_gain_digits(255) == [(8, 1), (0, -1)]
    assert m.fine_gain_digits(0) == []
    assert m.fine_gain_value(171) == 176
    vals = [m.fine_gain_value(g) for g in range(256)]
    assert sum(v == g for g, v in enumerate(vals)) == 168
    assert max(abs(v - g) / g for g, v in enumerate(vals) if g) == pytest.approx(5 / 171)
    assert m.fine_codes_per_count(171) == 176 / 4096
    with pytest.raises(m.ModelError):
        m.fine_gain_digits(256)


# ---------------------------------------------------------------------------- the loop gain

FREF = 80e6
KDCO = 560.0          # ring Hz a count


def _old_gain(lp, f):
    """The loop gain as Part 3 wrote it before the fine path (verbatim)."""
    s = 2j * np.pi * f
    t = lp.tref
    return (2.0 * lp.k_step * m.k_bb(lp.sigma_s) * lp.fref_hz * lp.kdco_hz_per_count
            * lp.tune(f) * np.exp(-s * lp.latency * t) * (1.0 - np.exp(-s * t))
            / (lp.f_out * s ** 2))


def _slow(f, fref=FREF, s1=4, s2=3):
    """A slow path that the fine path's model matches: H_tune = M(e^{sT}) (the fine code at the
    DAC level's edge)."""
    return m.fine_model_z(f, fref, s1, s2)


F_TUNE = np.logspace(3, math.log10(0.49 * FREF), 800)


def test_fine_path_off_gives_the_old_loop_exactly():
    f = np.logspace(3, 7.5, 300)
    h = 1.0 / (1.0 + 1j * F_TUNE / 1e6) ** 2
    base = dict(tune_f_hz=F_TUNE, tune_h=h)
    old = m.Loop(FREF, 16, KDCO, 5e-12, **base)
    for lp in (old,
               m.Loop(FREF, 16, KDCO, 5e-12, fine_s1=4, fine_s2=3, fine_gain=0,
                      fine_hz_per_code=14e-6 * 1.6e9, **base),
               m.Loop(FREF, 16, KDCO, 5e-12, fine_s1=4, fine_s2=3, fine_gain=144,
                      fine_hz_per_code=0.0, **base)):
        assert not lp.fine_on and lp.rho == 0.0
        assert np.array_equal(lp.gain(f), _old_gain(old, f))
        assert np.array_equal(lp.tuning(f), lp.tune(f))
        assert lp.bandwidth_hz() == old.bandwidth_hz()


def _matched(factor=1.0, k=16, latency=1, s1=4, s2=3, g=144):
    """A loop whose slow path is the fine path's own model and whose fine path is flat, with the
    fine path's gain `factor` times the match (rho = factor)."""
    k_f = factor * KDCO / m.fine_codes_per_count(g)
    return m.Loop(FREF, k, KDCO, 5e-12, latency=latency, tune_f_hz=F_TUNE,
                  tune_h=_slow(F_TUNE), fine_s1=s1, fine_s2=s2, fine_gain=g,
                  fine_hz_per_code=k_f)


def test_matched_fine_path_makes_the_sum_flat():
    # the fine code comes at the DAC level's edge: the two paths sum to T(s), flat when the slow
    # path is M(z) and rho H_fine = 1
    f = np.logspace(4, math.log10(FREF / 4), 200)
    zi = np.exp(-2j * np.pi * f / FREF)
    lp = _matched()
    assert lp.rho == pytest.approx(1.0, rel=1e-12)
    assert np.max(np.abs(lp.tuning(f) - 1.0)) < 1e-4          # the slow path interpolated
    # the factor e^{sT} of a fine code one edge sooner is not there
    assert np.max(np.abs(lp.tuning(f) * zi - 1.0)) > 0.3
    # the slow path alone falls by more than 3 dB within that range; the fine path at twice or
    # half its match leaves the sum far from flat
    assert np.min(np.abs(lp.tune(f))) < 0.5
    for factor in (2.0, 0.5):
        assert np.max(np.abs(_matched(factor).tuning(f) - 1.0)) > 0.3
    # at DC both paths together are the slow path's gain alone: M(1) = 1
    assert abs(_matched(2.0).tuning(np.array([1e3]))[0] - 1.0) < 1e-2


def test_matched_fine_path_gives_the_first_order_bandwidth():
    # w_c = 2 K K_bb K_DCO / f_out: the flat loop's -3 dB with no latency; the matched fine path
    # (latency 1 for the level and the fine code alike) is the flat loop of latency 1, while its
    # slow path alone and the fine path at twice its match are not
    k = 32
    wc = 2 * k * m.k_bb(5e-12) * KDCO / (8 * FREF)
    flat0 = m.Loop(FREF, k, KDCO, 5e-12, latency=0)
    assert flat0.bandwidth_hz() == pytest.approx(wc / (2 * np.pi), rel=0.05)
    flat = m.Loop(FREF, k, KDCO, 5e-12, latency=1)
    assert _matched(k=k).bandwidth_hz() == pytest.approx(flat.bandwidth_hz(), rel=1e-3)
    # one edge of latency more peaks the loop: 6.5 % wider than with none, beyond the tolerance
    assert flat.bandwidth_hz() > 1.05 * flat0.bandwidth_hz()
    slow_only = m.Loop(FREF, k, KDCO, 5e-12, latency=1, tune_f_hz=F_TUNE,
                       tune_h=_slow(F_TUNE))
    assert slow_only.bandwidth_hz() > 1.2 * flat.bandwidth_hz()
    assert _matched(2.0, k=k).bandwidth_hz() > 1.3 * flat.bandwidth_hz()


def test_fine_transfer_is_interpolated_and_scaled():
    # fdac one pole at 10 MHz: the fine term is rho H_fine (1 - M) on top of the slow path
    f = np.array([2e5, 2e6, 8e6])
    hf = 1.0 / (1.0 + 1j * F_TUNE / 10e6)
    lp = m.Loop(FREF, 16, KDCO, 5e-12, tune_f_hz=F_TUNE, tune_h=_slow(F_TUNE), fine_s1=4,
                fine_s2=3, fine_gain=144, fine_hz_per_code=2.0 * KDCO / m.fine_codes_per_count(144),
                fine_f_hz=F_TUNE, fine_h=hf)
    want = (_slow(f) + 2.0 / (1.0 + 1j * f / 10e6) * (1.0 - m.fine_model_z(f, FREF, 4, 3)))
    assert np.max(np.abs(lp.tuning(f) / want - 1.0)) < 0.01


def test_fine_code_psd_integrates_to_its_variance():
    fref = 50e6
    f = np.linspace(1.0, 200 * fref, 2_000_001)
    var = np.trapezoid(m.fine_code_psd(f, fref), f)
    assert var == pytest.approx(1.0 / 12.0, rel=0.01)


# ---------------------------------------------------- the product's plant, logic and lock time

def test_supply_plant_table_mode_is_the_one_pole_plant():
    # the table's form with one pole normalised to a level a level is Plant's own tuning path
    fref, kdco = 80e6, 600.0
    dco = m.linear_dco(8 * fref, kdco)
    old = m.Plant(fref, dco, jitter_ps=0.0, tuning_pole_hz=1.2e6)
    new = m.SupplyPlant(fref, 1.5e9, 7.0, m.one_pole(1.0, 1.2e6), dco=dco, band=0,
                        level0=7.0)
    levels = [7] * 5 + [8] * 40 + [6] * 40
    for lv in levels:
        a = old.reference_cycle(0, lv, 1)
        b = new.reference_cycle(0, lv, 1)
        assert a == b
        assert new.error_s == pytest.approx(old.error_s, rel=1e-9, abs=0)
    # a fine path adds kv x its VDDR: 10 codes of 20 uV at 1.5 GHz/V, one pole at 20 MHz
    fine = m.SupplyPlant(fref, 1.5e9, 7.0, m.one_pole(1.0, 1.2e6), None,
                         m.one_pole(20e-6, 20e6), dco=dco, band=0, level0=7.0)
    for _ in range(200):
        fine.reference_cycle(0, 7, 1, fine=74)
    assert fine.f_ring_hz == pytest.approx(8 * fref + 1.5e9 * 10 * 20e-6, rel=1e-9)
    with pytest.raises(m.ModelError):
        m.SupplyPlant(fref, 1.5e9, 7.0, m.one_pole(2.0, 1.2e6), dco=dco)


def test_loop_logic_from_the_calibration_registers():
    # code0 level 7, x0 at MID_LEVEL: edge 1 loads the preset and takes it into dsm_x (the
    # loading edge puts the loaded code on the modulator's input), still showing level 7 and the
    # fine path's code of before; edge 2 gives the preset's level and the fine code's step, one
    # edge after dsm_x, with the level of the same x
    pkg = {**m.read_pkg(ROOT / "rtl" / "mdll_pkg.sv"),
           "ACQ_SHIFT": 2, "ACQ_FLIPS": 4, "ACQ_BLANK": 16}
    preset = int(5.4 * m.LEVEL_CODES)
    logic = m.LoopLogic(preset, 12, pkg, m.FinePath(4, 3, 144, x0=7 * 1024),
                        code0=7 * m.LEVEL_CODES, x0=7 * 1024)
    e1 = logic.edge(0)
    assert e1 == (7, 64) and logic.code == preset and logic.dsm_x == preset >> 4
    e2 = logic.edge(0)
    assert e2[0] in (5, 6) and logic.dsm_x == preset >> 4
    assert e2[1] == 0                                       # -1.6 level x 576 codes: clamped
    e3 = e2
    levels = [e3[0]] + [logic.edge(0)[0] for _ in range(39)]
    assert abs(np.mean(levels) - 5.4) < 0.1
    # the default start (the bypass) is as before: the fine path settled at the preset
    logic = m.LoopLogic(preset, 12, pkg, m.FinePath(4, 3, 144, x0=7 * 1024))
    assert logic.edge(0)[1] == 64 and logic.edge(0)[1] == 64


RATE = {"BIAS_CYCLES": 32, "SOFTSTART_CYCLES": 400, "BAND_SETTLE_CYCLES": 16,
        "BAND_WINDOW_CYCLES": 64, "TRIM_WINDOW_CYCLES": 128, "LOCK_WINDOW_CYCLES": 64,
        "KTRIM_RATE_NUM": 40, "KTRIM_BAND_OFS": 4, "ACQ_BLANK": 16, "K_MAX": 63,
        "MID_LEVEL": 7, "BAND_MARGIN_COUNTS": 8, "TRIM_LO_LEVEL": 2, "TRIM_HI_LEVEL": 12,
        "TRIM_TOL_COUNTS": 1, "LEVEL_CODES": 16384, "PRESET_MARGIN_CODES": 0, "ACQ_SHIFT": 2,
        "ACQ_FLIPS": 4, "LOL_RUN_CYCLES": 32, "LOCK_BALANCE": 16, "LOCK_SPAN_CODES": 2048}


def test_lock_time_product_counts_the_same_sequence():
    d = m.default_dco()
    slow = m.one_pole(1.0, 1.0e6)
    fine = m.one_pole(14e-6, 10e6)
    ref = m.lock_time(d, 80e6, RATE, 3e-6, 1.0, 1.0e6, 1)
    on = m.lock_time_product(d, 80e6, RATE, 3e-6, slow, 1.6e9, fine, (4, 3, 144),
                             jitter_ps=1.0)
    off = m.lock_time_product(d, 80e6, RATE, 3e-6, slow, 1.6e9, None, None, jitter_ps=1.0)
    for r in (on, off):
        for part in ("bias", "soft_start", "band_search", "gain_trim"):
            assert r["cycles"][part] == ref["cycles"][part]
        assert r["lock_s"] == pytest.approx(r["total_cycles"] / 80e6, rel=1e-12, abs=0)
        assert r["band"] == ref["band"] and r["k"] in (ref["k"], ref["k"] + 1, ref["k"] - 1)
    # with the fine path the codes reach the fine DAC: it leaves its zero during acquisition
    assert min(on["acq"]["fine"]) < 64 or max(on["acq"]["fine"]) > 64
    assert set(off["acq"]["fine"]) == {64}


# -------------------------------------------------------------- bench model's fdac helpers

def test_fdac_lines_hold_and_step_the_code():
    lines = bm.fdac_lines(1.8)
    assert lines[-1] == "xfdac VDD 0 NBIAS F0 F1 F2 F3 F4 F5 F6 FB fdac"
    src = {ln.split()[0]: ln for ln in lines if ln.startswith("v_f")}
    assert src["v_f6"].endswith("dc 1.8") and all(src[f"v_f{k}"].endswith("dc 0.0")
                                                   for k in range(6))
    step = bm.fdac_lines(1.8, [(0.0, 64), (200e-9, 72)])       # 72: F6 and F3
    src = {ln.split()[0]: ln for ln in step if ln.startswith("v_f")}
    assert "pwl(" in src["v_f3"] and "pwl(" not in src["v_f6"] and "pwl(" not in src["v_f0"]
    with pytest.raises(bm.BlockMeasError):
        bm.fdac_lines(1.8, 128)


def test_fine_volts_per_code_and_netlist_check(tmp_path):
    v = {56: 1.0 - 8 * 14e-6, 64: 1.0, 72: 1.0 + 8 * 14.2e-6}
    assert bm.fine_volts_per_code(v) == pytest.approx(14.1e-6, rel=1e-6)
    with pytest.raises(bm.BlockMeasError):
        bm.fine_volts_per_code({56: 1.0, 72: 0.999})            # VDDR falling with the code
    p = tmp_path / "leaves.spice"
    p.write_text(".subckt ldo VDD VSS NBIAS VCTRL EN VDDR FB\n.ends\n")
    assert not bm.has_fdac(p)
    p.write_text(p.read_text() + ".SUBCKT fdac VDD VSS NBIAS F0 F1 F2 F3 F4 F5 F6 IFB\n.ends\n")
    assert bm.has_fdac(p)


def _bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import model as bench      # benches/model.py
    return bench


def test_bench_fits_a_synthetic_fine_transfer():
    # a synthetic fdac path: 14 uV a code, one pole at 10 MHz: the least order is one pole, and
    # its step response is 1 - e^{-t / tau}
    bench = _bench()
    f = np.logspace(3, 9, 121)
    h = 14e-6 / (1.0 + 1j * f / 10e6)
    fit, err = bench.fit_path(f, h)
    assert len(fit.poles_hz()) == 1 and err < 1e-3
    assert fit.dc == pytest.approx(14e-6, rel=1e-3)
    t = np.array([10e-9, 50e-9, 200e-9])
    want = 14e-6 * (1.0 - np.exp(-t * 2 * np.pi * 10e6))
    assert np.max(np.abs(bench.step_response(fit, t) / want - 1.0)) < 0.01
    assert bench._bw3(f, h) == pytest.approx(10e6, rel=0.01)


def test_fine_fields_follow_the_reference():
    """The SoC programs the fine path's fields for its reference: the reset set at and above
    FINE_LOW_BELOW_MHZ, the low set below it; a package without them fails."""
    pkg = {"FINE_S1": 4, "FINE_S2": 3, "FINE_GAIN": 120, "FINE_LOW_S1": 2, "FINE_LOW_S2": 1,
           "FINE_LOW_GAIN": 144, "FINE_LOW_BELOW_MHZ": 65}
    assert m.fine_fields(pkg, 80e6) == (4, 3, 120)
    assert m.fine_fields(pkg, 65e6) == (4, 3, 120)
    assert m.fine_fields(pkg, 64.9e6) == (2, 1, 144)
    assert m.fine_fields(pkg, 50e6) == (2, 1, 144)
    for name in list(pkg):
        short = {k: v for k, v in pkg.items() if k != name}
        with pytest.raises(m.ModelError):
            m.fine_fields(short, 80e6)
    with pytest.raises(m.ModelError):
        m.fine_fields(pkg, 0.0)


def test_bench_model_ring_gains_known():
    """Bench model's ring gains. kv (`ring_supply_gain`): the chosen band's own row of the
    ring_bands scan over the two scanned VDDR, (640 - 600) MHz / (1.2 - 1.1) V = 400 MHz/V in band
    3 (its neighbours' 600 and 300 MHz/V not taken); the gain a level (`ring_gain_per_level`):
    the tuning table's chord between the package's trim levels, on the default table (band 3,
    658.37 MHz at level 7, a geometric step of r = 1.0149 a level) f7 (r^5 - r^-5) / 10 = 9.76
    MHz a level; other trim levels give their own chord; a package without them fails."""
    bench = _bench()
    from types import SimpleNamespace
    rows = np.array([[700e6, 760e6], [600e6, 640e6], [500e6, 530e6]])
    meas = {"fine": SimpleNamespace(f_hz=rows), "near": [2, 3, 4], "band": 3,
            "v_scan": [1.1, 1.2]}
    assert bench.ring_supply_gain(meas) == pytest.approx(400e6, rel=1e-12, abs=0)
    assert bench.ring_supply_gain(dict(meas, band=4)) == pytest.approx(300e6, rel=1e-12, abs=0)
    d = m.default_dco()
    pkg = m.read_pkg(ROOT / "rtl" / "mdll_pkg.sv")
    r = (658.37 / 620.50) ** 0.25
    want = 658.37e6 * (r ** 5 - r ** -5) / 10
    assert want == pytest.approx(9.76e6, rel=1e-3)
    assert bench.ring_gain_per_level(d, 3, pkg) == pytest.approx(want, rel=1e-9, abs=0)
    narrow = dict(pkg, TRIM_LO_LEVEL=4, TRIM_HI_LEVEL=10)
    assert bench.ring_gain_per_level(d, 3, narrow) == pytest.approx(
        658.37e6 * (r ** 3 - r ** -3) / 6, rel=1e-9, abs=0)
    for name in ("TRIM_LO_LEVEL", "TRIM_HI_LEVEL"):
        with pytest.raises(m.ModelError, match=name):
            bench.ring_gain_per_level(d, 3, {k: v for k, v in pkg.items() if k != name})
