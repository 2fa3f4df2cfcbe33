"""Unit cases of rtl/fcount.sv: the DIV counter's Gray-code crossing and the window count, with
DIV a real asynchronous clock at a known ratio to clk."""
from __future__ import annotations

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import PKG

CLK_PS = 20000                       # 50 MHz


async def div_clock(dut, ratio: float, gray_steps: list[int]) -> None:
    """DIV at ratio x the clk frequency (phase accumulator in ps); at every rising DIV edge after
    the div domain leaves reset, log how many Gray bits changed."""
    t = float(get_sim_time(unit="ps")) + 3333.0
    half = CLK_PS / ratio / 2
    level = 0
    prev = None
    while True:
        t += half
        await Timer(max(1, int(round(t)) - get_sim_time(unit="ps")), unit="ps")
        level ^= 1
        dut.div.value = level
        if level:
            await ReadOnly()
            g = int(dut.dgray.value) if dut.dgray.value.is_resolvable else None
            if prev is not None and g is not None and g != prev:
                gray_steps.append(bin(g ^ prev).count("1"))
            prev = g
            await Timer(1, unit="ps")


async def measure(dut, window: int) -> int:
    await FallingEdge(dut.clk)
    dut.window.value = window
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(window + PKG["BAND_SETTLE_CYCLES"] + 10):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value):
            return int(dut.count.value)
    raise AssertionError("no done from the window measurement")


@cocotb.test()
async def fcount_ratios_and_gray(dut):
    """Ratios 0.73, 1.0 and 2.9: each window's count within one of window x ratio, the sum over 16
    windows within 6 of its expectation; every Gray update changes one bit; the 12-bit count
    wraps inside the run at ratio 2.9 and the differences stay right."""
    errors = []
    for ratio in (0.73, 1.0, 2.9):
        await Timer(1, unit="ns")
        dut.start.value = 0
        dut.window.value = 64
        dut.div.value = 0
        dut.rst_n.value = 0
        dut.div_arst_n.value = 0
        clk = Clock(dut.clk, CLK_PS, unit="ps")
        clk.start(start_high=False)
        steps: list[int] = []
        task = cocotb.start_soon(div_clock(dut, ratio, steps))
        await Timer(5 * CLK_PS, unit="ps")
        dut.div_arst_n.value = 1
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        for _ in range(4):
            await FallingEdge(dut.clk)
        total = expect = 0.0
        for window in [64, 128] * 8:
            c = await measure(dut, window)
            total += c
            expect += window * ratio
            if abs(c - window * ratio) > 1.0:
                errors.append(f"ratio {ratio}, window {window}: count {c}")
        if abs(total - expect) > 6:
            errors.append(f"ratio {ratio}: {total:.0f} counts in 16 windows, expected "
                          f"{expect:.1f}")
        if not steps or set(steps) != {1}:
            errors.append(f"ratio {ratio}: Gray updates changed {sorted(set(steps))} bits")
        if ratio == 2.9 and int(dut.dbin.value) > 4096 * 0.5 and len(steps) < 4096:
            errors.append("the counter did not wrap in the run")
        task.cancel()
        clk.stop()
    assert not errors, "; ".join(errors)
