"""Known-answer tests of bench ring's pure-Python parts (benches/ring.py): its points, the figure
lines, the netlist checks, the wire-load drop, the deck's connections and the reading."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring as bench  # noqa: E402  (benches/ring.py)

from tandemrail import measure  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def test_points_are_the_rows():
    assert bench.point_for_vddr(1.35) == bench.POINTS["fast"]
    assert bench.point_for_vddr(1.0) == bench.POINTS["slow"]
    assert (bench.POINTS["fast"].figure, bench.POINTS["fast"].band) == ("f_fast_mhz", 0)
    assert (bench.POINTS["slow"].figure, bench.POINTS["slow"].band) == ("f_slow_mhz", 15)
    with pytest.raises(bench.RingBenchError, match="no row"):
        bench.point_for_vddr(1.2)


def test_limits_file_names_the_points():
    # the locked rows' figures and VDDR are the bench's points
    text = (ROOT / "signoff" / "xro.limits.toml").read_text()
    for p in bench.POINTS.values():
        row = re.search(rf'figure = "ring\.{p.figure}".*?at = \{{ temp = \[-40, 125\], '
                        rf'vddr = ([0-9.]+) \}}', text, re.S)
        assert row, p.figure
        assert float(row.group(1)) == p.vddr


def test_figure_line():
    line = bench.figure_line(bench.POINTS["fast"], 812.3449e6)
    assert line == "f_fast_mhz = 812.34"
    m = FIGURE.match(line)
    assert m and m.group(1) == "f_fast_mhz" and float(m.group(2)) == 812.34
    assert bench.figure_line(bench.POINTS["slow"], 355e6) == "f_slow_mhz = 355.00"
    for bad in (float("nan"), 0.0, -1e6, float("inf")):
        with pytest.raises(bench.RingBenchError):
            bench.figure_line(bench.POINTS["slow"], bad)


def test_env_setup_picks_the_point(tmp_path):
    env = {"SIGNOFF_VDDR": "1.0", "SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice",
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71",
           "SIGNOFF_TEMP": "-40"}
    s, p = bench.env_setup(env)
    assert p.figure == "f_slow_mhz" and (s.corner, s.vdd, s.temp) == ("ss", 1.71, -40.0)
    assert s.netlist == Path("/n.spice")
    del env["SIGNOFF_VDDR"]
    with pytest.raises(KeyError):
        bench.env_setup(env)


NET = """* toy
.subckt xro A B
xa A B aa
xb A B p=1 bb
.ends xro
.subckt aa A B
xm1 A B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15
Ccw_A A B 1f
cw_B B 0 2f
xcap A B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends aa
.subckt bb A B
xc A
+ B cc
.ends bb
"""


def test_missing_subckts():
    assert bench.subckt_names(NET) == {"xro", "aa", "bb"}
    assert bench.instantiated(NET, "bb") == {"cc"}          # a continuation line joined
    assert bench.instantiated(NET, "xro") == {"aa", "bb"}   # a parameter is not the name
    assert bench.missing_subckts(NET) == ["cc"]
    assert bench.missing_subckts(NET + ".subckt cc A B\n.ends cc\n") == []
    with pytest.raises(bench.RingBenchError, match="no subcircuit xro"):
        bench.missing_subckts(NET.replace("xro", "xr0"))


def test_drop_wire_loads():
    text, n = bench.drop_wire_loads(NET)
    assert n == 2
    assert "Ccw_A" not in text and "cw_B" not in text
    assert "xcap A B sky130_fd_pr__cap_mim_m3_1" in text     # a device capacitor stays
    assert text.count("\n") == NET.count("\n") - 2


def test_dev_netlist_from_circuits():
    text, n = bench.dev_netlist(ROOT / "circuits", bare=False)
    assert n == 0 and bench.missing_subckts(text) == []
    assert {"refbuf", "mux", "dcell", "bank", "sel", "div8"} <= bench.subckt_names(text)
    assert not {"saff", "outbuf", "bbpd", "mdll"} & bench.subckt_names(text)
    caps = [ln for ln in text.splitlines() if re.match(r"^\s*c", ln, re.I)]
    bare, m = bench.dev_netlist(ROOT / "circuits", bare=True)
    # every capacitor element of xro's children is an estimated wire load
    assert m == len(caps) > 0
    assert not [ln for ln in bare.splitlines() if re.match(r"^\s*c", ln, re.I)]
    assert bench.missing_subckts(bare) == []


def test_loads_not_defined_twice():
    full = bench.loads_text("")
    assert bench.subckt_names(full) == {"bbpd", "saff", "outbuf"}
    part = bench.loads_text(".subckt saff A\n.ends saff\n")
    assert bench.subckt_names(part) == {"bbpd", "outbuf"}


def test_body_connects_as_mdll():
    body = bench.body_lines(1.71, bench.POINTS["slow"])
    assert "vddr_src vddr_s 0 dc 1" in body and "rddr vddr_s VDDR 1" in body
    assert "rsup vsrc VDD 1" in body
    assert any("sky130_fd_sc_hd__clkbuf_2" in ln and ln.split()[-2] == "REF" for ln in body)
    assert "v_mode n_mode_src 0 dc 0.0" in body
    assert "v_rstb n_rstb_src 0 dc 1.71" in body
    for k in range(4):                                     # band 15: every bit high
        assert f"v_b{k} n_b{k}_src 0 dc 1.71" in body
    assert body[-1] == ".ic v(fbp)=0 v(fbn)=1"
    mdll = (ROOT / "circuits" / "mdll.spice").read_text()
    for inst in ("xro", "xpd", "xob"):
        want = re.search(rf"^{inst} .*$", mdll, re.M).group(0).replace(" VSS ", " 0 ")
        assert want in body, inst
    assert "cout OUT 0 0.3p" in body
    assert any(ln.startswith("xdivload DIVOUT") and "clkbuf_4" in ln for ln in body)
    fast = bench.body_lines(1.8, bench.POINTS["fast"])
    assert [f"v_b{k} n_b{k}_src 0 dc 0.0" in fast for k in range(4)] == [True] * 4


def _ring(f, t_end, vddr=1.0, phase_b=np.pi, n=40):
    t = np.arange(0.0, t_end, 1.0 / (f * n))
    vp = vddr / 2 * (1 + np.sin(2 * np.pi * f * t))
    vn = vddr / 2 * (1 + np.sin(2 * np.pi * f * t + phase_b))
    return t, vp, vn, np.full_like(t, vddr)


def test_reading_known_frequency():
    p = bench.POINTS["slow"]
    t, vp, vn, vr = _ring(333e6, bench.record_span(p), vddr=1.0)
    r = bench.reading(t, vp, vn, vr, p)
    assert r["f_hz"] == pytest.approx(333e6, rel=1e-5)
    assert r["n_cycles"] >= bench.MIN_CYCLES
    assert r["n_cycles"] % bench.WINDOW_CYCLES == 0
    assert r["swing"] == pytest.approx(1.0, rel=1e-3)
    assert r["vddr"] == pytest.approx(1.0)


def test_reading_refuses_short_and_in_phase():
    p = bench.POINTS["fast"]
    t, vp, vn, vr = _ring(900e6, 18e-9, vddr=1.35)        # 16 periods: under 20
    with pytest.raises(measure.MeasureError):
        bench.reading(t, vp, vn, vr, p)
    t, vp, vn, vr = _ring(900e6, bench.record_span(p), vddr=1.35, phase_b=0.3)
    with pytest.raises(bench.RingBenchError, match="antiphase"):
        bench.reading(t, vp, vn, vr, p)


def test_reading_refuses_a_drift():
    # a ring whose frequency keeps rising 0.5 % a window never settles within 0.1 %
    p = bench.POINTS["slow"]
    f0 = 300e6
    t = np.arange(0.0, bench.record_span(p), 1.0 / (f0 * 60))
    w = 2 * np.pi * f0 * (1 + 0.005 * f0 * t / bench.WINDOW_CYCLES)
    ph = np.cumsum(w) * (t[1] - t[0])
    vp, vn = 0.5 * (1 + np.sin(ph)), 0.5 * (1 - np.sin(ph))
    with pytest.raises(measure.MeasureError, match="not settled"):
        bench.reading(t, vp, vn, np.ones_like(t), p)


def test_record_and_step_are_counts():
    for p in bench.POINTS.values():
        assert bench.record_span(p) * p.f_length == pytest.approx(bench.RECORD_CYCLES)
        assert bench.rate_span(p) * p.f_length == pytest.approx(bench.RATE_CYCLES)
        assert bench.time_step(p) * p.f_step == pytest.approx(1 / bench.STEPS_PER_CYCLE)


def test_own_point_counts_the_rings_own_periods():
    # a 45 MHz ring and a 1.2 GHz one: the same 71.1 periods and 80 steps a period of their own
    for f in (45e6, 1.2e9):
        q = bench.own_point(bench.POINTS["slow"], f)
        assert (q.figure, q.band, q.vddr) == ("f_slow_mhz", 15, 1.0)
        assert q.f_length == pytest.approx(0.9 * f) and q.f_step == pytest.approx(1.6 * f)
        assert bench.record_span(q) * f == pytest.approx(64 / 0.9)
        assert 1 / (bench.time_step(q) * f) == pytest.approx(80)
    for bad in (0.0, -1e6, float("nan"), float("inf")):
        with pytest.raises(bench.RingBenchError):
            bench.own_point(bench.POINTS["fast"], bad)


def test_rate_of_skips_the_kicks_edge():
    # the kick's edge at 0.3 ns, then a 500 MHz ring from 1 ns: 500 MHz exactly, not the mean
    # over all edges (which would read 5 / 9.7 ns = 515 MHz)
    edges = np.concatenate([[0.3e-9], 1e-9 + 2e-9 * np.arange(5)])
    assert bench.rate_of(edges) == pytest.approx(500e6, rel=1e-12)
    assert bench.rate_of(edges[:-1]) is None           # 3 periods after the kick's edge: too few
    assert bench.rate_of([]) is None


def test_next_guess_slows_down():
    p = bench.POINTS["slow"]                                # 200 MHz guess, a 50 ns deck
    # three edges of a 50 MHz ring: 7.5 of its periods (150 ns), 50 steps a period of it
    q = bench.next_guess(p, [5e-9, 25e-9, 45e-9])
    assert bench.rate_span(q) == pytest.approx(150e-9)
    assert bench.time_step(q) == pytest.approx(1 / (50 * 50e6))
    assert (q.figure, q.band, q.vddr) == (p.figure, p.band, p.vddr)
    # one edge or none: a deck RATE_CYCLES times as long
    for e in ([], [30e-9]):
        q = bench.next_guess(p, e)
        assert bench.rate_span(q) == pytest.approx(bench.RATE_CYCLES * bench.rate_span(p))
        assert bench.time_step(q) == pytest.approx(bench.RATE_CYCLES * bench.time_step(p))
    # edges of a ring near the guess: the deck still twice as long
    q = bench.next_guess(p, 1e-9 + 5e-9 * np.arange(4))
    assert bench.rate_span(q) == pytest.approx(2 * bench.rate_span(p))


def _fake_transient(f_ring, calls, vddr=1.0):
    """A stand-in for bench._transient: a ring at f_ring (Hz) for any length, its calls kept."""
    def run(s, tag, p, t_stop):
        calls.append((tag, p, t_stop))
        t = np.arange(0.0, t_stop, 1.0 / (f_ring * 64))
        ph = 2 * np.pi * f_ring * t - np.pi / 2            # the kick: FBP low, FBN high at t = 0
        v = {"v(fbp)": vddr / 2 * (1 + np.sin(ph)), "v(fbn)": vddr / 2 * (1 - np.sin(ph)),
             "v(vddr)": np.full_like(t, vddr), "i(vddr_src)": np.full_like(t, -2e-4)}
        return t, v
    return run


def _setup(tmp_path):
    return bench.Setup(header=tmp_path / "h", netlist=tmp_path / "n", run_dir=tmp_path,
                       corner="ss", vdd=1.71, temp=-40.0)


def test_measure_rate_follows_a_slow_ring(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench, "_transient", _fake_transient(45e6, calls))
    f = bench.measure_rate(_setup(tmp_path), bench.POINTS["slow"])
    assert f == pytest.approx(45e6, rel=1e-3)
    assert [c[0] for c in calls] == ["ring_b15_rate0", "ring_b15_rate1"]
    assert calls[0][2] == pytest.approx(10 / 200e6)       # 10 periods at the 200 MHz guess
    assert calls[1][2] * 45e6 >= bench.RATE_PERIODS + 2   # then long enough for the ring


def test_measure_rate_refuses_a_dead_ring(monkeypatch, tmp_path):
    def dead(s, tag, p, t_stop):
        t = np.linspace(0.0, t_stop, 200)
        return t, {"v(fbp)": np.zeros_like(t), "v(fbn)": np.ones_like(t)}
    monkeypatch.setattr(bench, "_transient", dead)
    with pytest.raises(bench.RingBenchError, match="rate decks"):
        bench.measure_rate(_setup(tmp_path), bench.POINTS["fast"])


def test_run_point_sizes_the_record_from_the_rate(monkeypatch, tmp_path):
    for f_ring, point in ((45e6, "slow"), (1.2e9, "fast")):
        calls = []
        monkeypatch.setattr(bench, "_transient", _fake_transient(f_ring, calls))
        monkeypatch.setattr(bench, "prepare", lambda s: None)
        r = bench.run_point(_setup(tmp_path), bench.POINTS[point])
        assert r["f_hz"] == pytest.approx(f_ring, rel=1e-4)
        tag, q, t_stop = calls[-1]
        assert tag == f"ring_b{bench.POINTS[point].band}"
        assert t_stop * f_ring == pytest.approx(64 / 0.9, rel=2e-3)
        assert 1 / (bench.time_step(q) * f_ring) == pytest.approx(80, rel=2e-3)
        assert r["i_vddr_ma"] == pytest.approx(0.2)


def test_retry_point_follows_a_slower_ring():
    p = bench.POINTS["slow"]                       # 200 MHz length and step rates
    q = bench.retry_point(p, 50e6)
    assert (q.figure, q.band, q.vddr) == (p.figure, p.band, p.vddr)
    assert q.f_length == pytest.approx(45e6) and q.f_step == pytest.approx(80e6)
    assert bench.retry_point(p, 2e9) == p          # a faster ring keeps the estimates
    assert bench.retry_point(p, None) == p
    t, vp, vn, _ = _ring(200e6, 101e-9)
    assert bench.ring_rate(t, vp, vn) == pytest.approx(200e6, rel=1e-6)
    assert bench.ring_rate(t[:5], vp[:5], vn[:5]) is None


def test_retry_plan():
    p = bench.POINTS["slow"]
    q, k = bench.retry_plan(p, 1.0, 50e6)          # a slow ring: its own rate, no stretch
    assert q.f_length == pytest.approx(45e6) and k == 1.0
    q2, k2 = bench.retry_plan(q, k, 50e6)          # at its rate and still unsettled: longer
    assert q2 == q and k2 == bench.RETRY_STRETCH
    q3, k3 = bench.retry_plan(p, 2.0, None)        # no edges to go by: longer
    assert q3 == p and k3 == 2.0 * bench.RETRY_STRETCH
