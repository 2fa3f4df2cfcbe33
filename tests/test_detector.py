"""Known-answer tests of bench detector's measurement and deck pieces (tandemrail/detbench.py)."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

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
    assert thr == pytest.approx(_ps(3.5), rel=1e-6, abs=0)
    assert width == pytest.approx(_ps(1.0), rel=1e-6, abs=0)


def test_threshold_sign_follows_the_skew():
    # a late threshold (+7 ps) and an early one (-7 ps) must not come out alike
    late = threshold([Step(_ps(6.5), True, True), Step(_ps(7.5), False, False)])[0]
    early = threshold([Step(_ps(-7.5), True, True), Step(_ps(-6.5), False, False)])[0]
    assert late == pytest.approx(_ps(7.0), rel=1e-6, abs=0)
    assert early == pytest.approx(_ps(-7.0), rel=1e-6, abs=0)


def test_threshold_takes_the_tightest_steps_in_either_order():
    a = [Step(_ps(s), s < 2.0, s < 2.0) for s in (-40, 40, 0, 20, 10, 5, 2.5, 1.25)]
    thr1, w1 = threshold(a)
    thr2, w2 = threshold(list(reversed(a)))
    assert thr1 == thr2 == pytest.approx(_ps(1.875), rel=1e-6, abs=0)
    assert w1 == w2 == pytest.approx(_ps(1.25), rel=1e-6, abs=0)


def test_threshold_takes_a_disagreement_next_to_the_threshold_as_unresolved():
    steps = [Step(_ps(0.0), True, True), Step(_ps(2.0), False, False),
             Step(_ps(1.2), True, False)]
    thr, width = threshold(steps)
    assert thr == pytest.approx(_ps(1.0), rel=1e-6, abs=0) and width == pytest.approx(_ps(2.0), rel=1e-6, abs=0)


def test_threshold_skips_unresolved_steps():
    steps = [Step(_ps(0.0), True, True), Step(_ps(2.0), False, False),
             Step(_ps(1.0), None, None)]
    assert threshold(steps)[0] == pytest.approx(_ps(1.0), rel=1e-6, abs=0)


def test_threshold_raises_without_a_bracket():
    with pytest.raises(DetBenchError, match="no bracket of resolved steps"):
        threshold([Step(_ps(-5), True, True), Step(_ps(5), True, True)])
    with pytest.raises(DetBenchError, match="no bracket of resolved steps"):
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


T_READ = detbench.read_time(detbench.T_REF + 0.7e-9)   # REFCK's rise 0.7 ns after REF's


def _waves(t_ref, t_fb, q1_early: bool, early: bool, vr=1.2, t_ck=detbench.T_REF + 0.7e-9):
    t = np.linspace(0, T_READ + 10e-12, 4001)
    q1 = np.full_like(t, VDD if q1_early else 0.0)
    t_fall = t_ck + detbench.REF_HIGH_S + 0.12e-9
    ck = _ramp(t, t_ck, 50e-12, 0.0, VDD) - _ramp(t, t_fall, 50e-12, 0.0, VDD)
    return t, {
        "v(refp)": _ramp(t, t_ref, 60e-12, 0.0, vr), "v(refn)": _ramp(t, t_ref, 60e-12, vr, 0.0),
        # the feedback pair with a slower edge and an earlier falling half: the crossing is
        # where the two halves meet, not where either reaches VDDR / 2
        "v(dp)": _ramp(t, t_fb + 20e-12, 200e-12, 0.0, vr),
        "v(dn)": _ramp(t, t_fb - 20e-12, 200e-12, vr, 0.0),
        "v(refck)": ck, "v(refckb)": VDD - _ramp(t, t_ck, 50e-12, 0.0, VDD)
        + _ramp(t, t_fall - 0.3e-9, 50e-12, 0.0, VDD),
        "v(xpd.q1)": q1, "v(xpd.qb1)": VDD - q1,
        "v(early)": np.full_like(t, VDD if early else 0.0),
    }


def test_step_result_skew_is_feedback_minus_reference():
    tr = detbench.T_REF + 0.9e-9
    t, v = _waves(t_ref=tr, t_fb=tr + 30e-12, q1_early=False, early=False)
    s = step_result(t, v, VDD, T_READ)
    assert s.skew_s == pytest.approx(30e-12, abs=0.05e-12)
    assert s.early is False and s.early_out is False
    t, v = _waves(t_ref=tr, t_fb=tr - 50e-12, q1_early=True, early=True)
    s = step_result(t, v, VDD, T_READ)
    assert s.skew_s == pytest.approx(-50e-12, abs=0.05e-12)
    assert s.early is True and s.early_out is True


def test_step_result_unresolved_and_garbled_inputs():
    tr = detbench.T_REF + 0.9e-9
    t, v = _waves(tr, tr, True, True)
    v["v(xpd.q1)"] = np.full_like(t, 0.95)
    v["v(xpd.qb1)"] = np.full_like(t, 0.85)
    assert step_result(t, v, VDD, T_READ).early is None
    t, v = _waves(tr, tr, True, True)
    del v["v(dp)"]
    with pytest.raises(measure.MeasureError):
        step_result(t, v, VDD, T_READ)
    t, v = _waves(tr, tr, True, True)
    v["v(refp)"] = np.zeros_like(t)            # no reference edge at all
    with pytest.raises(measure.MeasureError):
        step_result(t, v, VDD, T_READ)
    t, v = _waves(tr, tr, True, True)
    with pytest.raises(measure.MeasureError):
        step_result(t[:-1], v, VDD, T_READ)     # vectors of unequal length


def test_step_result_refuses_a_read_before_the_resampling_edges():
    tr = detbench.T_REF + 0.9e-9
    # REFCK rising 0.2 ns later than the read time assumed: its fall comes after the read
    t, v = _waves(tr, tr - 5e-12, True, True, t_ck=detbench.T_REF + 0.9e-9)
    with pytest.raises(measure.MeasureError, match="REFCK's fall"):
        step_result(t, v, VDD, T_READ)
    t, v = _waves(tr, tr - 5e-12, True, True)
    v["v(refckb)"] = np.full_like(t, VDD)       # the resampler never clocked
    with pytest.raises(measure.MeasureError, match="REFCKB's rise is missing"):
        step_result(t, v, VDD, T_READ)
    # EDGE_MARGIN_S after both edges: read; less: refused
    t, v = _waves(tr, tr - 5e-12, True, True)
    fall = measure.crossings(t, v["v(refck)"], VDD / 2, "fall")[0]
    assert step_result(t, v, VDD, fall + detbench.EDGE_MARGIN_S + 2e-12).early is True
    with pytest.raises(measure.MeasureError, match="REFCK's fall"):
        step_result(t, v, VDD, fall + detbench.EDGE_MARGIN_S - 2e-12)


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
        detbench.read_run(raw, VDD, 0.9e-9, 1e-9)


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


def test_refpath_cut_ties_a_load_input_that_the_cut_does_not_drive():
    # sel on the mux outputs (its select-window tap): DIV would float in the cut
    xro = XRO.replace("xsel VDD VSS DIV D1P MODE SEL SELB D1N sel",
                      "xsel VDD VSS DIV D1P MODE SEL SELB D1N MP MN sel")
    cut = detbench.refpath_cut(xro)
    names = [ln.split()[0] for ln in cut.splitlines() if ln.startswith("x")]
    assert names == ["xrefbuf", "xdref", "xbk_refp", "xmux", "xd1", "xbk_mp", "xsel"]
    ties = {ln.split()[1] for ln in cut.splitlines() if ln.startswith("rtie_")}
    assert ties == {"DIV", "SEL", "SELB"}
    # with sel off the mux outputs nothing is left floating but d1's outputs, tied alike
    ties_old = {ln.split()[1] for ln in detbench.refpath_cut(XRO).splitlines()
                if ln.startswith("rtie_")}
    assert ties_old == {"D1P", "D1N"}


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


def test_ref_high_time_sets_the_pulse_the_centring_run_and_the_read_out():
    assert detbench.centre_stop() == pytest.approx(detbench.T_REF + detbench.REF_HIGH_S)
    assert detbench.centre_stop(4e-9) == pytest.approx(detbench.T_REF + 4e-9)
    assert detbench.read_time(0.7e-9, 4e-9) == pytest.approx(0.7e-9 + 4e-9
                                                             + detbench.READ_AFTER_S)
    for bad in (0.1e-9, 50e-9, float("nan")):
        with pytest.raises(DetBenchError):
            detbench.centre_stop(bad)
        with pytest.raises(DetBenchError):
            detbench.read_time(0.7e-9, bad)
    body = detbench.deck_body(VDD, detbench.Point(7, 1.2), detbench.T_EDGE, ref_high=4e-9)
    vref = next(ln for ln in body if ln.startswith("vref ")).split("pulse(")[1].split()
    # high for 4 ns after its 100 ps rise; the period leaves it low as long
    assert float(vref[5]) == pytest.approx(4e-9, rel=1e-6)
    assert float(vref[6].rstrip(")")) == pytest.approx(8.2e-9, rel=1e-6)
    ctl = detbench.control_lines("x.raw", VDD, detbench.Point(7, 1.2), detbench.T_EDGE,
                                 ref_high=4e-9)
    trans = [ln.strip() for ln in ctl if ln.strip().startswith("tran ")]
    # the centring run to REF's fall, every step to the read time that it sets
    assert trans[0].split()[2] == f"{detbench.centre_stop(4e-9):.6g}"
    assert all(ln.split()[2] == "$tsps" for ln in trans[1:]) and len(trans) == 4
    assert f"let trd = tck0 + {4e-9 + detbench.READ_AFTER_S:.6g}" in ctl


def _write_raw(raw, plots):
    """A binary raw file of transient plots, each (t, {name: vector}) over detbench.SAVES."""
    names = ["time"] + detbench.SAVES
    out = b""
    for t, cols in plots:
        head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                f"No. Variables: {len(names)}\nNo. Points: {t.size}\nVariables:\n"
                + "".join(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}\n"
                          for i, n in enumerate(names)) + "Binary:\n")
        data = np.column_stack([t] + [cols[n] for n in detbench.SAVES])
        out += head.encode() + data.astype("<f8").tobytes()
    raw.write_bytes(out)


def _cut(t, cols, t_end):
    """A waveform set ending exactly at t_end (interpolated there)."""
    keep = t < t_end
    return (np.append(t[keep], t_end),
            {k: np.append(x[keep], np.interp(t_end, t, x)) for k, x in cols.items()})


def test_read_run_reads_the_centring_run_and_each_step_at_its_read_time(tmp_path):
    raw = tmp_path / "steps.raw"
    tr = detbench.T_REF + 0.9e-9
    t0, c0 = _waves(tr, tr - 0.4e-9, True, True)
    centre = _cut(t0, c0, detbench.centre_stop())
    step = _waves(tr, tr - 5e-12, True, True)
    # a decision that arrives only after the read time is not taken: Q1 low at the read
    t2, c2 = _waves(tr, tr + 5e-12, False, False)
    late_q1 = np.where(t2 > T_READ + 5e-12, VDD, 0.0)
    c2["v(xpd.q1)"], c2["v(xpd.qb1)"] = late_q1, VDD - late_q1
    _write_raw(raw, [centre, step, (t2, c2)])
    (skew0, t_ck), steps = detbench.read_run(raw, VDD, T_READ, T_READ + 10e-12)
    assert skew0 == pytest.approx(-0.4e-9, abs=0.05e-12)
    assert t_ck == pytest.approx(detbench.T_REF + 0.7e-9, abs=0.05e-12)
    assert steps[0].early is True and steps[0].skew_s == pytest.approx(-5e-12, abs=0.05e-12)
    assert steps[1].early is False
    # a step cut short of the stop time that the centring run set is refused
    with pytest.raises(DetBenchError, match="before its stop time"):
        detbench.read_run(raw, VDD, T_READ, T_READ + 30e-12)
    # so is a centring run that does not reach REF's fall
    _write_raw(raw, [_cut(t0, c0, detbench.centre_stop() - 0.1e-9), step])
    with pytest.raises(DetBenchError, match="centring"):
        detbench.read_run(raw, VDD, T_READ, T_READ + 10e-12)


CELL = """.subckt c VDD VSS A B Y
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1
XMN1 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
.ends c
"""


def test_gate_shift_puts_a_source_in_series_with_one_gate_only():
    out = detbench.gate_shift(CELL, "XMN1", 0.02).splitlines()
    assert "XMN1 Y B_dv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1" in out
    src = next(ln for ln in out if ln.startswith("Vdv_XMN1 "))
    # the device's gate sits dv above the net: plus node on the device's side
    assert src.split()[1:4] == ["B_dv", "B", "dc"] and float(src.split()[4]) == pytest.approx(0.02)
    assert "XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1" in out   # untouched
    neg = detbench.gate_shift(CELL, "xmp1", -0.005)
    assert "XMP1 Y A_dv VDD VDD" in neg and "Vdv_XMP1 A_dv A dc -0.005" in neg


def test_gate_shift_refuses_an_unknown_device_or_value():
    with pytest.raises(DetBenchError, match="0 times"):
        detbench.gate_shift(CELL, "XMN9", 0.01)
    with pytest.raises(DetBenchError, match="2 times"):
        detbench.gate_shift(CELL + CELL, "XMN1", 0.01)
    with pytest.raises(DetBenchError):
        detbench.gate_shift(CELL, "XMN1", float("nan"))


def test_point_takes_a_level_or_a_vddr():
    assert detbench.Point(7, level=7).tag == "b7_l7"
    assert detbench.Point(7, level=7, regulated=True).tag == "b7_l7r"
    assert detbench.Point(7, 1.2).tag == "b7_v1.2"
    for bad in (dict(), dict(vddr=1.2, level=7), dict(level=15), dict(level=-1),
                dict(vddr=1.2, regulated=True)):
        with pytest.raises(DetBenchError):
            detbench.Point(7, **bad)


def test_tuning_path_point_makes_vddr_from_the_path_and_sets_the_swing_from_its_op():
    with pytest.raises(DetBenchError):       # the sign-off point's VDDR comes from run_point
        detbench.deck_body(VDD, detbench.Point(7, level=7), detbench.T_EDGE)
    p = detbench.Point(7, level=7, regulated=True)
    body = detbench.deck_body(VDD, p, detbench.T_EDGE)
    assert not any(ln.startswith("vvddr ") for ln in body)
    assert "xldo VDD 0 NBIAS VCTRL LDOEN VDDR FB ldo" in body
    assert "xlpf VDD 0 IDAC VCTRL lpf" in body
    ctl = detbench.control_lines("x.raw", VDD, p, detbench.T_EDGE)
    i_op, i_tran = ctl.index("op"), next(i for i, ln in enumerate(ctl) if ln.startswith("tran "))
    assert i_op < i_tran
    alters = [ln.strip() for ln in ctl if ln.strip().startswith("alter @vrip")]
    assert alters and all(" $vrs " in ln for ln in alters)   # every step: the op's VDDR
    assert any(ln.startswith("echo vddr ") for ln in ctl)
    # a bench-source point keeps its own swing and runs no op first
    ctl0 = detbench.control_lines("x.raw", VDD, detbench.Point(7, 1.2), detbench.T_EDGE)
    assert "op" not in ctl0 and not any("$vrs" in ln for ln in ctl0)
    assert any("[ 0 1.2 $tds" in ln for ln in ctl0)


def test_level_point_runs_the_tuning_path_op_then_a_bench_source_at_its_vddr(tmp_path):
    decks = []

    def fake_run(deck_path, run_dir):
        text = Path(deck_path).read_text()
        decks.append(text)
        if "wrdata" in text and "tuning" in Path(deck_path).name:
            out = text.split("wrdata ")[1].split()[0]
            Path(out).write_text("0 1.15437\n")
            return ""
        raise detbench.DetBenchError("stop after the deck is written")

    with pytest.raises(detbench.DetBenchError, match="stop after"):
        detbench.run_point(fake_run, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", VDD,
                           detbench.Point(7, level=7))
    assert "xldo VDD 0 NBIAS VCTRL LDOEN VDDR FB ldo" in decks[0]
    assert "vvddr nvddr 0 dc 1.1544" in decks[1] and "xldo" not in decks[1]


def test_tuning_vddr_garbled_or_out_of_range_raises(tmp_path):
    def writer(text):
        def fake_run(deck_path, run_dir):
            out = Path(deck_path).read_text().split("wrdata ")[1].split()[0]
            if text is not None:
                Path(out).write_text(text)
            return ""
        return fake_run
    assert detbench.tuning_vddr(writer("0 1.2\n"), tmp_path, tmp_path / "h", tmp_path / "n",
                                VDD, 7) == pytest.approx(1.2)
    for bad in (None, "0 nan\n", "0 1.75\n", "garbage\n", "0 1.2 0 1.3\n"):
        with pytest.raises(DetBenchError):
            detbench.tuning_vddr(writer(bad), tmp_path, tmp_path / "h", tmp_path / "n", VDD, 7)


# ------------------------------------------------------------- the search script in ngspice

def _fake_deck(raw: str, u_thr: float, t_ref: float = 1.0e-9, vr: float = 1.2) -> str:
    """A deck with the bench's nets and sources but a synthetic decision, for the control script
    of detbench.control_lines: REFP/REFN cross at t_ref, the replica sources drive DP/DN
    directly, and EARLY (with xpd's Q1/QB1) is high when DP/DN crossed before t_ref + u_thr.
    The decision integrates DP - DN over a gate that is symmetric about t_ref + u_thr (the
    sources' corners and the gate's are breakpoints, so trap integrates it exactly) and takes
    its sign at the gate's end."""
    t_x = t_ref + u_thr
    g0, g1 = t_x - 0.2e-9, t_x + 0.2e-9
    td = detbench.T_EDGE - detbench.RAMP_S / 2
    pt = detbench.ring_pulse
    t_ck = 0.7e-9
    body = [
        f"vrip DP 0 {pt(True, vr, td)}", f"vrin DN 0 {pt(False, vr, td)}",
        f"vrefp REFP 0 pulse(0 {vr} {t_ref - 40e-12:.6g} 80p 80p 1.2n 50n)",
        f"vrefn REFN 0 pulse({vr} 0 {t_ref - 40e-12:.6g} 80p 80p 1.2n 50n)",
        f"vck REFCK 0 pulse(0 {VDD} {t_ck - 25e-12:.6g} 50p 50p 1.55n 50n)",
        f"vckb REFCKB 0 pulse({VDD} 0 {t_ck - 25e-12:.6g} 50p 50p 1.2n 50n)",
        f"vgate GATE 0 pulse(0 1 {g0:.6g} 1f 1f {g1 - g0:.6g} 50n)",
        "bint 0 H i = 1e-3 * (v(DP) - v(DN)) * v(GATE)", "ch H 0 1p", "rh H 0 1e12",
        f"bearly EARLY 0 v = {VDD / 2} + {VDD / 2} * tanh(v(H) / 1e-6)",
        ".subckt fakepd E", f"bq q1 0 v = v(E)", f"bqb qb1 0 v = {VDD} - v(E)", ".ends fakepd",
        "xpd EARLY fakepd",
    ]
    ctl = detbench.control_lines(raw, VDD, detbench.Point(7, vr), detbench.T_EDGE) + ["quit"]
    return ("* fake detector\n" + "\n".join(body) + "\n.control\n" + "\n".join(ctl)
            + "\n.endc\n.end\n")


@pytest.mark.parametrize("u_thr, n_steps", [(0.3e-12, 4), (-0.6e-12, 4), (1.4e-12, 5),
                                            (-2.6e-12, 7), (5.1e-12, 9), (12e-12, 5),
                                            (-20e-12, 5)])
def test_search_script_brackets_the_threshold_or_stops_at_the_window(tmp_path, u_thr, n_steps):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the search script's test needs it")
    deck = tmp_path / "fake.spice"
    deck.write_text(_fake_deck("fake.raw", u_thr))
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "rror" not in text, text[-2000:]
    res = detbench.search_result(text, tmp_path / "fake.raw", VDD)
    assert res["centre_s"] == pytest.approx(1.0e-9 - detbench.T_EDGE, abs=0.01e-12)
    assert len(res["steps"]) == n_steps
    # the sources' crossings are exact, so every step's skew is its offset from the centre
    skews = sorted(s.skew_s for s in res["steps"])
    assert all(abs(x / detbench.RESOLUTION_S - round(x / detbench.RESOLUTION_S)) < 0.01
               for x in skews)
    if abs(u_thr) < detbench.WINDOW_S:
        assert not res["outside"]
        assert res["bracket_s"] == pytest.approx(detbench.RESOLUTION_S, abs=0.01e-12)
        assert abs(res["threshold_s"] - u_thr) <= detbench.RESOLUTION_S / 2 + 0.01e-12
    else:
        assert res["outside"]
        assert res["threshold_s"] == pytest.approx(np.sign(u_thr) * detbench.WINDOW_S,
                                                   abs=0.01e-12)


def _run_fake(tmp_path, u_thr):
    deck = tmp_path / "fake.spice"
    deck.write_text(_fake_deck("fake.raw", u_thr))
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0
    return proc.stdout + proc.stderr


def test_search_result_refuses_script_output_that_the_waveforms_do_not_bear_out(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the search script's test needs it")
    text = _run_fake(tmp_path, 0.3e-12)
    raw = tmp_path / "fake.raw"
    assert not detbench.search_result(text, raw, VDD)["outside"]
    centre = next(ln for ln in text.splitlines() if ln.startswith("centre "))
    tc = float(centre.split()[1])
    bad = {
        "printed centre": text.replace(centre, f"centre {tc + 0.1e-12:.6e}"),
        "steps written": text.replace(
            next(ln for ln in text.splitlines() if ln.startswith("step 1 ")) + "\n", ""),
        "end lines": "\n".join(ln for ln in text.splitlines() if not ln.startswith("bracket")),
        "bracket of": "\n".join(f"bracket {tc - 1e-12:.6e} {tc + 1e-12:.6e}"
                                if ln.startswith("bracket") else ln for ln in text.splitlines()),
        "inside its window": "\n".join(f"outside {tc + 1e-12:.6e}" if ln.startswith("bracket")
                                       else ln for ln in text.splitlines()),
        "no read time": "\n".join(ln for ln in text.splitlines() if not ln.startswith("read ")),
    }
    for what, t in bad.items():
        with pytest.raises(DetBenchError, match=what):
            detbench.search_result(t, raw, VDD)


def test_outside_bound_is_the_outermost_resolved_step_and_at_least_the_floor():
    early = [Step(_ps(u + 0.5), True, True) for u in (0, 1, 2, 4, 8)]
    assert detbench.outside_bound(early) == pytest.approx(_ps(8.5), rel=1e-6, abs=0)
    late = [Step(_ps(u + 0.5), False, False) for u in (0, -1, -2, -4, -8)]
    assert detbench.outside_bound(late) == pytest.approx(_ps(-7.5), rel=1e-6, abs=0)
    # an unresolved step and one whose resampler disagrees next to the bound are left out
    assert detbench.outside_bound(early + [Step(_ps(9.0), None, None),
                                           Step(_ps(8.0), True, False)]) == pytest.approx(_ps(8.5))
    with pytest.raises(DetBenchError, match="both ways"):
        detbench.outside_bound(early + [Step(_ps(3.0), False, False)])
    with pytest.raises(DetBenchError, match="nothing"):
        detbench.outside_bound([Step(_ps(8.0), None, None)])
    with pytest.raises(DetBenchError, match="EARLY"):
        detbench.outside_bound(early + [Step(_ps(1.0), True, False)])
    # a bound under the floor (the centre far off) or on the wrong side of zero is refused
    with pytest.raises(DetBenchError, match="no bound"):
        detbench.outside_bound([Step(_ps(u - 2.0), True, True) for u in (0, 1, 2, 4, 8)])
    with pytest.raises(DetBenchError, match="no bound"):
        detbench.outside_bound([Step(_ps(-u - 0.5), True, True) for u in (0, 1, 2, 4, 8)])
    assert detbench.BOUND_FLOOR_S > 5e-12        # row detector_offset: at most 5 ps
