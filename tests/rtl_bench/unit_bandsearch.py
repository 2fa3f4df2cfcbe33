"""Unit cases of rtl/bandsearch.sv against tables of counts (T = BAND_WINDOW_CYCLES = 64, margin
BAND_MARGIN_COUNTS = 8). Tables fall with the band (band 0 fastest)."""
from __future__ import annotations

import cocotb

from harness import PKG
from units import UnitRun, pulse, wait_done

T = PKG["BAND_WINDOW_CYCLES"]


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
    for table, want in ((
            [100, 95, 90, 85, 81, 77, 73, 70, 67, 65, 61, 58, 55, 52, 50, 48], 9),   # 65 vs 61
            ([100, 95, 90, 85, 81, 77, 73, 70, 67, 66, 63, 58, 55, 52, 50, 48], 10),  # 66 vs 63
            ([100, 95, 90, 85, 81, 77, 73, 70, 67, 66, 64, 58, 55, 52, 50, 48], 10),  # exact 64
            ([90, 70, 65, 62, 60, 58, 56, 54, 52, 50, 48, 46, 44, 42, 40, 38], 2),    # 65 vs 62
            ([90, 70, 67, 63, 60, 58, 56, 54, 52, 50, 48, 46, 44, 42, 40, 38], 3)):   # 67 vs 63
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
    for table, want in (([66] + [60 - b for b in range(15)], 0),       # 66 vs 60
                        ([70] + [62 - b for b in range(15)], 1)):      # 70 vs 62
        got, fail, asked = await search(run, table)
        if got != want or fail or asked[-1] != 0 or len(asked) != 5:
            errors.append(f"table {table}: band {got} fail {fail} windows {asked}, want {want}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def band_out_of_reach(dut):
    """Every band too fast (band 15 more than 8 counts over) or too slow (band 0 more than 8 under):
    fail; inside the margin: the end band with no fail."""
    errors = []
    run = unit(dut)
    for table, want, wfail in ((geometric(155, 0.05), 15, 1),     # band 15 counts 74.6
                               (geometric(140, 0.05), 15, 0),     # band 15 counts 67
                               ([55 - b for b in range(16)], 0, 1),
                               ([57 - b for b in range(16)], 0, 0)):
        got, fail, asked = await search(run, table)
        if (got, fail) != (want, wfail):
            errors.append(f"table {table}: band {got} fail {fail}, want {want} fail {wfail}")
    assert not errors, "; ".join(errors)


@cocotb.test()
async def band_override(dut):
    """With the override, the result is the given band at once and nothing is counted."""
    got, fail, asked = await search(unit(dut), geometric(120, 0.05), ovr=13)
    assert (got, fail, asked) == (13, 0, []), f"band {got} fail {fail} windows {asked}"
