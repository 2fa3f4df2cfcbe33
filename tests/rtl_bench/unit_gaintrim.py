"""Unit cases of rtl/gaintrim.sv: the counts at the two trim levels and the band in use are given,
and K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d) (limited to 1..K_MAX), the preset and
fail are checked against expect.trim_expect (the model's bit-exact copy) and against values worked
out by hand for the package's constants, at the bands that bench model's runs chose for 640 MHz
(80 MHz reference) and 400 MHz (50 MHz reference) at tt, ss and ff."""
from __future__ import annotations

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from expect import trim_expect
from harness import PKG
from units import UnitRun, pulse, wait_done

LO, HI = PKG["TRIM_LO_LEVEL"], PKG["TRIM_HI_LEVEL"]
INPUTS = ("start", "m_done", "m_count", "band")


def hand_k(d: int, band: int) -> int:
    """K by the header's formula, rounding half up, written out apart from the model's copy."""
    num = PKG["KTRIM_RATE_NUM"] * (PKG["KTRIM_BAND_OFS"] + band)
    return min(max((2 * num + d) // (2 * d), 1), PKG["K_MAX"])


def hand_level(c_lo: int, c_hi: int) -> float:
    """The preset's level by the header's rule in floating point, apart from the model's copy:
    the straight line's fraction x of the span from the two counts, then the level at which the
    tuning path's shape (PRESET_SHAPE_j, 1/1024 level above level 2 at x = j / 10) reaches it,
    linear between the package's points."""
    t = PKG["TRIM_WINDOW_CYCLES"]
    x = min(max((t - c_lo) / (c_hi - c_lo), 0.0), 1.0) * (HI - LO)
    shape = [0] + [PKG[f"PRESET_SHAPE_{j}"] for j in range(1, 10)] + [1024 * (HI - LO)]
    j = min(int(x), HI - LO - 1)
    return LO + (shape[j] + (shape[j + 1] - shape[j]) * (x - j)) / 1024


async def trim(run: UnitRun, c_lo: int, c_hi: int, band: int) -> tuple[int, int, int, list[int]]:
    """One trim on the given counts in `band`: (fail, K, preset, levels counted)."""
    dut = run.dut
    resp = await run.reset(lambda lv: {LO: c_lo, HI: c_hi}.get(lv, 0))
    dut.band.value = band
    await pulse(dut, "start")
    await wait_done(dut, 200)
    fail, k = int(dut.fail.value), int(dut.k.value)
    # the preset's last stage (its limit) comes at the edge after done, the one at which the
    # sequencer answers done (rtl/gaintrim.sv)
    await RisingEdge(dut.clk)
    await ReadOnly()
    return fail, k, int(dut.preset.value), resp.asked


@cocotb.test()
async def trim_known_gains(dut):
    """Band 4, gains of 19, 6 and 38 counts: K = round(40 x 8 / d) = 17, 53, 8 for the package's
    40 and 4 (a factor 2 in gain halves K), preset by interpolation through the tuning path's
    shape (target half way between the counts: level 2 + 4200 / 1024 = 6.1016 with the package's
    PRESET_SHAPE_5), kept 1/4 level inside 2..12 at the ends; both levels counted, low first."""
    errors = []
    run = UnitRun(dut, INPUTS, "level")
    ks = {}
    for c_lo, c_hi, lev_want in ((119, 138, hand_level(119, 138)), (125, 131, hand_level(125, 131)),
                                 (100, 138, hand_level(100, 138)), (128, 134, 2.25),
                                 (122, 128, 11.75)):
        fail, k, preset, asked = await trim(run, c_lo, c_hi, 4)
        mfail, mk, mpreset = trim_expect(c_lo, c_hi, 4, PKG)
        k_want = hand_k(c_hi - c_lo, 4)
        ks[c_hi - c_lo] = k
        if fail or k != k_want or (mfail, mk, mpreset) != (0, k, preset):
            errors.append(f"counts {c_lo}/{c_hi}: fail {fail} K {k} preset {preset}, model "
                          f"{mfail} {mk} {mpreset}, K by hand {k_want}")
        if abs(preset / 16384 - lev_want) > 1e-3:
            errors.append(f"counts {c_lo}/{c_hi}: preset level {preset / 16384:.4f}, "
                          f"want {lev_want:.4f}")
        if asked != [LO, HI]:
            errors.append(f"levels counted {asked}, want [{LO}, {HI}]")
    if abs(ks[38] - ks[19] / 2) > 1:
        errors.append(f"twice the gain gives K {ks[38]} against {ks[19]}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def trim_failures_and_tolerance(dut):
    """No gain or a falling gain fails; a target outside the band's reach fails beyond one count of
    tolerance (c_lo 130 against 128, c_hi 126) and passes within it (c_lo 129, c_hi 127), with K
    of the rule in band 9."""
    errors = []
    run = UnitRun(dut, INPUTS, "level")
    for c_lo, c_hi, wfail in ((128, 128, 1), (138, 119, 1), (130, 150, 1), (129, 150, 0),
                              (100, 126, 1), (100, 127, 0)):
        fail, k, _, _ = await trim(run, c_lo, c_hi, 9)
        mfail = trim_expect(c_lo, c_hi, 9, PKG)[0]
        wk = None if wfail else hand_k(c_hi - c_lo, 9)
        if fail != wfail or mfail != wfail or (wk is not None and k != wk):
            errors.append(f"counts {c_lo}/{c_hi}: fail {fail} (model {mfail}) K {k}, want fail "
                          f"{wfail} K {wk}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def trim_rate_both_rates(dut):
    """Bands 2, 4, 6 (640 MHz at ss, tt, ff) and 9, 13, 15 (400 MHz) with their gains of 16 to 18
    counts: K as the model computes it and as worked out by hand; at the same gain the 400 MHz
    band's K is (4 + 13) / (4 + 4) times the 640 MHz band's at tt; a swapped band gives the other
    K; the preset does not depend on the band."""
    errors = []
    run = UnitRun(dut, INPUTS, "level")
    got = {}
    for band, c_lo, c_hi in ((2, 119, 137), (4, 120, 137), (6, 118, 135), (9, 119, 137),
                             (13, 121, 137), (15, 120, 137), (13, 120, 137), (4, 121, 137)):
        fail, k, preset, _ = await trim(run, c_lo, c_hi, band)
        mfail, mk, mpreset = trim_expect(c_lo, c_hi, band, PKG)
        band0_preset = trim_expect(c_lo, c_hi, 0, PKG)[2]
        want = hand_k(c_hi - c_lo, band)
        got[(band, c_hi - c_lo)] = k
        if fail or mfail or k != mk or k != want or preset != mpreset or preset != band0_preset:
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
    run = UnitRun(dut, INPUTS, "level")
    for band, c_lo, c_hi, wfail, wk in ((15, 128, 129, 0, PKG["K_MAX"]), (0, 20, 300, 0, 1),
                                        (15, 128, 128, 1, None), (0, 130, 150, 1, None)):
        fail, k, _, _ = await trim(run, c_lo, c_hi, band)
        mfail = trim_expect(c_lo, c_hi, band, PKG)[0]
        if fail != wfail or mfail != wfail or (wk is not None and k != wk):
            errors.append(f"band {band} counts {c_lo}/{c_hi}: fail {fail} (model {mfail}) K {k},"
                          f" want fail {wfail} K {wk}")
    assert not errors, "; ".join(errors)
