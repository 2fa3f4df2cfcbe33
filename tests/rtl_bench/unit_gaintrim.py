"""Unit cases of rtl/gaintrim.sv with RATE = 0 (K from the gain alone; benches/rtl.py sets the
parameter) against known gains: the counts at the two trim levels are given, and K, the preset and
fail are checked against the formulas of docs/logic.md (expect.trim_expect)."""
from __future__ import annotations

import cocotb

from expect import trim_expect
from harness import PKG
from units import UnitRun, pulse, wait_done

T = PKG["TRIM_WINDOW_CYCLES"]
LO, HI = PKG["TRIM_LO_LEVEL"], PKG["TRIM_HI_LEVEL"]


async def trim(run: UnitRun, c_lo: int, c_hi: int) -> tuple[int, int, int, list[int]]:
    """One trim on the given counts: (fail, K, preset, levels counted)."""
    dut = run.dut
    resp = await run.reset(lambda lv: {LO: c_lo, HI: c_hi}.get(lv, 0))
    dut.band.value = 9                  # not read with RATE = 0
    await pulse(dut, "start")
    await wait_done(dut, 200)
    return int(dut.fail.value), int(dut.k.value), int(dut.preset.value), resp.asked


GAIN_PKG = {**PKG, "KTRIM_RATE": 0}      # this top's RATE


def model(c_lo: int, c_hi: int) -> tuple[int, int, int]:
    return trim_expect(c_lo, c_hi, 0, GAIN_PKG)


@cocotb.test()
async def trim_known_gains(dut):
    """Gains of 19, 6 and 38 counts: K = round(80 / d) (4, 13, 2: a factor 2 in gain halves K),
    preset by interpolation, kept 1/4 level inside 2..12 at the ends; both levels counted, low
    first."""
    errors = []
    run = UnitRun(dut, ("start", "m_done", "m_count"), "level")
    for c_lo, c_hi, k_want, lev_want in ((119, 138, 4, 2 + 10 * 9 / 19), (125, 131, 13, 7.0),
                                         (100, 138, 2, 2 + 10 * 28 / 38), (128, 134, 13, 2.25),
                                         (122, 128, 13, 11.75)):
        fail, k, preset, asked = await trim(run, c_lo, c_hi)
        mfail, mk, mpreset = model(c_lo, c_hi)
        if fail or k != k_want or (mfail, mk, mpreset) != (0, k, preset):
            errors.append(f"counts {c_lo}/{c_hi}: fail {fail} K {k} preset {preset}, model "
                          f"{mfail} {mk} {mpreset}, K wanted {k_want}")
        if abs(preset / 16384 - lev_want) > 1e-3:
            errors.append(f"counts {c_lo}/{c_hi}: preset level {preset / 16384:.4f}, "
                          f"want {lev_want:.4f}")
        if asked != [LO, HI]:
            errors.append(f"levels counted {asked}, want [{LO}, {HI}]")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def trim_limits_and_failures(dut):
    """A tiny gain saturates K at K_MAX, a huge one gives K = 1; no gain, a falling gain or a
    target outside the band's reach (beyond one count of tolerance) fails."""
    errors = []
    run = UnitRun(dut, ("start", "m_done", "m_count"), "level")
    for c_lo, c_hi, wfail, wk in ((128, 129, 0, PKG["K_MAX"]), (20, 300, 0, 1),
                                  (128, 128, 1, None), (138, 119, 1, None),
                                  (130, 150, 1, None), (129, 150, 0, 4),
                                  (100, 126, 1, None), (100, 127, 0, 3)):
        fail, k, _, _ = await trim(run, c_lo, c_hi)
        mfail = model(c_lo, c_hi)[0]
        if fail != wfail or mfail != wfail or (wk is not None and k != wk):
            errors.append(f"counts {c_lo}/{c_hi}: fail {fail} (model {mfail}) K {k}, want fail "
                          f"{wfail} K {wk}")
    assert not errors, "; ".join(errors)
