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


def test_ring_frequency_from_differential_edges():
    f = 640e6
    t = np.linspace(0, 100e-9, 200001)
    vp = 0.6 + 0.5 * np.sin(2 * np.pi * f * t)
    vn = 0.6 - 0.5 * np.sin(2 * np.pi * f * t)
    got = loopbench._ring_freq(t, vp, vn, 10e-9, 90e-9)
    assert got == pytest.approx(f, rel=1e-5)
    # a swapped pair gives the same frequency; a window with too few edges gives nan
    assert loopbench._ring_freq(t, vn, vp, 10e-9, 90e-9) == pytest.approx(f, rel=1e-5)
    assert np.isnan(loopbench._ring_freq(t, vp, vn, 10e-9, 12e-9))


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
