"""Known-answer tests of the loop bench's deck pieces (tandemrail/loopbench.py)."""
import re

import numpy as np
import pytest

from tandemrail import loopbench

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
    assert loopbench.internal_nodes(SUB, "lpf") == ["n1", "n2"]


def test_internal_nodes_missing_subckt_fails():
    with pytest.raises(loopbench.LoopBenchError):
        loopbench.internal_nodes(SUB, "ldo")


def _pwl_points(text):
    nums = [float(x) for x in re.findall(r"[-0-9.e+]+", text[4:-1])]
    return np.array(nums).reshape(-1, 2)


def test_level_schedule_thermometer_bits():
    sched = [(0.0, 3), (100e-9, 7), (200e-9, 2)]
    # bit 4 is on only at level 7 (levels above 4 turn it on)
    p = _pwl_points(loopbench._levels_pwl(sched, 4, 1.8))
    v = np.interp([50e-9, 150e-9, 250e-9], p[:, 0], p[:, 1])
    assert list(v) == [0.0, 1.8, 0.0]
    # bit 2 is on at levels 3 and 7, off at level 2 (which turns on bits 0 and 1 only)
    p = _pwl_points(loopbench._levels_pwl(sched, 2, 1.8))
    v = np.interp([50e-9, 150e-9, 250e-9], p[:, 0], p[:, 1])
    assert list(v) == [1.8, 1.8, 0.0]


def test_band_schedule_binary_bits():
    sched = [(0.0, 15), (100e-9, 6), (200e-9, 9)]
    got = []
    for bit in range(4):
        p = _pwl_points(loopbench._bands_pwl(sched, bit, 1.8))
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
