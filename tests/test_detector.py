"""Known-answer tests of bench detector's measurement and deck pieces (tandemrail/detbench.py)."""
from __future__ import annotations

import numpy as np
import pytest

from tandemrail import detbench, measure, spice
from tandemrail.detbench import DetBenchError, Step, step_result, threshold

VDD = 1.8


def _ps(x):
    return x * 1e-12


# ------------------------------------------------------------------------------ threshold

def test_threshold_midpoint_of_the_bracket():
    steps = [Step(_ps(-10), True, True), Step(_ps(20), False, False),
             Step(_ps(3.0), True, True), Step(_ps(4.0), False, False)]
    thr, width = threshold(steps)
    assert thr == pytest.approx(_ps(3.5))
    assert width == pytest.approx(_ps(1.0))


def test_threshold_sign_follows_the_skew():
    # a late threshold (+7 ps) and an early one (-7 ps) must not come out alike
    late = threshold([Step(_ps(6.5), True, True), Step(_ps(7.5), False, False)])[0]
    early = threshold([Step(_ps(-7.5), True, True), Step(_ps(-6.5), False, False)])[0]
    assert late == pytest.approx(_ps(7.0))
    assert early == pytest.approx(_ps(-7.0))


def test_threshold_takes_the_tightest_steps_in_either_order():
    a = [Step(_ps(s), s < 2.0, s < 2.0) for s in (-40, 40, 0, 20, 10, 5, 2.5, 1.25)]
    thr1, w1 = threshold(a)
    thr2, w2 = threshold(list(reversed(a)))
    assert thr1 == thr2 == pytest.approx(_ps(1.875))
    assert w1 == w2 == pytest.approx(_ps(1.25))


def test_threshold_takes_a_disagreement_next_to_the_threshold_as_unresolved():
    steps = [Step(_ps(0.0), True, True), Step(_ps(2.0), False, False),
             Step(_ps(1.2), True, False)]
    thr, width = threshold(steps)
    assert thr == pytest.approx(_ps(1.0)) and width == pytest.approx(_ps(2.0))


def test_threshold_skips_unresolved_steps():
    steps = [Step(_ps(0.0), True, True), Step(_ps(2.0), False, False),
             Step(_ps(1.0), None, None)]
    assert threshold(steps)[0] == pytest.approx(_ps(1.0))


def test_threshold_raises_without_a_bracket():
    with pytest.raises(DetBenchError, match="outside the window"):
        threshold([Step(_ps(-5), True, True), Step(_ps(5), True, True)])
    with pytest.raises(DetBenchError, match="outside the window"):
        threshold([Step(_ps(-5), False, False), Step(_ps(5), None, None)])


def test_threshold_raises_on_disorder_and_on_a_resampler_that_disagrees():
    with pytest.raises(DetBenchError, match="out of order"):
        threshold([Step(_ps(5), True, True), Step(_ps(1), False, False)])
    with pytest.raises(DetBenchError, match="EARLY"):
        threshold([Step(_ps(-5), True, True), Step(_ps(5), False, False),
                   Step(_ps(-4), True, False)])
    with pytest.raises(DetBenchError):
        threshold([Step(_ps(0), True, True)])


# ---------------------------------------------------------------------------- step_result

def _ramp(t, t_mid, rise, v0, v1):
    """A linear ramp from v0 to v1 whose midpoint is t_mid, lasting `rise` seconds."""
    x = np.clip((t - t_mid) / rise + 0.5, 0.0, 1.0)
    return v0 + (v1 - v0) * x


def _waves(t_ref, t_fb, q1_early: bool, early: bool, vr=1.2):
    t = np.linspace(0, detbench.TSTOP_S, 4001)
    q1 = np.full_like(t, VDD if q1_early else 0.0)
    return t, {
        "v(refp)": _ramp(t, t_ref, 60e-12, 0.0, vr), "v(refn)": _ramp(t, t_ref, 60e-12, vr, 0.0),
        # the feedback pair with a slower edge and an earlier falling half: the crossing is
        # where the two halves meet, not where either reaches VDDR / 2
        "v(dp)": _ramp(t, t_fb + 20e-12, 200e-12, 0.0, vr),
        "v(dn)": _ramp(t, t_fb - 20e-12, 200e-12, vr, 0.0),
        "v(xpd.q1)": q1, "v(xpd.qb1)": VDD - q1,
        "v(early)": np.full_like(t, VDD if early else 0.0),
    }


def test_step_result_skew_is_feedback_minus_reference():
    tr = detbench.T_REF + 0.4e-9
    t, v = _waves(t_ref=tr, t_fb=tr + 30e-12, q1_early=False, early=False)
    s = step_result(t, v, VDD)
    assert s.skew_s == pytest.approx(30e-12, abs=0.05e-12)
    assert s.early is False and s.early_out is False
    t, v = _waves(t_ref=tr, t_fb=tr - 50e-12, q1_early=True, early=True)
    s = step_result(t, v, VDD)
    assert s.skew_s == pytest.approx(-50e-12, abs=0.05e-12)
    assert s.early is True and s.early_out is True


def test_step_result_unresolved_and_garbled_inputs():
    tr = detbench.T_REF + 0.4e-9
    t, v = _waves(tr, tr, True, True)
    v["v(xpd.q1)"] = np.full_like(t, 0.95)
    v["v(xpd.qb1)"] = np.full_like(t, 0.85)
    assert step_result(t, v, VDD).early is None
    t, v = _waves(tr, tr, True, True)
    del v["v(dp)"]
    with pytest.raises(measure.MeasureError):
        step_result(t, v, VDD)
    t, v = _waves(tr, tr, True, True)
    v["v(refp)"] = np.zeros_like(t)            # no reference edge at all
    with pytest.raises(measure.MeasureError):
        step_result(t, v, VDD)
    t, v = _waves(tr, tr, True, True)
    with pytest.raises(measure.MeasureError):
        step_result(t[:-1], v, VDD)             # vectors of unequal length


def test_read_steps_rejects_a_truncated_raw_file(tmp_path):
    raw = tmp_path / "steps.raw"
    t = np.linspace(0, 1e-9, 5)
    names = ["time"] + detbench.SAVES
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {t.size}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}\n"
                      for i, n in enumerate(names)) + "Binary:\n")
    data = np.zeros((t.size, len(names)))
    data[:, 0] = t
    raw.write_bytes(head.encode() + data.tobytes()[:-8])
    with pytest.raises(Exception, match="(?i)trunc|cut|short|end"):
        detbench.read_steps(raw, VDD)


# ------------------------------------------------------------------------------ deck pieces

XRO = """
.subckt xro VDD VDDR VSS REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK OUTP OUTN DIV REFCKB REFP REFN
xrefbuf VDD VDDR VSS REF RAP RAN REFCK REFCKB refbuf
xdref VDDR VSS RAN RAP REFN REFP dcell
xbk_refp REFP VSS B0 B1 B2 B3 bank
xmux VDDR VSS FBP FBN REFP REFN SEL SELB MP MN mux
xd1 VDDR VSS MP MN D1P D1N dcell
xd2 VDDR VSS D1P D1N OUTP OUTN dcell
xd4 VDDR VSS OUTP OUTN FBN FBP dcell
xbk_mp MP VSS B0 B1 B2 B3 bank
xsel VDD VSS DIV D1P MODE SEL SELB D1N sel
.ends xro
"""


def test_refpath_cut_keeps_the_reference_path_the_mux_and_its_loads():
    cut = detbench.refpath_cut(XRO)
    names = [ln.split()[0] for ln in cut.splitlines() if ln.startswith("x")]
    assert names == ["xrefbuf", "xdref", "xbk_refp", "xmux", "xd1", "xbk_mp"]
    mux = next(ln for ln in cut.splitlines() if ln.startswith("xmux"))
    assert mux.split()[7:9] == ["SELX", "SELBX"]


def test_refpath_cut_refuses_a_path_joined_to_the_ring():
    with pytest.raises(DetBenchError, match="feedback"):
        detbench.refpath_cut(XRO.replace("xdref VDDR VSS RAN RAP", "xdref VDDR VSS FBP RAP"))
    with pytest.raises(DetBenchError, match="refbuf"):
        detbench.refpath_cut(XRO.replace(" refbuf\n", " refbuf2\n"))


def test_replica_pulse_and_point_checks():
    p = detbench.ring_pulse(True, 1.2, 0.26e-9)
    n = detbench.ring_pulse(False, 1.2, 0.26e-9)
    assert p.startswith("pulse(0 1.2 2.6e-10 ") and n.startswith("pulse(1.2 0 2.6e-10 ")
    with pytest.raises(DetBenchError):
        detbench.Point(16, 1.2)
    with pytest.raises(DetBenchError):
        detbench.Point(3, 2.0)


def test_deck_drives_every_ip_input_through_a_source_resistance():
    body = detbench.deck_body(VDD, detbench.Point(5, 1.1), detbench.T_EDGE)
    for pin in ("B0", "B1", "B2", "B3", "MODE", "RSTB", "SELX", "SELBX"):
        assert any(ln.split()[0].startswith("r_") and ln.split()[2] == pin for ln in body), pin
    b0 = next(ln for ln in body if ln.startswith("v_b0 "))
    b1 = next(ln for ln in body if ln.startswith("v_b1 "))
    assert b0.endswith(f"dc {VDD}") and b1.endswith("dc 0.0")     # band 5 = 0101


def test_dev_header_turns_mismatch_on_with_its_seed(tmp_path):
    spice.pdk_root()       # fails, and so fails this test, when the kit is missing
    h = detbench.dev_header(tmp_path / "h.spice", "ss", -40.0, seed=7).read_text()
    assert ".param MC_MM_SWITCH=1" in h and ".option seed=7" in h and ".temp -40" in h
    h0 = detbench.dev_header(tmp_path / "h0.spice", "tt", 27.0, seed=0).read_text()
    assert ".param MC_MM_SWITCH=0" in h0 and "seed" not in h0
