"""Unit cases of rtl/lockdet.sv: lock from a balanced window with a narrow code, no lock from an
unbalanced window or a wide code, loss of lock from a run of equal decisions (run_evt) or the clamp
(clamp_evt)."""
from __future__ import annotations

import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from harness import PKG
from units import clock_and_reset

W = PKG["LOCK_WINDOW_CYCLES"]
RUN = PKG["LOL_RUN_CYCLES"]
MID = 7 * 16384


async def drive(dut, decisions, codes, watch=1, guard=1):
    """Drive one decision and code a cycle; return (lock, lol, run_evt, clamp_evt) after each
    edge."""
    out = []
    dut.watch.value = watch
    dut.guard.value = guard
    for e, c in zip(decisions, codes):
        dut.early.value = e
        dut.code.value = c
        await RisingEdge(dut.clk)
        await ReadOnly()
        out.append((int(dut.lock.value), int(dut.lol.value), int(dut.run_evt.value),
                    int(dut.clamp_evt.value)))
        await FallingEdge(dut.clk)
    return out


async def fresh(dut, first: bool = False):
    await clock_and_reset(dut, ("clear", "watch", "guard", "early", "code"), clock=first)
    dut.code.value = MID


@cocotb.test()
async def lockdet_lock_and_not(dut):
    """Random balanced decisions (seed 11) and a code within 1000 codes: lock after one window
    (not before); 80 % early, or a code span of 4000: no lock in three windows; 75 % early (the
    edge of LOCK_BALANCE = 16 of 64) still locks."""
    rng = random.Random(11)
    errors = []
    await fresh(dut, first=True)
    dec = [0, 1] * 20 + [rng.randint(0, 1) for _ in range(2 * W)]
    codes = [MID + rng.randint(0, 1000) for _ in dec]
    out = await drive(dut, dec, codes)
    first = next((i for i, o in enumerate(out) if o[0]), None)
    if first is None or not W - 1 <= first <= W + 1:
        errors.append(f"balanced window: lock at cycle {first}, want about {W}")
    for name, dec, codes in (
            ("80 % early", [1 if i % 5 else 0 for i in range(3 * W)], [MID] * (3 * W)),
            ("span 4000", [i % 2 for i in range(3 * W)],
             [MID + (4000 if i % W == 10 else 0) for i in range(3 * W)])):
        await fresh(dut)
        out = await drive(dut, dec, codes)
        if any(o[0] for o in out):
            errors.append(f"{name}: lock rose")
        if any(o[1] for o in out):
            errors.append(f"{name}: lol rose")
    await fresh(dut)
    out = await drive(dut, [1 if i % 4 else 0 for i in range(3 * W)], [MID] * (3 * W))
    if not any(o[0] for o in out):
        errors.append("75 % early: no lock at the edge of the balance")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def lockdet_loss(dut):
    """In lock: RUN - 1 equal decisions keep it, RUN drop it (lol, one run_evt pulse, no
    clamp_evt), and a run that goes on reports again only after RUN more decisions; a run with the
    watch low reports nothing; the clamp drops it when guard is high (one clamp_evt, no run_evt)
    and not when it is low; after a run's loss the clamp is still reported (a run does not disarm
    it), after a clamp's loss the clamp is not reported again until guard falls; clear drops
    lol."""
    errors = []
    first = True
    for run_len, want in ((RUN - 1, 0), (RUN, 1), (RUN + 20, 1), (2 * RUN + 1, 2)):
        await fresh(dut, first)
        first = False
        # alternating, ending on a late decision, then run_len early ones
        await drive(dut, [1 - i % 2 for i in range(W + 2)], [MID] * (W + 2))
        out = await drive(dut, [1] * run_len + [0], [MID] * (run_len + 1))
        lol = out[-1][1]
        if lol != (want > 0) or (want and out[-1][0]):
            errors.append(f"run of {run_len}: lol {lol} lock {out[-1][0]}, want lol {want > 0}")
        if sum(o[2] for o in out) != want or any(o[3] for o in out):
            errors.append(f"run of {run_len}: {sum(o[2] for o in out)} run_evt, "
                          f"{sum(o[3] for o in out)} clamp_evt pulses, want {want} and 0")
    await fresh(dut)
    out = await drive(dut, [1] * (RUN + 10), [MID] * (RUN + 10), watch=0)
    if any(o[1] or o[2] or o[3] for o in out):
        errors.append("a run with the watch low reported a loss")
    for guard, want in ((1, 1), (0, 0)):
        for clamp in (2 * 16384, 12 * 16384 + 15):
            await fresh(dut)
            await drive(dut, [i % 2 for i in range(W + 2)], [MID] * (W + 2))
            out = await drive(dut, [0, 1, 0], [clamp] * 3, watch=1, guard=guard)
            if out[-1][1] != want or sum(o[3] for o in out) != want or any(o[2] for o in out):
                errors.append(f"clamp {clamp} with guard {guard}: lol {out[-1][1]}, "
                              f"{sum(o[3] for o in out)} clamp_evt, {sum(o[2] for o in out)} "
                              f"run_evt")
    # a run's loss, then the clamp (the re-acquisition running into it): both reported
    await fresh(dut)
    await drive(dut, [1 - i % 2 for i in range(W + 2)], [MID] * (W + 2))
    out = await drive(dut, [1] * (RUN + 2), [MID] * (RUN + 2))
    out += await drive(dut, [1] * 6, [MID] * 3 + [2 * 16384] * 3, watch=0)
    if sum(o[2] for o in out) != 1 or sum(o[3] for o in out) != 1:
        errors.append(f"a run, then the clamp: {sum(o[2] for o in out)} run_evt, "
                      f"{sum(o[3] for o in out)} clamp_evt, want 1 and 1")
    # the clamp held: reported once; again after guard falls for a cycle
    out = await drive(dut, [1] * 5, [2 * 16384] * 5, watch=0)
    out += await drive(dut, [1], [2 * 16384], watch=0, guard=0)
    out += await drive(dut, [1] * 3, [2 * 16384] * 3, watch=0)
    if [o[3] for o in out] != [0] * 6 + [1, 0, 0]:
        errors.append(f"the clamp held, guard low for a cycle: clamp_evt {[o[3] for o in out]}")
    dut.clear.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    if int(dut.lol.value) or int(dut.lock.value):
        errors.append("clear did not drop lock and lol")
    assert not errors, "; ".join(errors)
