"""Known-answer tests of the oscillator bench's measurements (tandemrail/osc.py)."""
import math

import numpy as np
import pytest

from tandemrail import measure, osc
from tandemrail.measure import MeasureError


def curves_from(mids, span=0.15):
    """Bands 0..15 with the given f_mid (Hz), each tuned +- span/2 around it."""
    return {b: (m * (1 - span / 2), m, m * (1 + span / 2)) for b, m in enumerate(mids)}


def geometric_mids(f0=1.0e9, ratio=0.94):
    return [f0 * ratio ** b for b in range(16)]


def test_overlap_known_answer():
    # equal relative steps of 6 %, tuning +-7.5 %: for any adjacent pair (slow s, fast q = s/0.94)
    # overlap = (1.075 s - 0.925 q) / (q - s)
    mids = geometric_mids()
    ov, pair = osc.band_overlap(curves_from(mids))
    s, q = 1.0, 1 / 0.94
    assert ov == pytest.approx(100 * (1.075 * s - 0.925 * q) / (q - s), rel=1e-9)
    assert ov == pytest.approx(142.5, rel=1e-6)


def test_overlap_unequal_bands_both_orders():
    # one narrow band (band 5, +-1 %) makes the worst pairs; its neighbours in frequency are bands 4
    # and 6 whatever order the bands are given in
    mids = geometric_mids()
    c = curves_from(mids)
    m5 = mids[5]
    c[5] = (m5 * 0.99, m5, m5 * 1.01)
    ov, pair = osc.band_overlap(c)
    # pair (slower 6, faster 5): (f_hi(6) - f_lo(5)) / (f_mid(5) - f_mid(6))
    want_65 = 100 * (mids[6] * 1.075 - m5 * 0.99) / (m5 - mids[6])
    want_54 = 100 * (m5 * 1.01 - mids[4] * 0.925) / (mids[4] - m5)
    assert pair == (6, 5) if want_65 < want_54 else (5, 4)
    assert ov == pytest.approx(min(want_65, want_54), rel=1e-9)
    # the same bands with the codes reversed (band 0 slowest): sorted by f_mid, same answer
    rev = {15 - b: v for b, v in c.items()}
    ov2, pair2 = osc.band_overlap(rev)
    assert ov2 == pytest.approx(ov, rel=1e-12)
    assert pair2 == tuple(15 - b for b in pair)
    # and shuffled codes
    rng = np.random.default_rng(3)
    perm = rng.permutation(16)
    shuf = {int(perm[b]): v for b, v in c.items()}
    ov3, pair3 = osc.band_overlap(shuf)
    assert ov3 == pytest.approx(ov, rel=1e-12)
    assert pair3 == (int(perm[pair[0]]), int(perm[pair[1]]))


def test_overlap_negative_for_a_gap():
    # tuning +-2 % against 6 % steps: each pair leaves a gap
    mids = geometric_mids()
    ov, _ = osc.band_overlap(curves_from(mids, span=0.04))
    s, q = 1.0, 1 / 0.94
    assert ov == pytest.approx(100 * (1.02 * s - 0.98 * q) / (q - s), rel=1e-9)
    assert ov < 0


def test_overlap_sign_and_scale():
    # two halves of the table with different steps: 3 % and 12 %; the larger step gives the least
    mids = [1e9 * 0.97 ** b for b in range(8)]
    mids += [mids[-1] * 0.88 ** (k + 1) for k in range(8)]
    ov, pair = osc.band_overlap(curves_from(mids, span=0.15))
    s, q = 1.0, 1 / 0.88
    assert ov == pytest.approx(100 * (1.075 * s - 0.925 * q) / (q - s), rel=1e-9)
    assert pair[1] >= 7 and pair[0] == pair[1] + 1


def test_figures_range():
    mids = geometric_mids()
    fig = osc.figures(curves_from(mids))
    assert fig["f_low_mhz"] == pytest.approx(mids[15] * 0.925 / 1e6)
    assert fig["f_high_mhz"] == pytest.approx(mids[0] * 1.075 / 1e6)
    assert fig["monotonic_bands"] and fig["monotonic_levels"]
    # the least f_lo and the greatest f_hi, wherever they sit
    c = curves_from(mids)
    c[3] = (0.1e9, c[3][1], 2.0e9)
    fig = osc.figures(c)
    assert fig["f_low_mhz"] == pytest.approx(100.0)
    assert fig["f_high_mhz"] == pytest.approx(2000.0)
    assert fig["monotonic_levels"]
    # a band whose f_hi lies below its f_mid
    c[3] = (c[3][0], c[3][1], c[3][1] * 0.99)
    assert osc.figures(c)["monotonic_levels"] is False
    # a band out of order
    c = curves_from(mids)
    c[7], c[8] = c[8], c[7]
    assert osc.figures(c)["monotonic_bands"] is False


@pytest.mark.parametrize("bad", [
    lambda c: c.pop(9),
    lambda c: c.__setitem__(16, (1.0, 2.0, 3.0)),
    lambda c: c.__setitem__(4, (1e8, float("nan"), 2e8)),
    lambda c: c.__setitem__(4, (1e8, 2e8)),
    lambda c: c.__setitem__(4, (1e8, -2e8, 3e8)),
    lambda c: c.__setitem__(4, "garbled"),
    lambda c: c.__setitem__(4, None),
])
def test_missing_or_garbled_band_fails(bad):
    c = curves_from(geometric_mids())
    bad(c)
    with pytest.raises(MeasureError):
        osc.band_overlap(c)
    with pytest.raises(MeasureError):
        osc.figures(c)


def test_equal_mids_fail():
    mids = geometric_mids()
    mids[6] = mids[5]
    with pytest.raises(MeasureError):
        osc.band_overlap(curves_from(mids))


def ring_wave(f, t_stop, vddr=1.2, dt=None, chirp=0.0, phase_pn=0.5):
    """FBP/FBN of an ideal ring (sines, 0..vddr) at frequency f (with an optional linear chirp:
    frequency f (1 + chirp t / t_stop)); phase_pn = 0.5 is antiphase."""
    dt = dt or 1 / (f * 50)
    t = np.arange(0, t_stop, dt)
    ph = 2 * np.pi * f * (t + chirp * t * t / (2 * t_stop))
    vp = vddr / 2 * (1 + np.sin(ph))
    vn = vddr / 2 * (1 + np.sin(ph - 2 * np.pi * phase_pn))
    return t, vp, vn, np.full_like(t, vddr)


def test_segment_frequency_known_answer():
    t, vp, vn, _ = ring_wave(613e6, 80e-9)
    r = osc.segment_frequency(t, vp, vn, 5e-9, 80e-9)
    assert r["f_hz"] == pytest.approx(613e6, rel=1e-4)


def test_segment_frequency_unsettled_fails():
    # a 50 % drift across the segment (about 1.7 % a window at its end) never settles to 0.5 %
    t, vp, vn, _ = ring_wave(600e6, 80e-9, chirp=0.5)
    with pytest.raises(MeasureError):
        osc.segment_frequency(t, vp, vn, 5e-9, 80e-9)


def test_segment_frequency_no_ring_fails():
    t = np.linspace(0, 50e-9, 2001)
    with pytest.raises(MeasureError):
        osc.segment_frequency(t, np.full_like(t, 0.6), np.full_like(t, 0.6), 0, 50e-9)


def test_differential_swing_antiphase_and_in_phase():
    t, vp, vn, vr = ring_wave(500e6, 40e-9)
    assert osc.differential(t, vp, vn, vr, 2e-9, 40e-9) == pytest.approx(1.0, abs=0.01)
    t, vp, vn, vr = ring_wave(500e6, 40e-9, phase_pn=0.0)
    assert osc.differential(t, vp, vn, vr, 2e-9, 40e-9) == pytest.approx(0.0, abs=1e-9)
    # a quarter cycle apart: sqrt(2)/2
    t, vp, vn, vr = ring_wave(500e6, 40e-9, phase_pn=0.25)
    assert osc.differential(t, vp, vn, vr, 2e-9, 40e-9) == pytest.approx(math.sqrt(0.5), abs=0.01)
    with pytest.raises(MeasureError):
        osc.differential(t, vp[:-5], vn, vr, 2e-9, 40e-9)


def _model_ring(f0=800e6, u=1.5, ratio12=1.2):
    """Held-band readings and every band's frequency of a ring that follows the estimates'
    shape exactly: f(level, b) = f0(level) / (1 + u b / 15), band 0's level ratio taken as
    LEVEL_EXP sets it."""
    f0s = {2: f0, 12: f0 * ratio12}
    f0s[7] = math.exp((1 - osc.LEVEL_EXP) * math.log(f0s[2]) + osc.LEVEL_EXP * math.log(f0s[12]))
    true = {lv: {b: f0s[lv] / (1 + u * b / 15) for b in osc.BANDS} for lv in osc.LEVELS}
    held = {lv: true[lv][osc.band_order(lv)[0]] for lv in osc.LEVELS}
    return held, true


def test_segment_estimates_known_answer():
    held, true = _model_ring()
    est = osc.segment_estimates(held)
    for lv in osc.LEVELS:
        assert est[lv] == pytest.approx({b: osc.EST_LOW * f for b, f in true[lv].items()},
                                        rel=1e-9)
    # the same shape at another corner: steeper band codes, a faster ring
    held, true = _model_ring(f0=950e6, u=1.8, ratio12=1.23)
    est = osc.segment_estimates(held)
    assert est[7][0] == pytest.approx(osc.EST_LOW * true[7][0], rel=1e-9)


def test_segment_estimates_refuse_a_band_15_not_slower():
    held, _ = _model_ring()
    held[7] = held[2] * 1.2              # band 15 at level 7 above band 0 there
    with pytest.raises(osc.OscBenchError):
        osc.segment_estimates(held)
    with pytest.raises(osc.OscBenchError):
        osc.segment_estimates({2: 800e6, 7: float("nan"), 12: 900e6})


def test_band_schedule_segments():
    held, true = _model_ring()
    est = osc.segment_estimates(held)
    sched, segs = osc.band_schedule(list(range(16)), est[2])
    assert [b for _, b in sched] == list(range(16))
    assert sched[0][0] == 0.0
    assert segs[0][1] == pytest.approx(osc.LEAD_S)
    # the held band keeps the next one away from the release
    assert segs[0][2] == pytest.approx(max(osc.RELEASE_S,
                                           osc.LEAD_S + osc.SEGMENT_CYCLES / est[2][0]))
    for (b, t0, t1), (b2, t2, _) in zip(segs, segs[1:]):
        assert t2 == pytest.approx(t1) and b2 == b + 1 and sched[b2][0] == pytest.approx(t1)
    for b, t0, t1 in segs[1:]:
        assert (t1 - t0) * est[2][b] == pytest.approx(osc.SEGMENT_CYCLES)
        # at least SEGMENT_CYCLES periods of the ring itself: the estimate is a lower bound
        assert (t1 - t0) * true[2][b] >= osc.SEGMENT_CYCLES
        assert (t1 - t0) * true[2][b] == pytest.approx(osc.SEGMENT_CYCLES / osc.EST_LOW)
    # 7 periods hold the 7 edges of two windows
    assert osc.SEGMENT_CYCLES >= osc.MIN_WINDOWS * osc.WINDOW_CYCLES + 1
    # slower bands get longer segments
    assert segs[15][2] - segs[15][1] > segs[1][2] - segs[1][1]
    # a descending order at level 7: band 15 first, from t0
    sched, segs2 = osc.band_schedule(osc.band_order(7), est[7], t0=5e-9)
    assert [b for _, b in sched] == list(range(15, -1, -1)) and sched[0] == (0.0, 15)
    assert segs2[0][1] == pytest.approx(5e-9)
    assert segs2[0][2] == pytest.approx(max(osc.RELEASE_S, 5e-9 + osc.SEGMENT_CYCLES / est[7][15]))


def test_band_order_starts_at_the_held_bands():
    orders = {lv: osc.band_order(lv) for lv in osc.LEVEL_ORDER}
    assert orders[2] == list(range(16)) and orders[12] == list(range(16))
    assert orders[7] == list(range(15, -1, -1))
    assert osc.LEVEL_ORDER[0] == 2 and sorted(osc.LEVEL_ORDER) == list(osc.LEVELS)
    with pytest.raises(ValueError):
        osc.band_order(5)


def test_settle_window_cycles():
    # about SETTLE_WINDOW_S at the band's estimate: 40 ns at 800 MHz is 32 periods, at band 15
    # (800 / 2.44 MHz) 13; never fewer than a segment's window
    assert osc.settle_window_cycles(0) == round(osc.SETTLE_WINDOW_S * osc.F_EST0)
    assert osc.settle_window_cycles(0) == 32
    assert osc.settle_window_cycles(15) == 13
    assert osc.settle_window_cycles(15) < osc.settle_window_cycles(0)


NGSPICE_OK = """Note: Compatibility modes selected: hs a
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
NGSPICE_FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_op_fallback_read_from_the_log():
    assert osc.op_fallback(NGSPICE_OK) is False
    assert osc.op_fallback(NGSPICE_FALLBACK) is True
    for bad in ("", "   \n", None, b"Note: Transient op started"):
        with pytest.raises(MeasureError):
            osc.op_fallback(bad)


def test_optran_bounds_the_fallback_to_50_steps():
    # optran <opiter> <gmin> <src> <step> <stop> <ramp>: the fallback runs stop / step steps
    words = osc.OPTRAN.split()
    assert words[0] == "optran" and words[1:4] == ["1", "1", "1"]
    step, stop = (float(w.replace("p", "e-12").replace("n", "e-9")) for w in words[4:6])
    assert stop / step == pytest.approx(50)


def test_level_body_initial_conditions(tmp_path):
    s = osc.Setup(header=tmp_path, netlist=tmp_path, run_dir=tmp_path, corner="tt", vdd=1.8)
    plain = osc.level_body(s, 7, [(0.0, 3)])
    assert not any(ln.startswith(".ic") for ln in plain)
    # the symmetric start: no kick either
    assert not any("xmdll.fbp" in ln for ln in plain if not ln.startswith("x"))
    cont = osc.level_body(s, 7, [(0.0, 3)], {"xmdll.fbp": 0.1, "xmdll.fbn": 1.1,
                                             "xmdll.vddr": 1.2})
    ic = [ln for ln in cont if ln.startswith(".ic")]
    assert len(ic) == 1 and "v(xmdll.fbp)=0.10000" in ic[0] and "v(xmdll.vddr)=1.20000" in ic[0]
    # level 7: T0..T6 high, T7..T13 low; band 3: B0, B1 high
    src = {ln.split()[0]: ln for ln in cont if ln.startswith("v_")}
    assert "dc 1.8" in src["v_t6"] and "dc 0.0" in src["v_t7"]
    assert "1.8" in src["v_b0"] and "1.8" in src["v_b1"] and "1.8" not in src["v_b2"]


def test_start_latch_names_nodes_of_the_committed_cells():
    # the start's known state (docs/failures/75) holds nets of sel, div8 and outbuf by name: each
    # must be an inner net of its cell, in the instance that the parents give it
    from pathlib import Path
    from tandemrail import deck, spice
    inst = {"xmdll.xro.xsel": "sel", "xmdll.xro.xdiv8": "div8", "xmdll.xob": "outbuf"}
    for node, level in osc.START_LATCH:
        path, net = node.rsplit(".", 1)
        text = (Path(spice.CIRCUITS) / f"{inst[path]}.spice").read_text()
        assert net in deck.internal_nodes(text, inst[path]), node
        assert level in (0, 1)
    # each level shifter is held to one side: one output high, the other low
    held = dict(osc.START_LATCH)
    for path in ("xmdll.xro.xsel", "xmdll.xro.xdiv8", "xmdll.xob"):
        assert {held[f"{path}.lsn"], held[f"{path}.lsp"]} == {0, 1}
    # sel's second level shifter (its select-window tap on the mux outputs)
    assert {held["xmdll.xro.xsel.wlsn"], held["xmdll.xro.xsel.wlsp"]} == {0, 1}
    # sel's flip-flops in the state MODE = 0 leaves them in, so SEL is low
    assert held["xmdll.xro.xsel.q1"] == 0 and held["xmdll.xro.xsel.q2"] == 0


def test_measure_level_collects_an_unsettled_segment(tmp_path):
    # segment 0 at a steady 600 MHz, segment 1 drifting by 50 % over its length
    f = 600e6
    t = np.arange(0, 80e-9, 1 / (f * 50))
    ph = np.where(t < 40e-9, 2 * np.pi * f * t,
                  2 * np.pi * f * (t + 0.5 * (t - 40e-9) ** 2 / (2 * 40e-9)))
    v = {"v(xmdll.fbp)": 0.6 * (1 + np.sin(ph)), "v(xmdll.fbn)": 0.6 * (1 - np.sin(ph)),
         "v(xmdll.vddr)": np.full_like(t, 1.2), "v(xmdll.vctrl)": np.full_like(t, 1.19)}
    s = osc.Setup(header=tmp_path, netlist=tmp_path, run_dir=tmp_path, corner="tt", vdd=1.8)
    segs = [(0, 2e-9, 40e-9), (1, 40e-9, 80e-9)]
    bad = {}
    out = osc.measure_level(s, 7, t, v, segs=segs, unsettled=bad)
    assert list(out) == [0] and list(bad) == [1]
    assert out[0]["f_hz"] == pytest.approx(f, rel=1e-4)
    assert out[0]["vddr"] == pytest.approx(1.2) and out[0]["vctrl"] == pytest.approx(1.19)
    with pytest.raises(osc.OscBenchError):
        osc.measure_level(s, 7, t, v, segs=segs)



def test_a_preset_without_the_ring_fails(tmp_path):
    # a preset must continue a running ring: without its nodes the loop bench's helper would kick
    # the ring, which the symmetric start must not see
    s = osc.Setup(header=tmp_path, netlist=tmp_path, run_dir=tmp_path, corner="tt", vdd=1.8)
    with pytest.raises(osc.OscBenchError):
        osc.level_body(s, 2, [(0.0, 0)], {"xmdll.xldo.vrep": 1.2})


def _record(tmp_path, name="run", **change):
    import json
    d = {"corner": "tt", "temp": 27.0, "vdd": 1.8,
         "curves": {str(b): list(c) for b, c in curves_from(geometric_mids()).items()},
         "figures": {"overlap_min_pct": 142.5}}
    d.update(change)
    folder = tmp_path / name
    folder.mkdir()
    (folder / "curves.json").write_text(json.dumps(d))
    return folder


def test_tuning_plot_reads_records_and_draws(tmp_path):
    from tandemrail import tuningplot
    a = _record(tmp_path, "a")
    b = _record(tmp_path, "b", corner="ss", temp=-40.0, vdd=1.71)
    d = tuningplot.load(b)
    assert d["curves"][0][1] == pytest.approx(1.0e9) and d["curves"][15][0] < d["curves"][15][2]
    out = tuningplot.plot(tmp_path / "p.png", [a, b])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("change", [
    {"curves": {str(b): [1e8, 2e8, 3e8] for b in range(15)}},
    {"curves": {str(b): [1e8, 2e8] for b in range(16)}},
    {"curves": {**{str(b): [1e8, 2e8, 3e8] for b in range(16)}, "4": [1e8, "x", 3e8]}},
    {"curves": {**{str(b): [1e8, 2e8, 3e8] for b in range(16)}, "4": [1e8, -2e8, 3e8]}},
    {"figures": None, "corner": None},
])
def test_tuning_plot_garbled_record_fails(tmp_path, change):
    from tandemrail import tuningplot
    folder = _record(tmp_path, **change)
    if change.get("corner", "") is None:
        (folder / "curves.json").write_text('{"curves": {}}')
    with pytest.raises(ValueError):
        tuningplot.load(folder)
    with pytest.raises(FileNotFoundError):
        tuningplot.load(tmp_path / "nothing")


# ---------------------------------------------- the preset start, the DC table, the settle check

def test_tuning_ic_lines_and_refusal():
    tun = {f"xmdll.xldo.n{k}": 1.0 + k / 100 for k in range(8)}
    tun["xmdll.vddr"] = 1.2
    lines = osc.tuning_ic(tun)
    assert lines[0].startswith(".ic ") and all(ln.startswith("+ ") for ln in lines[1:])
    assert len(lines) == 2 and "v(xmdll.vddr)=1.20000" in lines[1]
    # a node of the ring, a bank or the select logic would break the symmetric start
    for bad in ("xmdll.fbp", "xmdll.xro.d1p", "xmdll.xro.xsel.q1", "xmdll.tapp"):
        with pytest.raises(osc.OscBenchError):
            osc.tuning_ic({**tun, bad: 0.5})


def test_level_body_tuning_preset_and_no_kick(tmp_path):
    s = osc.Setup(header=tmp_path, netlist=tmp_path, run_dir=tmp_path, corner="tt", vdd=1.8)
    body = osc.level_body(s, 2, [(0.0, 0)], None, {"xmdll.vddr": 1.11, "xmdll.xldo.vrep": 1.1})
    ic = [ln for ln in body if ln.startswith((".ic", "+ "))]
    assert ic == [".ic v(xmdll.vddr)=1.11000 v(xmdll.xldo.vrep)=1.10000"]
    # the ring is left at its symmetric operating point: no kick
    assert not any("xmdll.fbp" in ln or "xmdll.fbn" in ln for ln in ic)
    # a running ring's state and a start preset are not given together
    with pytest.raises(osc.OscBenchError):
        osc.level_body(s, 2, [(0.0, 0)], {"xmdll.fbp": 0.1, "xmdll.fbn": 1.1},
                       {"xmdll.vddr": 1.11})


def test_latch_ic_checks_the_nets(tmp_path):
    from tandemrail import spice
    net = tmp_path / "leaves.spice"
    net.write_text(spice.leaf_netlist())
    s = osc.Setup(header=tmp_path, netlist=net, run_dir=tmp_path, corner="tt", vdd=1.8)
    lines = osc.latch_ic(s)
    assert len(lines) == len(osc.START_LATCH)
    assert ".ic v(xmdll.xro.xsel.lsn)=1.8000" in lines
    assert ".ic v(xmdll.xro.xsel.q1)=0.0000" in lines
    # ngspice passes over an .ic of a missing node: the bench must not
    net.write_text(spice.leaf_netlist().replace(" LSN ", " LSX ").replace(" lsn ", " lsx "))
    with pytest.raises(osc.OscBenchError):
        osc.latch_ic(s)


def test_matched_point_known_answer():
    # VREP - VDDR rises through zero between 0.6 and 0.7 mA, at 0.64 mA
    load = np.arange(0.1e-3, 1.0e-3 + 1e-12, 0.1e-3)
    vddr = 1.1 + 0.01 * load / 1e-3
    vrep = vddr + (load - 0.64e-3) * 400.0
    volts = {"xmdll.vddr": vddr, "xmdll.xldo.vrep": vrep, "xmdll.xldo.vg": 0.9 - 200.0 * load}
    out, ma = osc.matched_point(load, volts)
    assert ma == pytest.approx(0.64, rel=1e-9)
    assert out["xmdll.xldo.vrep"] == pytest.approx(out["xmdll.vddr"], abs=1e-12)
    assert out["xmdll.vddr"] == pytest.approx(1.1064, rel=1e-9)
    assert out["xmdll.xldo.vg"] == pytest.approx(0.9 - 0.128, rel=1e-9)


@pytest.mark.parametrize("case", ["no_crossing", "falling_sweep", "short"])
def test_matched_point_refuses(case):
    load = np.linspace(0.1e-3, 1e-3, 10)
    vddr = np.full_like(load, 1.1)
    vrep = vddr + (load - 0.64e-3) * 400.0
    if case == "no_crossing":
        vrep = vddr - 0.05
    elif case == "falling_sweep":
        load = load[::-1]
    else:
        load, vddr, vrep = load[:1], vddr[:1], vrep[:1]
    with pytest.raises(osc.OscBenchError):
        osc.matched_point(load, {"xmdll.vddr": vddr, "xmdll.xldo.vrep": vrep})


def test_table_circuit_replaces_the_stand_in():
    from tandemrail import deck
    body = osc.table_circuit(1.8, deck.parents_text())
    sub = [ln for ln in body if ln.startswith(".subckt mdll_tuning")]
    assert len(sub) == 1 and sub[0].split()[-1] == "ILOAD"
    assert not any(ln.lower().startswith("rringload") for ln in body)
    assert f"gringload VDDR VSS ILOAD VSS {osc.LOAD_GAIN:g}" in body
    inst = [ln for ln in body if ln.startswith("xmdll ")]
    assert len(inst) == 1 and inst[0].split()[-2:] == ["nload", "mdll_tuning"]
    src = {ln.split()[0]: ln for ln in body if ln.startswith("v_")}
    # every thermometer input driven (at 0 until a level's alter), the fine DAC at its zero
    assert all(f"v_t{i}" in src for i in range(14)) and "dc 0.0" in src["v_t0"]
    assert "dc 1.8" in src["v_f6"] and "dc 0.0" in src["v_f0"]
    assert "vload nload 0 dc 0" in body


def ring_chirp(f_inf, t_stop, offset=0.0, tau=100e-9, dt=None):
    """FBP/FBN of an ideal ring whose frequency approaches f_inf as f_inf (1 - offset e^(-t/tau));
    VDDR 1.2 V, VCTRL 1.19 V."""
    dt = dt or 1 / (f_inf * 50)
    t = np.arange(0, t_stop, dt)
    ph = 2 * np.pi * f_inf * (t - offset * tau * (1 - np.exp(-t / tau)))
    v = {"v(xmdll.fbp)": 0.6 * (1 + np.sin(ph)), "v(xmdll.fbn)": 0.6 * (1 - np.sin(ph)),
         "v(xmdll.vddr)": np.full_like(t, 1.2), "v(xmdll.vctrl)": np.full_like(t, 1.19)}
    return t, v


def test_fit_window_cycles():
    # one reference period (20 ns at 50 MHz) in whole ring periods
    assert osc.fit_window_cycles(398e6) == 8
    assert osc.fit_window_cycles(745e6) == 15
    assert osc.fit_window_cycles(344e6) == 7
    assert osc.fit_window_cycles(60e6) == osc.WINDOW_CYCLES
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(MeasureError):
            osc.fit_window_cycles(bad)


def test_settle_reading_settled_and_fast_approach():
    t, v = ring_chirp(740e6, 140e-9, offset=0.02, tau=10e-9)
    r = osc.settle_reading(t, v, osc.LEAD_S, 140e-9, 0)
    assert r["f_hz"] == pytest.approx(740e6, rel=2e-4)
    assert r["f_fit_hz"] == pytest.approx(740e6, rel=2e-4)
    assert abs(r["fit_end_rel"]) < osc.SETTLE_TOL
    assert r["vddr"] == pytest.approx(1.2) and r["vctrl"] == pytest.approx(1.19)


def test_settle_reading_refuses_a_slow_approach_whose_windows_agree():
    # 0.6 % short with a 130 ns time constant over a 140 ns span: the last 40 ns windows differ
    # by under 0.1 % (the window check alone passes), but the record still ends 0.2 % short
    t, v = ring_chirp(340e6, 140e-9, offset=0.006, tau=130e-9)
    e = osc._edges(t, v)
    e = e[(e >= osc.LEAD_S) & (e <= 140e-9)]
    alone = measure.settled_frequency(e, osc.LEAD_S, osc.settle_window_cycles(15),
                                      osc.SETTLE_TOL, osc.SETTLE_WINDOWS)
    assert alone["f_hz"] < 340e6 * (1 - 1e-3)
    with pytest.raises(MeasureError):
        osc.settle_reading(t, v, osc.LEAD_S, 140e-9, 15)


@pytest.mark.parametrize("offset", [0.02, 0.05, 0.10])
def test_settle_reading_refuses_a_regulator_paced_recovery(offset):
    # a ring recovering with the regulator's pace, 300 ns, from 2, 5 or 10 % off: over a 140 ns
    # span it has covered under half of its approach, so no reading may be called settled (an
    # earlier check passed these as settled 1.8, 4.5 and 9 % off)
    t, v = ring_chirp(640e6, 140e-9, offset=offset, tau=300e-9)
    try:
        r = osc.settle_reading(t, v, osc.LEAD_S, 140e-9, 0)
    except MeasureError:
        return
    # a reading that is given must be the asymptote's, within the settle tolerance
    assert r["f_hz"] == pytest.approx(640e6, rel=osc.SETTLE_TOL, abs=0)


def test_settle_reading_no_ring_fails():
    t = np.linspace(0, 140e-9, 4001)
    v = {k: np.full_like(t, 0.6) for k in ("v(xmdll.fbp)", "v(xmdll.fbn)", "v(xmdll.vddr)",
                                           "v(xmdll.vctrl)")}
    with pytest.raises(MeasureError):
        osc.settle_reading(t, v, osc.LEAD_S, 140e-9, 0)



def test_run_forks_the_levels_from_the_start_side_by_side(tmp_path, monkeypatch):
    # the decks replaced by stand-ins that record their order and how many run at once
    import threading
    import time
    from tandemrail import deck, loopbench
    held, true = _model_ring()
    lock, active, seen, calls = threading.Lock(), [0], [], []

    def busy(name):
        with lock:
            active[0] += 1
            seen.append(active[0])
            calls.append(name)
        time.sleep(0.15)
        with lock:
            active[0] -= 1

    def settle(s, tag, level, band, preset, tuning=None):
        busy(tag)
        assert band == osc.band_order(level)[0]
        if tag == "osc_start":
            assert preset is None and tuning == {"t": level}
        else:
            assert preset == {"moved": (2, level)}
        return {"f_hz": held[level], "f_fit_hz": held[level], "fit_end_rel": 0.0, "tau_ns": 20.0,
                "t_ns": 140.0, "swing": 1.05 if tag == "osc_start" else None,
                "vddr": 1.2, "vctrl": 1.19, "windows": 3, "end": {"level": level}}

    def run_level(s, level, preset, f_est):
        busy(f"osc_l{level}")
        assert preset == {"level": level}
        assert f_est == pytest.approx(osc.segment_estimates(held)[level])
        return {b: {"f_hz": true[level][b] * 1.001, "vddr": 1.2, "vctrl": 1.19, "swing": 1.0,
                    "windows": 2} for b in osc.BANDS}, {}

    monkeypatch.setattr(deck, "prepare", lambda *a: None)
    monkeypatch.setattr(osc, "tuning_table", lambda s: ({lv: {"t": lv} for lv in osc.LEVELS},
                                                        {lv: 0.8 for lv in osc.LEVELS}))
    monkeypatch.setattr(loopbench, "slow_nodes", lambda s: [])
    monkeypatch.setattr(loopbench, "move_tuning",
                        lambda cur, a, b, table, slow: {"moved": (a, b)} if cur == {"level": 2}
                        else None)
    monkeypatch.setattr(osc, "settle", settle)
    monkeypatch.setattr(osc, "run_level", run_level)
    s = osc.Setup(header=tmp_path, netlist=tmp_path, run_dir=tmp_path, corner="tt", vdd=1.8)
    res = osc.run(s)
    assert calls[0] == "osc_start"
    assert set(calls[1:3]) == {"osc_settle_l7", "osc_settle_l12"}
    assert set(calls[3:]) == {"osc_l2", "osc_l7", "osc_l12"}
    assert max(seen) <= osc.MAX_DECKS and max(seen[1:3]) == 2 and max(seen[3:]) == 3
    # the held bands take the settle decks' readings, the others the level decks'
    for lv in osc.LEVELS:
        k = osc.LEVELS.index(lv)
        for b in osc.BANDS:
            want = held[lv] if b == osc.band_order(lv)[0] else true[lv][b] * 1.001
            assert res["curves"][b][k] == pytest.approx(want)
    assert res["start_swing"] == 1.05 and res["wall_s"] > 0


def test_run_timed_charges_the_deck_its_own_cpu(tmp_path):
    import shutil
    from tandemrail import spice
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    sp = tmp_path / "rc.sp"
    sp.write_text("* rc\nv1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n"
                  ".control\nset num_threads=1\ntran 10p 2u\n.endc\n.end\n")
    text, cpu = spice.run_timed(sp, tmp_path, timeout_s=60)
    assert (tmp_path / "rc.log").read_text() == text and cpu > 0
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\nv1 in 0 1\nr1 in out nosuchvalue\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run_timed(bad, tmp_path, timeout_s=60)


def test_transient_records_the_simulators_counts(tmp_path, monkeypatch):
    log = ("Transient iterations = 86286\nAccepted timepoints = 9324\nRejected timepoints = 1935\n"
           "Transient analysis time = 639.6\n")
    decks = []

    def run_timed(path, cwd, timeout_s=None):
        decks.append(path.read_text())
        return log, 367.5

    monkeypatch.setattr(osc.spice, "run_timed", run_timed)
    monkeypatch.setattr(osc.rawfile, "read", lambda raw, saves, t_stop: ("t", raw.name))
    s = osc.Setup(header=tmp_path / "h", netlist=tmp_path / "n", run_dir=tmp_path, corner="ff",
                  vdd=1.89, temp=-40.0)
    assert osc._transient(s, "osc_l2", ["r1 a 0 1"], 271.471e-9, []) == ("t", "osc_l2.raw")
    assert osc.loopbench.RUSAGE in decks[0]            # the deck asks ngspice for its counts
    d = s.decks[0]
    assert (d["deck"], d["iterations"], d["accepted"], d["rejected"]) == ("osc_l2", 86286, 9324,
                                                                          1935)
    assert d["cpu_s"] == 367.5 and d["t_stop_ns"] == 271.471 and d["tmax_ps"] == 40.0
    assert "86286 Newton iterations, 9324 accepted and 1935 rejected" in s.log[-1]
    # a log without the counts (a deck without rusage, or two analyses) fails the run
    monkeypatch.setattr(osc.spice, "run_timed", lambda path, cwd, timeout_s=None: ("", 1.0))
    with pytest.raises(osc.OscBenchError, match="rusage"):
        osc._transient(s, "osc_l7", ["r1 a 0 1"], 100e-9, [])
    monkeypatch.setattr(osc.spice, "run_timed",
                        lambda path, cwd, timeout_s=None: (log + log, 1.0))
    with pytest.raises(osc.OscBenchError, match="not one"):
        osc._transient(s, "osc_l12", ["r1 a 0 1"], 100e-9, [])
