"""Cases of mdll_ctrl built with the start-up bypass and the overrides (expect.BYPASS_RUN: band 3,
K 14 and a preset of 5.35 levels, as parameters, no register write) and its per-edge log on, closed
around the plant at 80 MHz on the default table (harness.py). The plant has no fine path: the fine
code is checked bit for bit against tandemrail.model.FinePath fed with the modulator's input
register, not through the loop. Fixed seeds."""
from __future__ import annotations

import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from expect import BYPASS_FREF_HZ, BYPASS_RUN, LEVEL_CODES, pkg_constants, therm_level
from harness import (A_BAND_OVR, A_CTRL, A_FINE, A_K, A_K_OVR, A_PRESET_OVR_HI, A_PRESET_OVR_LO,
                     FINE_RESET, OUTPUTS, PKG, STATES, Loop, entry_errors, fine_errors,
                     known, reacquisition_errors)
from tandemrail.model import Dsm2

C = pkg_constants(need=("ACQ_BLANK", "ACQ_SHIFT", "FINE_S1", "FINE_S2", "FINE_GAIN"))
PRESET = BYPASS_RUN["PRESET_OVR"]
BAND = BYPASS_RUN["BAND_OVR"]
K = BYPASS_RUN["K_OVR"]
X_RST = PRESET >> 4                                   # the modulator input's reset value
L_RST = min(max((PRESET + LEVEL_CODES // 2) // LEVEL_CODES, 2), 12)
CAL_STATES = {STATES[s] for s in ("S_SOFT", "S_BAND", "S_TRIM")}
ACQ_WITHIN = 10                                       # cycles from the release to S_ACQ


def read_log(path: Path) -> dict[int, list[int]]:
    """The per-edge log, time in ps -> the six values ("time_ns code level early fine gear
    state" a line); raises AssertionError on a line that is not seven numbers or a time that does
    not increase."""
    out: dict[int, list[int]] = {}
    last = -1
    for k, ln in enumerate(path.read_text().splitlines(), 1):
        tok = ln.split()
        assert len(tok) == 7, f"log line {k} has {len(tok)} fields: {ln!r}"
        t = round(float(tok[0]) * 1000)
        assert t > last, f"log line {k}: the time does not increase"
        last = t
        out[t] = [int(v) for v in tok[1:]]
    return out


@cocotb.test()
async def bypass_start(dut):
    """Bypass from reset: the DAC at the preset's level in reset and from the first edge (the
    modulator's input is the preset override's), S_ACQ within ten cycles of the release with every
    enable up and the override's code in the accumulator through the blanking, the first step
    K << ACQ_SHIFT, then lock; band, K and the register fields as the parameters set them; the fine
    code and the per-edge log against the trace."""
    errors: list[str] = []
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bad = [n for n in OUTPUTS if not known(getattr(dut, n))]
    if bad:
        errors.append(f"unknown in reset before any clock edge: {bad}")
    else:
        got = (therm_level(int(dut.dac_t.value)), int(dut.u_acc.code.value),
               int(dut.dsm_x.value), int(dut.fine.value), int(dut.band.value))
        if got != (L_RST, PRESET, X_RST, 64, BAND):
            errors.append(f"in reset (level, code, modulator input, fine, band) = {got}, not "
                          f"{(L_RST, PRESET, X_RST, 64, BAND)}")
    loop = Loop(dut, BYPASS_FREF_HZ, seed=21)
    await loop.start()
    n = await loop.wait_for("lock", 1, loop.cycles_in_us(30))
    if n is None:
        errors.append("no lock within 30 us of the release")
    await loop.cycles(200)
    tr = list(loop.trace)
    states = [r["state"] for r in tr]
    acq = next((i for i, s in enumerate(states) if s == STATES["S_ACQ"]), None)
    assert acq is not None, "S_ACQ never entered"
    if acq > ACQ_WITHIN:
        errors.append(f"S_ACQ entered {acq + 1} edges after the release, not within {ACQ_WITHIN}")
    if set(states[:acq]) != {STATES["S_BIAS"]}:
        errors.append(f"states before S_ACQ: {sorted(set(states[:acq]))}")
    if CAL_STATES & set(states) or STATES["S_FAIL"] in states:
        errors.append(f"calibration or failure states seen: {sorted(set(states))}")
    end = acq + C["ACQ_BLANK"] + 1            # the last edge that loads the preset
    codes = [r["code"] for r in tr]
    if codes[:end + 1] != [PRESET] * (end + 1):
        errors.append(f"the accumulator left the preset {PRESET} before the blanking ended: "
                      f"{sorted(set(codes[:end + 1]))}")
    if abs(codes[end + 1] - PRESET) != K << C["ACQ_SHIFT"]:
        errors.append(f"first step {codes[end + 1] - PRESET}, not +-{K << C['ACQ_SHIFT']}")
    for r in tr[acq:]:
        if (r["ldo_en"], r["div_rstb"], r["mode"]) != (1, 1, 1):
            errors.append(f"edge {r['cycle']}: ldo_en, div_rstb, mode = "
                          f"{(r['ldo_en'], r['div_rstb'], r['mode'])} in the loop")
            break
    if any(r["band"] != BAND for r in tr):
        errors.append("the band left the override's")
    # the DAC: at the preset's level from the first edge (the modulator runs on the preset: its
    # levels bit for bit those of Dsm2 fed with the input register, their mean the preset's)
    levels = [therm_level(r["dac_t"]) for r in tr]     # "level" only where the plant runs
    if any(r["dsm_x"] != X_RST for r in tr[:end + 2]):
        errors.append("the modulator's input left the preset before the first step")
    dsm = Dsm2(level0=L_RST)
    want = [L_RST, L_RST] + [dsm.step(r["dsm_x"] << 4) for r in tr[1:end + 1]]
    if levels[:end + 2] != want:
        errors.append(f"DAC levels {levels[:end + 2]}, model {want}")
    p = PRESET / LEVEL_CODES
    mean = sum(levels[:end + 2]) / (end + 2)
    if abs(mean - p) > 0.2 or any(abs(lv - p) > 2 for lv in levels[:end + 2]):
        errors.append(f"DAC levels {sorted(set(levels[:end + 2]))} (mean {mean:.3f}) before the "
                      f"first step, preset {p:.3f}")
    fine_errors(tr, errors, X_RST)
    if all(r["fine"] == 64 for r in tr):
        errors.append("the fine code never left 64 in the loop")
    # lock: tracking at 8 x fref
    if n is not None:
        if states[-1] != STATES["S_TRACK"]:
            errors.append(f"state {states[-1]} in lock")
        tail = tr[-200:]
        rel = sum(r["f_ring"] for r in tail) / len(tail) / (8 * loop.plant.fref_hz) - 1
        if abs(rel) > 2e-4:
            errors.append(f"ring {rel * 1e6:.0f} ppm off 8 x fref in lock")
    # the registers' reset values are the parameters'
    for addr, exp in ((A_BAND_OVR, 0x10 | BAND), (A_K_OVR, 0x8000 | K), (A_K, K),
                      (A_PRESET_OVR_LO, PRESET & 0xFFFF),
                      (A_PRESET_OVR_HI, 0xC000 | PRESET >> 16), (A_FINE, FINE_RESET),
                      (A_CTRL, 0x0002)):
        got = await loop.read(addr)
        if got != exp:
            errors.append(f"register {addr:#x} reads {got:#06x}, expected {exp:#06x}")
    # the per-edge log: the values just before each edge (the record of the edge before), the
    # early that the edge sampled
    log = read_log(Path(os.environ["MDLL_CTRL_LOG_FILE"]))
    seen = 0
    for prev, r in zip(tr, tr[1:]):
        line = log.get(r["t_ps"])
        if line is None:
            errors.append(f"no log line at the edge of {r['t_ps']} ps")
            break
        exp = [prev["code"], therm_level(prev["dac_t"]), r["early"], prev["fine"], prev["gear"],
               prev["state"]]
        if line != exp:
            errors.append(f"log at {r['t_ps']} ps: {line}, trace {exp}")
            break
        seen += 1
    dut._log.info(f"S_ACQ at edge {acq + 1} after the release, lock {n} edges after the "
                  f"release; {seen} log lines matched")
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def bypass_restart(dut):
    """With the bypass a start command in S_TRACK skips the calibration: S_ACQ at once, the preset
    loaded again through the blanking, lock again. A +3 % reference step then makes a run of
    equal decisions in tracking: lol, and the loop re-enters acquisition from its present code
    (S_ACQ at ACQ_SHIFT at the edge after lockdet's run pulse, no load of the preset, never
    S_BAND or S_TRIM, no clamp) and locks again at the new rate."""
    errors: list[str] = []
    loop = Loop(dut, BYPASS_FREF_HZ, seed=22)
    await loop.start()
    if await loop.wait_for("lock", 1, loop.cycles_in_us(30)) is None:
        raise AssertionError("no lock before the start command")
    await loop.cycles(100)
    at = len(loop.trace)
    await loop.write(A_CTRL, 0x3)                   # start, auto_restart kept
    if await loop.wait_for("lock", 0, 10) is None:
        errors.append("lock did not fall at the start command")
    if await loop.wait_for("lock", 1, loop.cycles_in_us(30)) is None:
        errors.append("no lock after the start command")
    after = loop.trace[at:]
    states = [r["state"] for r in after]
    acq = next((i for i, s in enumerate(states) if s == STATES["S_ACQ"]), None)
    if acq is None or acq > 3:
        errors.append(f"S_ACQ not entered within 3 edges of the start command: {states[:8]}")
    else:
        blank = [r["code"] for r in after[acq + 1:acq + C["ACQ_BLANK"] + 2]]
        if blank != [PRESET] * len(blank):
            errors.append(f"the preset not held through the blanking after the start: "
                          f"{sorted(set(blank))}")
    if CAL_STATES & set(states):
        errors.append(f"a calibration state after the start command: {sorted(set(states))}")
    # a reference step: a run in tracking, the re-acquisition from the present code
    await loop.cycles(100)
    at = len(loop.trace)
    await loop.set_fref(BYPASS_FREF_HZ * 1.03)
    if await loop.wait_for("lol", 1, 400) is None:
        raise AssertionError("lol did not rise within 400 cycles of a 3 % step")
    if await loop.wait_for("lock", 1, 2000) is None:
        errors.append("no lock again within 2000 cycles of the loss")
    await loop.cycles(300)
    after = loop.trace[at:]
    reacquisition_errors(after, K, errors)
    runs = [i for i, r in enumerate(after) if r["run_evt"]]
    last = after[-1]
    if (last["lock"], last["lol"], last["state"]) != (1, 0, STATES["S_TRACK"]):
        errors.append(f"after the step: state {last['state']}, lock {last['lock']}, lol "
                      f"{last['lol']}")
    tail = after[-250:]
    rel = sum(r["f_ring"] for r in tail) / len(tail) / (8 * loop.plant.fref_hz) - 1
    if abs(rel) > 2e-4:
        errors.append(f"ring {rel * 1e6:.0f} ppm off 8 x fref after the step")
    dut._log.info(f"after the step: {len(runs)} run(s), last state {last['state']}, lock "
                  f"{last['lock']}")
    fine_errors(loop.trace, errors, X_RST)
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def bypass_gives_up(dut):
    """With the bypass and auto restart a reference that no level reaches (+25 % after lock): the
    run in tracking re-enters acquisition from the present code, which runs into the clamp; each
    clamp restarts into S_ACQ (never S_BAND or S_TRIM) with the preset, lockdet reports the clamp
    of every session (re-armed by the restart), and after CAL_RETRIES clamps with no lock the
    sequencer stops in S_FAIL with cal_fail, MODE 0 and the DAC's input at the preset."""
    errors: list[str] = []
    loop = Loop(dut, BYPASS_FREF_HZ, seed=25)
    await loop.start()
    if await loop.wait_for("lock", 1, loop.cycles_in_us(30)) is None:
        raise AssertionError("no lock before the step")
    await loop.cycles(50)
    at = len(loop.trace)
    await loop.set_fref(BYPASS_FREF_HZ * 1.25)
    if await loop.wait_for("cal_fail", 1, loop.cycles_in_us(100)) is None:
        raise AssertionError("cal_fail did not rise within 100 us of a 25 % step")
    await loop.cycles(20)
    after = loop.trace[at:]
    states = [r["state"] for r in after]
    if CAL_STATES & set(states):
        errors.append(f"a calibration state after the step: {sorted(set(states))}")
    events = [i for i, r in enumerate(after) if r["clamp_evt"]]
    if len(events) != PKG["CAL_RETRIES"]:
        errors.append(f"{len(events)} clamps reported, not CAL_RETRIES = {PKG['CAL_RETRIES']}")
    runs = [i for i, r in enumerate(after) if r["run_evt"]]
    if not runs or not events or runs[0] > events[0] or \
            after[runs[0] + 1]["state"] != STATES["S_ACQ"] or \
            after[runs[0] + 1]["code"] == PRESET:
        errors.append(f"no re-acquisition from the present code before the first clamp (runs "
                      f"{runs[:3]}, clamps {events})")
    for j, i in enumerate(events[:-1]):
        nxt = after[i + 1:i + C["ACQ_BLANK"] + 3]
        if nxt[0]["state"] != STATES["S_ACQ"] or [r["code"] for r in nxt[1:]] != \
                [PRESET] * (len(nxt) - 1):
            errors.append(f"loss {j + 1}: no restart into S_ACQ with the preset")
    last = after[-1]
    if (last["state"], last["cal_fail"], last["mode"], last["lock"]) != (STATES["S_FAIL"], 1, 0, 0):
        errors.append(f"at the end state {last['state']}, cal_fail {last['cal_fail']}, mode "
                      f"{last['mode']}, lock {last['lock']}")
    if any(r["dsm_x"] != X_RST for r in after[-10:]):
        errors.append("the modulator's input is not the preset in S_FAIL")
    fine_errors(loop.trace, errors, X_RST)
    loop.stop()
    assert not errors, "; ".join(errors)


@cocotb.test()
async def bypass_recal_entry_at_preset(dut):
    """With the bypass, a start command in S_TRACK and each restart on the clamp after a +25 %
    reference step go straight to S_ACQ and load the preset: the loading edge puts the preset on
    the modulator's input and the fine path, not the code of the last closed loop (near the lock
    level after the start command, the clamp at level 12 after the step): dsm_x equals the loaded
    code >> 4 at every loading edge, the DAC's next level lies within 2 levels of it, and the fine
    code is FinePath's on that input."""
    errors: list[str] = []
    loop = Loop(dut, BYPASS_FREF_HZ, seed=29)
    await loop.start()
    if await loop.wait_for("lock", 1, loop.cycles_in_us(30)) is None:
        raise AssertionError("no lock before the start command")
    await loop.cycles(50)
    await loop.write(A_CTRL, 0x3)                   # start, auto_restart kept
    if await loop.wait_for("lock", 1, loop.cycles_in_us(30)) is None:
        errors.append("no lock after the start command")
    await loop.cycles(50)
    await loop.set_fref(BYPASS_FREF_HZ * 1.25)
    if await loop.wait_for("cal_fail", 1, loop.cycles_in_us(100)) is None:
        raise AssertionError("cal_fail did not rise within 100 us of a 25 % step")
    tr = list(loop.trace)
    # the entries that load over a closed loop's code: the start command's and the restarts'
    entries = [i for i in range(1, len(tr) - 1) if tr[i]["acc_load"] == 1
               and tr[i - 1]["acc_load"] != 1 and tr[i - 1]["state"] in
               (STATES["S_ACQ"], STATES["S_TRACK"])]
    if len(entries) != PKG["CAL_RETRIES"]:
        errors.append(f"{len(entries)} restarts from the closed loop, not {PKG['CAL_RETRIES']} "
                      f"(the start command and {PKG['CAL_RETRIES'] - 1} on the clamp)")
    entry_errors(dut, tr, entries, errors)
    fine_errors(tr, errors, X_RST)
    loop.stop()
    assert not errors, "; ".join(errors)
