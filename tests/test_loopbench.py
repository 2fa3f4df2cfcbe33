"""Known-answer tests of the loop bench's deck pieces (tandemrail/loopbench.py)."""
import re

import numpy as np
import pytest

from tandemrail import deck, loopbench

SUB = """
* a leaf for the node parser
.subckt lpf VDD VSS IIN VCTRL
XR1 IIN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10
XC1 IIN n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XM1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
r2 n2
+ VCTRL 1k
cw_n1 n1 VSS 1f
.ends lpf
"""


def test_internal_nodes_are_the_non_port_nets():
    assert deck.internal_nodes(SUB, "lpf") == ["n1", "n2"]


def test_internal_nodes_missing_subckt_fails():
    with pytest.raises(deck.DeckError):
        deck.internal_nodes(SUB, "ldo")


def _pwl_points(text):
    nums = [float(x) for x in re.findall(r"[-0-9.e+]+", text[4:-1])]
    return np.array(nums).reshape(-1, 2)


def test_level_schedule_thermometer_bits():
    sched = [(0.0, 3), (100e-9, 7), (200e-9, 2)]
    # bit 4 is on only at level 7 (levels above 4 turn it on)
    p = _pwl_points(deck.levels_pwl(sched, 4, 1.8))
    v = np.interp([50e-9, 150e-9, 250e-9], p[:, 0], p[:, 1])
    assert list(v) == [0.0, 1.8, 0.0]
    # bit 2 is on at levels 3 and 7, off at level 2 (which turns on bits 0 and 1 only)
    p = _pwl_points(deck.levels_pwl(sched, 2, 1.8))
    v = np.interp([50e-9, 150e-9, 250e-9], p[:, 0], p[:, 1])
    assert list(v) == [1.8, 1.8, 0.0]


def test_band_schedule_binary_bits():
    sched = [(0.0, 15), (100e-9, 6), (200e-9, 9)]
    got = []
    for bit in range(4):
        p = _pwl_points(deck.bands_pwl(sched, bit, 1.8))
        got.append(np.interp([50e-9, 150e-9, 250e-9], p[:, 0], p[:, 1]) > 0.9)
    codes = [sum(int(got[b][k]) << b for b in range(4)) for k in range(3)]
    assert codes == [15, 6, 9]


def test_ring_edges_count_a_wiggle_through_zero_once():
    f = 640e6
    t = np.linspace(0, 20e-9, 200001)
    vd = np.sin(2 * np.pi * f * t)
    # a 30 mV wiggle through zero just after each rising crossing (a pair disturbed at its edge)
    vd = vd + 0.03 * np.sin(2 * np.pi * 40e9 * t) * (np.abs(vd) < 0.05)
    edges = loopbench._ring_edges(t, 0.6 + vd / 2, 0.6 - vd / 2)
    assert len(edges) == len(measure.crossings(t, np.sin(2 * np.pi * f * t), 0.0, "rise"))
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1 / f), rel=1e-2)
    # the swapped pair's rising edges are the falling ones, half a period later
    other = loopbench._ring_edges(t, 0.6 - vd / 2, 0.6 + vd / 2)
    assert abs(other[0] - edges[0]) == pytest.approx(0.5 / f, rel=2e-2, abs=0)


def test_driven_inputs_go_through_a_buffer_sized_resistance():
    # a DC level and a one-point PWL become a DC source behind SOURCE_OHMS; a stepped PWL stays
    assert deck.driven("mode", "MODE", 1.8) == ["v_mode n_mode_src 0 dc 1.8",
                                                 "r_mode n_mode_src MODE 1500"]
    assert deck.driven("b0", "B0", "pwl(0 0)")[0] == "v_b0 n_b0_src 0 dc 0.0"
    step = "pwl(0 0 1e-07 0 1.5e-07 1.8)"
    assert deck.driven("rstb", "RSTB", step)[0] == f"v_rstb n_rstb_src 0 {step}"
    assert 1000 <= deck.SOURCE_OHMS <= 2000


def test_driven_input_refuses_a_fast_edge():
    with pytest.raises(deck.DeckError):
        deck.driven("rstb", "RSTB", "pwl(0 0 1e-07 0 1.5e-10 1.8)")
    with pytest.raises(deck.DeckError):
        deck.driven("rstb", "RSTB", "pwl(0 0 1e-07 0 1.0005e-07 1.8)")
    with pytest.raises(deck.DeckError):
        deck.schedule_pwl([(0.0, 0), (1e-7, 1)], bool, 1.8, edge=50e-12)


def test_schedule_edges_are_a_buffers():
    p = _pwl_points(deck.levels_pwl([(0.0, 0), (100e-9, 5)], 0, 1.8))
    assert p[-1, 0] - p[-2, 0] == pytest.approx(deck.EDGE_S, rel=1e-6, abs=0)


def _select_case(pulse_at, ref_at, period=1.5625e-9):
    """A select pulse (1.8 V, 0.3 ns wide) at pulse_at, ring edges every period from 0.1 ns, one
    reference edge at ref_at."""
    t = np.linspace(0, 40e-9, 400001)
    sel = np.where((t >= pulse_at) & (t < pulse_at + 0.3e-9), 1.8, 0.0)
    fb = 0.1e-9 + period * np.arange(25)
    return loopbench.first_select(t, sel, fb, np.array([ref_at]), 10e-9, 1.8, period)


def test_first_select_counts_the_ring_periods_to_the_reference():
    period = 1.5625e-9
    # the pulse takes the edge at 0.1 + 8 T; the reference edge sits 3 periods and 100 ps later
    got = _select_case(0.1e-9 + 8 * period - 0.2e-9, 0.1e-9 + 11 * period + 0.1e-9)
    assert got["fb_edge"] == pytest.approx(0.1e-9 + 8 * period)
    assert got["shift"] == 3
    assert got["phase_error"] == pytest.approx(-3 * period - 0.1e-9)
    assert got["period"] == pytest.approx(period)
    # a reference edge 2 periods earlier gives a negative shift
    got = _select_case(0.1e-9 + 8 * period - 0.2e-9, 0.1e-9 + 6 * period - 0.3e-9)
    assert got["shift"] == -2


def test_first_select_without_a_pulse_fails():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.first_select(t, np.zeros_like(t), np.array([1e-9, 2e-9]), np.array([15e-9]),
                               10e-9, 1.8, 1.5e-9)


# ------------------------------------------------------------------ the figures on a synthetic run

from pathlib import Path  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402

from tandemrail import cosim, measure  # noqa: E402

FREF = 80e6
TREF = 1 / FREF
FOUT = 8 * FREF
T_RING = 1 / FOUT
DELAY = 0.6e-9          # source edge to the multiplexer's reference pair
CLK_LAG = 35e-12        # REFP to REFCK at the logic


def _wave(t, edges):
    """A differential waveform whose rising zero crossings fall exactly on `edges`: sin(pi phi)
    with phi rising by 2 from one edge to the next."""
    phi = np.interp(t, edges, 2.0 * np.arange(len(edges)))
    return np.sin(np.pi * phi)


def _synthetic_run(tmp_path, err_judged=(5.0, -5.0), err_prev=(6.0, -6.0), n_early=14,
                   glitch=False, shift_pairing=False):
    """A closed-loop result as `loopbench.closed_loop` returns it, with known figures.

    Reference source edges from T_REF0, 138 cycles, the step after edge step_at = 106. The ring's
    feedback edge nearest each reference edge sits err ps off it (the judged 32 before the step:
    err_judged; the 32 before them: err_prev; 150 ps during acquisition). The detector decides
    early on n_early of the 32 judged edges, and the log carries each decision one clock edge
    later, as the resampling flip-flop does (shift_pairing logs it at the same edge instead, the
    wrong pairing). The supply draws 5 mA before the judged window and 2 mA in it (3.6 mW at
    1.8 V). OUT is a carrier with phase modulation beta = 0.02 at fref: -40.0 dBc sidebands. After
    the step the code ramps by +16 a cycle."""
    s = loopbench.Setup(header=Path("h"), netlist=Path("n"), run_dir=Path(tmp_path), corner="tt",
                        vdd=1.8, fref_mhz=80.0)
    step_at = 2 + s.acq_cycles + loopbench.LOCK_WINDOW
    src = loopbench.ref_step_edges(TREF, step_at, s.n_cycles - step_at, loopbench.REF_STEP)
    ref = src + DELAY
    k_step = step_at                        # the step's own edge at the multiplexer
    err = np.full(ref.size, 150.0)
    err[k_step - 32:k_step] = np.resize(err_judged, 32)
    err[k_step - 64:k_step - 32] = np.resize(err_prev, 32)
    err[k_step:] = 4.0
    fb = ((ref + err * 1e-12)[:, None] + np.arange(8)[None, :] * (np.diff(ref, append=ref[-1]
                                                                         + TREF)[:, None] / 8))
    fb = fb.ravel()
    if glitch:
        fb = np.sort(np.append(fb, ref[k_step - 5] + 20e-12))
    t = np.linspace(0, src[-1], 300001)
    ref_full = np.concatenate([ref, [ref[-1] + TREF]])
    fb_full = np.concatenate([fb, [fb[-1] + T_RING]])
    out = 0.9 + 0.9 * np.cos(2 * np.pi * FOUT * t + 0.02 * np.sin(2 * np.pi * FREF * t))
    i_sup = np.where(t < ref[k_step - 32] - 1e-9, -5e-3, -2e-3)
    v = {loopbench.REFP_V: 0.6 + 0.3 * _wave(t, ref_full), loopbench.REFN_V: np.full_like(t, 0.6),
         "v(xmdll.fbp)": 0.6 + 0.3 * _wave(t, fb_full), "v(xmdll.fbn)": np.full_like(t, 0.6),
         "v(out)": out, "i(vsup)": i_sup}
    dec = np.resize([0, 1], ref.size)
    dec[k_step - 32:k_step] = 0
    dec[k_step - 32:k_step - 33 + n_early] = 1   # n_early - 1 early from the window's start...
    dec[k_step - 1] = 1                     # ...and its last edge; a pairing one edge off reads
    dec[k_step] = 0                         #    the late step edge instead of the first: one fewer
    clk = ref + CLK_LAG
    logged = np.full(ref.size, -1)
    if shift_pairing:
        logged[:] = dec
    else:
        logged[1:] = dec[:-1]
    codes = np.full(ref.size, 100000)
    codes[:2] = -1
    # code after clock edge j is logged at edge j + 1: after the step's edge it ramps by 16
    after = np.arange(ref.size) - (k_step + 1)
    codes = np.where(after >= 0, 100000 + 16 * after, codes)
    res = {"t": t, "v": v, "clk_times": clk.tolist(), "codes": codes.tolist(),
           "early": logged.tolist(), "t_release": loopbench.default_release(s), "t_stop": src[-1],
           "src_edges": src, "step_at": step_at}
    cal = {"rel_slope_per_level": 0.0144}
    return s, res, cal


def test_figures_on_a_synthetic_run(tmp_path):
    s, res, cal = _synthetic_run(tmp_path)
    fig = loopbench.figures(s, res, cal)
    assert fig["locked"] == 1
    assert fig["sub"]["n_early"] == 14 and fig["sub"]["n_late"] == 18
    assert fig["sub"]["mean_err_ps"] == pytest.approx(5.0, abs=0.05)
    assert fig["sub"]["mean_err_prev_ps"] == pytest.approx(6.0, abs=0.05)
    assert fig["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert fig["spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert fig["code_step"].tolist() == [100000 + 16 * k for k in range(31)]
    assert fig["gain"]["hz_per_count"] == pytest.approx(0.0144 * FOUT / 16384)
    lines = loopbench.figure_lines(fig, None)
    assert lines == ["locked = 1", "spur_dbc = -40.00", "power_mw = 3.600"]
    assert loopbench.figure_lines(fig, 12.5)[-1] == "agree_pct = 12.50"
    assert loopbench.withheld(fig, 12.5) == []
    assert [ln.split()[0] for ln in loopbench.withheld(fig, None)] == ["agree_pct"]
    assert (tmp_path / "trace.json").is_file()


def test_figures_unlocked_prints_no_spur(tmp_path):
    # judged 32 settled at 5 ps, the 32 before at 9 ps: not settled (drift 4 ps)
    s, res, cal = _synthetic_run(tmp_path, err_prev=(9.0, -9.0))
    fig = loopbench.figures(s, res, cal)
    assert fig["locked"] == 0 and fig["spur_dbc"] is None
    assert fig["sub"]["drift_ps"] == pytest.approx(4.0, abs=0.05)
    # the power and the agreement are measured, but an unlocked run prints neither: the rows say
    # "locked at 640 MHz out" and "after lock"
    assert fig["power_mw"] == pytest.approx(3.6, rel=1e-3)
    lines = loopbench.figure_lines(fig, 12.5)
    assert lines == ["locked = 0"]
    why = loopbench.withheld(fig, 12.5)
    assert [ln.split()[0] for ln in why] == ["spur_dbc", "power_mw", "agree_pct"]
    assert all("did not lock" in ln for ln in why)
    # a reason is never read as a figure
    assert not any(re.match(r"^\s*\w+\s*=\s*[-+0-9.]", ln) for ln in why)


def test_figures_pair_each_decision_with_the_edge_it_judged(tmp_path):
    # 12 early in the window read right; the same log paired one edge off reads 11: unlocked
    s, res, cal = _synthetic_run(tmp_path, n_early=12)
    assert loopbench.figures(s, res, cal)["locked"] == 1
    s, res, cal = _synthetic_run(tmp_path, n_early=12, shift_pairing=True)
    fig = loopbench.figures(s, res, cal)
    assert fig["sub"]["n_early"] == 11 and fig["locked"] == 0


def test_figures_glitch_near_the_reference_fails(tmp_path):
    s, res, cal = _synthetic_run(tmp_path, glitch=True)
    with pytest.raises(measure.MeasureError, match="glitch"):
        loopbench.figures(s, res, cal)


def test_figure_lines_refuse_a_locked_run_without_a_finite_spur():
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.figure_lines({"locked": 1, "power_mw": 3.0, "spur_dbc": float("-inf")}, None)
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.figure_lines({"locked": 1, "power_mw": 3.0, "spur_dbc": None}, None)


def test_figure_lines_refuse_a_locked_run_without_a_valid_power_or_agreement():
    ok = {"locked": 1, "power_mw": 3.0, "spur_dbc": -50.0}
    assert loopbench.figure_lines(ok, 7.0) == ["locked = 1", "spur_dbc = -50.00",
                                               "power_mw = 3.000", "agree_pct = 7.00"]
    for bad in [{"power_mw": None}, {"power_mw": float("nan")}, {"power_mw": -3.0},
                {"power_mw": 0.0}]:
        with pytest.raises(loopbench.LoopBenchError):
            loopbench.figure_lines({**ok, **bad}, 7.0)
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.figure_lines(ok, float("inf"))
    # a garbled lock flag is no figure
    for flag in (2, -1):
        with pytest.raises(loopbench.LoopBenchError):
            loopbench.figure_lines({**ok, "locked": flag}, 7.0)


def test_an_unlocked_run_prints_locked_alone_whatever_else_it_measured():
    # a miss (no power, no spur measured) and an unlocked run with every number present alike
    for fig in ({"locked": 0}, {"locked": 0, "power_mw": 6.9, "spur_dbc": -55.0}):
        assert loopbench.figure_lines(fig, 7.14) == ["locked = 0"]
        assert len(loopbench.withheld(fig, 7.14)) == 3


# ------------------------------------------------------------------------------ the reference step

def test_reference_step_edges_and_source():
    e = loopbench.ref_step_edges(TREF, 4, 3, 1e-3, t0=2e-9)
    assert e.size == 8
    assert np.allclose(np.diff(e)[:4], TREF, rtol=0, atol=1e-18)
    assert np.allclose(np.diff(e)[4:], TREF / 1.001, rtol=0, atol=1e-18)   # frequency up 0.1 %
    lines = loopbench.ref_step_source(1.8, e)
    assert lines[1].endswith("sky130_fd_sc_hd__clkbuf_2")                 # through the kit cell
    p = _pwl_points(lines[0][lines[0].index("pwl("):])
    assert np.all(np.diff(p[:, 0]) >= 0)
    rises = p[1:][(np.diff(p[:, 1]) > 0)]
    assert np.allclose(rises[:, 0] - loopbench.EDGE, e[:-1], atol=1e-15)   # 100 ps edges


def test_step_index_and_code_after_step():
    src = loopbench.ref_step_edges(TREF, 10, 40, 1e-3)
    ref = src + DELAY
    k = loopbench.step_index(ref, src[10], TREF)
    assert k == 10
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.step_index(ref[:10], src[10], TREF)
    clk = ref + CLK_LAG
    codes = [-1, -1] + [500 + 3 * j for j in range(len(ref) - 2)]
    got = loopbench.code_after_step(clk, codes, ref[10], TREF, n=30)
    # the code after the step edge's clock edge (index 10) is logged at index 11
    assert got.tolist() == [500 + 3 * (11 - 2 + k) for k in range(31)]
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.code_after_step(clk[:30], codes[:30], ref[10], TREF, n=30)   # too short
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.code_after_step(clk, codes, ref[10] + TREF / 2, TREF, n=30)  # no clock edge


# --------------------------------------------------------------------- calibration's decisions

def test_select_errors_take_the_covered_edge():
    fb = 1e-9 + T_RING * np.arange(40)
    ref = np.array([fb[8] + 30e-12, fb[16] + 30e-12])
    # pulses just before ring edges 8 and 16: -30 ps each
    got = loopbench.select_errors(np.array([fb[8] - 0.2e-9, fb[16] - 0.2e-9]), fb, ref)
    assert np.allclose(got, -30e-12, atol=1e-18)
    # pulses one ring period late cover edges 9 and 17: a period later
    got = loopbench.select_errors(np.array([fb[9] - 0.2e-9, fb[17] - 0.2e-9]), fb, ref)
    assert np.allclose(got, T_RING - 30e-12, atol=1e-18)


def test_sim_stats_read_and_missing():
    text = ("Total analysis time (seconds) = 12.5\nTransient iterations = 2000\n"
            "Transient timepoints = 1000\nAccepted timepoints = 900\nRejected timepoints = 100\n"
            "Transient analysis time = 12.25\n")
    got = loopbench.sim_stats(text)
    assert got == {"accepted": 900, "rejected": 100, "iterations": 2000, "tran_s": 12.25}
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.sim_stats(text.replace("Rejected timepoints = 100\n", ""))


# ------------------------------------------------------------------------- the logic's trace file

def _run_start_top(tmp_path, preset, k, band, cycles=120, fine=None, run_at=0, run_len=0,
                   late_run=0, dac=False):
    """Compile the loop's d_cosim top (cosim.compile_rtl: mdll_ctrl under
    tandemrail/sv/ctrl_start.sv, the bypass and overrides) with tests/cases/tb_start_drive.sv as
    a second root and run it (early held at 1 for run_len cycles from run_at; late_run: the
    driver's +late_run); returns (the log's edges, the top's outputs printed at 1 ns)."""
    exe = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if exe is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH: this test needs it")
    log = tmp_path / "ctrl_log.txt"
    out = tmp_path / "tb.vvp"
    cases = Path(__file__).resolve().parent / "cases"
    params = cosim.ctrl_params(preset, k, band, fine)
    cmd = [exe, "-g2012", "-s", cosim.TOP, "-s", "tb_start_drive", "-o", str(out),
           f'-DMDLL_CTRL_LOG="{log}"', *[f"-P{cosim.TOP}.{n}={v}" for n, v in params.items()],
           *[str(cosim.RTL / f) for f in cosim.RTL_FILES],
           *[str(cosim.SV / f) for f in cosim.BENCH_FILES], str(cases / "tb_start_drive.sv")]
    subprocess.run(cmd, check=True, capture_output=True, timeout=120)
    args = [f"+cycles={cycles}", f"+run_at={run_at}", f"+run_len={run_len}",
            f"+late_run={late_run}"] + (["+dac"] if dac else [])
    run = subprocess.run([vvp, "-n", str(out), *args], check=True, capture_output=True,
                         text=True, timeout=120, cwd=tmp_path)
    start = [ln.split()[1:] for ln in run.stdout.splitlines() if ln.startswith("start ")]
    if dac:
        start = [(float(ln.split()[1]) * 1e-12, ln.split()[2].count("1"))   # %t in ps
                 for ln in run.stdout.splitlines() if ln.startswith("dac ")]
    return cosim.read_code(log), start


def _replay_bypass_log(edges, a0, preset, k):
    """model.LoopLogic on the log's decisions from the second edge after the entry into S_ACQ
    (log line a0), its modulator stepped from the release at the preset: every later line's code,
    level, fine code, gear and state must be the copy's (bit for bit). Returns the copy."""
    from tandemrail import model
    pkg = model.read_pkg(cosim.RTL / "mdll_pkg.sv")
    logic = model.LoopLogic(preset, k, pkg, model.FinePath(pkg["FINE_S1"], pkg["FINE_S2"],
                                                           pkg["FINE_GAIN"], x0=preset >> 4))
    logic.dsm.step(preset)
    logic.dsm.step(preset)
    for j in range(a0 + 1, len(edges) - 1):
        level, fine = logic.edge(edges[j].early)
        e = edges[j + 1]
        assert (e.code, e.level, e.fine, e.gear, e.state) == (logic.code, level, fine, logic.gear,
                                                             logic.state), j
    return logic


def test_read_code_of_a_real_icarus_log(tmp_path):
    preset, k, band = cosim.preset_for_level(5.35), 14, 3
    edges, start = _run_start_top(tmp_path, preset, k, band)
    assert len(edges) == 3 + 120
    # before the first edge: x under d_cosim; Icarus alone takes rst_n's start at 0 as a reset
    assert edges[0].code in (-1, preset)
    assert all(abs(b.time - a.time - 10e-9) < 1e-15 for a, b in zip(edges, edges[1:]))
    # before the first clock edge the top holds the DAC at the preset's level (5) and fine at 64
    assert start == [["00000000011111", "1000000"]]
    # the bypass: S_ACQ within a few edges of the release, then S_TRACK; the code held at the
    # preset through the blanking, then LoopLogic's (bit for bit: code, level, fine, gear) from
    # the second edge after the entry, its modulator stepped from the release at the preset
    states = [e.state for e in edges]
    a0 = states.index(cosim.STATES["S_ACQ"])
    assert 4 <= a0 <= 7 and cosim.STATES["S_TRACK"] in states
    logic = _replay_bypass_log(edges, a0, preset, k)
    assert logic.reacquisitions == 0
    assert {e.early for e in edges[a0:]} == {0, 1}
    # the steps follow the gear (cosim.gear_steps) from the same start: the blanking's
    # ACQ_BLANK edges at 0, then K << 2 at the first that steps
    codes = [e.code for e in edges]
    steps = cosim.gear_steps([e.early for e in edges[a0 + 1:]], k)
    first = a0 + 1 + cosim.acq_constants()[2]
    assert codes[a0:first + 1] == [preset] * (first + 1 - a0)
    assert abs(codes[first + 1] - codes[first]) == k << cosim.acq_constants()[0]
    for j, (a, b) in enumerate(zip(edges[a0 + 1:], edges[a0 + 2:])):
        assert b.code - a.code == (-steps[j] if a.early == 1 else steps[j]), j


def test_real_icarus_log_across_a_reacquisition(tmp_path):
    """The same top with early held at 1 for 45 cycles once the loop tracks: lockdet's run, and
    mdll_ctrl re-enters S_ACQ from its present code (5 -> 4, the gear back at ACQ_SHIFT, no load
    of the preset, no blanking), then S_TRACK again; LoopLogic and cosim.gear_steps follow the
    log bit for bit (code, level, fine, gear, state) across it."""
    from tandemrail import model
    preset, k, band = cosim.preset_for_level(5.35), 14, 3
    pkg = model.read_pkg(cosim.RTL / "mdll_pkg.sv")
    shift, run = pkg["ACQ_SHIFT"], pkg["LOL_RUN_CYCLES"]
    edges, _ = _run_start_top(tmp_path, preset, k, band, cycles=240, run_at=70, run_len=45)
    states = [e.state for e in edges]
    a0 = states.index(cosim.STATES["S_ACQ"])
    t0 = states.index(cosim.STATES["S_TRACK"])
    assert t0 < a0 + 3 + 70, "the loop did not track before the run"
    # the re-entry: the first S_ACQ after tracking, the gear back up, the code going on
    r0 = next(j for j in range(t0, len(edges)) if states[j] == cosim.STATES["S_ACQ"])
    assert states[r0 - 1] == cosim.STATES["S_TRACK"] and edges[r0].gear == shift
    codes = [e.code for e in edges]
    assert preset not in codes[r0 - 3:r0 + 20]
    assert all(abs(b - a) in (k, k << 1, k << 2) for a, b in zip(codes[r0 - 3:], codes[r0 - 2:]))
    assert cosim.STATES["S_TRACK"] in states[r0:]
    # the re-entry comes two edges after the run's last needed decision: the run counted from
    # the release's edge 70 + 3 (the two synchroniser edges and the entry's), its 32nd equal
    # decision, lockdet's pulse, then seq
    logic = _replay_bypass_log(edges, a0, preset, k)
    assert logic.reacquisitions == 1 and not logic.clamped
    steps = cosim.gear_steps([e.early for e in edges[a0 + 1:]], k)
    for j, (a, b) in enumerate(zip(edges[a0 + 1:], edges[a0 + 2:])):
        assert b.code - a.code == (-steps[j] if a.early == 1 else steps[j]), j
    # the run of equal decisions that the log shows before the re-entry is LOL_RUN_CYCLES long
    # at least: early at 1 from the run's start to the edge that registered lockdet's pulse
    ones = 0
    for e in edges[r0 - 3::-1]:
        if e.early != 1:
            break
        ones += 1
    assert ones >= run


def test_ctrl_params_are_the_bypass_and_the_overrides():
    got = cosim.ctrl_params(97668, 11, 3)
    assert got == {"BYPASS": 1, "BAND_OVR_EN": 1, "BAND_OVR": 3, "K_OVR_EN": 1, "K_OVR": 11,
                   "PRESET_OVR_EN": 1, "PRESET_OVR": 97668}
    assert cosim.ctrl_params(97668, 0, 3)["K_OVR"] == 0           # the held deck: no step
    fine = cosim.ctrl_params(97668, 11, 3, {"en": 1, "s1": 2, "s2": 4, "gain": 200})
    assert (fine["FINE_EN"], fine["FINE_S1"], fine["FINE_S2"], fine["FINE_GAIN"]) == (1, 2, 4, 200)
    for bad in [(1 << 18, 11, 3), (-1, 11, 3), (97668, 128, 3), (97668, 11, 16)]:
        with pytest.raises(ValueError):
            cosim.ctrl_params(*bad)
    for fine in [{"s1": 8}, {"gain": 256}, {"shift": 1}]:
        with pytest.raises(ValueError):
            cosim.ctrl_params(97668, 11, 3, fine)


def _write(tmp_path, text):
    p = tmp_path / "code.txt"
    p.write_text(text)
    return p


def test_read_code_truncated_or_malformed_fails(tmp_path):
    good = ("5.0000 x x 0 x x x\n15.0000 114688 7 1 64 2 4\n"
            "25.0000 114672 7 0 61 2 4\n")
    got = cosim.read_code(_write(tmp_path, good))
    assert [(e.code, e.level, e.early, e.fine, e.gear, e.state) for e in got] == [
        (-1, -1, 0, -1, -1, -1), (114688, 7, 1, 64, 2, 4), (114672, 7, 0, 61, 2, 4)]
    assert got[1].time == pytest.approx(15e-9)
    for bad in [good[:-1],                                   # the last line cut (no line end)
                good + "35.0000 114688\n",                  # a line of two fields
                good + "35.0000 114688 7 1\n",              # a line of four fields (a log of another logic)
                good.replace("114672", "11a672"),           # a field that is not a number
                good.replace("25.0000", "2q.0000"),
                good.replace("25.0000", "15.0000"),         # time does not increase
                "",                                          # nothing logged
                "\n\n"]:
        with pytest.raises(cosim.TraceError):
            cosim.read_code(_write(tmp_path, bad))
    with pytest.raises(cosim.TraceError):
        cosim.read_code(tmp_path / "nosuch.txt")


# ------------------------------------------------------------------- no bare source on an IP pin

IP_INPUTS = {"REF", "MODE", "RSTB", "LDOEN", "BIASEN", *(f"B{k}" for k in range(4)),
             *(f"T{i}" for i in range(14)), *(f"F{k}" for k in range(7))}


def _source_nodes(lines):
    """The nodes that a voltage source or a bridge drives directly."""
    out = set()
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0].lower() == "v":
            out.update(tok[1:3])
        if tok and tok[0][0].lower() == "a":
            out.update(re.findall(r"[\w.]+", " ".join(tok[1:-1])))
    return out


def _check_inputs(lines):
    bare = IP_INPUTS & _source_nodes(lines)
    assert not bare, f"a bare source on {sorted(bare)}"
    # each IP input is reached by a deck.driven resistor or a kit cell's output
    for pin in IP_INPUTS:
        assert any(ln.split()[0].lower().startswith(("r_", "x")) and pin in ln.split()[1:-1]
                   for ln in lines if ln.split()), pin
    assert any(ln.endswith(" REF sky130_fd_sc_hd__clkbuf_2") for ln in lines)


def test_open_loop_deck_drives_every_input_through_a_buffer_or_resistance(tmp_path):
    s = loopbench.Setup(header=Path("h"), netlist=Path("n"), run_dir=tmp_path, corner="tt",
                        vdd=1.8, fref_mhz=80.0)
    _check_inputs(loopbench.open_loop_body(s, [(0.0, 15), (1e-7, 3)], [(0.0, 7)]))


@pytest.mark.parametrize("stepped", [False, True])
def test_loop_deck_drives_every_input_through_a_buffer_or_resistance(tmp_path, stepped):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not on PATH: the loop deck's filter needs it")
    s = loopbench.Setup(header=Path("h"), netlist=Path("n"), run_dir=tmp_path, corner="tt",
                        vdd=1.8, fref_mhz=80.0)
    cal = {"level": 5.0, "band": 3, "preset_v": {"xmdll.vctrl": 1.1}}
    src = loopbench.ref_step_edges(TREF, 4, 4, 1e-3) if stepped else None
    lines, cos = loopbench.loop_body(s, cal, "t", 1, 16, 20e-9, src)
    _check_inputs(lines)
    # T0..T13 come from the controller's kit buffers
    for i in range(14):
        assert any(ln.startswith(f"xdlf_t_buf{i} ") and ln.endswith("sky130_fd_sc_hd__buf_2")
                   and f" T{i} " in ln for ln in lines), i
    # mdll_ctrl with the bypass and the calibration's band, K and preset; DIVOUT into DIV
    assert cos.params["BYPASS"] == 1 and cos.params["BAND_OVR"] == 3
    assert cos.params["K_OVR"] == 16 and cos.params["PRESET_OVR"] == 5 * 16384
    core = next(ln for ln in lines if ln.startswith("adlf_t_in "))
    assert core.split("[")[1].split("]")[0].split() == ["REFCK", "RSTN", "EARLY", "DIVOUT", "0"]


# ------------------------------------------------------------------ calibration pieces

def test_initial_state_continues_a_running_ring_or_kicks_it():
    kick = deck.ring_kick()
    assert loopbench.initial_state(None) == kick
    tuning = {"xmdll.vctrl": 1.1, "xmdll.vddr": 1.05}
    lines = loopbench.initial_state(tuning)
    assert lines[0] == ".ic v(xmdll.vctrl)=1.10000 v(xmdll.vddr)=1.05000" and lines[1:] == kick
    ring = {f"n{i}": 0.1 * i for i in range(8)} | {"xmdll.fbp": 0.2}
    lines = loopbench.initial_state(ring)
    assert lines[0].startswith(".ic ") and lines[1].startswith("+ ") and len(lines) == 2
    assert all(ln not in lines for ln in kick)
    assert " ".join(lines).count("=") == 9


def test_end_state_takes_the_last_point():
    vec = {"v(a)": np.array([0.0, 0.5, 0.7]), "v(b)": np.array([1.0, 1.1, 1.2])}
    assert loopbench.end_state(vec, ["b", "a"]) == {"b": 1.2, "a": 0.7}
    with pytest.raises(KeyError):
        loopbench.end_state(vec, ["c"])


def test_scan_order_ends_near_the_usual_band():
    for fout in (400e6, 640e6):
        order = loopbench.scan_bands(fout)
        assert sorted(order) == [0, 5, 10, 15]
    assert loopbench.scan_bands(640e6)[-1] == 5 and loopbench.scan_bands(400e6)[-1] == 10


def test_near_level_is_the_nominal_guess_two_or_more_from_the_scans():
    f7 = 600e6
    # 640 MHz from 600 MHz at 1.4 % a level: 7 + 4.64 -> 12 (clamped to 12 at most)
    assert loopbench.near_level(640e6, f7) == 12
    assert loopbench.near_level(600e6 * 1.014 ** 3.4, f7) == 10
    assert loopbench.near_level(600e6 * 1.014 ** -4.6, f7) == 2
    # within one level of the scan's: pushed two levels away, on the target's side
    assert loopbench.near_level(600e6 * 1.014 ** 0.3, f7) == 9
    assert loopbench.near_level(600e6 * 1.014 ** -0.3, f7) == 5
    assert loopbench.near_level(600e6 * 1.014 ** -1.2, f7) == 5
    assert loopbench.near_level(600e6 * 1.014 ** -30, f7) == 2


def test_trim_step_is_the_logics_rule():
    from tandemrail import model
    pkg = model.read_pkg(loopbench.ROOT / "rtl" / "mdll_pkg.sv")
    fref = 80e6
    # 1.4 % a level, 640 MHz at level 5.2 of band 3
    f_near, near, rel = 640e6 * 1.014 ** (-0.2), 5, 0.014
    got = loopbench.trim_step(3, f_near, near, rel, fref)
    win = pkg["TRIM_WINDOW_CYCLES"]
    lo, hi = pkg["TRIM_LO_LEVEL"], pkg["TRIM_HI_LEVEL"]
    c_lo = int(np.floor(win * f_near * 1.014 ** (lo - near) / (8 * fref) + 1e-9))
    c_hi = int(np.floor(win * f_near * 1.014 ** (hi - near) / (8 * fref) + 1e-9))
    assert (got["c_lo"], got["c_hi"]) == (c_lo, c_hi) and not got["fail"]
    table = np.tile(f_near * 1.014 ** (np.arange(model.N_LEVELS) - near), (model.N_BANDS, 1))
    assert got == model.gain_trim(model.DcoTable(table), 3, fref, pkg)
    # twice the slope: about half the step
    steep = loopbench.trim_step(3, f_near, near, 2 * rel, fref)
    assert steep["k"] <= (got["k"] + 1) // 2 + 1 and steep["c_hi"] - steep["c_lo"] > \
        got["c_hi"] - got["c_lo"]
    # a ring that cannot reach 8 x fref in that band fails
    assert loopbench.trim_step(3, 2 * f_near, near, rel, fref)["fail"]


def test_check_select_once_a_reference_cycle():
    tref = 12.5e-9
    good = 30e-9 + tref * np.arange(12) + np.resize([0.0, 3e-12, -2e-12], 12)
    loopbench.check_select(good, tref)
    # the first interval (set by the release) may be anything
    loopbench.check_select(np.concatenate([[good[0] - 7e-9], good]), tref)
    # pulses on five consecutive ring edges (1.7 ns apart) are a miss
    bad = np.sort(np.concatenate([good, good[5] + 1.7e-9 * np.arange(1, 5)]))
    with pytest.raises(loopbench.DesignMiss, match="once a reference cycle"):
        loopbench.check_select(bad, tref)
    # a missing pulse (two periods apart) too
    with pytest.raises(loopbench.DesignMiss):
        loopbench.check_select(np.delete(good, 6), tref)
    with pytest.raises(loopbench.DesignMiss):
        loopbench.check_select(good[:2], tref)


DC = {5: {"xmdll.vctrl": 1.100, "xmdll.vddr": 1.098, "xmdll.xldo.vg": 0.700},
      6: {"xmdll.vctrl": 1.110, "xmdll.vddr": 1.106, "xmdll.xldo.vg": 0.705},
      7: {"xmdll.vctrl": 1.120, "xmdll.vddr": 1.114, "xmdll.xldo.vg": 0.712}}


def test_dc_at_interpolates_between_whole_levels():
    assert loopbench.dc_at(DC, 6.0) == DC[6]
    got = loopbench.dc_at(DC, 6.25)
    assert got["xmdll.vctrl"] == pytest.approx(1.1125)
    assert got["xmdll.xldo.vg"] == pytest.approx(0.70675)
    assert loopbench.dc_at(DC, 7.0) == pytest.approx(DC[7])
    for bad in (4.99, 7.01):
        with pytest.raises(loopbench.LoopBenchError):
            loopbench.dc_at(DC, bad)


def test_move_tuning_takes_slow_nodes_from_dc_and_moves_the_rest_by_their_change():
    # a running ring settled at level 5: VCTRL at its DC value, VDDR 3 mV above it (the load)
    at5 = {"xmdll.vctrl": 1.100, "xmdll.vddr": 1.101, "xmdll.xldo.vg": 0.650, "xmdll.fbp": 0.3}
    moved = loopbench.move_tuning(at5, 5, 6.5, DC, ["xmdll.vctrl"])
    assert moved["xmdll.vctrl"] == pytest.approx(1.115)            # DC at 6.5 outright
    assert moved["xmdll.vddr"] == pytest.approx(1.101 + 0.012)     # its DC change, 1.098 -> 1.110
    assert moved["xmdll.xldo.vg"] == pytest.approx(0.650 + 0.0085)
    assert moved["xmdll.fbp"] == 0.3          # the ring's own nets are left as they are
    assert at5["xmdll.vctrl"] == 1.100        # the state given is not changed
    # a slow node off its DC value (a deck not yet settled) is put on it; the move is reversible
    off = dict(at5, **{"xmdll.vctrl": 1.097})
    assert loopbench.move_tuning(off, 5, 5, DC, ["xmdll.vctrl"])["xmdll.vctrl"] == 1.100
    back = loopbench.move_tuning(moved, 6.5, 5, DC, ["xmdll.vctrl"])
    assert back == pytest.approx(at5)
    # the sign: a higher level raises VDDR, a lower one lowers it
    assert loopbench.move_tuning(at5, 5, 7, DC, [])["xmdll.vddr"] > at5["xmdll.vddr"]
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.move_tuning({"xmdll.vctrl": 1.1}, 5, 6, DC, [])    # a state without VDDR


def test_check_dc_refuses_a_table_that_does_not_rise_or_is_garbled():
    loopbench.check_dc(DC)
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.check_dc({5: DC[5]})                                 # one level
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.check_dc({5: DC[7], 6: DC[6], 7: DC[5]})             # VCTRL falling
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.check_dc({5: DC[5], 6: {"xmdll.vctrl": 1.11}})       # unequal nodes
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.check_dc({5: DC[5], 6: dict(DC[6], **{"xmdll.vctrl": float("nan")})})


def test_tuning_circuit_keeps_mdlls_tuning_path_and_its_names():
    parents = deck.parents_text()
    sub, kept = loopbench.tuning_circuit(parents)
    assert sub[0].split()[:2] == [".subckt", "mdll_tuning"] and sub[-1] == ".ends mdll_tuning"
    cells = [ln.split()[-1] for ln in sub[1:-2]]
    assert {"bias", "idac", "lpf", "ldo"} <= set(cells) and "xro" not in cells
    insts = [ln.split()[0] for ln in sub[1:-2]]
    assert {"xidac", "xlpf", "xldo"} <= set(insts)          # so that xmdll.xldo.vcf reads alike
    assert sub[-2].startswith("rringload VDDR VSS ")
    assert "VDDR" not in kept and "REF" not in kept and "T0" in kept and "LDOEN" in kept
    # a mdll without a regulator has no tuning path to solve
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.tuning_circuit(re_drop(parents, " ldo"))


def re_drop(text, cell):
    return "\n".join(ln for ln in text.splitlines() if not ln.rstrip().endswith(cell))


def test_slow_nodes_are_the_load_independent_tuning_nodes(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(SUB + "\n.subckt ldo VDD VSS NBIAS VCTRL EN VDDR\nr1 VCTRL vcf1 1k\n"
                   "r2 vcf1 vcf 1k\nr3 pbc pcas 1k\nm1 vg vcf VDDR VSS n w=1 l=1\n.ends ldo\n")
    s = loopbench.Setup(header=Path("h"), netlist=net, run_dir=tmp_path, corner="tt", vdd=1.8,
                        fref_mhz=80.0)
    slow = loopbench.slow_nodes(s)
    assert slow == ["xmdll.idac", "xmdll.vctrl", "xmdll.xlpf.n1", "xmdll.xlpf.n2",
                    "xmdll.xldo.vcf1", "xmdll.xldo.vcf"]
    assert "xmdll.vddr" not in slow and "xmdll.xldo.vg" not in slow
    assert "xmdll.xldo.pcas" not in slow     # a running ring holds it off its DC value


def _ring_record(f_of_t, t_stop, n=200001):
    """A running ring's feedback pair whose frequency follows f_of_t (Hz, of t in s)."""
    t = np.linspace(0.0, t_stop, n)
    f = f_of_t(t)
    ph = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    vd = np.sin(2 * np.pi * ph)
    return t, {"v(xmdll.fbp)": 0.6 + vd / 2, "v(xmdll.fbn)": 0.6 - vd / 2,
               "v(xmdll.vddr)": np.full_like(t, 1.14)}


def test_settle_reads_the_asymptote_and_continues_a_deck_still_moving(tmp_path, monkeypatch):
    s = loopbench.Setup(header=Path("h"), netlist=Path("n"), run_dir=tmp_path, corner="tt",
                        vdd=1.8, fref_mhz=80.0)
    calls = []

    def fake(s_, tag, bands, levels, t_stop, nodes, f_max, steps, preset=None):
        # a ring 2 % slow recovering with tau = 80 ns over the first deck; each continuation
        # carries on from where the one before left off
        t0 = sum(c[1] for c in calls)
        calls.append((tag, t_stop))
        return _ring_record(lambda t: 640e6 * (1 - 0.02 * np.exp(-(t + t0) / 80e-9)), t_stop)

    monkeypatch.setattr(loopbench, "_open_loop", fake)
    got = loopbench._settle(s, "calib_slope_3", 3, 5, {}, ["xmdll.vddr"], 200e-9,
                            loopbench.SETTLE_TOL)
    # 200 ns ends 0.16 % off: not settled (no reading is extrapolated); the 160 ns continuation
    # ends 0.02 % off: read at the asymptote, not at the record's end
    assert [c[0] for c in calls] == ["calib_slope_3", "calib_slope_3_more1"]
    assert got["f"] == pytest.approx(640e6, rel=5e-5)
    assert got["fit"]["offset_end_rel"] < 0
    assert got["deck"] == "calib_slope_3_more1"
    assert got["end"] == {"xmdll.vddr": pytest.approx(1.14)}
    # a ring that never settles within the continuations is an error, not a figure
    calls.clear()
    monkeypatch.setattr(loopbench, "_open_loop", lambda *a, **k: _ring_record(
        lambda t: 640e6 * (1 - 0.05 * np.exp(-t / 3e-6)), a[4]))
    with pytest.raises(loopbench.LoopBenchError, match="did not settle"):
        loopbench._settle(s, "calib_slope_3", 3, 5, {}, ["xmdll.vddr"], 200e-9,
                          loopbench.SETTLE_TOL)


def test_state_nodes_hold_the_select_line_and_the_divider(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(SUB + "\n.subckt ldo VDD VSS NBIAS VCTRL EN VDDR\nr1 VCTRL vcf1 1k\n"
                   "r2 vcf1 vcf 1k\n.ends ldo\n"
                   ".subckt bank X VSS B0 B1 B2 B3\nr1 X n0 1k\nr2 n0 VSS 1k\n.ends bank\n"
                   ".subckt sel VDD VSS DIV CKTAP MODE SEL SELB CKTAPB\nr1 DIV q1 1k\n"
                   "r2 q1 SEL 1k\n.ends sel\n"
                   ".subckt div8 VDD VSS CK RSTB DIV CKB\nr1 CK ck1 1k\nr2 ck1 DIV 1k\n"
                   ".ends div8\n")
    s = loopbench.Setup(header=Path("h"), netlist=net, run_dir=tmp_path, corner="tt", vdd=1.8,
                        fref_mhz=80.0)
    nodes = loopbench.state_nodes(s)
    # the select line and the divider (the multiplexer passed the reference pair at a deck's
    # start while sel's latches sat at their operating point: docs/runs/loop.md run 55)
    for n in ("xmdll.xro.sel", "xmdll.xro.selb", "divout", "xmdll.xro.xsel.q1",
              "xmdll.xro.xdiv8.ck1"):
        assert n in nodes, n
    # the ring, its banks and the tuning path as before; no node twice
    assert {"xmdll.fbp", "xmdll.xro.xbk_mp.n0", "xmdll.vctrl", "xmdll.xldo.vcf"} <= set(nodes)
    assert len(nodes) == len(set(nodes))


SELECT_NETLIST = (SUB + "\n.subckt ldo VDD VSS NBIAS VCTRL EN VDDR\nr1 VCTRL vcf1 1k\n"
                  "r2 vcf1 vcf 1k\n.ends ldo\n"
                  ".subckt sel VDD VSS DIV CKTAP MODE SEL SELB CKTAPB\nr1 DIV q1 1k\n"
                  "r2 q1 SEL 1k\n.ends sel\n"
                  ".subckt div8 VDD VSS CK RSTB DIV CKB\nr1 CK ck1 1k\nr2 ck1 DIV 1k\n"
                  ".ends div8\n")


def test_select_nodes_are_the_select_line_the_divider_and_their_latches(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(SELECT_NETLIST)
    s = loopbench.Setup(header=Path("h"), netlist=net, run_dir=tmp_path, corner="tt", vdd=1.8,
                        fref_mhz=80.0)
    assert loopbench.select_nodes(s) == ["xmdll.xro.sel", "xmdll.xro.selb", "divout",
                                         "xmdll.xro.xsel.q1", "xmdll.xro.xdiv8.ck1"]


def test_start_top_gives_the_dac_the_presets_mean_until_the_controllers_modulator_runs(tmp_path):
    # the top's first-order modulator of the preset from the first edge, where mdll_ctrl holds
    # its modulator at the whole level 5 in reset (docs/failures/85); then mdll_ctrl's own DAC
    preset = cosim.preset_for_level(5.411)
    edges, dac = _run_start_top(tmp_path, preset, 0, 3, cycles=40, dac=True)
    # dac: (time of a falling edge, DAC level); the tb's rising edges at 5, 15, ... ns; the log's
    # edges give mdll_ctrl's level and state as they stood before each rising edge
    own = {round(e.time * 1e9): e.level for e in edges if e.level >= 0}
    by_rise = [(round(t * 1e9) - 5, lv) for t, lv in dac]      # the rising edge before each
    # mdll_ctrl enters S_ACQ at the edge at which its modulator takes its first step
    first_run = min(round(e.time * 1e9) for e in edges
                    if e.state == cosim.STATES["S_ACQ"]) - 10
    pre = [lv for t, lv in by_rise if t < first_run]
    assert len(pre) >= 5 and set(pre) == {5, 6}
    assert sum(pre) / len(pre) == pytest.approx(5.411, abs=0.5 / len(pre))
    # from there on the top passes mdll_ctrl's own level
    after = [(t, lv) for t, lv in by_rise if t >= first_run and t + 10 in own]
    assert len(after) > 20 and all(lv == own[t + 10] for t, lv in after)
def test_a_deck_whose_operating_point_fell_back_fails():
    ok = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    fell = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")
    loopbench.check_op(ok, "calib_scan")
    with pytest.raises(loopbench.LoopBenchError, match="did not converge"):
        loopbench.check_op(fell, "calib_scan")



def test_the_scans_known_start_names_nets_of_the_netlist():
    """calib_op holds bench osc's START_LATCH: the names must resolve and name nets of the
    leaf blocks that the loop bench simulates (a name missing here fails the scan's start)."""
    latch = loopbench.START_LATCH
    assert latch and all(v in (0, 1) for _, v in latch)
    text = "\n".join(p.read_text() for p in (loopbench.ROOT / "circuits").glob("*.spice"))
    for node, _ in latch:
        inst, net = node.split(".")[-2], node.split(".")[-1]
        cell = {"xsel": "sel", "xdiv8": "div8", "xob": "outbuf"}[inst]
        assert net in loopbench.internal_nodes(text, cell), node
    assert loopbench.START_OP_TRAN.startswith("tran ")


def test_realigned_and_settle_decks_share_one_step_at_both_references(tmp_path):
    # the step is steps_loop a cycle of 640 MHz at 50 and 80 MHz alike: a 400 MHz ring gets more
    # steps a cycle (56), not 71 ps steps
    steps = {}
    for fref in (50.0, 80.0):
        s = loopbench.Setup(header=Path("h"), netlist=Path("n"), run_dir=tmp_path, corner="tt",
                            vdd=1.8, fref_mhz=fref)
        steps[fref] = 1.0 / s.loop_f_step / s.steps_loop
    assert steps[50.0] == steps[80.0]
    assert steps[80.0] * 1e12 == pytest.approx(1e12 / 640e6 / 35, abs=1e-9)
    assert 1.0 / (400e6 * steps[50.0]) == pytest.approx(56.0, abs=0.01)


def _ascii_raw(path, t, vecs):
    """A transient raw file in ngspice's ASCII layout: time and the named vectors."""
    names = ["time"] + list(vecs)
    lines = ["Title: a bench deck", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    lines.append("Values:")
    for i, x in enumerate(t):
        lines.append(f" {i}\t{x:.15e}")
        lines += [f"\t{vecs[n][i]:.15e}" for n in vecs]
    path.write_text("\n".join(lines) + "\n")


def test_a_transient_deck_that_stops_early_fails(tmp_path, monkeypatch):
    """loopbench's transient decks (`_transient`: every calibration and loop deck) read their raw
    file with the deck's stop time: one whose time reaches the stop time (or falls short by 0.5 %
    of its last step) is read, one that ends three steps, one step or 2 % of a step before it is
    refused."""
    s = loopbench.Setup(header=tmp_path / "h", netlist=tmp_path / "n", run_dir=tmp_path,
                        corner="tt", vdd=1.8, fref_mhz=80.0)
    log = ("Transient iterations = 20\nAccepted timepoints = 9\nRejected timepoints = 0\n"
           "Transient analysis time = 0.1\n")
    t_stop = 1.23456e-9
    ends = {}

    def fake_run(s_, deck_path):
        assert f" {t_stop:.6g} 0 " in deck_path.read_text()      # the stop as the deck writes it
        t = np.linspace(0.0, ends[deck_path.stem], 10)
        _ascii_raw(tmp_path / f"{deck_path.stem}.raw", t, {"v(a)": np.sin(t * 1e9)})
        return log, 1.0, 1.0

    monkeypatch.setattr(loopbench, "_run_timed", fake_run)
    step = t_stop / 9
    ends["full"] = t_stop
    t, v = loopbench._transient(s, "full", "t", [], ["v(a)"], 1e-12, t_stop)
    assert t[-1] == pytest.approx(t_stop, rel=1e-12, abs=0) and "v(a)" in v
    ends["near"] = t_stop - 0.005 * step                    # within 1 % of the last step
    loopbench._transient(s, "near", "t", [], ["v(a)"], 1e-12, t_stop)
    for tag, end in (("short3", t_stop - 3 * step), ("short1", t_stop - step),
                     ("short_2pct", t_stop - 0.02 * step)):
        ends[tag] = end
        with pytest.raises(loopbench.rawfile.RawFileError, match="before its stop time"):
            loopbench._transient(s, tag, "t", [], ["v(a)"], 1e-12, t_stop)


# ------------------------------------------------------------- the acquisition study (acqstudy)

from tandemrail import acqstudy, model  # noqa: E402


def _lock_record(n_acq=100, n_lock=200, late_ps=200.0, dither_ps=2.0):
    """n_acq cycles 200 ps late (decided late: one of them in the 64 fails the rule), then a
    dither of +-2 ps (late, early, ...)."""
    e = [late_ps * 1e-12] * n_acq + [(dither_ps if k % 2 == 0 else -dither_ps) * 1e-12
                                     for k in range(n_lock)]
    d = [0] * n_acq + [0 if k % 2 == 0 else 1 for k in range(n_lock)]
    return e, d


def test_settled_edge_is_the_first_window_wholly_in_lock():
    e, d = _lock_record()
    # the rule first holds when the 64 cycles before the end all lie in the dither: n - 64 = 100
    assert acqstudy.settled_edge(e, d) == 164
    assert acqstudy.settled_edge(e, d, hold=1) == 164


def test_settled_edge_none_when_the_lock_lapses_before_hold_ends():
    e, d = _lock_record(n_lock=64 + 10)          # in lock at ends 164..174: 11 ends, not 16
    assert acqstudy.HOLD == 16
    assert acqstudy.settled_edge(e, d) is None
    assert acqstudy.settled_edge(e, d, hold=11) == 164


def test_settled_edge_garbled_input_fails():
    e, d = _lock_record()
    with pytest.raises(acqstudy.StudyError):
        acqstudy.settled_edge(e[:-1], d)
    with pytest.raises(acqstudy.StudyError):
        acqstudy.settled_edge(e[:-1] + [float("nan")], d)
    with pytest.raises(acqstudy.StudyError):
        acqstudy.settled_edge(e, d[:-1] + [2])
    with pytest.raises(acqstudy.StudyError):
        acqstudy.settled_edge(e, d, hold=0)


def test_size_is_the_worst_times_margin_plus_entry():
    assert acqstudy.size(40) == 40 * 5 // 4 + acqstudy.ENTRY_EDGES
    assert acqstudy.size(41, margin=1.25, entry=2) == 54      # ceil(51.25) + 2
    assert acqstudy.size(0) == acqstudy.ENTRY_EDGES
    with pytest.raises(acqstudy.StudyError):
        acqstudy.size(-1)
    with pytest.raises(acqstudy.StudyError):
        acqstudy.size(10, margin=0.5)


def test_starts_cover_the_box_from_a_fixed_seed():
    t_ring = 1.0 / 640e6
    st = acqstudy.starts(t_ring, n=20, seed=3, level_max=0.2)
    assert len(st) == 25 and st[0] == (0.0, 0.0)
    half = 0.5 * t_ring * 0.999
    assert set(st[1:5]) == {(-0.2, -half), (-0.2, half), (0.2, -half), (0.2, half)}
    lv = np.array([x[0] for x in st])
    ph = np.array([x[1] for x in st])
    assert np.all(np.abs(lv) <= 0.2) and np.all(np.abs(ph) <= half)
    assert st == acqstudy.starts(t_ring, n=20, seed=3, level_max=0.2)
    assert st != acqstudy.starts(t_ring, n=20, seed=4, level_max=0.2)


# the tuning path of tt 80 MHz as loopbench.tuning_fit fitted it in a development run of this
# bench (band 3, level 5, the ring's stand-in 0.812 mA at 1.1403 V): slow path in levels a level,
# fine path in levels a code
TT80_SLOW = {"num": [1.0, -0.012408507471128434, 7.462253195311688e-05], "den": [1.0, 1.3278346581962763, 0.48151756526606754, 0.0719620115604957, 0.005970022138854835, 0.0001380935578300308], "delay_s": 0.0, "f_norm_hz": 1000000.0}
TT80_FINE = {"num": [0.0019225029033632871, 9.890150786896483e-05], "den": [1.0, 0.16126046013890918, 0.015383661695460314, 2.6555278085294164e-05], "delay_s": 2e-09, "f_norm_hz": 1000000.0}
TT80_FINE_REG = {"en": 1, "s1": 3, "s2": 3, "gain": 120}


def _point(k=15, fref=80e6, hz_per_level=12.795e6, preset=88279):
    pkg = model.read_pkg(loopbench.ROOT / "rtl" / "mdll_pkg.sv")
    return acqstudy.point_from_fit(fref, k, preset, {"slow": TT80_SLOW, "fine": TT80_FINE},
                                   TT80_FINE_REG, pkg, hz_per_level)


def test_run_start_follows_the_level_error_with_its_sign():
    p = _point()
    lv = model.LEVEL_CODES
    res = {}
    for err in (0.15, -0.15, 0.0):
        r = acqstudy.run_start(p, err, 0.0)
        # the code goes to the lock level, preset + err, and dithers there: the last 64 codes'
        # mean within 0.01 level of it
        assert abs(np.mean(r["code"][-64:]) - (p.preset + err * lv)) < 0.01 * lv, err
        res[err] = r["acq"]
    # at the gear's 4 K (60 counts a cycle) 0.15 level is 41 cycles of slew: the acquisition is
    # of that size (not half of it, not twice), and the centre start needs next to none
    assert 30 <= res[0.15] <= 82 and 30 <= res[-0.15] <= 82
    assert res[0.0] < 10
    # twice the step halves the slew, not the settling after it (the fine code at the level's
    # edge: 62 -> 45 cycles, 0.73): well under the same step's, where a K that did nothing would
    # leave it equal
    fast = _point(k=30)
    assert acqstudy.run_start(fast, 0.15, 0.0)["acq"] < 0.8 * res[0.15]


def test_run_start_carries_the_phase_error_into_the_first_cycle():
    p = _point()
    r = acqstudy.run_start(p, 0.0, -300e-12)
    # the first cycle runs at the modulator's first whole level, some 0.4 level from the lock
    # level (0.4 x 1.88 % of 1.5625 ns: 12 ps), plus the phase error
    assert r["error_s"][0] == pytest.approx(-300e-12, abs=20e-12)
    assert r["early"][0] == 1


def test_study_sizes_from_its_worst_start():
    p = _point()
    st = acqstudy.study(p, n=4)
    assert st["starts"] == 9
    worst = max(r[2] for r in st["per_start"])
    assert st["worst"]["acq"] == worst
    assert st["acq_cycles"] == acqstudy.size(worst)
    with pytest.raises(acqstudy.StudyError):
        acqstudy.study(_point(k=0))


# ------------------------------------------------------------------- side by side, CPU lines

def test_scan_parts_split_in_order_and_end_on_the_last_band():
    assert loopbench.scan_parts([15, 10, 0, 5], 2) == [[15, 10], [0, 5]]
    assert loopbench.scan_parts([15, 10, 0, 5], 1) == [[15, 10, 0, 5]]
    assert loopbench.scan_parts([15, 10, 0, 5], 3)[-1][-1] == 5
    assert sum(loopbench.scan_parts([0, 5, 15, 10], 3), []) == [0, 5, 15, 10]


def test_deck_cpu_lines_group_continuations_and_print_no_figures():
    decks = [{"deck": "calib_op_a", "cpu_s": 6.2}, {"deck": "calib_band_3", "cpu_s": 100.0},
             {"deck": "calib_band_3_more1", "cpu_s": 50.4}, {"deck": "closed_loop",
                                                             "cpu_s": 2750.0}]
    lines = loopbench.deck_cpu_lines(decks)
    assert lines == ["CPU of deck calib_op_a: 6 s", "CPU of deck calib_band_3: 150 s",
                     "CPU of deck closed_loop: 2750 s"]
    assert not any(re.search(r"\w\s*=\s*[-0-9.]", ln) for ln in lines)


def test_side_by_side_keeps_order_and_raises():
    s = loopbench.Setup(header=None, netlist=None, run_dir=None, corner="tt", vdd=1.8,
                        fref_mhz=80, procs=3)
    assert loopbench.side_by_side(s, [lambda k=k: k * k for k in range(5)]) == [0, 1, 4, 9, 16]

    def bad():
        raise loopbench.LoopBenchError("x")
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.side_by_side(s, [lambda: 1, bad])


def test_logic_input_loads_are_the_kit_cells_on_refck_and_early():
    lines = loopbench.logic_input_loads()
    assert any(ln.split()[1] == "REFCK" and ln.endswith("sky130_fd_sc_hd__clkbuf_2")
               for ln in lines)
    assert any(ln.split()[1] == "EARLY" and ln.endswith("sky130_fd_sc_hd__buf_2")
               for ln in lines)


def test_loop_procs_from_the_environment(monkeypatch):
    import sys
    sys.path.insert(0, str(loopbench.ROOT / "benches"))
    import loop as bench                     # benches/loop.py
    monkeypatch.delenv("LOOP_PROCS", raising=False)
    assert bench.procs() == loopbench.MAX_PROCS == 3
    monkeypatch.setenv("LOOP_PROCS", "2")
    assert bench.procs() == 2
    monkeypatch.setenv("LOOP_PROCS", "9")
    assert bench.procs() == 3                # never more than the bench's own bound
    for bad in ("0", "two", "-1", ""):
        monkeypatch.setenv("LOOP_PROCS", bad)
        with pytest.raises(SystemExit):
            bench.procs()
