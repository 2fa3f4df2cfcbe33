"""System cases of mdll_ctrl closed around the plant (harness.py). Each case passes or fails on its
own assertions; fixed seeds. Reference rates below and above the range are chosen against the
default tuning table of tandemrail.model (band 15 at level 2: 310 MHz; band 0 at level 12:
936 MHz), so that no band brackets 8 x fref: 36 MHz (288 MHz) and 120 MHz (960 MHz)."""
from __future__ import annotations

import random

import cocotb
from cocotb.handle import (HierarchyArrayObject, HierarchyObject, LogicArrayObject, LogicObject,
                           PackedObject, ValueObjectBase)
from cocotb.types import LogicArray
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import numpy as np

from expect import acceptable_bands, therm_level, trim_expect, window_counts
from harness import (A_BAND, A_BAND_OVR, A_CODE, A_CTRL, A_DAC_OVR, A_FINE, A_K, A_K_OVR,
                     A_PRESET, A_PRESET_OVR_HI, A_PRESET_OVR_LO, A_STATUS, A_TRIM_HI, A_TRIM_LO,
                     FINE_RESET, LOOP_ON, OUTPUTS, PKG, STATES, DcoTable, Loop, default_dco,
                     entry_errors, fine_errors, known, reacquisition_errors, replay_errors)

def low_gain_table() -> DcoTable:
    """The default table's level-7 frequencies with 0.45 % a level instead of 1.49 %."""
    return DcoTable(default_dco().f_hz[:, 7:8] * 1.0045 ** (np.arange(15)[None, :] - 7))


LOCK_US = 30.0          # the specification's lock time from reset release
HOLD_CYCLES = 1500      # cycles the lock must hold after it rises


# reset values of mdll_ctrl's outputs (the product's parameters): the DAC at MID_LEVEL, fine 64
RESET_OUTPUTS = {"dac_t": (1 << PKG["MID_LEVEL"]) - 1, "band": 0, "mode": 0, "ldo_en": 0,
                 "bias_en": 0, "div_rstb": 0, "lock": 0, "lol": 0, "cal_fail": 0, "reg_rdata": 0,
                 "fine": 64}
# the read-write registers' reset values (the register case's table)
RESET_REGS = {A_CTRL: 0x0002, A_BAND_OVR: 0x0000, A_DAC_OVR: 0x1C00, A_K_OVR: 0x0001,
              A_PRESET_OVR_LO: 0xC000, A_PRESET_OVR_HI: 0x0001, A_FINE: FINE_RESET}
REG_INPUTS = ("reg_we", "reg_addr", "reg_wdata")


def output_errors(dut, when: str) -> list[str]:
    """Every output known and at its reset value (RESET_OUTPUTS); the differences as text."""
    bad = [n for n in OUTPUTS if not known(getattr(dut, n))]
    if bad:
        return [f"{when}: unknown {bad}"]
    got = {n: int(getattr(dut, n).value) for n in RESET_OUTPUTS}
    return [f"{when}: {n} = {v}, reset value {RESET_OUTPUTS[n]}" for n, v in got.items()
            if v != RESET_OUTPUTS[n]]


def snapshot(handle, out: dict[str, str], prefix: str = "") -> dict[str, str]:
    """Every signal and constant of the hierarchy below handle (instances and generate blocks
    searched to the leaves), by its path, as its value's text (a logic value's bits, x and z as
    such)."""
    for child in handle:
        name = f"{prefix}{child._name}"
        if isinstance(child, (HierarchyObject, HierarchyArrayObject)):
            snapshot(child, out, name + ".")
        elif isinstance(child, (LogicObject, LogicArrayObject, PackedObject)):
            out[name] = str(child.value)
        elif isinstance(child, ValueObjectBase):
            out[name] = f"value {child.value}"      # integers, enums, reals: compared only
    return out


def set_inputs(dut, pattern: str, rng: random.Random) -> None:
    """The register interface, early and div at one pattern: "x", "0", "1" or "random"."""
    for name in ("early", "div") + REG_INPUTS:
        sig = getattr(dut, name)
        n = len(sig)
        if pattern == "random":
            sig.value = LogicArray("".join(rng.choice("01") for _ in range(n)))
        else:
            sig.value = LogicArray(pattern.upper() * n)


RESET_PATTERNS = ("x", "0", "1", "random")
SNAP_EDGES = (0, 1, 40, 600, 1199)     # edges after the logic's first live one


async def reset_run(dut, pattern: str, rng: random.Random, hold_through_live: bool = False):
    """One reset of mdll_ctrl with its register interface (reg_we, reg_addr, reg_wdata), early and
    div at `pattern` before rst_n falls, through the reset and through the two edges of the
    release's synchroniser; the register interface driven idle (0) before the third edge, the
    first at which the logic is out of reset (with hold_through_live, after it: the old case's
    timing). Returns (errors, the per-edge records from that edge on without their time, the
    rw registers read back, snapshots of every signal at SNAP_EDGES, the Loop)."""
    errors: list[str] = []
    set_inputs(dut, pattern, rng)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    errors += output_errors(dut, f"pattern {pattern}: in reset before a clock edge")
    loop = Loop(dut, 80e6, seed=8)
    await loop.start(drive_inputs=False, reset_cycles=3, edges_after=3 if hold_through_live else 2)
    for name in REG_INPUTS:
        getattr(dut, name).value = 0
    if not hold_through_live:
        await RisingEdge(dut.clk)             # the first edge out of reset
    first = loop.cycle
    snaps: dict[int, dict[str, str]] = {}
    for i in range(SNAP_EDGES[-1] + 1):
        if i in SNAP_EDGES:
            await ReadOnly()
            snaps[i] = snapshot(dut, {})
        await RisingEdge(dut.clk)
    regs = {a: await loop.read(a) for a in RESET_REGS}
    loop.stop()
    recs = [{k: v for k, v in r.items() if k != "t_ps"} for r in loop.trace if r["cycle"] >= first]
    for r in recs:
        unknown = sorted(k for k, v in r.items() if v is None)
        if unknown:
            errors.append(f"pattern {pattern}, edge {r['cycle'] - first}: unknown {unknown}")
            break
    for i, snap in snaps.items():
        xs = sorted(k for k, v in snap.items()
                    if not v.startswith("value ") and any(c in v.lower() for c in "xzuw-"))
        if xs:
            errors.append(f"pattern {pattern}, edge {i}: {len(xs)} signals not 0 or 1, "
                          f"e.g. {xs[:4]}")
            break
    for a, v in regs.items():
        if v != RESET_REGS[a]:
            errors.append(f"pattern {pattern}: register {a:#x} reads {v:#06x} after the start-up, "
                          f"reset value {RESET_REGS[a]:#06x}")
    return errors, recs, regs, snaps, loop


def run_differences(name: str, a, b) -> list[str]:
    """Where two reset runs differ: the first record, the register read-back, every snapshot."""
    (_, recs_a, regs_a, snaps_a, _), (_, recs_b, regs_b, snaps_b, _) = a, b
    out = []
    diff = next(((ra, rb) for ra, rb in zip(recs_a, recs_b) if ra != rb), None)
    if diff is not None or len(recs_a) != len(recs_b):
        out.append(f"{name}: the per-edge records differ (first {diff})")
    if regs_a != regs_b:
        out.append(f"{name}: register read-back {regs_b} against {regs_a}")
    for i in snaps_a:
        keys = sorted(k for k in snaps_a[i] if snaps_a[i][k] != snaps_b[i].get(k))
        if keys:
            out.append(f"{name}, edge {i}: {len(keys)} signals differ, e.g. "
                       f"{[(k, snaps_a[i][k], snaps_b[i].get(k)) for k in keys[:3]]}")
            break
    return out


@cocotb.test()
async def reset_no_unknowns(dut):
    """The reset leaves nothing to chance, read without the simulator's x-optimism (Icarus takes
    `if (reg_we)` and `case (reg_addr)` at x as not taken, so x inputs alone can hide a write).
    Four resets, the first from power-up (every flop at x, rst_n falling from x with no clock),
    each later one asserted in the middle of the run before it: the register interface, early and
    div at x, all 0, all 1 and seeded random before rst_n falls, through the reset and the two
    edges of the release's synchroniser, then idle (reg_we 0) before the third edge, the first
    at which the logic leaves reset (the interface's requirement, docs/logic.md). Each run: every
    output known and at its reset value while rst_n is low before a clock edge; 1200 edges of
    start-up with the plant (seed 8) with every recorded signal known; the rw registers read back
    at their reset values; and the four runs the same edge for edge, in the records and in every
    signal of the hierarchy at five edges (all 0 or 1), so that no flop keeps a value from before
    the reset or takes one from the inputs while it lasts. Last, the register interface held at a
    write (K_OVR = 40) through the third edge lands, so that edge is live and the held inputs
    above end just before it."""
    rng = random.Random(20261221)
    errors: list[str] = []
    runs = {}
    for pattern in RESET_PATTERNS:
        runs[pattern] = await reset_run(dut, pattern, rng)
        errors += runs[pattern][0]
    for pattern in RESET_PATTERNS[1:]:
        errors += run_differences(f"x against {pattern}", runs["x"], runs[pattern])
    n_sig = len(runs["x"][3][0])
    # the write held through the first live edge takes effect
    for name, v in (("reg_we", 1), ("reg_addr", A_K_OVR), ("reg_wdata", 0x8000 | 40)):
        getattr(dut, name).value = v
    dut.rst_n.value = 0
    loop = Loop(dut, 80e6, seed=8)
    await loop.start(drive_inputs=False, reset_cycles=3, edges_after=3)
    for name in REG_INPUTS:
        getattr(dut, name).value = 0
    k_ovr = await loop.read(A_K_OVR)
    loop.stop()
    if k_ovr != 0x8000 | 40:
        errors.append(f"a write held through the third edge after the release left K_OVR at "
                      f"{k_ovr:#06x}: that edge is not the first live one")
    dut._log.info(f"four resets ({', '.join(RESET_PATTERNS)}): {len(runs['x'][1])} edges each, "
                  f"{n_sig} signals in a snapshot; a write held through the third edge gives "
                  f"K_OVR {k_ovr:#06x}")
    assert not errors, "; ".join(errors[:8])


def check_calibration(loop: Loop, errors: list[str]) -> tuple[int, float, float]:
    """Check the band against the plant's table; return it with the trim counts that the plant
    predicts for it at the low and high levels."""
    p = loop.plant
    tb, tt = PKG["BAND_WINDOW_CYCLES"], PKG["TRIM_WINDOW_CYCLES"]
    counts = window_counts(p.ring_hz, p.fref_hz, tb, PKG["MID_LEVEL"])
    ok = acceptable_bands(counts, tb, slack=2.0)
    band = int(loop.dut.band.value)
    if band not in ok:
        errors.append(f"band {band} chosen, nearest bands {sorted(ok)} (counts "
                      f"{[round(c, 1) for c in counts]})")
    lo = window_counts(p.ring_hz, p.fref_hz, tt, PKG["TRIM_LO_LEVEL"], range(band, band + 1))[0]
    hi = window_counts(p.ring_hz, p.fref_hz, tt, PKG["TRIM_HI_LEVEL"], range(band, band + 1))[0]
    return band, lo, hi


async def trim_counts(loop: Loop, lo: float, hi: float, errors: list[str]) -> tuple[int, int]:
    """The gain trim's two counts read from TRIM_LO and TRIM_HI, each within 1.5 of the plant's
    (lo, hi); returns them."""
    c_lo, c_hi = await loop.read(A_TRIM_LO), await loop.read(A_TRIM_HI)
    for name, got, want in (("count at the low level", c_lo, lo),
                            ("count at the high level", c_hi, hi)):
        if abs(got - want) > 1.5:
            errors.append(f"{name} {got}, plant {want:.2f}")
    return c_lo, c_hi


async def lock_case(dut, fref: float, seed: int, dco=None) -> int:
    """Cold start to lock; returns the K in use."""
    loop = Loop(dut, fref, seed=seed, dco=dco)
    await loop.start()
    errors: list[str] = []
    limit = loop.cycles_in_us(LOCK_US + 10)
    n = await loop.wait_for("lock", 1, limit)
    if n is None:
        raise AssertionError(f"no lock within {LOCK_US + 10} us at {fref / 1e6} MHz")
    t_lock = loop.us_since_release()
    if t_lock > LOCK_US:
        errors.append(f"lock at {t_lock:.2f} us, over {LOCK_US} us")
    if any(r["cal_fail"] for r in loop.trace):
        errors.append("cal_fail rose on the way to lock")
    band, lo, hi = check_calibration(loop, errors)
    c_lo, c_hi = await trim_counts(loop, lo, hi, errors)
    k = await loop.read(A_K)
    ks = set()
    for dl in (-1, 0, 1):
        for dh in (-1, 0, 1):
            # the package's rule: K from the gain and the band in use
            fail, kk, _ = trim_expect(round(lo) + dl, round(hi) + dh, band, PKG)
            if not fail:
                ks.add(kk)
    if k not in ks:
        errors.append(f"K = {k}, expected one of {sorted(ks)} from the plant's gain")
    # the lock holds, the level stays inside 2..12, the ring sits at 8 x fref
    start = len(loop.trace)
    await loop.cycles(HOLD_CYCLES)
    held = loop.trace[start:]
    if any(r["lock"] != 1 or r["lol"] != 0 for r in held):
        errors.append("lock fell or lol rose while holding")
    # the modulator's input stays inside levels 2..12 (off the clamp); its output, shaped, in 1..13
    levels = [r["level"] for r in held]
    if min(levels) < 1 or max(levels) > 13:
        errors.append(f"DAC level left 1..13 in lock: {min(levels)}..{max(levels)}")
    code = await loop.read(A_CODE)
    if not 2 * 1024 < code < 12 * 1024:
        errors.append(f"modulator input {code / 1024:.3f} levels in lock, not inside 2..12")
    if any(r["mode"] != 1 for r in held):
        errors.append("MODE is not 1 in lock")
    tail = held[-500:]
    f_mean = sum(r["f_ring"] for r in tail) / len(tail)
    rel = f_mean / (8 * loop.plant.fref_hz) - 1
    if abs(rel) > 2e-4:
        errors.append(f"ring {f_mean / 1e6:.4f} MHz in lock, {rel * 1e6:.0f} ppm off 8 x fref")
    state = await loop.state()
    if state != STATES["S_TRACK"]:
        errors.append(f"state {state} in lock, not S_TRACK")
    dut._log.info(f"fref {fref / 1e6} MHz: band {band}, counts {c_lo}/{c_hi}, K {k}, lock at "
                  f"{t_lock:.2f} us, ring {rel * 1e6:+.1f} ppm; states entered at (us) "
                  + ", ".join(f"{k} {v:.2f}" for k, v in loop.phases().items()))
    loop.stop()
    assert not errors, "; ".join(errors)
    return k


@cocotb.test()
async def lock_50mhz(dut):
    """Cold start at 50 MHz: band, gain trim, lock within 30 us, held."""
    await lock_case(dut, 50e6, seed=1)


@cocotb.test()
async def lock_80mhz(dut):
    """Cold start at 80 MHz: band, gain trim, lock within 30 us, held."""
    await lock_case(dut, 80e6, seed=2)


@cocotb.test()
async def lock_low_gain(dut):
    """65 MHz on a tuning table with a third of the default's gain (0.45 % a level, as the slow
    corner's DAC gives, schematic figure in signoff/pending): lock, and K about three times the
    default table's, as K goes as 1 / d in a band (both tables put 65 MHz in band 6)."""
    k_low = await lock_case(dut, 65e6, seed=9, dco=low_gain_table())
    k_def = await lock_case(dut, 65e6, seed=9)
    ratio = k_low / k_def
    assert 2.2 <= ratio <= 4.2, f"K {k_low} on the low-gain table, {k_def} on the default: " \
        f"ratio {ratio:.2f}, gain ratio about 3.3"


async def fail_case(dut, fref: float, seed: int, dco=None, lol: int = 0) -> None:
    """Cold start that must end in S_FAIL with cal_fail, lock never up; lol as given (a failure
    found by the calibration leaves it low, one found by the closed loop high)."""
    loop = Loop(dut, fref, seed=seed, dco=dco)
    await loop.start()
    errors: list[str] = []
    n = await loop.wait_for("cal_fail", 1, loop.cycles_in_us(LOCK_US + 10))
    if n is None:
        raise AssertionError(f"cal_fail never rose at {fref / 1e6} MHz")
    await loop.cycles(1000)
    if any(r["lock"] for r in loop.trace):
        errors.append("lock rose although calibration failed")
    if any(r["cal_fail"] != 1 for r in loop.trace[-1000:]):
        errors.append("cal_fail did not stay up")
    if any(r["mode"] != 0 for r in loop.trace[-1000:]):
        errors.append("MODE is not 0 after the failure")
    state = await loop.state()
    if state != STATES["S_FAIL"]:
        errors.append(f"state {state}, not S_FAIL")
    status = await loop.read(A_STATUS)
    if status & 0x7 != 0x4 | lol << 1:
        errors.append(f"status {status:#06x}: lock/lol/cal_fail bits not 0/{lol}/1")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def fail_below_range(dut):
    """Reference 36 MHz: even band 15 at level 2 runs too fast: cal_fail, never lock."""
    await fail_case(dut, 36e6, seed=3)


@cocotb.test()
async def fail_above_range(dut):
    """Reference 120 MHz: even band 0 at level 12 runs too slow: cal_fail, never lock."""
    await fail_case(dut, 120e6, seed=4)


@cocotb.test()
async def fail_band_gap(dut):
    """80 MHz on the low-gain table (0.45 % a level): 640 MHz falls in the gap between band 3
    (643.8 MHz at level 2) and band 4 (623.0 MHz at level 12); the trim lets band 3 through on its
    one count of tolerance, the loop runs into the clamp, and after CAL_RETRIES automatic
    restarts with no lock the sequencer raises cal_fail; lock never rises."""
    await fail_case(dut, 80e6, seed=10, dco=low_gain_table(), lol=1)


async def lock_then_step(loop: Loop, step: float) -> int:
    """Lock, hold 200 cycles, step the reference; the cycle index of the step."""
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US + 10))
    if n is None:
        raise AssertionError("no lock before the reference step")
    await loop.cycles(200)
    await loop.set_fref(loop.plant.fref_hz * (1 + step))
    return loop.cycle


def longest_run(bits: list[int]) -> int:
    """The longest run of equal values in a list (0 for an empty one)."""
    best = run = 0
    for i, b in enumerate(bits):
        run = run + 1 if i and b == bits[i - 1] else 1
        best = max(best, run)
    return best


def state_runs(records: list[dict]) -> str:
    """The states of the records as 'state@first cycle' for each change (a failure's message)."""
    out, last = [], None
    for r in records:
        if r["state"] != last:
            out.append(f"{r['state']}@{r['cycle']}")
            last = r["state"]
    return " ".join(out)


def reacquired(loop: Loop, at: int, k: int, errors: list[str]) -> list[dict]:
    """The records after the step (cycle `at` on), checked by harness.reacquisition_errors."""
    after = [r for r in loop.trace if r["cycle"] >= at]
    reacquisition_errors(after, k, errors)
    return after


def relocked(loop: Loop, after: list[dict], errors: list[str]) -> int | None:
    """The first record after the step's loss with lock up again (its index), lol down there,
    and the ring at 8 x the new fref over the last 500 records; None (and an error) if none."""
    lost = next((i for i, r in enumerate(after) if r["lol"]), None)
    if lost is None:
        errors.append("lol never rose after the step")
        return None
    back = next((i for i, r in enumerate(after[lost:], lost) if r["lock"]), None)
    if back is None:
        errors.append("no lock again after the loss")
        return None
    if after[back]["lol"]:
        errors.append("lol still up at the new lock")
    ring_at_target(loop, after, errors)
    return back


def ring_at_target(loop: Loop, after: list[dict], errors: list[str]) -> None:
    """The ring at 8 x the present fref, within 200 ppm, over the last 500 records."""
    tail = after[-500:]
    rel = sum(r["f_ring"] for r in tail) / len(tail) / (8 * loop.plant.fref_hz) - 1
    if abs(rel) > 2e-4:
        errors.append(f"ring {rel * 1e6:.0f} ppm off 8 x fref after the step")


@cocotb.test()
async def step_loss_of_lock(dut):
    """80 MHz, auto restart off: a +3 % reference step makes a run of equal decisions in
    tracking: lol rises within 300 cycles and lock falls, the loop re-enters acquisition from its
    present code (S_ACQ at ACQ_SHIFT, no load, no recalibration: auto restart does not govern the
    re-acquisition) and locks again at the new rate; a start command then recalibrates and locks
    again."""
    loop = Loop(dut, 80e6, seed=5)
    await loop.start()
    await loop.write(A_CTRL, 0x0)                      # auto_restart off
    errors: list[str] = []
    at = await lock_then_step(loop, 0.03)
    k = await loop.read(A_K)
    n = await loop.wait_for("lol", 1, 300)
    if n is None:
        raise AssertionError("lol did not rise within 300 cycles of a 3 % reference step")
    if int(dut.lock.value):
        errors.append("lock still up at the loss")
    if await loop.wait_for("lock", 1, 2000) is None:
        errors.append("no lock again within 2000 cycles of the loss")
    await loop.cycles(600)
    if before := [r for r in loop.trace if r["cycle"] < at - 1 and r["lol"]]:
        errors.append(f"lol up before the step (cycle {before[0]['cycle']})")
    after = reacquired(loop, at, k, errors)
    back = relocked(loop, after, errors)
    state = await loop.state()
    if state != STATES["S_TRACK"]:
        errors.append(f"state {state} after the relock, not S_TRACK")
    if back is not None:
        dut._log.info(f"+3 % at 80 MHz: {sum(r['run_evt'] for r in after)} run(s), lock again "
                      f"{back} cycles after the step")
    at = len(loop.trace)
    await loop.write(A_CTRL, 0x1)                      # start
    if await loop.wait_for("lock", 0, 10) is None:
        errors.append("lock did not fall at the start command")
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US))
    if n is None:
        errors.append("no lock after the start command")
    else:
        if int(dut.lol.value) != 0:
            errors.append("lol still up after the relock")
        if STATES["S_BAND"] not in {r["state"] for r in loop.trace[at:]}:
            errors.append("the start command did not recalibrate")
        check_calibration(loop, errors)
    assert not errors, "; ".join(errors)


@cocotb.test()
async def step_reacquire_50mhz(dut):
    """50 MHz, auto restart on (reset value): a -3 % step raises lol, the loop re-enters
    acquisition from its present code with no recalibration (never MODE 0 or S_BAND, the band
    kept), locks again and holds; lol falls at the new lock."""
    loop = Loop(dut, 50e6, seed=6)
    await loop.start()
    errors: list[str] = []
    at = await lock_then_step(loop, -0.03)
    k = await loop.read(A_K)
    n = await loop.wait_for("lol", 1, 300)
    if n is None:
        raise AssertionError("lol did not rise within 300 cycles of a -3 % reference step")
    if await loop.wait_for("lock", 1, 2000) is None:
        raise AssertionError("no lock again within 2000 cycles of the loss")
    await loop.cycles(600)
    after = reacquired(loop, at, k, errors)
    back = relocked(loop, after, errors)
    if any(r["lock"] != 1 for r in loop.trace[-500:]):
        errors.append("the new lock did not hold")
    if back is not None:
        dut._log.info(f"-3 % at 50 MHz: {sum(r['run_evt'] for r in after)} run(s), lock again "
                      f"{back} cycles after the step")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def step_small_80mhz(dut):
    """80 MHz, auto restart on: a +0.1 % reference step (about 870 codes at K = 14 or 15, some 60
    cycles at K) is tracked, not recalibrated. It sits at the loop's tracking limit (over seeds
    20 to 31 its longest run of equal decisions after the step was 14 to 40, and 4 of 12 reached
    LOL_RUN_CYCLES), so either outcome of a tracked step is right: the loop follows with no run
    (lock held throughout), or a run re-enters acquisition from the present code and lock comes
    again within 400 cycles. Either way no state outside S_ACQ and S_TRACK, no load of the
    preset, the code moving by K << gear at every edge, the lock holding over the last 500
    cycles with the ring at 8 x the new fref, and every edge's code, DAC level, fine code, gear
    and state those of tandemrail.model.LoopLogic on the trace's own decisions (bit for bit).
    step_reacquire_80mhz holds the re-acquisition itself at +0.2 %."""
    loop = Loop(dut, 80e6, seed=26)
    await loop.start()
    errors: list[str] = []
    at = await lock_then_step(loop, 0.001)
    k = await loop.read(A_K)
    await loop.cycles(800)
    after = [r for r in loop.trace if r["cycle"] >= at]
    run_errors: list[str] = []
    reacquisition_errors(after, k, run_errors)
    ran = any(r["run_evt"] for r in after)
    errors += [e for e in run_errors if ran or not e.startswith("no run of equal decisions")]
    if ran:
        back = relocked(loop, after, errors)
        if back is not None and back > 400:
            errors.append(f"lock again {back} cycles after the step, over 400")
    else:
        if any(r["lock"] != 1 for r in after):
            errors.append("no run was reported, yet lock fell after the step")
        ring_at_target(loop, after, errors)
    if any(r["lock"] != 1 for r in loop.trace[-500:]):
        errors.append("the lock did not hold over the last 500 cycles")
    preset = int(dut.u_gaintrim.preset.value)
    _, n = replay_errors(loop.trace, errors, preset, k)
    if n < len(after):
        errors.append(f"the replay compared only {n} edges")
    dut._log.info(f"+0.1 % at 80 MHz: K {k}, the longest run of equal decisions after the step "
                  f"{longest_run([r['early'] for r in after])} (a loss at "
                  f"{PKG['LOL_RUN_CYCLES']}): " + ("re-acquired" if ran else "tracked with no run"))
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def step_reacquire_80mhz(dut):
    """80 MHz, auto restart on: a +0.2 % reference step (about 1740 codes at K = 14 to 18, some
    100 cycles at K) is tracked, not recalibrated: the run of equal decisions re-enters acquisition
    from the present code (no load of the preset, no state outside S_ACQ and S_TRACK), lock
    comes again within 400 cycles of the step and holds with the ring at 8 x the new fref. From
    the loop's closing through the step, the re-acquisition and the new lock, every edge's code,
    DAC level, fine code, gear and state are those of tandemrail.model.LoopLogic run on the
    trace's own decisions (bit for bit). Over seeds 20 to 31 all 12 starts ran 51 to 62 equal
    decisions after a +0.2 % step and re-acquired (step_small_80mhz holds +0.1 %, where a run
    may or may not come)."""
    loop = Loop(dut, 80e6, seed=26)
    await loop.start()
    errors: list[str] = []
    at = await lock_then_step(loop, 0.002)
    k = await loop.read(A_K)
    if await loop.wait_for("lock", 0, 200) is None:
        errors.append("lock did not fall within 200 cycles of the step (no run reported)")
    dut._log.info(f"+0.2 % at 80 MHz: the longest run of equal decisions in the 200 cycles after "
                  f"the step {longest_run([r['early'] for r in loop.trace[at:at + 200]])} (a loss "
                  f"at {PKG['LOL_RUN_CYCLES']})")
    if await loop.wait_for("lock", 1, 600) is None:
        errors.append("no lock again within 800 cycles of the step")
    await loop.cycles(600)
    after = reacquired(loop, at, k, errors)
    back = relocked(loop, after, errors)
    if back is not None and back > 400:
        errors.append(f"lock again {back} cycles after the step, over 400")
    if any(r["lock"] != 1 for r in loop.trace[-500:]):
        errors.append("the new lock did not hold")
    preset = int(dut.u_gaintrim.preset.value)
    logic, n = replay_errors(loop.trace, errors, preset, k)
    if logic is not None and logic.reacquisitions < 1:
        errors.append("the replay saw no re-acquisition")
    if n < len(after) + 200:
        errors.append(f"the replay compared only {n} edges")
    if back is not None:
        dut._log.info(f"+0.2 % at 80 MHz: K {k}, {sum(r['run_evt'] for r in after)} run(s), "
                      f"lock again {back} cycles ({back / 80:.2f} us) after the step; LoopLogic "
                      f"matched {n} edges, {logic.reacquisitions} re-acquisition(s)")
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def step_clamp_recalibrates(dut):
    """80 MHz, auto restart on: a +15 % reference step (736 MHz out; band 3 reaches 709 MHz at
    level 12) is beyond the band: the run re-enters acquisition from the present code, the
    accumulator reaches the clamp (lockdet's clamp_evt) and the sequencer recalibrates (S_BAND,
    MODE 0), chooses a band that brackets the new rate and locks again within 30 us of the
    restart; lol falls at the new lock."""
    loop = Loop(dut, 80e6, seed=27)
    await loop.start()
    errors: list[str] = []
    at = await lock_then_step(loop, 0.15)
    n = await loop.wait_for("mode", 0, 4000)
    if n is None:
        raise AssertionError("no recalibration within 4000 cycles of a 15 % step")
    if await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US)) is None:
        after = [r for r in loop.trace if r["cycle"] >= at]
        raise AssertionError(f"no lock within 30 us of the recalibration (states after the step "
                             f"{state_runs(after)}, band {int(dut.band.value)}, cal_fail "
                             f"{int(dut.cal_fail.value)})")
    await loop.cycles(500)
    after = [r for r in loop.trace if r["cycle"] >= at]
    runs = [i for i, r in enumerate(after) if r["run_evt"]]
    clamps = [i for i, r in enumerate(after) if r["clamp_evt"]]
    if not runs or len(clamps) != 1 or runs[0] > clamps[0]:
        errors.append(f"runs at {runs[:4]}, clamps at {clamps}: not a re-acquisition, then one "
                      f"clamp")
    else:
        if after[runs[0] + 1]["state"] != STATES["S_ACQ"]:
            errors.append("the run did not re-enter S_ACQ")
        if after[clamps[0] + 1]["state"] != STATES["S_BAND"]:
            errors.append("the clamp did not restart the calibration at S_BAND")
        if after[clamps[0] - 1]["code"] not in (12 * 16384 + 15, 2 * 16384):
            errors.append("the clamp reported with the code off the clamp")
    if int(dut.lol.value) != 0:
        errors.append("lol still up after the relock")
    check_calibration(loop, errors)
    if int(dut.band.value) == 3:
        errors.append("band 3 kept after the recalibration")
    if any(r["lock"] != 1 for r in loop.trace[-500:]):
        errors.append("the new lock did not hold")
    dut._log.info(f"+15 % at 80 MHz: band {int(dut.band.value)} after the recalibration")
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def registers(dut):
    """Reset values, write and read-back, read-only registers, and the overrides taking effect."""
    loop = Loop(dut, 50e6, seed=7)
    await loop.start()
    errors: list[str] = []

    def want(name, got, exp):
        if got != exp:
            errors.append(f"{name}: read {got:#06x}, expected {exp:#06x}")

    # 0xB-0xD: the preset override (0x1C000, level 7.0, disabled; bypass off) and the fine path
    resets = {A_CTRL: 0x0002, A_BAND_OVR: 0x0000, A_DAC_OVR: 0x1C00, A_K_OVR: 0x0001,
              A_BAND: 0x0000, A_TRIM_LO: 0, A_TRIM_HI: 0, A_PRESET_OVR_LO: 0xC000,
              A_PRESET_OVR_HI: 0x0001, A_FINE: FINE_RESET, 0xE: 0, 0xF: 0}
    for addr, val in resets.items():
        want(f"reset value at {addr:#x}", await loop.read(addr), val)
    st = await loop.read(A_STATUS)
    if st & 0x7 or (st >> 4) not in (STATES["S_BIAS"], STATES["S_SOFT"]):
        errors.append(f"status after reset {st:#06x}")
    # read-write registers keep their defined bits only
    for addr, val, exp in ((A_BAND_OVR, 0xFFFF, 0x001F), (A_BAND_OVR, 0x0005, 0x0005),
                           (A_DAC_OVR, 0x7FFF, 0x3FFF), (A_DAC_OVR, 0x1C00, 0x1C00),
                           (A_K_OVR, 0x7FFF, 0x007F), (A_K_OVR, 0x0001, 0x0001),
                           (A_CTRL, 0xFFFC, 0x0000), (A_CTRL, 0x0002, 0x0002),
                           (A_PRESET_OVR_LO, 0xFFFF, 0xFFFF), (A_PRESET_OVR_LO, 0xC000, 0xC000),
                           (A_PRESET_OVR_HI, 0x3FFF, 0x0003), (A_PRESET_OVR_HI, 0x0001, 0x0001),
                           (A_FINE, 0x7FFF, 0x3FFF), (A_FINE, 0xFFFF, 0xBFFF),
                           (A_FINE, FINE_RESET, FINE_RESET)):
        await loop.write(addr, val)
        want(f"read-back at {addr:#x} after {val:#06x}", await loop.read(addr), exp)
    # read-only registers ignore writes (the unused ones read 0)
    for addr in (A_STATUS, A_BAND, A_CODE, A_K, A_TRIM_LO, A_PRESET, 0xE, 0xF):
        before = await loop.read(addr)
        await loop.write(addr, 0xA5A5 ^ before)
        want(f"read-only {addr:#x}", await loop.read(addr), before)
    # band override: the band output follows at once
    await loop.write(A_BAND_OVR, 0x10 | 12)
    await RisingEdge(dut.clk)
    want("band output under override", int(dut.band.value), 12)
    # DAC override: a static level on dac_t
    await loop.write(A_DAC_OVR, 0x8000 | (9 * 1024))
    await loop.cycles(3)
    start = len(loop.trace)
    await loop.cycles(50)
    lv = {r["level"] for r in loop.trace[start:] if "level" in r}
    if lv != {9}:
        errors.append(f"DAC override level 9 gives levels {sorted(lv)}")
    await loop.write(A_DAC_OVR, 9 * 1024)
    # K override, then a calibration under both overrides: band 12 kept, the loop steps by K
    await loop.write(A_K_OVR, 0x8000 | 40)
    want("K in use under override", await loop.read(A_K), 40)
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US + 10))
    if n is None:
        errors.append("no lock with band and K overridden")
    if any(r["band"] != 12 for r in loop.trace[start:]):
        errors.append("band left the override value 12")
    codes = []
    for _ in range(64):
        await RisingEdge(dut.clk)
        await ReadOnly()
        codes.append(int(dut.u_acc.code.value))
    steps = {abs(b - a) for a, b in zip(codes, codes[1:])}
    if steps != {40}:
        errors.append(f"accumulator steps {sorted(steps)} in tracking with K = 40")
    want("band read-back", await loop.read(A_BAND), 12)
    code = await loop.read(A_CODE)
    if not 2 * 1024 <= code <= 12 * 1024:
        errors.append(f"CODE read-back {code:#06x} outside levels 2..12")
    preset = await loop.read(A_PRESET)
    if not 2 * 1024 <= preset <= 12 * 1024:
        errors.append(f"PRESET read-back {preset:#06x} outside levels 2..12")
    st = await loop.read(A_STATUS)
    want("status in lock", st, (STATES["S_TRACK"] << 4) | 0x1)
    # overrides off: the trimmed K is back
    await loop.write(A_K_OVR, 40)
    k = await loop.read(A_K)
    if k == 40 or not 1 <= k <= PKG["K_MAX"]:
        errors.append(f"K {k} after the override was cleared")
    assert not errors, "; ".join(errors)


def lock_code(band: int, fref: float, dco=None) -> float:
    """The accumulator code (16384 a level) at which the plant's ring runs at 8 x fref in band."""
    f = (dco or default_dco()).f_hz[band]
    return float(np.interp(8 * fref, f, np.arange(15))) * 16384


@cocotb.test()
async def preset_override(dut):
    """The preset override in the normal start-up (bias, soft start, band search, gain trim): with
    its enable the load of S_ACQ takes the override's code, held through the blanking, in place of
    the trim's; lock within 30 us and held. Cleared, a start command loads the trim's preset again."""
    fref = 80e6
    loop = Loop(dut, fref, seed=23)
    await loop.start()
    errors: list[str] = []
    blank = PKG["ACQ_BLANK"]
    preset = int(round(lock_code(3, fref) - 0.2 * 16384))     # 0.2 level under the lock level
    await loop.write(A_PRESET_OVR_LO, preset & 0xFFFF)
    await loop.write(A_PRESET_OVR_HI, 0x8000 | preset >> 16)
    for addr, exp in ((A_PRESET_OVR_LO, preset & 0xFFFF), (A_PRESET_OVR_HI, 0x8000 | preset >> 16)):
        got = await loop.read(addr)
        if got != exp:
            errors.append(f"register {addr:#x} reads {got:#06x}, expected {exp:#06x}")
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US + 10))
    if n is None:
        raise AssertionError("no lock with the preset override")
    t_lock = loop.us_since_release()
    if t_lock > LOCK_US:
        errors.append(f"lock at {t_lock:.2f} us, over {LOCK_US} us")
    states = [r["state"] for r in loop.trace]
    for name in ("S_SOFT", "S_BAND", "S_TRIM"):
        if STATES[name] not in states:
            errors.append(f"the start-up did not pass {name}")
    acq = states.index(STATES["S_ACQ"])
    held = [r["code"] for r in loop.trace[acq + 1:acq + blank + 2]]
    if held != [preset] * (blank + 1):
        errors.append(f"the blanking held {sorted(set(held))}, not the override's {preset}")
    trim = first_trim = int(dut.u_gaintrim.preset.value)
    if trim == preset:
        errors.append("the trim's preset equals the override's: the case shows nothing")
    await loop.cycles(300)
    if any(r["lock"] != 1 for r in loop.trace[-300:]):
        errors.append("the lock did not hold")
    band = int(dut.band.value)
    if band != 3:
        errors.append(f"band {band}, the case's preset is for band 3")
    # the override cleared: a start command loads the trim's preset
    await loop.write(A_PRESET_OVR_HI, preset >> 16)
    at = len(loop.trace)
    await loop.write(A_CTRL, 0x3)
    if await loop.wait_for("lock", 0, 10) is None:
        errors.append("lock did not fall at the start command")
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US))
    if n is None:
        errors.append("no lock after the override was cleared")
    states = [r["state"] for r in loop.trace[at:]]
    acq = at + states.index(STATES["S_ACQ"])
    trim = int(dut.u_gaintrim.preset.value)
    held = [r["code"] for r in loop.trace[acq + 1:acq + blank + 2]]
    if held != [trim] * (blank + 1):
        errors.append(f"with the override off the blanking held {sorted(set(held))}, not the "
                      f"trim's {trim}")
    dut._log.info(f"override {preset}, trim's preset {first_trim} (then {trim} after the start); "
                  f"lock at {t_lock:.2f} us")
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def fine_mid_when_off(dut):
    """The fine output over a cold start to lock: 64 in every state with the loop off (bias, soft
    start, band search, gain trim) and bit for bit tandemrail.model.FinePath (the package's fields)
    with the loop on, moving off 64 as the loop closes; with FINE.enable cleared 64 in tracking,
    and set again the path restarts from the modulator's input."""
    fref = 80e6
    loop = Loop(dut, fref, seed=24)
    await loop.start()
    errors: list[str] = []
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US + 10))
    if n is None:
        raise AssertionError("no lock")
    await loop.cycles(100)
    tr = list(loop.trace)
    fine_errors(tr, errors, 7 * 1024)
    off = [r for r, p in zip(tr[1:], tr) if p["state"] not in LOOP_ON]
    if len(off) < 1000 or any(r["fine"] != 64 for r in off):
        errors.append(f"fine off 64 with the loop off ({len(off)} edges)")
    on = [r["fine"] for r, p in zip(tr[1:], tr) if p["state"] in LOOP_ON]
    if not on or all(f == 64 for f in on):
        errors.append("the fine code never left 64 in the loop")
    # disabled: 64 in tracking
    await loop.write(A_FINE, FINE_RESET & 0x7FFF)
    at = len(loop.trace)
    await loop.cycles(200)
    tail = loop.trace[at + 1:]
    if any(r["fine"] != 64 for r in tail) or any(r["state"] != STATES["S_TRACK"] for r in tail):
        errors.append("fine off 64 (or the state not S_TRACK) with FINE.enable cleared")
    # enabled again, other fields: the model from the input register at the last disabled edge
    s1, s2, gain = 1, 2, 255
    await loop.write(A_FINE, 0x8000 | s2 << 11 | s1 << 8 | gain)
    at = len(loop.trace)
    await loop.cycles(300)
    # the write's edge (the last record before `at`) registered x << 8 with the path still off
    # (the path registers the fields at that edge too: the first edges on run with the old ones)
    fine_errors(loop.trace[at:], errors, loop.trace[at - 1]["dsm_x"], s1, s2, gain, first_on=True,
                before=(PKG["FINE_S1"], PKG["FINE_S2"], PKG["FINE_GAIN"]))
    dut._log.info(f"fine codes in the loop {min(on)}..{max(on)}")
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def recal_entry_at_preset(dut):
    """80 MHz, auto restart on: at every entry into S_ACQ from the calibration (the cold start's,
    and the restart after a +15 % step runs the accumulator into the clamp) the edge that loads the
    preset puts the preset on the modulator's input and the fine path, not the accumulator's code
    before the load (the reset code, level 7, at the cold start; the clamp, level 12, after the
    restart): dsm_x equals the loaded code >> 4 at every loading edge, the DAC's next level lies
    within 2 levels of it, and the fine code is FinePath's on that input."""
    loop = Loop(dut, 80e6, seed=28)
    await loop.start()
    errors: list[str] = []
    await lock_then_step(loop, 0.15)
    if await loop.wait_for("mode", 0, 4000) is None:
        raise AssertionError("no recalibration within 4000 cycles of a 15 % step")
    if await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US)) is None:
        errors.append("no lock within 30 us of the recalibration")
    tr = list(loop.trace)
    entries = [i for i in range(1, len(tr) - 1) if tr[i]["state"] == STATES["S_ACQ"]
               and tr[i - 1]["state"] == STATES["S_TRIM"]]
    if len(entries) != 2:
        errors.append(f"{len(entries)} entries into S_ACQ from the trim, not 2 (cold start, "
                      f"restart): states {state_runs(tr)}")
    entry_errors(dut, tr, entries, errors)
    fine_errors(tr, errors, 7 * 1024)
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def bypass_set_in_calibration(dut):
    """80 MHz: the bypass and a preset override of 6.0 levels written while the band search runs
    (S_BAND) leave the calibration alone: the start-up bypass acts in S_BIAS and S_SOFT only, and
    the preset drives the modulator outside the loop in S_BIAS and S_FAIL only, so the band search
    counts at level 7 and the gain trim at levels 2 and 12 (every DAC level in those states the
    calibration's), the band and the trim's counts are the plant's, no cal_fail, and S_ACQ loads
    the override's code, then lock."""
    fref = 80e6
    loop = Loop(dut, fref, seed=30)
    await loop.start()
    errors: list[str] = []
    preset = 6 * 16384
    if await loop.wait_for("div_rstb", 1, loop.cycles_in_us(LOCK_US)) is None:
        raise AssertionError("S_BAND never reached")
    await loop.cycles(4)
    await loop.write(A_PRESET_OVR_LO, preset & 0xFFFF)
    at = len(loop.trace)
    await loop.write(A_PRESET_OVR_HI, 0xC000 | preset >> 16)      # enable and bypass
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(LOCK_US + 10))
    if n is None:
        errors.append("no lock")
    tr = loop.trace
    if tr[at]["state"] != STATES["S_BAND"]:
        errors.append(f"the bypass was written in state {tr[at]['state']}, not S_BAND")
    # the level that an edge's record shows comes from the modulator's input two edges before
    lv = {}
    for a, b in zip(tr[at:], tr[at + 2:]):
        if a["state"] in (STATES["S_BAND"], STATES["S_TRIM"]) and b["state"] == a["state"]:
            lv.setdefault(a["state"], set()).add(therm_level(b["dac_t"]))
    if lv.get(STATES["S_BAND"]) != {PKG["MID_LEVEL"]}:
        errors.append(f"DAC levels {sorted(lv.get(STATES['S_BAND'], []))} in the band search "
                      f"after the bypass was set, not {PKG['MID_LEVEL']}")
    trim_levels = lv.get(STATES["S_TRIM"], set())
    if not {PKG["TRIM_LO_LEVEL"], PKG["TRIM_HI_LEVEL"]} <= trim_levels or \
            not trim_levels <= {PKG["TRIM_LO_LEVEL"], PKG["TRIM_HI_LEVEL"], PKG["MID_LEVEL"]}:
        errors.append(f"DAC levels {sorted(trim_levels)} in the gain trim, not its levels")
    if any(r["cal_fail"] for r in tr):
        errors.append("cal_fail rose")
    band, lo, hi = check_calibration(loop, errors)
    c_lo, c_hi = await trim_counts(loop, lo, hi, errors)
    acq = next((i for i, r in enumerate(tr) if r["state"] == STATES["S_ACQ"]), None)
    if acq is None or tr[acq + 1]["code"] != preset:
        errors.append("S_ACQ did not load the override's code")
    dut._log.info(f"band {band}, counts {c_lo}/{c_hi} (plant {lo:.2f}/{hi:.2f}), trim levels "
                  f"{sorted(trim_levels)}")
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def preset_override_range(dut):
    """The preset override is clamped to the accumulator's range, levels 2..12 (ACC_LO = 32768,
    ACC_HI = 196623) where the accumulator loads it; the register reads back the bits written.
    Written in S_BIAS with the bypass (auto restart off): 0x3FFFF (16.0 levels) loads ACC_HI and
    puts level 12 on the modulator's input; then, with a start command each, 0x10 (0.001 level)
    loads ACC_LO and 87654 (5.35 levels, inside the range) loads itself."""
    loop = Loop(dut, 80e6, seed=31)
    await loop.start()
    errors: list[str] = []
    hi_code = 12 * 16384 + 15
    lo_code = 2 * 16384
    await loop.write(A_CTRL, 0x0)                          # auto_restart off
    for k, (value, want) in enumerate(((0x3FFFF, hi_code), (0x10, lo_code), (87654, 87654))):
        await loop.write(A_PRESET_OVR_LO, value & 0xFFFF)
        at = len(loop.trace)
        await loop.write(A_PRESET_OVR_HI, 0xC000 | value >> 16)
        if k:
            await loop.write(A_CTRL, 0x1)                  # start (bypass: S_ACQ at once)
        await loop.cycles(PKG["ACQ_BLANK"] + 8)
        got = (await loop.read(A_PRESET_OVR_LO), await loop.read(A_PRESET_OVR_HI))
        if got != (value & 0xFFFF, 0xC000 | value >> 16):
            errors.append(f"override {value:#x} reads back {got[0]:#06x} {got[1]:#06x}")
        tr = loop.trace[at:]
        loads = [j for j in range(len(tr) - 1) if tr[j]["acc_load"] == 1]
        if not loads:
            errors.append(f"override {value:#x}: no load of the accumulator")
            continue
        r = tr[loads[0] + 1]
        if r["code"] != want or r["dsm_x"] != want >> 4:
            errors.append(f"override {value:#x}: the load took code {r['code']} and modulator "
                          f"input {r['dsm_x']}, not {want} and {want >> 4}")
        if not PKG["TRIM_LO_LEVEL"] * 16384 <= r["code"] <= hi_code:
            errors.append(f"override {value:#x}: code {r['code']} outside levels 2..12")
        dut._log.info(f"override {value:#x}: loaded {r['code']}, modulator input {r['dsm_x']}")
    loop.stop()
    assert not errors, "; ".join(errors)
