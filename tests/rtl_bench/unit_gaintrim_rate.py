"""Unit cases of rtl/gaintrim.sv with RATE = 1 (benches/rtl.py sets the parameter): K from the gain
and the band in use, K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d), limited to 1..K_MAX,
against expect.trim_expect (the model's bit-exact copy) and against K worked out by hand for the
package's constants, at the bands that bench model's runs chose for 640 MHz (80 MHz reference) and
400 MHz (50 MHz reference) at tt, ss and ff."""
from __future__ import annotations

import cocotb

from expect import trim_expect
from harness import PKG
from units import UnitRun, pulse, wait_done

LO, HI = PKG["TRIM_LO_LEVEL"], PKG["TRIM_HI_LEVEL"]
RATE_PKG = {**PKG, "KTRIM_RATE": 1}      # this top's RATE


def hand_k(d: int, band: int) -> int:
    """K by the header's formula, rounding half up, written out apart from the model's copy."""
    num = PKG["KTRIM_RATE_NUM"] * (PKG["KTRIM_BAND_OFS"] + band)
    return min(max((2 * num + d) // (2 * d), 1), PKG["K_MAX"])


async def trim(run: UnitRun, c_lo: int, c_hi: int, band: int) -> tuple[int, int, int]:
    dut = run.dut
    await run.reset(lambda lv: {LO: c_lo, HI: c_hi}.get(lv, 0))
    dut.band.value = band
    await pulse(dut, "start")
    await wait_done(dut, 200)
    return int(dut.fail.value), int(dut.k.value), int(dut.preset.value)


@cocotb.test()
async def trim_rate_both_rates(dut):
    """Bands 2, 4, 6 (640 MHz at ss, tt, ff) and 9, 13, 15 (400 MHz) with their gains of 16 to 18
    counts: K as the model computes it; at the same gain the 400 MHz bands' K is (4 + 13) / (4 + 4)
    times the 640 MHz band's at tt; a swapped band gives the other K; the preset is the gain-only
    rule's."""
    errors = []
    run = UnitRun(dut, ("start", "m_done", "m_count", "band"), "level")
    got = {}
    for band, c_lo, c_hi in ((2, 119, 137), (4, 120, 137), (6, 118, 135), (9, 119, 137),
                             (13, 121, 137), (15, 120, 137), (13, 120, 137), (4, 121, 137)):
        fail, k, preset = await trim(run, c_lo, c_hi, band)
        mfail, mk, mpreset = trim_expect(c_lo, c_hi, band, RATE_PKG)
        gfail, _, gpreset = trim_expect(c_lo, c_hi, band, {**PKG, "KTRIM_RATE": 0})
        want = hand_k(c_hi - c_lo, band)
        got[(band, c_hi - c_lo)] = k
        if fail or mfail or k != mk or k != want or preset != mpreset or preset != gpreset:
            errors.append(f"band {band} counts {c_lo}/{c_hi}: fail {fail} K {k} preset {preset};"
                          f" model {mfail} {mk} {mpreset}, by hand K {want}")
    if got[(13, 17)] == got[(4, 17)] or got[(13, 16)] == got[(4, 16)]:
        errors.append(f"the band does not move K: {got}")
    ratio = got[(13, 17)] / got[(4, 17)]
    if abs(ratio - 17 / 8) > 0.15:
        errors.append(f"K at band 13 over band 4, same gain: {ratio:.3f}, want about {17 / 8}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def trim_rate_limits(dut):
    """The slowest band with a one-count gain saturates K at K_MAX; a huge gain in band 0 gives
    K = 1; a failing trim fails whatever the band."""
    errors = []
    run = UnitRun(dut, ("start", "m_done", "m_count", "band"), "level")
    for band, c_lo, c_hi, wfail, wk in ((15, 128, 129, 0, PKG["K_MAX"]), (0, 20, 300, 0, 1),
                                        (15, 128, 128, 1, None), (0, 130, 150, 1, None)):
        fail, k, _ = await trim(run, c_lo, c_hi, band)
        mfail = trim_expect(c_lo, c_hi, band, RATE_PKG)[0]
        if fail != wfail or mfail != wfail or (wk is not None and k != wk):
            errors.append(f"band {band} counts {c_lo}/{c_hi}: fail {fail} (model {mfail}) K {k},"
                          f" want fail {wfail} K {wk}")
    assert not errors, "; ".join(errors)
