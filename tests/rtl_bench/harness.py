"""cocotb harness of mdll_ctrl closed around the phase-domain model's plant (tandemrail.model).

Each reference cycle (rising clk edge n), the monitor reads band, the DAC level (from dac_t), MODE
and the enables, and advances the plant by one cycle at that level; the plant's decision for the
cycle (n, n+1] is taken by the detector's first flip-flop at edge n+1 and resampled on the falling
edge after it, where the harness drives it on `early` (so the logic samples it at edge n+2, as in
the transistor loop). DIV is a real asynchronous clock: a coroutine toggles it every half period of
ring / 8 at the plant's ring frequency of the current cycle, from a phase accumulator in
picoseconds (no rounding drift), while the regulator is enabled and div_rstb is high.
The reference clock is a cocotb Clock whose period (whole picoseconds) sets the plant's fref_hz
exactly; `set_fref` changes it at a rising edge (the reference step).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
# DcoTable is imported for the cases (ctrl_cases.py)
from tandemrail.model import DcoTable, Plant, default_dco  # noqa: E402,F401

from expect import fine_expect, pkg_constants, therm_level  # noqa: E402

PKG = pkg_constants(need=("BIAS_CYCLES", "SOFTSTART_CYCLES", "BAND_SETTLE_CYCLES",
                          "BAND_WINDOW_CYCLES", "TRIM_WINDOW_CYCLES", "LOCK_WINDOW_CYCLES",
                          "KTRIM_RATE_NUM", "KTRIM_BAND_OFS", "K_MAX",
                          "TRIM_LO_LEVEL", "TRIM_HI_LEVEL", "MID_LEVEL",
                          "TRIM_TOL_COUNTS", "LOL_RUN_CYCLES", "PRESET_MARGIN_CODES",
                          "FINE_S1", "FINE_S2", "FINE_GAIN", "CAL_RETRIES", "ACQ_SHIFT",
                          "ACQ_FLIPS", "ACQ_BLANK"))
OUTPUTS = ("dac_t", "band", "mode", "ldo_en", "bias_en", "div_rstb", "lock", "lol", "cal_fail",
           "reg_rdata", "fine")
STATES = {"S_BIAS": 0, "S_SOFT": 1, "S_BAND": 2, "S_TRIM": 3, "S_ACQ": 4, "S_TRACK": 5,
          "S_FAIL": 6}
A_CTRL, A_BAND_OVR, A_DAC_OVR, A_K_OVR, A_STATUS, A_BAND, A_CODE, A_K, A_TRIM_LO, A_TRIM_HI, \
    A_PRESET, A_PRESET_OVR_LO, A_PRESET_OVR_HI, A_FINE = range(14)
LOOP_ON = (STATES["S_ACQ"], STATES["S_TRACK"])
# register FINE's reset value: enable, s2, s1, gain from the package
FINE_RESET = 0x8000 | PKG["FINE_S2"] << 11 | PKG["FINE_S1"] << 8 | PKG["FINE_GAIN"]


def fine_errors(trace: list[dict], errors: list[str], x0: int, s1: int | None = None,
                s2: int | None = None, gain: int | None = None, first_on: bool = False,
                before: tuple[int, int, int] | None = None) -> None:
    """The fine code of every record against the model (FinePath, fed with the modulator's input
    register as it stood after edge n and the state before edge n: the loop on), from registers
    at x0 << 8 (their reset value, or the input register's value at an edge with the loop off);
    fine = 64 wherever the loop was off at this edge and the one before (the code comes one edge
    after its input). The fields are the package's reset values unless given; `before`:
    the fields that the path held before they were written at the edge before the first record.
    first_on: the loop on at the first record's edge (the trace starts inside the loop). Adds the
    first mismatch to errors."""
    s1 = PKG["FINE_S1"] if s1 is None else s1
    s2 = PKG["FINE_S2"] if s2 is None else s2
    gain = PKG["FINE_GAIN"] if gain is None else gain
    xs = [r["dsm_x"] for r in trace]
    on = [first_on] + [r["state"] in LOOP_ON for r in trace[:-1]]
    want = fine_expect(xs, on, s1, s2, gain, x0, before)
    for n, (r, w, o) in enumerate(zip(trace, want, on)):
        # the code comes one edge after its input: 64 once the loop was off at this edge and the one
        # before
        if not o and (n == 0 or not on[n - 1]) and r["fine"] != 64:
            errors.append(f"edge {r['cycle']}: fine {r['fine']} with the loop off")
            return
        if r["fine"] != w:
            errors.append(f"edge {r['cycle']}: fine {r['fine']}, model {w} (x {r['dsm_x']}, "
                          f"loop {'on' if o else 'off'})")
            return


def reacquisition_errors(after: list[dict], k: int, errors: list[str]) -> None:
    """Records after a reference step against the re-acquisition: every loss a run in tracking
    (run_evt, no clamp_evt), each followed at the next edge by S_ACQ with the gear at ACQ_SHIFT;
    no state but S_ACQ and S_TRACK (no recalibration: MODE 1, the band kept, no cal_fail); the
    accumulator moving by K << gear at every edge (never a load of the preset). Adds what fails
    to errors."""
    band = after[0]["band"]
    runs = [i for i, r in enumerate(after) if r["run_evt"]]
    if not runs:
        errors.append("no run of equal decisions reported after the step")
    if any(r["clamp_evt"] for r in after):
        errors.append("the clamp was reported after the step")
    for i in runs:
        nxt = after[i + 1] if i + 1 < len(after) else None
        if after[i]["state"] != STATES["S_TRACK"] or nxt is None or \
                (nxt["state"], nxt["gear"]) != (STATES["S_ACQ"], PKG["ACQ_SHIFT"]):
            errors.append(f"edge {after[i]['cycle']}: the run's pulse not followed by S_ACQ at "
                          f"gear {PKG['ACQ_SHIFT']}")
            break
    bad = sorted({r["state"] for r in after} - set(LOOP_ON))
    if bad:
        errors.append(f"states {bad} after the step: the loop recalibrated")
    if any(r["mode"] != 1 or r["cal_fail"] or r["band"] != band for r in after):
        errors.append("MODE, cal_fail or the band changed after the step")
    steps = {k << g for g in range(PKG["ACQ_SHIFT"] + 1)}
    for a, b in zip(after, after[1:]):
        if abs(b["code"] - a["code"]) not in steps:
            errors.append(f"edge {b['cycle']}: the code moved {b['code'] - a['code']}, not by "
                          f"K << gear (K {k})")
            break


def replay_errors(trace: list[dict], errors: list[str], preset: int, k: int):
    """tandemrail.model.LoopLogic, the bit-exact copy of the loop's datapath and its states (the
    gear, the blanking, lockdet's run rule and the re-acquisition), run from the trace's entry
    into S_ACQ after the calibration (the first record in S_ACQ: its code and modulator input
    are the calibration's, the fine path's sections at that input) on the trace's own decisions:
    every later record's accumulator code, DAC level, fine code, gear and state must be the
    copy's, up to the end of the trace or the first record outside S_ACQ and S_TRACK. Adds the
    first mismatch to errors; returns (the copy, the records compared)."""
    from tandemrail.model import FinePath, LoopLogic
    entry = next((i for i, r in enumerate(trace) if r["state"] == STATES["S_ACQ"]), None)
    if entry is None:
        errors.append("replay: S_ACQ never entered")
        return None, 0
    r0 = trace[entry]
    logic = LoopLogic(preset, k, PKG, FinePath(PKG["FINE_S1"], PKG["FINE_S2"], PKG["FINE_GAIN"],
                                               x0=r0["dsm_x"]),
                      code0=r0["code"], x0=r0["dsm_x"])
    n = 0
    for r in trace[entry + 1:]:
        if r["state"] not in LOOP_ON:
            break
        level, fine = logic.edge(r["early"])
        got = (r["code"], therm_level(r["dac_t"]), r["fine"], r["gear"], r["state"])
        want = (logic.code, level, fine, logic.gear, logic.state)
        if got != want:
            errors.append(f"replay: edge {r['cycle']} (code, level, fine, gear, state) = {got}, "
                          f"LoopLogic {want}")
            break
        n += 1
    return logic, n


def load_errors(trace: list[dict], errors: list[str]) -> int:
    """Every edge that loads the accumulator (seq's acc_load up in the record before it) puts the
    loaded code on the modulator's input at the same edge: dsm_x == code >> 4 in that edge's
    record, so that the DAC never carries the code of the last closed loop (or the calibration's
    reset code) after a load; and the DAC's level at the next edge lies within 2 levels of the
    loaded code's. Adds the first mismatch to errors; returns the loading edges checked."""
    n = 0
    for j in range(len(trace) - 2):
        if trace[j]["acc_load"] != 1:
            continue
        r, nxt = trace[j + 1], trace[j + 2]
        n += 1
        if r["dsm_x"] != r["code"] >> 4:
            errors.append(f"edge {r['cycle']}: the accumulator loaded {r['code']} (level "
                          f"{r['code'] / 16384:.3f}) but the modulator's input took {r['dsm_x']} "
                          f"(level {r['dsm_x'] / 1024:.3f}), fine {r['fine']}")
            return n
        level = therm_level(nxt["dac_t"])
        if abs(level - r["code"] / 16384) > 2:
            errors.append(f"edge {nxt['cycle']}: DAC level {level} after a load of level "
                          f"{r['code'] / 16384:.3f}")
            return n
    return n


def entry_errors(dut, trace: list[dict], entries: list[int], errors: list[str]) -> None:
    """The loads at the entries into S_ACQ (indices of the records whose edge set acc_load): the
    code before the load and the loaded code, the modulator's input and the fine code at the
    loading edge to the case's log; an entry whose preset equals the code before it shows nothing
    (an error); then load_errors over the whole trace, which must have checked at least the
    ACQ_BLANK + 1 loading edges of every entry."""
    for i in entries:
        old, r = trace[i]["code"], trace[i + 1]
        dut._log.info(f"entry at edge {trace[i]['cycle']}: code before the load {old} (level "
                      f"{old / 16384:.3f}), loaded {r['code']} (level {r['code'] / 16384:.3f}), "
                      f"modulator input {r['dsm_x']} (level {r['dsm_x'] / 1024:.3f}), fine "
                      f"{r['fine']}")
        if r["code"] == old:
            errors.append(f"edge {r['cycle']}: the preset equals the code before the load: the "
                          f"case shows nothing")
    n = load_errors(trace, errors)
    if n < len(entries) * (PKG["ACQ_BLANK"] + 1):
        errors.append(f"only {n} loading edges checked for {len(entries)} entries")


def known(sig) -> bool:
    return sig.value.is_resolvable


class Loop:
    """mdll_ctrl with its plant; one instance a case."""

    def __init__(self, dut, fref_hz: float, seed: int = 1, jitter_ps: float = 1.0, dco=None):
        self.dut = dut
        self.plant = Plant(fref_hz=fref_hz, dco=dco or default_dco(), n_div=8, seed=seed,
                           jitter_ps=jitter_ps)
        self.period_ps = 0
        self._set_period(fref_hz)
        self.clock: Clock | None = None
        self.cycle = 0
        self.t_release_ps: float | None = None
        self.trace: list[dict] = []          # per-cycle record
        self.keep_trace = True
        self._pending = 0
        self._tasks: list = []

    def _set_period(self, fref_hz: float) -> None:
        self.period_ps = 2 * int(round(0.5e12 / fref_hz))       # even: two equal halves
        self.plant.fref_hz = 1e12 / self.period_ps

    # ------------------------------------------------------------ start and reset
    async def start(self, drive_inputs: bool = True, reset_cycles: int = 4,
                    edges_after: int = 3) -> None:
        """Start the clock and the plant, hold reset for reset_cycles, release it at a falling
        edge (the reset is asynchronous; its release is synchronised inside), and return
        edges_after rising edges later: at 3 (the default) the logic is out of reset (the
        release passes two synchronising flops, and the third edge is the first that the logic
        answers); at 2 just before that edge."""
        dut = self.dut
        await Timer(1, unit="ps")                 # out of a ReadOnly phase
        if drive_inputs:
            dut.early.value = 0
            dut.div.value = 0
            dut.reg_we.value = 0
            dut.reg_addr.value = 0
            dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        self.clock = Clock(dut.clk, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.t_release_ps = get_sim_time(unit="ps")
        self._tasks = [cocotb.start_soon(self._monitor()), cocotb.start_soon(self._div())]
        # the release passes two synchronising flops: registers answer from the third edge on
        for _ in range(edges_after):
            await RisingEdge(dut.clk)

    def stop(self) -> None:
        """Stop the clock and the plant's coroutines (before another Loop in the same case)."""
        for task in self._tasks:
            task.cancel()
        self.clock.stop()

    async def set_fref(self, fref_hz: float) -> None:
        """Change the reference frequency from the next cycle (at a rising edge)."""
        await RisingEdge(self.dut.clk)
        self.clock.stop()
        self._set_period(fref_hz)
        self.clock = Clock(self.dut.clk, self.period_ps, unit="ps")
        self.clock.start(start_high=True)

    # ------------------------------------------------------------ plant coroutines
    async def _monitor(self) -> None:
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            rec = {"cycle": self.cycle, "t_ps": get_sim_time(unit="ps")}
            for name in ("lock", "lol", "cal_fail", "mode", "ldo_en", "div_rstb", "band",
                         "dac_t"):
                sig = getattr(dut, name)
                rec[name] = int(sig.value) if known(sig) else None
            st = dut.u_seq.state
            rec["state"] = int(st.value) if known(st) else None
            # the fine path's code, the modulator's input register and the accumulator after the
            # edge, the gear, the early that the edge sampled (it changes at falling edges), seq's
            # load (the accumulator takes its preset at the next edge) and lockdet's two loss
            # pulses (a run in tracking: re-acquisition; the clamp: recalibration)
            for name, sig in (("fine", dut.fine), ("dsm_x", dut.dsm_x), ("code", dut.u_acc.code),
                              ("gear", dut.u_seq.gear), ("early", dut.early),
                              ("acc_load", dut.u_seq.acc_load),
                              ("run_evt", dut.u_lockdet.run_evt),
                              ("clamp_evt", dut.u_lockdet.clamp_evt)):
                rec[name] = int(sig.value) if known(sig) else None
            decision = 0
            if rec["ldo_en"] == 1 and rec["band"] is not None and rec["dac_t"] is not None:
                rec["level"] = therm_level(rec["dac_t"])
                decision = self.plant.reference_cycle(rec["band"], rec["level"], rec["mode"] or 0)
                rec["f_ring"] = self.plant.f_ring_hz
                rec["err_s"] = self.plant.error_s
            if self.keep_trace:
                self.trace.append(rec)
            self.cycle += 1
            await FallingEdge(dut.clk)
            dut.early.value = self._pending
            self._pending = decision

    async def _div(self) -> None:
        dut = self.dut
        level = 0
        t_next = None
        while True:
            running = (known(dut.ldo_en) and int(dut.ldo_en.value) == 1 and known(dut.div_rstb)
                       and int(dut.div_rstb.value) == 1 and math.isfinite(self.plant.f_ring_hz))
            if not running:
                dut.div.value = 0
                level = 0
                t_next = None
                await RisingEdge(dut.clk)
                continue
            now = get_sim_time(unit="ps")
            if t_next is None:
                t_next = float(now)
            t_next += 0.5 * 8 / self.plant.f_ring_hz * 1e12
            await Timer(max(1, int(round(t_next)) - now), unit="ps")
            level ^= 1
            dut.div.value = level

    # ------------------------------------------------------------ register access
    async def write(self, addr: int, data: int) -> None:
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_we.value = 1
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0

    async def read(self, addr: int) -> int:
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = addr
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        if not known(dut.reg_rdata):
            raise AssertionError(f"reg_rdata is unknown reading address {addr}")
        return int(dut.reg_rdata.value)

    async def state(self) -> int:
        return (await self.read(A_STATUS) >> 4) & 0xF

    # ------------------------------------------------------------ waiting
    async def cycles(self, n: int) -> None:
        for _ in range(n):
            await RisingEdge(self.dut.clk)

    async def wait_for(self, name: str, value: int, limit: int) -> int | None:
        """Wait up to `limit` cycles for output `name` to read `value`; the cycle count or None."""
        sig = getattr(self.dut, name)
        for i in range(limit):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if known(sig) and int(sig.value) == value:
                return i
        return None

    def phases(self) -> dict[str, float]:
        """Microseconds from reset release to the first cycle of each sequencer state seen."""
        names = {v: k for k, v in STATES.items()}
        first: dict[str, float] = {}
        for r in self.trace:
            name = names.get(r.get("state"))
            if name and name not in first:
                first[name] = (r["t_ps"] - self.t_release_ps) * 1e-6
        return first

    def us_since_release(self) -> float:
        return (get_sim_time(unit="ps") - self.t_release_ps) * 1e-6

    def cycles_in_us(self, us: float) -> int:
        return int(math.ceil(us * 1e6 / self.period_ps))
