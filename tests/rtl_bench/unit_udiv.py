"""Unit cases of rtl/udiv.sv (NW = 32, DW = 12, QW = 18 by default): known quotients, saturation."""
from __future__ import annotations

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from units import clock_and_reset


@cocotb.test()
async def udiv_quotients(dut):
    """floor(num / den) for known pairs; all ones when the quotient does not fit 18 bits or den = 0;
    done after 18 cycles."""
    await clock_and_reset(dut, ("start", "num", "den"))
    errors = []
    for num, den, want in ((1474569, 19, 77608), (163843, 6, 27307), (100, 7, 14), (6, 7, 0),
                           (262143, 1, 262143), (262144, 1, 262143), (4095 * 262143, 4095, 262143),
                           (4095 * 262144, 4095, 262143), (5, 0, 262143), (0, 5, 0),
                           (2 ** 31 + 12345, 4095, 262143), (9000000, 4095, 2197)):
        await FallingEdge(dut.clk)
        dut.num.value = num
        dut.den.value = den
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        n = 0
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            n += 1
            if int(dut.done.value):
                break
            if n > 40:
                raise AssertionError(f"{num} / {den}: no done")
        got = int(dut.q.value)
        if got != want or n != 18:
            errors.append(f"{num} / {den}: {got} after {n} cycles, want {want} after 18")
    assert not errors, "; ".join(errors)
