"""Known-answer tests of bench reg's measurement functions (tandemrail/regbench.py)."""
import math

import numpy as np
import pytest

from tandemrail import regbench as rb


# ---- psrr_db and psrr_worst ----

def test_psrr_db_known_levels():
    f = np.array([1e5, 1e6, 1e7])
    f2, db = rb.psrr_db(f, np.array([0.01, 0.02, 0.1 + 0.0j]), np.ones(3))
    assert np.allclose(f2, f)
    assert db == pytest.approx([40.0, 33.979, 20.0], abs=1e-3)


def test_psrr_db_rail_not_unity():
    # the rail after its 1 ohm carries 0.5: the output 0.005 is 40 dB below it, not 46
    _, db = rb.psrr_db([1e6, 2e6], [0.005, 0.005j], [0.5, 0.5])
    assert db == pytest.approx([40.0, 40.0], abs=1e-6)


@pytest.mark.parametrize("bad", [[0.01, np.nan], [0.01, 0.0]])
def test_psrr_db_garbled_raises(bad):
    with pytest.raises(rb.RegBenchError):
        rb.psrr_db([1e6, 2e6], bad, [1.0, 1.0])


def test_psrr_db_length_mismatch_raises():
    with pytest.raises(rb.RegBenchError):
        rb.psrr_db([1e6, 2e6, 3e6], [0.1, 0.1], [1.0, 1.0])


def _curve(dips):
    f = np.logspace(4, 8, 81)            # 10 kHz .. 100 MHz, 20 points a decade
    db = np.full(f.size, 50.0)
    for f0, depth in dips:
        db[np.argmin(abs(np.log(f / f0)))] = depth
    return f, db


@pytest.mark.parametrize("dips,worst,f_at", [
    ([(1e6, 30.0), (1e7, 20.0)], 20.0, 1e7),     # deeper dip second
    ([(1e6, 20.0), (1e7, 30.0)], 20.0, 1e6),     # deeper dip first
])
def test_psrr_worst_picks_least_in_both_orders(dips, worst, f_at):
    f, db = _curve(dips)
    w, fw = rb.psrr_worst(f, db)
    assert w == pytest.approx(worst)
    assert fw == pytest.approx(f_at, rel=1e-6)


def test_psrr_worst_ignores_outside_band():
    f, db = _curve([(1e4, 5.0), (1e8, 5.0), (3e6, 35.0)])
    w, fw = rb.psrr_worst(f, db)
    assert w == pytest.approx(35.0)
    assert fw == pytest.approx(3e6, rel=0.07)


def test_psrr_worst_band_end_interpolated():
    # a slope that falls towards 50 MHz: the worst is at the band's end, interpolated in log f
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    db = np.array([60.0, 60.0, 50.0, 40.0, 30.0])
    w, fw = rb.psrr_worst(f, db)
    assert fw == pytest.approx(5e7)
    assert w == pytest.approx(40.0 - 10.0 * math.log10(5.0), abs=1e-9)


def test_psrr_worst_short_curve_raises():
    f = np.logspace(5, 7, 21)                # stops at 10 MHz: does not span 50 MHz
    with pytest.raises(rb.RegBenchError):
        rb.psrr_worst(f, np.full(21, 40.0))


def test_psrr_worst_nan_raises():
    f, db = _curve([])
    db[30] = np.nan
    with pytest.raises(rb.RegBenchError):
        rb.psrr_worst(f, db)


# ---- operating_point ----

def _ring(v):
    # a ring whose frequency is 1 GHz/V above 0.5 V and whose current is 1 mA/V^2 x V^2
    return 1e9 * (v - 0.5), 1e-3 * v ** 2


def test_operating_point_known_answer():
    v = np.array([0.9, 1.05, 1.2, 1.35, 1.5])
    f, i = _ring(v)
    vt, it, g = rb.operating_point(v, f, i, 640e6)
    assert vt == pytest.approx(1.14, abs=1e-9)                 # 0.5 + 0.64
    # the chord between 1.05 and 1.2 V: 1.3050 mA at 1.14 V (the curve itself, 1.2996 mA, lies
    # below it), slope 2.25 mS
    assert it == pytest.approx(1.05 ** 2 * 1e-3 + 0.09 / 0.15 * (1.44 - 1.1025) * 1e-3)
    assert g == pytest.approx(2.25e-3)


def test_operating_point_stopped_steps_below():
    v = np.array([0.9, 1.05, 1.2, 1.35])
    f = np.array([0.0, 0.0, 500e6, 800e6])
    i = np.array([1e-6, 2e-6, 0.5e-3, 0.9e-3])
    vt, it, g = rb.operating_point(v, f, i, 640e6)
    assert vt == pytest.approx(1.2 + 0.15 * 140 / 300)
    assert g == pytest.approx(0.4e-3 / 0.15)


@pytest.mark.parametrize("target", [300e6, 1.2e9])
def test_operating_point_outside_raises(target):
    v = np.array([0.9, 1.05, 1.2])
    f, i = _ring(v)
    with pytest.raises(rb.RegBenchError):
        rb.operating_point(v, f, i, target)


def test_operating_point_falling_frequency_raises():
    v = np.array([0.9, 1.05, 1.2])
    with pytest.raises(rb.RegBenchError):
        rb.operating_point(v, [700e6, 600e6, 800e6], [1e-4, 2e-4, 3e-4], 650e6)


def test_operating_point_garbled_raises():
    with pytest.raises(rb.RegBenchError):
        rb.operating_point([0.9, 1.0], [1e8, np.nan], [1e-4, 2e-4], 1e8)


# ---- dropout ----

def _rail_sweep(order):
    rail = np.arange(1.89, 1.0, -0.005)
    out = np.minimum(1.2, rail - 0.1)          # follows 1.2 V until 100 mV of headroom is left
    return (rail, out) if order == "down" else (rail[::-1], out[::-1])


@pytest.mark.parametrize("order", ["down", "up"])
def test_dropout_known_answer(order):
    rail, out = _rail_sweep(order)
    assert rb.dropout(rail, out, 1.2) == pytest.approx(100.0, abs=1e-6)


def test_dropout_scales_with_headroom():
    rail = np.arange(1.89, 1.0, -0.005)
    out = np.minimum(1.2, rail - 0.2)
    assert rb.dropout(rail, out, 1.2) == pytest.approx(200.0, abs=1e-6)


def test_dropout_never_falls_raises():
    rail = np.arange(1.89, 1.5, -0.01)
    with pytest.raises(rb.RegBenchError):
        rb.dropout(rail, np.full(rail.size, 1.2), 1.2)


def test_dropout_already_low_raises():
    rail = np.arange(1.89, 1.0, -0.01)
    with pytest.raises(rb.RegBenchError):
        rb.dropout(rail, np.full(rail.size, 1.15), 1.2)


# ---- excursion ----

def _step_wave(dip, bump):
    t = np.linspace(0, 4e-6, 4001)
    v = np.full(t.size, 1.2)
    v[(t > 1.1e-6) & (t < 1.2e-6)] = 1.2 - dip
    v[(t > 1.5e-6) & (t < 1.6e-6)] = 1.2 + bump
    return t, v


@pytest.mark.parametrize("dip,bump,size,sign", [(0.03, 0.01, 0.03, -1), (0.01, 0.03, 0.03, 1)])
def test_excursion_largest_in_both_orders(dip, bump, size, sign):
    t, v = _step_wave(dip, bump)
    mag, signed = rb.excursion(t, v, 1e-6, 3e-6)
    assert mag == pytest.approx(size)
    assert math.copysign(1, signed) == sign


def test_excursion_window_outside_raises():
    t, v = _step_wave(0.01, 0.0)
    with pytest.raises(rb.RegBenchError):
        rb.excursion(t, v, 1e-6, 5e-6)


# ---- time_to_fraction ----

def test_time_to_fraction_ramp():
    t = np.linspace(0, 10e-6, 10001)
    v = np.clip((t - 1e-6) / 4e-6, 0, 1) * 1.2     # 4 us ramp to 1.2 V from 1 us
    assert rb.time_to_fraction(t, v, 1e-6, 1.2) == pytest.approx(3.6e-6, rel=1e-3)
    assert rb.time_to_fraction(t, v, 1e-6, 1.2, 0.5) == pytest.approx(2.0e-6, rel=1e-3)


def test_time_to_fraction_never_raises():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(rb.RegBenchError):
        rb.time_to_fraction(t, 0.5 * t / t[-1], 0.0, 1.2)


# ---- ring_staircase ----

def test_ring_staircase_known_frequencies_and_currents():
    t = np.arange(0, 200e-9, 5e-12)
    f = np.where(t < 100e-9, 400e6, 640e6)
    phase = np.cumsum(2 * np.pi * f * 5e-12)
    vp, vn = 0.6 + 0.5 * np.sin(phase), 0.6 - 0.5 * np.sin(phase)
    isup = np.where(t < 100e-9, 0.4e-3, 0.7e-3)
    fr, amps = rb.ring_staircase(t, vp, vn, isup, [(20e-9, 95e-9), (120e-9, 195e-9)])
    assert fr == pytest.approx([400e6, 640e6], rel=2e-3)
    assert amps == pytest.approx([0.4e-3, 0.7e-3], rel=1e-6)


def test_ring_staircase_stopped_step_is_zero():
    t = np.arange(0, 100e-9, 10e-12)
    vp = np.full(t.size, 1.0)
    fr, amps = rb.ring_staircase(t, vp, 1.0 - vp, np.full(t.size, 1e-6), [(10e-9, 90e-9)])
    assert fr[0] == 0.0
    assert amps[0] == pytest.approx(1e-6)


def test_ring_staircase_truncated_raises():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(rb.RegBenchError):
        rb.ring_staircase(t, np.zeros(t.size), np.zeros(t.size - 5), np.zeros(t.size),
                          [(10e-9, 90e-9)])


# ---- the PSRR curve's CSV ----

def test_csv_round_trip(tmp_path):
    f = np.array([1e5, 1e6, 5e7])
    db = np.array([41.5, 40.25, 38.125])
    p = rb.write_csv(tmp_path / "psrr.csv", f, db)
    f2, db2 = rb.read_csv(p)
    assert f2 == pytest.approx(f)
    assert db2 == pytest.approx(db, abs=1e-4)


def test_csv_missing_raises(tmp_path):
    with pytest.raises(rb.RegBenchError):
        rb.read_csv(tmp_path / "none.csv")


@pytest.mark.parametrize("text", [
    "frequency_hz,psrr_db\n1e5,40\n1e6,4x\n",        # garbled value
    "frequency_hz,psrr_db\n1e5,40\n1e6\n",           # truncated row
    "freq,db\n1e5,40\n1e6,41\n",                     # not a PSRR curve
    "frequency_hz,psrr_db\n",                        # empty
])
def test_csv_garbled_raises(tmp_path, text):
    p = tmp_path / "bad.csv"
    p.write_text(text)
    with pytest.raises(rb.RegBenchError):
        rb.read_csv(p)


# ---- settling_time ----

def _decay(tau, amp, t_step=1e-6, t_end=3e-6):
    t = np.linspace(0, t_end, 30001)
    v = np.where(t < t_step, 1.0, 1.0 - amp * np.exp(-(t - t_step) / tau))
    return t, v


def test_settling_time_exponential_known_answer():
    # 10 mV decaying with 20 ns: within 0.4 mV after 20 ns * ln(25) = 64.4 ns
    t, v = _decay(20e-9, 10e-3)
    ts, peak, fin = rb.settling_time(t, v, 1e-6, 3e-6, 0.4e-3)
    assert ts == pytest.approx(20e-9 * math.log(25), rel=2e-3)
    assert peak == pytest.approx(10e-3, rel=1e-3)
    assert fin == pytest.approx(1.0, abs=1e-9)


def test_settling_time_scales_with_tau_and_tolerance():
    t, v = _decay(40e-9, 10e-3)
    ts, _, _ = rb.settling_time(t, v, 1e-6, 3e-6, 0.4e-3)
    assert ts == pytest.approx(40e-9 * math.log(25), rel=2e-3)
    ts2, _, _ = rb.settling_time(t, v, 1e-6, 3e-6, 2e-3)
    assert ts2 == pytest.approx(40e-9 * math.log(5), rel=2e-3)


def test_settling_time_takes_the_last_exit_not_the_first_entry():
    # a ringing wave that crosses its final value early, comes back out, then settles
    t = np.linspace(0, 2e-6, 20001)
    v = np.ones(t.size)
    v[(t > 1e-6) & (t < 1.01e-6)] = 1.0 + 1e-4      # inside tol at once
    v[(t >= 1.05e-6) & (t < 1.2e-6)] = 1.0 - 3e-3   # then out again until 200 ns
    ts, peak, _ = rb.settling_time(t, v, 1e-6, 2e-6, 0.4e-3)
    assert ts == pytest.approx(200e-9, abs=0.2e-9)
    assert peak == pytest.approx(3e-3, rel=1e-3)


def test_settling_time_rising_and_falling_alike():
    t, v = _decay(20e-9, -10e-3)                    # a bump above, decaying
    ts, _, _ = rb.settling_time(t, v, 1e-6, 3e-6, 0.4e-3)
    assert ts == pytest.approx(20e-9 * math.log(25), rel=2e-3)


def test_settling_time_still_ringing_raises():
    t = np.linspace(0, 3e-6, 30001)
    v = 1.0 + np.where(t < 1e-6, 0.0, 2e-3 * np.sin(2 * np.pi * 10e6 * t))
    with pytest.raises(rb.RegBenchError):
        rb.settling_time(t, v, 1e-6, 3e-6, 0.4e-3)


def test_settling_time_still_drifting_raises():
    t = np.linspace(0, 3e-6, 30001)
    v = 1.0 + np.where(t < 1e-6, 0.0, 1e4 * (t - 1e-6))   # 10 mV/us ramp
    with pytest.raises(rb.RegBenchError):
        rb.settling_time(t, v, 1e-6, 3e-6, 0.4e-3)


@pytest.mark.parametrize("t_step,t_end", [(-1e-6, 2e-6), (1e-6, 4e-6), (2.99e-6, 3e-6)])
def test_settling_time_window_outside_raises(t_step, t_end):
    t, v = _decay(20e-9, 10e-3)
    with pytest.raises(rb.RegBenchError):
        rb.settling_time(t, v, t_step, t_end, 0.4e-3)


def test_settling_time_garbled_raises():
    t, v = _decay(20e-9, 10e-3)
    v[100] = np.nan
    with pytest.raises(rb.RegBenchError):
        rb.settling_time(t, v, 1e-6, 3e-6, 0.4e-3)


# ---- window_mean ----

def test_window_mean_removes_whole_cycles_of_ripple():
    # 1 V with a 5 mV, 1.6 ns ripple: the mean over 10 cycles is 1 V within the integration error
    t = np.linspace(0, 200e-9, 200001)
    v = 1.0 + 5e-3 * np.sin(2 * np.pi * t / 1.6e-9)
    g, m = rb.window_mean(t, v, 16e-9)
    assert g[0] == pytest.approx(16e-9)
    assert np.max(np.abs(m - 1.0)) < 1e-6


def test_window_mean_of_a_ramp_lags_half_the_span():
    t = np.linspace(0, 100e-9, 10001)
    v = 1e6 * t                                     # 1 mV/ns
    g, m = rb.window_mean(t, v, 10e-9)
    assert m == pytest.approx(1e6 * (g - 5e-9), abs=1e-9)


def test_window_mean_span_too_long_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(rb.RegBenchError):
        rb.window_mean(t, np.ones(t.size), 6e-9)


def test_window_mean_garbled_raises():
    t = np.linspace(0, 100e-9, 101)
    v = np.ones(t.size)
    v[3] = np.inf
    with pytest.raises(rb.RegBenchError):
        rb.window_mean(t, v, 10e-9)


def test_a_regulator_transient_that_stops_early_fails(tmp_path, monkeypatch):
    """bench reg's decks (`_run_ldo_deck`: the load step and the soft start) check their raw
    file against the stop time of their own `tran` line: a file that reaches it is read, one that
    ends a step short is refused; an operating point has no stop time to check."""
    import importlib
    tlb = importlib.import_module("test_loopbench")
    s = rb.Setup(header=tmp_path / "h", netlist=tmp_path / "n", run_dir=tmp_path, corner="tt",
                 vdd=1.8)
    ends = {}

    def fake_run(path, cwd, timeout_s=None):
        t = np.linspace(0.0, ends[path.stem], 31)
        tlb._ascii_raw(tmp_path / f"{path.stem}.raw", t, {"v(vddr)": np.full(t.size, 1.1)})
        return ""

    monkeypatch.setattr(rb.spice, "run", fake_run)
    ends["ok"] = 6e-6
    t, v = rb._run_ldo_deck(s, "ok", "x", [], "tran 0.2n 6e-06 0 2e-09", ["v(vddr)"])
    assert t[-1] == 6e-6 and v["v(vddr)"][0] == 1.1
    ends["short"] = 6e-6 - 0.2e-6
    with pytest.raises(rb.rawfile.RawFileError, match="before its stop time"):
        rb._run_ldo_deck(s, "short", "x", [], "tran 0.2n 6e-06 0 2e-09", ["v(vddr)"])
    with pytest.raises(rb.RegBenchError, match="no stop time"):
        rb._run_ldo_deck(s, "ok", "x", [], "tran 0.2n 6u 0 2n", ["v(vddr)"])


def test_staircase_holds_the_logic_latches_at_its_operating_point():
    # the ring staircase's deck has xro and outbuf at its top level: bench loop's and bench osc's
    # latch state, every node of it, with the mdll level stripped
    from tandemrail import loopbench
    names = [n for n, _ in rb.STAIR_LATCH]
    assert len(names) == len(loopbench.START_LATCH)
    assert "xro.xsel.wlsn" in names and "xro.xsel.lsn" in names and "xob.lsn" in names
    assert all(not n.startswith("xmdll.") for n in names)
    assert dict(rb.STAIR_LATCH)["xro.xsel.q1"] == 0


# ---- the tuning path that makes VCTRL (nearest_level, tuning_path_lines)

def _levels(v):
    return {k: (x - 0.003, x) for k, x in enumerate(v)}


@pytest.mark.parametrize("target, want", [(1.1403, 5), (1.10, 1), (1.30, 14), (0.9, 0),
                                          (1.1465, 6)])
def test_nearest_level_known_answers(target, want):
    v = [1.095 + 0.009 * k for k in range(15)]          # 9 mV a level
    assert rb.nearest_level(_levels(v), target) == want


def test_nearest_level_does_not_depend_on_the_order_of_the_levels():
    v = [1.095 + 0.009 * k for k in range(15)]
    fwd = _levels(v)
    rev = dict(reversed(list(fwd.items())))
    assert rb.nearest_level(fwd, 1.1403) == rb.nearest_level(rev, 1.1403) == 5


@pytest.mark.parametrize("v", [[1.1, 1.09, 1.12], [1.1, 1.1, 1.12], [1.1, float("nan"), 1.2],
                               [1.1]])
def test_nearest_level_falling_or_garbled_raises(v):
    with pytest.raises(rb.RegBenchError):
        rb.nearest_level(_levels(v), 1.1)


def test_tuning_path_lines_hold_the_path_as_in_mdll_at_the_level():
    body = rb.tuning_path_lines(1.8, 7, 1.8)
    text = "\n".join(body)
    for inst in ("xbias VDD 0 BIASEN NBIAS bias", "xlpf VDD 0 IDAC VCTRL lpf",
                 "xldo VDD 0 NBIAS VCTRL LDOEN VDDR FB ldo"):
        assert inst in text
    assert any(ln.startswith("xidac VDD 0 NBIAS T0 ") and ln.endswith(" IDAC idac")
               for ln in body)
    assert any(ln.startswith("xfdac ") and ln.endswith(" FB fdac") for ln in body)
    on = [i for i in range(14) if next(ln for ln in body if ln.startswith(f"v_t{i} "))
          .endswith("dc 1.8")]
    assert on == list(range(7))                         # level 7: T0..T6 high
    assert not any(ln.startswith("vctl ") for ln in body)   # no bench source on VCTRL
    with pytest.raises(rb.RegBenchError):
        rb.tuning_path_lines(1.8, 15, 1.8)


def test_ldo_body_bench_vctrl_only_without_a_level():
    with_level = rb._ldo_body(1.8, 1.14, 1.8, [], level=5)
    without = rb._ldo_body(1.8, 1.14, 1.8, [])
    assert not any(ln.startswith("vctl ") for ln in with_level)
    assert any(ln.startswith("xlpf ") for ln in with_level)
    assert "vctl VCTRL 0 dc 1.14" in without and not any(ln.startswith("xlpf ") for ln in without)
