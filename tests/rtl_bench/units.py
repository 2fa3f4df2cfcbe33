"""Shared pieces of the unit cases: a 10 ns clock with a reset, and a responder that answers the
window-measurement requests (m_start) of bandsearch or gaintrim with counts from a table."""
from __future__ import annotations

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge


async def clock_and_reset(dut, zero: tuple[str, ...], clock: bool = True) -> None:
    """Drive the named inputs to 0 and reset for 3 cycles; with clock, first start a 10 ns clock
    on dut.clk (once a case: later resets of the same case pass clock=False)."""
    if not clock:
        await FallingEdge(dut.clk)               # out of a ReadOnly phase
    for name in zero:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    if clock:
        Clock(dut.clk, 10, unit="ns").start(start_high=False)
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


class Responder:
    """Answers each m_start with m_done and m_count = count_of(key) `latency` cycles later, where
    key is the value of dut.<key_name> (band or level) at the request; logs the keys asked. One a
    case: set count_of and clear asked for each run."""

    def __init__(self, dut, key_name: str, count_of, latency: int = 5):
        self.dut = dut
        self.key_name = key_name
        self.count_of = count_of
        self.latency = latency
        self.asked: list[int] = []
        cocotb.start_soon(self._run())

    async def _run(self) -> None:
        dut = self.dut
        pending: list | None = None               # [cycles left, key]
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.m_start.value) == 1:       # the key is applied with the request
                key = int(getattr(dut, self.key_name).value)
                self.asked.append(key)
                pending = [self.latency, key]
            await FallingEdge(dut.clk)
            dut.m_done.value = 0
            if pending is not None:
                pending[0] -= 1
                if pending[0] == 0:
                    dut.m_count.value = int(self.count_of(pending[1]))
                    dut.m_done.value = 1
                    pending = None


class UnitRun:
    """One case's clock and responder: `reset()` resets the unit (the first call starts the clock
    and the responder), `set_counts(fn)` gives the responder its table for the next run."""

    def __init__(self, dut, zero: tuple[str, ...], key_name: str):
        self.dut = dut
        self.zero = zero
        self.key_name = key_name
        self.resp: Responder | None = None

    async def reset(self, count_of) -> Responder:
        await clock_and_reset(self.dut, self.zero, clock=self.resp is None)
        if self.resp is None:
            self.resp = Responder(self.dut, self.key_name, count_of)
        self.resp.count_of = count_of
        self.resp.asked = []
        return self.resp


async def pulse(dut, name: str) -> None:
    """One-cycle pulse on an input, from a falling edge to the next."""
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def wait_done(dut, limit: int) -> None:
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value) == 1:
            return
    raise AssertionError(f"done did not pulse within {limit} cycles")
