"""Known answers for the measured-transfer plant, the fine path and the logic's loop arithmetic
(tandemrail/model.py, Part 6)."""
import math
from pathlib import Path

import numpy as np
import pytest

from tandemrail import cosim
from tandemrail import model as m

# the logic's constants; each test below sets the few that it depends on over them
PKG = m.read_pkg(Path(__file__).resolve().parent.parent / "rtl" / "mdll_pkg.sv")


def test_single_pole_step_integral():
    # dc 2 V a level, pole 1 MHz: a unit step held over 1 us integrates to 2 (T - tau (1 - e^-T/tau))
    path = m.LtiPath(m.one_pole(2.0, 1e6), 0.0)
    path.set_input(0.0, 1.0)
    tau = 1.0 / (2 * math.pi * 1e6)
    q = path.advance(1e-6)
    assert q == pytest.approx(2.0 * (1e-6 - tau * (1 - math.exp(-1e-6 / tau))), rel=1e-9)
    assert path.output() == pytest.approx(2.0 * (1 - math.exp(-1e-6 / tau)), rel=1e-9)


def test_pure_delay_shifts_the_step():
    path = m.LtiPath(m.one_pole(1.0, 1e6, delay_s=100e-9), 0.0)
    path.set_input(0.0, 1.0)
    assert path.advance(100e-9) == pytest.approx(0.0, abs=1e-18)
    tau = 1.0 / (2 * math.pi * 1e6)
    assert path.advance(200e-9) == pytest.approx(100e-9 - tau * (1 - math.exp(-100e-9 / tau)),
                                                 rel=1e-9)


def test_two_pole_fit_recovers_its_own_curve():
    f = np.logspace(4, 8, 81)
    s = 2j * np.pi * f
    h = 3e3 / ((1 + s / (2 * np.pi * 1.2e6)) * (1 + s / (2 * np.pi * 6e6))) * np.exp(-s * 40e-9)
    fit = m.fit_transfer(f, h, 2, 0, None, 60e6)
    poles = sorted(-fit.poles_hz().real)
    assert poles[0] == pytest.approx(1.2e6, rel=0.01)
    assert poles[1] == pytest.approx(6e6, rel=0.01)
    assert fit.dc == pytest.approx(3e3, rel=0.001)
    assert fit.delay_s == pytest.approx(40e-9, abs=2.1e-9)
    assert m.fit_error(fit, f, h, 60e6) < 1e-3


def test_state_space_step_matches_the_transfer():
    f = np.logspace(4, 8, 41)
    s = 2j * np.pi * f
    h = 1.0 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 4e6)))
    fit = m.fit_transfer(f, h, 2, 0, 0.0)
    path = m.LtiPath(fit, 0.0)
    path.set_input(0.0, 1.0)
    path.advance(5e-6)
    assert path.output() == pytest.approx(1.0, rel=1e-6)     # the DC gain, not twice it


def test_fine_path_known_codes_and_flat_sum():
    # a step of 1/16 level (64 in 1/1024 level) at gain 128: 64 x 256 x 128 >> 16 = 32 codes, one
    # edge after the edge that takes x (the code comes at the DAC level's edge)
    fp = m.FinePath(2, 3, 128, x0=7 * 1024)
    assert fp.step(7 * 1024 + 64) == 64
    assert fp.step(7 * 1024 + 64) == 64 + 32
    # a matched model: the slow path is the model's own two sections; the sum of the slow
    # path's part and the fine code's is the step at every edge, within one code, the fine code
    # taken against the model's state before the edge before
    fp = m.FinePath(2, 3, 128, x0=7 * 1024)
    x1 = 7 * 1024 + 64
    m1 = m2 = float(7 * 1024 << 8)
    prev = None
    for _ in range(40):
        code = fp.step(x1)
        if prev is not None:
            fine_part = (code - 64) * (1 << 16) / 128
            assert prev + fine_part == pytest.approx(x1 << 8, abs=(1 << 16) / 128 + 1e-9)
        prev = m2                              # the model's state before this edge
        m1, m2 = m1 + (x1 * 256 - m1) / 4, m2 + (m1 - m2) / 8
    assert code == 64


def test_supply_plant_level_and_fine_paths_add():
    # slow: 5 mV a level, one pole at 1 MHz; fine: 10 uV a code, one pole at 10 MHz; kv 2 GHz/V
    fref = 80e6
    plant = m.SupplyPlant(fref, 2e9, 6.0, m.one_pole(5e-3, 1e6), None, m.one_pole(1e-5, 1e7))
    for _ in range(400):
        plant.reference_cycle(0, 7, 1, fine=74)
    v = 5e-3 + 10 * 1e-5
    assert plant.vddr_dev == pytest.approx(v, rel=1e-6)
    assert plant.f_ring_hz == pytest.approx(8 * fref + 2e9 * v, rel=1e-9)
    assert plant.error_s == pytest.approx(8 / (8 * fref + 2e9 * v) - 1 / fref, rel=1e-9, abs=0)


def test_loop_logic_steps_follow_the_acquisition_gear():
    pkg = {**PKG, "ACQ_SHIFT": 2, "ACQ_FLIPS": 4, "ACQ_BLANK": 16}
    rng = np.random.default_rng(3)
    earlies = [int(x) for x in rng.integers(0, 2, 120)]
    preset, k = 6 * m.LEVEL_CODES, 20
    logic = m.LoopLogic(preset, k, pkg)
    codes = [preset]
    for e in earlies:
        logic.edge(e)
        codes.append(logic.code)
    steps = [abs(b - a) for a, b in zip(codes, codes[1:])]
    sh, fl, bl = cosim.acq_constants()
    if (sh, fl, bl) == (2, 4, 16):
        assert steps == cosim.gear_steps(earlies, k)
    assert steps[:16] == [0] * 16 and steps[16] == k << 2


def test_loop_logic_reacquires_on_a_run_from_the_present_code():
    # alternating decisions take the gear to 0 and the loop to S_TRACK; then 40 early decisions:
    # the 32nd equal one (with the one before the watch opened counted as lockdet counts it)
    # registers lockdet's pulse at the next edge and seq re-enters S_ACQ at the one after, the
    # gear back at ACQ_SHIFT, the code going on (no load, no blanking); alternating again, the
    # gear falls after ACQ_FLIPS reversals a gear and the loop tracks again
    pkg = {**PKG, "ACQ_SHIFT": 2, "ACQ_FLIPS": 4, "ACQ_BLANK": 16, "LOL_RUN_CYCLES": 32}
    preset, k = 6 * m.LEVEL_CODES, 20
    earlies = [(j + 1) % 2 for j in range(16 + 40)] + [1] * 40 + [j % 2 for j in range(40)]
    logic = m.LoopLogic(preset, k, pkg)
    codes, states, gears = [preset], [], []
    for e in earlies:
        logic.edge(e)
        codes.append(logic.code)
        states.append(logic.state)
        gears.append(logic.gear)
    steps = [abs(b - a) for a, b in zip(codes, codes[1:])]
    assert steps == cosim.gear_steps(earlies, k, blank=16, run=32) if \
        cosim.acq_constants()[:2] == (2, 4) else True
    t0 = states.index(m.S_TRACK)
    run0 = 56                                 # the first of the 40 early decisions
    assert t0 < run0 and states[run0 - 1] == m.S_TRACK
    r0 = states.index(m.S_ACQ, t0)            # the edge that re-enters S_ACQ
    assert r0 == run0 + 32 + 1 and gears[r0] == 2
    assert logic.reacquisitions == 1 and not logic.clamped
    # the step: K through the re-entry's next edge (the gear and the step are registers), then
    # K << 2; the code never returns to the preset and moves by a step every edge
    assert steps[r0 - 5:r0 + 2] == [k] * 7 and steps[r0 + 2] == k << 2
    assert preset not in codes[r0 - 10:] and all(st > 0 for st in steps[16:])
    assert codes[r0 + 3] == codes[r0 + 2] - (k << 2)     # still early: down by 4K
    assert states[-1] == m.S_TRACK and gears[-1] == 0
    # a run of LOL_RUN_CYCLES - 1 does not re-enter, one of LOL_RUN_CYCLES does
    for n_run, want in ((31, 0), (32, 1)):
        logic = m.LoopLogic(preset, k, pkg)
        for e in [(j + 1) % 2 for j in range(56)] + [1] * n_run + [0] * 5:
            logic.edge(e)
        assert logic.reacquisitions == want and logic.state == (m.S_ACQ if want else m.S_TRACK)


def test_loop_logic_flags_the_clamp():
    pkg = {**PKG, "ACQ_SHIFT": 2, "ACQ_FLIPS": 4, "ACQ_BLANK": 0}
    logic = m.LoopLogic(int(2.05 * m.LEVEL_CODES), 63, pkg)
    for _ in range(8):
        logic.edge(1)
    assert logic.code == 2 * m.LEVEL_CODES and logic.clamped


def test_loop_logic_latency_three_edges():
    # a decision sampled at edge j moves the code at j, the modulator's input at j + 1 and the
    # DAC level and the fine code at j + 2
    pkg = {**PKG, "ACQ_SHIFT": 0, "ACQ_FLIPS": 4, "ACQ_BLANK": 0}
    preset = 6 * m.LEVEL_CODES
    logic = m.LoopLogic(preset, 63, pkg, m.FinePath(3, 3, 255, x0=preset >> 4))
    out = [logic.edge(1) for _ in range(4)]
    assert out[0] == (6, 64)                 # edge 0: code moves, level and fine not yet
    assert out[1] == (6, 64)                 # edge 1: dsm_x moved, the level and fine not yet
    assert out[2][1] < 64                    # edge 2: the fine code with the level's edge
    assert logic.code == preset - 4 * 63


def test_lock_at_definition():
    n = 64
    dec = np.array([0, 1] * 32)
    err = np.full(n, 5e-12)
    assert m.lock_at(err, dec, n)
    assert not m.lock_at(np.full(n, 11e-12), dec, n)          # mean over 10 ps
    err2 = err.copy()
    err2[:32] = 1.5e-12                                       # 3.5 ps apart
    assert not m.lock_at(err2, dec, n)
    dec2 = dec.copy()
    dec2[32:45] = 1                                           # too few late
    assert not m.lock_at(err, dec2, n)
    assert m.lock_cycle(err, dec) == 64
