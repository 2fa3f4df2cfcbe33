"""Tests of the phase-domain model (tandemrail/model.py) with known answers."""
from __future__ import annotations

import numpy as np
import pytest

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
    assert p.error_s == pytest.approx(8 / 658.37e6 - 12.5e-9, rel=1e-9)
    assert p.reference_cycle(3, 7, 1) == 1
    assert p.error_s == pytest.approx(8 / 658.37e6 - 12.5e-9, rel=1e-9)   # erased each cycle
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
    assert p.error_s == pytest.approx(2 * e1, rel=1e-9)
    assert e1 == pytest.approx(8 / f - 1 / fref, rel=1e-9)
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
