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
    assert abs(other[0] - edges[0]) == pytest.approx(0.5 / f, rel=2e-2)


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
    assert p[-1, 0] - p[-2, 0] == pytest.approx(deck.EDGE_S)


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
    assert lines == ["locked = 1", "power_mw = 3.600", "spur_dbc = -40.00"]
    assert (tmp_path / "trace.json").is_file()


def test_figures_unlocked_prints_no_spur(tmp_path):
    # judged 32 settled at 5 ps, the 32 before at 9 ps: not settled (drift 4 ps)
    s, res, cal = _synthetic_run(tmp_path, err_prev=(9.0, -9.0))
    fig = loopbench.figures(s, res, cal)
    assert fig["locked"] == 0 and fig["spur_dbc"] is None
    assert fig["sub"]["drift_ps"] == pytest.approx(4.0, abs=0.05)
    lines = loopbench.figure_lines(fig, 12.5)
    assert lines == ["locked = 0", "power_mw = 3.600", "agree_pct = 12.50"]
    assert not any(ln.startswith("spur_dbc") for ln in lines)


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

def test_round_error_accepts_a_round_on_the_right_edge():
    sel = np.array([-20e-12, -24e-12, -18e-12])
    assert loopbench.round_error(sel, sel, T_RING) == pytest.approx(-20.667e-12, rel=1e-3)


@pytest.mark.parametrize("periods", [1, -1])
def test_round_error_rejects_a_round_a_ring_period_off(periods):
    near = np.array([-20e-12, -24e-12, -18e-12])
    sel = near + periods * T_RING            # the pulses covered the neighbouring ring edge
    with pytest.raises(loopbench.Mispairing) as exc:
        loopbench.round_error(sel, near, T_RING)
    assert exc.value.periods == periods
    assert "neighbouring ring edge" in str(exc.value)


def test_round_error_garbled_input_fails():
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.round_error(np.array([]), np.array([]), T_RING)
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.round_error(np.array([1e-12, 2e-12]), np.array([1e-12]), T_RING)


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

def test_read_code_of_a_real_icarus_log(tmp_path):
    exe = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if exe is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH: this test needs it")
    log = tmp_path / "dfilt_log.txt"
    out = tmp_path / "tb.vvp"
    cases = Path(__file__).resolve().parent / "cases"
    rtl = [cosim.RTL / f for f in cosim.RTL_FILES]
    cmd = [exe, "-g2012", "-s", "tb_dfilt_log", "-o", str(out), f'-DDFILT_LOG="{log}"',
           *map(str, rtl), str(cases / "tb_dfilt_log.sv")]
    subprocess.run(cmd, check=True, capture_output=True, timeout=120)
    subprocess.run([vvp, str(out)], check=True, capture_output=True, timeout=120, cwd=tmp_path)
    edges = cosim.read_code(log)
    assert len(edges) >= 20
    assert edges[0].code == -1                       # before reset: x
    assert all(abs(b.time - a.time - 10e-9) < 1e-15 for a, b in zip(edges, edges[1:]))
    # once released, the code after edge j (logged at j + 1) is the code before it -+ the step
    # by the early sampled at edge j (early down, late up); the step is K = 16 shifted by the
    # acquisition gear (cosim.gear_steps), 256 at the first edge that steps (after the
    # acquisition's blanking, ACQ_BLANK edges from the release at which the code holds)
    first = next(j for j in range(len(edges) - 1)
                 if edges[j].code >= 0 and edges[j + 1].code != edges[j].code)
    steps = cosim.gear_steps([e.early for e in edges[first:]], 16, blank=0)
    assert steps[0] == 16 << cosim.acq_constants()[0]
    for j, (a, b) in enumerate(zip(edges[first:], edges[first + 1:])):
        assert b.code - a.code == (-steps[j] if a.early == 1 else steps[j]), j
    assert {e.early for e in edges[first:]} == {0, 1}


def _write(tmp_path, text):
    p = tmp_path / "code.txt"
    p.write_text(text)
    return p


def test_read_code_truncated_or_malformed_fails(tmp_path):
    good = "5.0000 x x 0\n15.0000 114688 7 1\n25.0000 114672 7 0\n"
    got = cosim.read_code(_write(tmp_path, good))
    assert [(e.code, e.level, e.early) for e in got] == [(-1, -1, 0), (114688, 7, 1),
                                                         (114672, 7, 0)]
    assert got[1].time == pytest.approx(15e-9)
    for bad in [good[:-1],                                   # the last line cut (no line end)
                good + "35.0000 114688\n",                  # a line of two fields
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
    # T0..T13 come from the filter's kit buffers
    for i in range(14):
        assert any(ln.startswith(f"xdlf_t_buf{i} ") and ln.endswith("sky130_fd_sc_hd__buf_2")
                   and f" T{i} " in ln for ln in lines), i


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


def test_tuning_gradient_and_shift_move_only_the_tuning_nodes():
    at5 = {"xmdll.vctrl": 1.100, "xmdll.vddr": 1.098, "xmdll.fbp": 0.3}
    at7 = {"xmdll.vctrl": 1.120, "xmdll.vddr": 1.114, "xmdll.fbp": 0.9}
    grad = loopbench.tuning_gradient((7.0, at7), (5.0, at5), ["xmdll.vctrl", "xmdll.vddr"])
    assert grad == pytest.approx({"xmdll.vctrl": 0.010, "xmdll.vddr": 0.008})
    moved = loopbench.shift_tuning(at5, 0.5, grad)
    assert moved["xmdll.vctrl"] == pytest.approx(1.105)
    assert moved["xmdll.vddr"] == pytest.approx(1.102)
    assert moved["xmdll.fbp"] == 0.3          # the ring's own nets are left as they are
    assert at5["xmdll.vctrl"] == 1.100        # the state given is not changed


def test_tuning_gradient_of_one_level_fails():
    with pytest.raises(ValueError):
        loopbench.tuning_gradient((5.0, {"a": 1.0}), (5.0, {"a": 1.1}), ["a"])


def test_captured_needs_the_reference_edge_inside_the_pulse():
    ref = np.array([10e-9, 22.5e-9, 35e-9])
    rises = np.array([9.8e-9, 22.6e-9, 34.9e-9])
    falls = np.array([10.7e-9, 23.3e-9, 35.7e-9])
    assert loopbench.captured(rises, falls, ref).tolist() == [True, False, True]
    # a pulse with no fall recorded did not pass the edge
    assert loopbench.captured(np.array([40e-9]), falls, ref).tolist() == [False]
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.captured(rises, falls, np.array([]))


def test_capture_loss_error_is_the_last_captured_pulses():
    err = np.array([5e-12, 120e-12, 180e-12, 230e-12, 260e-12])
    ok = np.array([True, True, True, False, False])
    assert loopbench.capture_loss_error(err, ok) == pytest.approx(150e-12)
    assert loopbench.capture_loss_error(err, np.ones(5, dtype=bool)) is None
    # lost at once: nothing to steer by
    assert loopbench.capture_loss_error(err, np.array([True, False, True, True, True])) is None
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.capture_loss_error(err, ok[:3])
