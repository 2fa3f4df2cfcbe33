"""Unit cases of rtl/bandsearch.sv against tables of counts (T = BAND_WINDOW_CYCLES, margin
M = BAND_MARGIN_COUNTS; 32 and 4 in rtl/mdll_pkg.sv). The tables are written as T plus an offset
in counts, so that they hold for any window; they fall with the band (band 0 fastest)."""
from __future__ import annotations

import cocotb

from harness import PKG
from units import UnitRun, pulse, wait_done

T = PKG["BAND_WINDOW_CYCLES"]
M = PKG["BAND_MARGIN_COUNTS"]


def around(offsets: list[int]) -> list[int]:
    """A table of counts T + offset, band by band."""
    if len(offsets) != 16 or min(offsets) + T < 0:
        raise ValueError(f"16 offsets with T + offset >= 0, not {offsets}")
    return [T + o for o in offsets]


def geometric(count0: float, step: float) -> list[int]:
    """A band table: band 0 counts count0, each band step% fewer."""
    return [int(round(count0 / (1 + step) ** b)) for b in range(16)]


async def search(run: UnitRun, table: list[int], ovr: int | None = None
                 ) -> tuple[int, int, list[int]]:
    """One band search on a table of counts: (result, fail, bands counted)."""
    dut = run.dut
    resp = await run.reset(lambda b: table[b])
    if ovr is not None:
        dut.ovr_en.value = 1
        dut.ovr_band.value = ovr
    await pulse(dut, "start")
    await wait_done(dut, 200)
    return int(dut.result.value), int(dut.fail.value), resp.asked


def unit(dut) -> UnitRun:
    return UnitRun(dut, ("start", "ovr_en", "ovr_band", "m_done", "m_count"), "band")


def nearest(table: list[int]) -> int:
    return min(range(16), key=lambda b: (abs(table[b] - T), b))


@cocotb.test()
async def band_nearest_both_orders(dut):
    """The target between two bands: the nearer is picked, whether it is the faster or the slower
    one; four windows when the result is not band 0."""
    errors = []
    run = unit(dut)
    slow = [-2 * b for b in range(2, 15)]
    for offsets, want in ((
            [36, 31, 26, 21, 17, 13, 9, 6, 3, 1, -3, -6, -9, -12, -14, -16], 9),    # +1 vs -3
            ([36, 31, 26, 21, 17, 13, 9, 6, 3, 2, -1, -6, -9, -12, -14, -16], 10),  # +2 vs -1
            ([36, 31, 26, 21, 17, 13, 9, 6, 3, 2, 0, -6, -9, -12, -14, -16], 10),   # exact T
            ([26, 6, 1] + slow, 2),                                                 # +1 vs -4
            ([26, 6, 3, -1] + slow[1:], 3)):                                         # +3 vs -1
        table = around(offsets)
        got, fail, asked = await search(run, table)
        if got != want or fail or len(asked) != 4:
            errors.append(f"table {table}: band {got} fail {fail} windows {asked}, want {want}")
        if want != nearest(table):
            errors.append(f"case table wrong: nearest is {nearest(table)}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def band_zero_fifth_window(dut):
    """Only band 0 is fast enough: it is counted in a fifth window; the nearer of 0 and 1 wins."""
    errors = []
    run = unit(dut)
    for table, want in ((around([2] + [-4 - b for b in range(15)]), 0),     # +2 vs -4
                        (around([6] + [-2 - b for b in range(15)]), 1)):    # +6 vs -2
        got, fail, asked = await search(run, table)
        if got != want or fail or asked[-1] != 0 or len(asked) != 5:
            errors.append(f"table {table}: band {got} fail {fail} windows {asked}, want {want}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def band_out_of_reach(dut):
    """Every band too fast (band 15 more than M counts over) or too slow (band 0 more than M
    under): fail; inside the margin: the end band with no fail."""
    errors = []
    run = unit(dut)
    for table, want, wfail in ((around([M + 2 + 15 - b for b in range(16)]), 15, 1),
                               (around([M - 1 + 15 - b for b in range(16)]), 15, 0),
                               (around([-M - 2 - b for b in range(16)]), 0, 1),
                               (around([-M + 1 - b for b in range(16)]), 0, 0)):
        got, fail, asked = await search(run, table)
        if (got, fail) != (want, wfail):
            errors.append(f"table {table}: band {got} fail {fail}, want {want} fail {wfail}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def band_override(dut):
    """With the override, the result is the given band at once and nothing is counted."""
    got, fail, asked = await search(unit(dut), geometric(120, 0.05), ovr=13)
    assert (got, fail, asked) == (13, 0, []), f"band {got} fail {fail} windows {asked}"
