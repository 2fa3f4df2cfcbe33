"""Known-answer tests of tandemrail/jitter.py: spectra with known integrals, a first-order step."""
from __future__ import annotations

import math

import numpy as np
import pytest

from tandemrail import jitter as j


def test_flat_spectrum():
    f = np.logspace(3, 8, 11)
    l = np.full(f.size, -100.0)
    f1, f2, f0 = 1e4, 4e7, 640e6
    want = math.sqrt(2 * 1e-10 * (f2 - f1)) / (2 * math.pi * f0)       # 22.2 fs
    assert j.integrated_jitter(f, l, f1, f2, f0) == pytest.approx(want, rel=1e-9, abs=0)


def test_one_over_f2_spectrum():
    # L = -80 dBc/Hz at 1 MHz falling 20 dB a decade: 10^(L/10) = a / f^2, a = 1e-8 * 1e12
    f = np.logspace(3, 8, 6)
    a = 1e-8 * 1e12
    l = 10 * np.log10(a / f ** 2)
    f1, f2, f0 = 1e4, 4e7, 400e6
    want = math.sqrt(2 * a * (1 / f1 - 1 / f2)) / (2 * math.pi * f0)
    assert j.integrated_jitter(f, l, f1, f2, f0) == pytest.approx(want, rel=1e-9, abs=0)
    # a factor 2 in carrier halves the jitter; 3 dB more doubles the power
    assert j.integrated_jitter(f, l, f1, f2, 2 * f0) == pytest.approx(want / 2, rel=1e-9, abs=0)
    assert j.integrated_jitter(f, l + 10 * math.log10(2), f1, f2, f0) == pytest.approx(
        want * math.sqrt(2), rel=1e-9, abs=0)


def test_spectrum_of_unequal_pieces_and_range():
    # -100 dBc/Hz flat below 1 MHz, -120 above (a step between two points 1 MHz and 1.0001 MHz)
    f = np.array([1e3, 1e6, 1.0001e6, 1e8])
    l = np.array([-100.0, -100.0, -120.0, -120.0])
    p = j.integrated_phase_power(f, l, 1e4, 4e7)
    want = 1e-10 * (1e6 - 1e4) + 1e-12 * (4e7 - 1.0001e6)
    assert p == pytest.approx(want, rel=1e-3)
    # the two halves, integrated apart, add up; swapped order of the range raises
    lo = j.integrated_phase_power(f, l, 1e4, 1e6)
    hi = j.integrated_phase_power(f, l, 1e6, 4e7)
    assert lo + hi == pytest.approx(p, rel=1e-9)
    assert lo == pytest.approx(1e-10 * (1e6 - 1e4), rel=1e-3)
    assert hi == pytest.approx(1e-12 * (4e7 - 1.0001e6), rel=1e-3)
    with pytest.raises(j.JitterError):
        j.integrated_phase_power(f, l, 4e7, 1e4)


@pytest.mark.parametrize("f, l", [
    ([1e3, 1e5, np.nan, 1e8], [-100, -100, -100, -100]),           # nan
    ([1e3, 1e6, 1e5, 1e8], [-100, -100, -100, -100]),               # unsorted
    ([1e3], [-100]),                                                # too few points
    ([1e3, 1e5, 1e8], [-100, -100]),                                # lengths differ
    ([-1e3, 1e5, 1e8], [-100, -100, -100]),                         # negative frequency
])
def test_garbled_spectrum_raises(f, l):
    with pytest.raises(j.JitterError):
        j.integrated_jitter(f, l, 1e4, 4e7, 640e6)


def test_range_outside_spectrum_raises():
    f = np.logspace(5, 8, 4)
    with pytest.raises(j.JitterError):
        j.integrated_jitter(f, -100 + 0 * f, 1e4, 4e7, 640e6)       # starts at 100 kHz
    with pytest.raises(j.JitterError):
        j.integrated_jitter(f, -100 + 0 * f, 1e6, 4e7, 0.0)


def test_first_order_step():
    tau = 0.3e-6
    t = np.linspace(0, 5e-6, 2001)
    t_step = 0.5e-6
    y = np.where(t < t_step, 2.0, 2.0 - 0.7 * (1 - np.exp(-(t - t_step) / tau)))
    r = j.step_response(t, y, t_step)
    assert r["tau_s"] == pytest.approx(tau, rel=2e-3)
    assert r["bw_hz"] == pytest.approx(1 / (2 * math.pi * tau), rel=2e-3)
    assert r["y0"] == pytest.approx(2.0)
    assert r["y_final"] == pytest.approx(1.3, abs=1e-3)


def test_step_response_rejects_bad_records():
    t = np.linspace(0, 0.6e-6, 101)
    tau = 0.3e-6
    rising = 1 - np.exp(-t / tau)
    with pytest.raises(j.JitterError):                      # not settled in the record
        j.step_response(t, rising, 0.0)
    with pytest.raises(j.JitterError):                      # no change
        j.step_response(t, np.ones_like(t), 0.0)
    with pytest.raises(j.JitterError):                      # step outside the record
        j.step_response(t, rising, 2e-6)
    bad = rising.copy()
    bad[5] = np.nan
    with pytest.raises(j.JitterError):
        j.step_response(t, bad, 0.0)
    with pytest.raises(j.JitterError):                      # time not increasing
        j.step_response(t[::-1], rising, 0.0)
