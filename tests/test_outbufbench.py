"""Known-answer tests of tandemrail.outbufbench's measurements (the output buffer's delay, edges,
duty cycle and supply current): synthetic square waves whose delays, transition times and duty
cycles are set by hand, tight enough that a factor of 2, a swapped tap pair or a flipped sign
fails; garbled inputs must raise."""
from __future__ import annotations

import numpy as np
import pytest

from tandemrail import outbufbench as ob
from tandemrail.measure import MeasureError

DT = 1e-12
PER = 2.5e-9
VDD = 1.8


def square(t, per, high_frac, t0, edge, lo, hi):
    """A trapezoidal wave: 0-100 % edges of `edge`, rising at t0 + k per, high for high_frac of
    the period (measured between the edges' mid-points)."""
    ph = np.mod(t - t0 + edge / 2, per)
    th = high_frac * per
    v = np.where(ph < edge, ph / edge,
                 np.where(ph < th, 1.0, np.where(ph < th + edge, 1.0 - (ph - th) / edge, 0.0)))
    return lo + (hi - lo) * v


@pytest.fixture
def waves():
    t = np.arange(0.0, 10 * PER, DT)
    tapp = square(t, PER, 0.5, 1.0e-9, 100e-12, 0.0, 1.2)
    tapn = 1.2 - tapp
    out = square(t, PER, 0.5, 1.0e-9 + 300e-12, 100e-12, 0.0, VDD)
    return t, tapp, tapn, out


def test_edge_delays_known(waves):
    t, tapp, tapn, out = waves
    d_r = ob.edge_delays(t, tapp, tapn, out, VDD, "rise")
    d_f = ob.edge_delays(t, tapp, tapn, out, VDD, "fall")
    assert np.allclose(d_r, 300e-12, atol=1e-12)
    assert np.allclose(d_f, 300e-12, atol=1e-12)


def test_edge_delays_swapped_tap_is_not_the_delay(waves):
    t, tapp, tapn, out = waves
    d = ob.edge_delays(t, tapn, tapp, out, VDD, "rise")
    assert np.all(np.abs(d - (300e-12 + PER / 2)) < 2e-12)


def test_edge_delays_later_output_reads_longer(waves):
    t, tapp, tapn, _ = waves
    out = square(t, PER, 0.5, 1.0e-9 + 600e-12, 100e-12, 0.0, VDD)
    assert np.allclose(ob.edge_delays(t, tapp, tapn, out, VDD, "rise"), 600e-12, atol=1e-12)


def test_transition_times_known():
    t = np.arange(0.0, 10 * PER, DT)
    # rise 0-100 % in 100 ps (20-80 %: 60 ps); fall built from a second wave of 50 ps edges
    up = square(t, PER, 0.5, 1e-9, 100e-12, 0.0, VDD)
    dn = square(t, PER, 0.5, 1e-9, 50e-12, 0.0, VDD)
    ph = np.mod(t - 1e-9 + PER / 4, PER)      # the rising edges at PER / 4, the falling at 3/4
    v = np.where(ph < PER / 2, up, dn)
    tr, tf = ob.transition_times(t, v, VDD)
    assert abs(tr - 60e-12) < 1.5e-12
    assert abs(tf - 30e-12) < 1.5e-12


def test_duty_cycle_known():
    rises = np.arange(10) * PER
    falls = rises + 0.4 * PER
    assert abs(ob.duty_cycle(rises, falls) - 0.4) < 1e-12
    t = np.arange(0.0, 10 * PER, DT)
    v = square(t, PER, 0.4, 1e-9, 100e-12, 0.0, VDD)
    from tandemrail import measure
    d = ob.duty_cycle(measure.crossings(t, v, VDD / 2, "rise"),
                      measure.crossings(t, v, VDD / 2, "fall"))
    assert abs(d - 0.4) < 1e-3


def test_duty_cycle_garbled():
    rises = np.arange(10) * PER
    with pytest.raises(ob.OutbufBenchError):
        ob.duty_cycle(rises, rises + 0.2 * PER, t_after=8 * PER)     # too few periods
    falls = np.concatenate([rises + 0.2 * PER, rises + 0.3 * PER])
    with pytest.raises(ob.OutbufBenchError):
        ob.duty_cycle(rises, np.sort(falls))                        # two falls a period


def test_garbled_inputs_raise(waves):
    t, tapp, tapn, out = waves
    bad = out.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        ob.edge_delays(t, tapp, tapn, bad, VDD, "rise")
    with pytest.raises(ob.OutbufBenchError):
        ob.edge_delays(t, tapp, tapn, out, -1.8, "rise")
    with pytest.raises(ob.OutbufBenchError):
        ob.edge_delays(t, tapp, tapn, out, VDD, "up")
    with pytest.raises(ob.OutbufBenchError):
        ob.edge_delays(t, tapp, tapn, np.zeros_like(out), VDD, "rise")   # no output edges
    with pytest.raises(ob.OutbufBenchError):
        ob.transition_times(t, np.zeros_like(out), VDD)


def _vectors(t, d_lo, d_hi, i_lo, i_hi):
    vec = {}
    for tag, rate, dv in ob.copies():
        f_hz, _ = ob.RATES[rate]
        per = 1.0 / f_hz
        d = d_lo if dv < 0 else d_hi
        tapp = square(t, per, 0.5, 1e-9, 100e-12, 0.0, 1.2)
        vec[f"v(tapp_{tag})"] = tapp
        vec[f"v(tapn_{tag})"] = 1.2 - tapp
        vec[f"v(out_{tag})"] = square(t, per, 0.5, 1e-9 + d, 100e-12, 0.0, VDD + dv)
        vec[f"v(vdd_{tag})"] = np.full_like(t, VDD + dv)
        vec[f"i(vsup_{tag})"] = np.full_like(t, -(i_lo if dv < 0 else i_hi))
    return vec


def test_figures_slope_sign_and_current():
    t = np.arange(0.0, ob.T_STOP, DT)
    # the delay 10 ps longer at the higher VDD: +10 ps / 20 mV = +500 ps/V
    vec = _vectors(t, 300e-12, 310e-12, 0.6e-3, 0.8e-3)
    res = ob.figures(t, vec)
    for rate in ob.RATES:
        r = res[rate]
        assert abs(r["rise_ps"] - 305.0) < 1.0
        assert abs(r["rise_slope_ps_v"] - 500.0) < 30.0
        assert abs(r["fall_slope_ps_v"] - 500.0) < 30.0
        assert abs(r["duty_pct"] - 50.0) < 0.2
        assert abs(r["i_ma"] - 0.7) < 1e-3
    neg = ob.figures(t, _vectors(t, 310e-12, 300e-12, 0.6e-3, 0.8e-3))
    assert neg["640"]["rise_slope_ps_v"] < -470.0
