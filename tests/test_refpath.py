"""Known-answer tests of tandemrail.refpath, the reference path's edge-match measurements.

Synthetic edge trains with answers set by construction: a ring of period T whose multiplexer adds a
known delay to the feedback edges and another to the reference edge, a timing modulation of known
amplitude, and a rail with a known dip. The tolerances catch a factor of 2, a swapped edge or a
flipped sign. The reference path's wiring is checked on circuits/xro.spice as it stands.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from tandemrail import refpath
from tandemrail.refpath import (RefPathError, cycle_match, detector_loads_ref, edge_spur_dbc,
                                injected_step, period_sequence, ripple_per_cycle,
                                spur_estimate_dbc)

T = 1.5e-9          # ring period
D_FB = 150e-12      # feedback path's delay through the multiplexer
N = 8


def ring_edges(n_cycles: int, d_ref: float, e: float, t0: float = 10e-9):
    """Reference edges every N T from t0; feedback edges every T with the one nearest each
    reference edge e away from it; multiplexer edges D_FB after each feedback edge, but d_ref
    after the reference edge in each injected cycle."""
    ref = t0 + N * T * np.arange(n_cycles)
    fb = (t0 + e) + T * np.arange(n_cycles * N)
    mux = fb + D_FB
    mux[::N] = ref + d_ref
    return ref, fb, mux


@pytest.mark.parametrize("d_ref,e", [(140e-12, 0.0), (165e-12, 0.0), (150e-12, -20e-12),
                                     (150e-12, 12e-12)])
def test_cycle_match_known_delays(d_ref, e):
    ref, fb, mux = ring_edges(5, d_ref, e)
    cyc = cycle_match(ref, fb, mux, T)
    assert len(cyc) == 4
    for c in cyc:
        assert c["d_ref"] == pytest.approx(d_ref, abs=1e-15)
        assert c["d_fb"] == pytest.approx(D_FB, abs=1e-15)
        assert c["dt"] == pytest.approx(d_ref - D_FB, abs=1e-15)   # sign: late reference > 0
        assert c["e"] == pytest.approx(e, abs=1e-15)               # feedback minus reference
        assert c["n_free"] == N - 1


def test_cycle_match_early_and_late_differ_in_sign():
    early = cycle_match(*ring_edges(3, D_FB - 10e-12, 0.0), T)[0]["dt"]
    late = cycle_match(*ring_edges(3, D_FB + 10e-12, 0.0), T)[0]["dt"]
    assert early == pytest.approx(-10e-12, abs=1e-15)
    assert late == pytest.approx(10e-12, abs=1e-15)


def test_cycle_match_missing_output_edge_raises():
    ref, fb, mux = ring_edges(3, 150e-12, 0.0)
    with pytest.raises(RefPathError):
        cycle_match(ref, fb, np.delete(mux, N), T)      # the second injected edge is gone


def test_cycle_match_garbled_inputs_raise():
    ref, fb, mux = ring_edges(3, 150e-12, 0.0)
    with pytest.raises(RefPathError):
        cycle_match(ref[::-1], fb, mux, T)
    with pytest.raises(RefPathError):
        cycle_match(ref, fb, np.r_[mux[:5], np.nan, mux[6:]], T)
    with pytest.raises(RefPathError):
        cycle_match(ref, fb, mux, -T)
    with pytest.raises(RefPathError):
        cycle_match(ref[:1], fb, mux, T)


def test_period_sequence_puts_the_step_last():
    ref, fb, mux = ring_edges(4, D_FB + 20e-12, 0.0)
    seq = period_sequence(mux, ref)
    assert len(seq) == 3
    for s in seq:
        assert len(s) == N
        # the period that ends on the injected edge is 20 ps long, the one after it 20 ps short
        assert s[-1] == pytest.approx(T + 20e-12, abs=1e-15)
        assert s[0] == pytest.approx(T - 20e-12, abs=1e-15)
        assert s[3] == pytest.approx(T, abs=1e-15)


def realigned_ring(n_cycles: int, dt: float, step: float, t0: float = 10e-9):
    """A realigned ring in lock: the output edge injected dt late, the period after it step long
    (the ring's next edge delayed), the other periods T; the reference period makes up the sum."""
    t_ref = N * T + dt + step
    ref = t0 + t_ref * np.arange(n_cycles)
    mux = []
    for r in ref:
        m0 = r + D_FB + dt
        mux += [m0] + [m0 + step + k * T for k in range(1, N)]
    return ref, np.array(mux)


@pytest.mark.parametrize("dt,step", [(0.0, 80e-12), (3e-12, -5e-12), (-20e-12, 0.0)])
def test_injected_step_known_answer(dt, step):
    ref, mux = realigned_ring(5, dt, step)
    seq = period_sequence(mux, ref)
    assert injected_step(seq) == pytest.approx(step, abs=1e-15)
    # the period that ends on the next injected edge carries dt (here e = 0)
    assert np.mean([s[-1] for s in seq]) == pytest.approx(T + dt, abs=1e-15)


def test_injected_step_short_cycle_raises():
    with pytest.raises(RefPathError):
        injected_step([[T, T]])
    with pytest.raises(RefPathError):
        injected_step([])


def test_period_sequence_short_record_raises():
    ref, fb, mux = ring_edges(3, 150e-12, 0.0)
    with pytest.raises(RefPathError):
        period_sequence(mux[: N + 2], ref)


def _modulated(amp: float, n_cycles: int = 6, fref: float = 80e6, phase: float = 0.3):
    k = np.arange(n_cycles * N)
    t_out = 1.0 / (N * fref)
    return 5e-9 + k * t_out + amp * np.cos(2 * np.pi * k / N + phase)


@pytest.mark.parametrize("amp", [2e-12, 10e-12])
def test_edge_spur_known_modulation(amp):
    fref = 80e6
    got = edge_spur_dbc(_modulated(amp, fref=fref), fref)
    want = 20 * math.log10(math.pi * N * fref * amp)     # sideband = theta_1 / 2
    assert got == pytest.approx(want, abs=0.05)


def test_edge_spur_doubles_with_amplitude():
    a = edge_spur_dbc(_modulated(3e-12), 80e6)
    b = edge_spur_dbc(_modulated(6e-12), 80e6)
    assert b - a == pytest.approx(20 * math.log10(2), abs=0.05)


def test_edge_spur_ignores_other_harmonics_and_ramps():
    fref = 50e6
    e = _modulated(4e-12, fref=fref)
    k = np.arange(e.size)
    e2 = e + 5e-12 * np.cos(2 * np.pi * 2 * k / N) + 1e-15 * k       # 2 fref and a tiny drift
    assert edge_spur_dbc(e2, fref) == pytest.approx(edge_spur_dbc(e, fref), abs=0.1)


def test_edge_spur_bad_input_raises():
    with pytest.raises(RefPathError):
        edge_spur_dbc(_modulated(1e-12)[:-3], 80e6)        # not whole cycles
    with pytest.raises(RefPathError):
        edge_spur_dbc(_modulated(1e-12)[:N], 80e6)         # one cycle only
    with pytest.raises(RefPathError):
        edge_spur_dbc(_modulated(1e-12), 0.0)


def test_spur_estimate_of_a_step():
    assert spur_estimate_dbc(640e6, 15e-12) == pytest.approx(-40.35, abs=0.01)
    assert spur_estimate_dbc(640e6, -15e-12) == pytest.approx(-40.35, abs=0.01)
    assert spur_estimate_dbc(400e6, 30e-12) - spur_estimate_dbc(400e6, 15e-12) == \
        pytest.approx(6.02, abs=0.01)
    with pytest.raises(RefPathError):
        spur_estimate_dbc(640e6, 0.0)


def test_ripple_per_cycle_known_dip():
    fref = 80e6
    tr = 1 / fref
    ref = 1e-9 + tr * np.arange(7)
    t = np.linspace(0, 1e-9 + 6.5 * tr, 20001)
    phase = ((t - 1e-9) % tr) / tr
    v = 1.2 - 4e-3 * np.sin(np.pi * phase) ** 2    # a 4 mV dip each cycle
    r = ripple_per_cycle(t, v, ref, ref[0], ref[-1])
    assert r["pp"] == pytest.approx(4e-3, rel=0.01)
    assert r["pp_max"] == pytest.approx(4e-3, rel=0.01)
    assert r["mean"] == pytest.approx(1.2 - 2e-3, abs=2e-5)
    with pytest.raises(RefPathError):
        ripple_per_cycle(t, v, ref[:1], ref[0], ref[-1])


def test_detector_loads_ref_reads_bbpd():
    with_ref = (".subckt bbpd VDD VSS CK DP DN EARLY CKB RP RN\n"
                "x1 VDD VSS CK DP DN Q1 QB1 saff\nx3 VDD VSS CK RP RN A B saff\n.ends\n")
    without = (".subckt bbpd VDD VSS CK DP DN EARLY CKB RP RN\n"
               "x1 VDD VSS CK DP DN Q1 QB1 saff\n* RP and RN unused\n.ends\n")
    assert detector_loads_ref(with_ref) is True
    assert detector_loads_ref(without) is False
    with pytest.raises(RefPathError):
        detector_loads_ref(".subckt bbpd VDD VSS CK DP DN EARLY\n.ends\n")


def test_reference_delay_from_edges():
    fref = 80e6
    t0 = 2e-9
    t = np.linspace(0, 60e-9, 60001)
    d = 503e-12
    rise = t0 + refpath.EDGE_S / 2 + d + np.arange(4) / fref
    vp = np.zeros_like(t)
    for r in rise:
        vp += np.where((t > r) & (t < r + 0.5 / fref), 1.0, 0.0)
    v = {"v(rfp)": vp - 0.5, "v(rfn)": np.zeros_like(t)}
    assert refpath.ref_delay(t, v, fref, t0) == pytest.approx(d, abs=2e-12)


def test_select_timing_known_pulse():
    t = np.linspace(0, 40e-9, 40001)
    edges = np.array([10e-9, 30e-9])
    sel = np.zeros_like(t)
    for e in edges:                       # pulses from e - 0.2 T to e + 0.35 T
        sel[(t >= e - 0.2 * T) & (t < e + 0.35 * T)] = 1.8
    r = refpath.select_timing(t, sel, 1.8, edges, T)
    assert r["rise_T"] == pytest.approx(-0.2, abs=0.002)
    assert r["fall_T"] == pytest.approx(0.35, abs=0.002)
    with pytest.raises(RefPathError):      # an edge with no pulse around it
        refpath.select_timing(t, sel, 1.8, np.r_[edges, 20e-9], T)


def _instances(name: str) -> dict:
    from tandemrail import deck
    body = deck.subckt_body(deck.parents_text(), name)
    out = {}
    for ln in body[1:]:
        tok = ln.split()
        if tok and tok[0].lower().startswith("x"):
            out[tok[0].lower()] = ([t.lower() for t in tok[1:-1]], tok[-1].lower())
    return out


def test_xro_reference_path_mirrors_the_feedback_stage():
    """circuits/xro.spice: the copy that drives REFP/REFN is wired as d4 (REFP on the OUTN pin,
    driven from INP), each copy output carries one bank as FBP/FBN do, and the mux takes REFP/REFN
    on its REF pins."""
    inst = _instances("xro")
    d4 = inst["xd4"]
    assert d4[1] == "dcell" and d4[0][5] == "fbp"          # FBP on d4's OUTN pin
    last = [v for v in inst.values() if v[1] == "dcell" and v[0][5] == "refp"]
    assert len(last) == 1 and last[0][0][4] == "refn"
    banks = [v[0][0] for v in inst.values() if v[1] == "bank"]
    for node in ("refp", "refn", "fbp", "fbn"):
        assert banks.count(node) == 1
    mux = inst["xmux"]
    assert mux[0][2:6] == ["fbp", "fbn", "refp", "refn"]
    # the copies' chain reaches refbuf: each copy's inputs are the previous stage's outputs
    refbuf = inst["xrefbuf"][0]
    net = {refbuf[4], refbuf[5]}                      # refbuf's REFP/REFN outputs
    copies = 0
    while not {"refp", "refn"} <= net:
        nxt = [v for v in inst.values() if v[1] == "dcell" and set(v[0][2:4]) == net]
        assert len(nxt) == 1, f"no single copy stage after {net}"
        net = set(nxt[0][0][4:6])
        assert banks.count(nxt[0][0][4]) == 1 and banks.count(nxt[0][0][5]) == 1
        copies += 1
    assert copies == 4

