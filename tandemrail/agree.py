"""Bench loop's agreement (the limits file's agree_pct): the phase-domain model's integral code over
the 30 reference cycles after the 0.1 % reference step, started from the transistor run's own
state at the step, against the run's own code.

Everything here takes plain data (`Inputs`; `inputs_from_trace` reads them from a run's
trace.json): the controller's per-edge log (rtl/mdll_ctrl.sv's MDLL_CTRL_LOG through
tandemrail.cosim: time, code, level, early, fine, gear and state, the values just before each
rising clk edge, the early the one that edge samples), the step's reference edge, the reference
before the step and the step, the loop's K and preset, the fine path's register fields, the
ring's free-running gain a volt of VDDR from the calibration's open-loop decks
(loopbench.calib_ring_gain) and this corner's tuning path as fitted transfers and its DC table
(`path_fit`, from loopbench.tuning_fit's decks). No simulation runs here.

1. The logic's state (`replay`): tandemrail.model.LoopLogic (its Dsm2 and FinePath copy
   rtl/mdll_ctrl.sv bit for bit, with the sequencer's S_ACQ / S_TRACK and the lock detector's
   re-acquisition on a run of equal decisions; `Watched`) is driven by the run's own
   logged decisions from the loop's entry into S_ACQ, and every edge's code, level, fine code,
   gear and state is checked against the log. A difference up to the step edge raises
   AgreeError: the replay would not be the run's state (after it the log is checked as far as it
   agrees, and that is reported). The modulator runs at the preset from the reset's release, a
   number of edges before the entry that the log does not show: every count is tried and the
   one that reproduces the log is kept (two that reproduce it but leave different registers
   raise AgreeError).
2. The tuning path's state (`plant_replay`): a tandemrail.model.SupplyPlant in its linear form,
   in DAC levels: the ring runs at N fref + (Hz a level) x (effective level - lock level), the
   effective level being the DAC level through the slow path's fit (DC 1) plus the fine code's
   offset from 64 through the fine path's fit (levels a fine code). It runs the logged levels and
   fine codes from the log's first edge, started settled at the preset's level (the transistor
   run starts its tuning path at the calibrated level's DC solution). Hz a level is the ring's
   free-running gain, Hz a volt of VDDR, times the tuning path's VDDR a level at the lock level
   (the slope there of the parabola through its DC table's VDDR at three whole levels about it,
   `volts_per_level_at`). The Hz a volt comes from the calibration's two open-loop settle decks
   (loopbench.calib_ring_gain: their settled frequencies at the two calibration levels against
   their VDDR at the end of each record), never from the run that the model is judged against.
   The calibration's slope a level is a chord over those two levels in VDDR's own steps (at ff
   50 MHz levels 7 and 9, the lock at 7.04), while the DC table's VDDR a level falls with the
   level (docs/failures/88); this gain a volt times the DC table's VDDR a level at the lock
   replaces it. What no block bench measures is left out: the realigned period's own supply
   sensitivity (the reference edge to the ring's first edge through the multiplexer), which
   made the run's cycles follow VDDR x 1.074 more than a free-running ring at ff 50 MHz and
   x 0.838 at tt 80 MHz (docs/failures/88). A trace without the calibration's gain a volt (a
   record made before the bench wrote it) runs at the calibration's slope, and the record says
   which. The ring's gain read from the run's own cycles before the step (`local_ring_gain`
   on VDDR a reference cycle, loopbench.cycle_vddr) is kept beside it as a diagnostic
   ("diagnostic_closed_loop_gain"): it never enters the figure.
3. The lock level (`lock_offset`): the static calibration does not place the ring's frequency to
   the few ps a cycle that set the dither, so the lock level is read from the run itself: over
   the 64 cycles before the step, the model's detector (early where the cycle's effective level
   lies above the lock level) agrees with the run's logged decisions at most cycles in some
   interval of lock levels; its middle is taken (the one nearest the cycles' mean where several
   tie), and the count is reported.
4. The trajectory (`trajectory`): from the logic's registers after the step edge's update (the lock
   detector's run of equal decisions among them), the pending decision (the run's own, on the step
   edge, which the logic samples at the next edge) and the tuning path's state at the step edge, the
   model alone runs 30 cycles at the stepped reference: noiseless, the detector an ideal bang-bang
   on the model's own edge error, in run_loop's order (clk edge j samples the decision on reference
   edge j - 1).

`compare` gives the model's codes, the run's, agree_pct and the same at other ring gains (a
sensitivity, bench loop prints it at +-10 %).
"""
from __future__ import annotations

import copy
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import blockmeas
from tandemrail import cosim
from tandemrail import measure
from tandemrail import model as m

ROOT = Path(__file__).resolve().parent.parent
LOG_FIELDS = ["time_s", "code", "level", "early", "fine", "gear", "state"]   # trace's ctrl_log
T, CODE, LEVEL, EARLY, FINE, GEAR, STATE = range(7)
LOOP_STATES = (cosim.STATES["S_ACQ"], cosim.STATES["S_TRACK"])
WINDOW = 2 * measure.LOCK_CYCLES        # cycles before the step that place the lock level
AFTER = measure.AGREE_CYCLES            # cycles after the step
SENSITIVITY = (0.9, 1.1)                # ring-gain factors of the printed sensitivity
RING_T_MIN = 5.0                        # the diagnostic's slope: standard errors from zero at least


class AgreeError(ValueError):
    """The run's record cannot give the model's state at the step (a log the bit-exact logic
    does not reproduce, a missing field, no step edge)."""


@dataclass
class Inputs:
    """A run's plain data for the comparison (see the module's docstring)."""
    edges: list                  # [time_s, code, level, early, fine, gear, state] a clk edge
    t_step_s: float              # the step's reference edge (at the multiplexer inputs)
    fref_hz: float               # the reference before the step
    rel_step: float              # the step: the reference frequency x (1 + rel_step)
    k: int                       # the integral step K
    preset: int                  # the accumulator's preset (18-bit)
    fine: tuple | None           # the fine path's (s1, s2, gain); None: off
    hz_per_level: float          # the ring's gain, Hz a DAC level (the calibration's slope)
    slow: m.TransferFit          # DAC level -> effective level (DC 1)
    fine_fit: m.TransferFit | None   # fine code - 64 -> effective level (levels a code)
    pkg: dict = field(default_factory=dict)   # rtl/mdll_pkg.sv's constants
    n_div: int = 8
    vddr_at_levels: dict | None = None   # the tuning path's DC table: VDDR at whole levels
    ring_cal: dict | None = None       # loopbench.calib_ring_gain (None: not recorded)
    closed_loop: dict | None = None    # the diagnostic: `local_ring_gain` on the run's cycles,
                                       # or {"error": text}; None: no VDDR a cycle recorded

    @property
    def tref(self) -> float:
        return 1.0 / self.fref_hz

    @property
    def gain_source(self) -> str:
        return "calibration_slope" if self.ring_cal is None else "calibration_decks_and_dc_table"

    def hz_per_level_at(self, level: float) -> float:
        """The ring's Hz a level that the model runs at about `level` (the lock level): the
        ring's free-running Hz a volt from the calibration's open-loop decks (`ring_cal`) times
        the tuning path's DC table's VDDR a level there (`volts_per_level_at`); the calibration's
        slope where the trace holds no gain a volt from its decks."""
        if self.ring_cal is None:
            return self.hz_per_level
        return float(self.ring_cal["hz_per_v"]) * volts_per_level_at(self.vddr_at_levels, level)


def volts_per_level_at(vddr_at_levels: dict | None, level: float) -> float:
    """The tuning path's VDDR a DAC level at `level`: the slope there of the parabola through
    VDDR at three (or more: least squares) whole levels about it, of the line through two (the
    DC curve flattens with the level: at ff 5.54 mV from level 6 to 7, 5.17 from 7 to 8)."""
    if not vddr_at_levels or len(vddr_at_levels) < 2:
        raise AgreeError("the ring's gain a volt needs the tuning path's VDDR at two or more "
                         "whole levels")
    lv = np.array(sorted(float(x) for x in vddr_at_levels), dtype=float)
    v = np.array([float(vddr_at_levels[k]) for k in sorted(vddr_at_levels, key=float)])
    c = np.polyfit(lv - level, v, min(2, lv.size - 1))
    slope = float(c[-2])
    if not slope > 0:
        raise AgreeError(f"VDDR does not rise with the DAC level at level {level:.3f}")
    return slope


# ---------------------------------------------------------------------- the tuning path's fit

def path_fit(f_hz, h_iout, h_fb, vddr_at_levels: dict, vddr_at_codes: dict) -> dict:
    """The tuning path in DAC levels from its measurements (loopbench.tuning_fit): h_iout the .ac
    from the DAC's current to VDDR, h_fb from fdac's current into FB to VDDR (None: no fine DAC),
    vddr_at_levels VDDR at whole DAC levels about the operating one, vddr_at_codes VDDR at fine
    codes (fdac's step a code: blockmeas.fine_volts_per_code). Fitted as bench model fits them
    (tandemrail.model.fit_path): the slow path normalised to DC 1 (levels a level), the fine path's
    shape times its VDDR a code over VDDR a level (levels a fine code: the ring's frequency follows
    VDDR alone). Returns {"slow", "fine", "slow_err", "fine_err", "v_per_level" (the line's slope
    through vddr_at_levels), "vddr_at_levels" (as given, keyed by the level's text: trace.json),
    "v_per_code"} (fits as `fit_record`s)."""
    f = np.asarray(f_hz, dtype=float)
    hi = np.asarray(h_iout, dtype=complex)
    lv = np.array(sorted(vddr_at_levels), dtype=float)
    if lv.size < 2:
        raise AgreeError("VDDR at two or more DAC levels is needed for its volts a level")
    v_level = float(np.polyfit(lv, [vddr_at_levels[int(x)] for x in lv], 1)[0])
    if not v_level > 0:
        raise AgreeError(f"VDDR does not rise with the DAC level ({v_level * 1e3:.3f} mV a level)")
    slow, slow_err = m.fit_path(f, hi / hi[0])
    slow = slow.scaled(1.0 / slow.dc)
    out = {"slow": fit_record(slow), "slow_err": slow_err, "v_per_level": v_level,
           "vddr_at_levels": {str(int(x)): float(vddr_at_levels[int(x)]) for x in lv},
           "fine": None, "fine_err": None, "v_per_code": None}
    if h_fb is not None:
        try:
            v_code = blockmeas.fine_volts_per_code(vddr_at_codes)
        except blockmeas.BlockMeasError as exc:
            raise AgreeError(str(exc)) from None
        hf = np.asarray(h_fb, dtype=complex)
        fine, fine_err = m.fit_path(f, hf / hf[0] * (v_code / v_level))
        out.update({"fine": fit_record(fine), "fine_err": fine_err, "v_per_code": v_code})
    return out


def fit_record(fit: m.TransferFit) -> dict:
    """A TransferFit as plain data (trace.json)."""
    return {"num": [float(x) for x in fit.num], "den": [float(x) for x in fit.den],
            "delay_s": float(fit.delay_s), "f_norm_hz": float(fit.f_norm_hz)}


def fit_from_record(rec: dict) -> m.TransferFit:
    try:
        return m.TransferFit(np.array(rec["num"], dtype=float), np.array(rec["den"], dtype=float),
                             float(rec["delay_s"]), float(rec["f_norm_hz"]))
    except (KeyError, TypeError, ValueError) as exc:
        raise AgreeError(f"a fit record lacks or garbles {exc}") from None


# ------------------------------------------------------------------------------ the run's record

def inputs_from_trace(trace: dict, pkg: dict | None = None) -> Inputs:
    """The comparison's inputs from a run's trace.json (loopbench.figures writes it, bench loop
    adds "tuning_fit"); pkg: rtl/mdll_pkg.sv's constants (read from the tree when None)."""
    need = ["ctrl_log", "step_edge_s", "fref_mhz", "ref_step_rel", "k_step", "preset",
            "fine_register", "ring_gain", "tuning_fit"]
    missing = [k for k in need if trace.get(k) is None]
    if missing:
        raise AgreeError(f"the run's trace lacks {missing}")
    log = trace["ctrl_log"]
    if list(log.get("fields", [])) != LOG_FIELDS:
        raise AgreeError(f"the ctrl_log's fields are {log.get('fields')}, not {LOG_FIELDS}")
    reg = trace["fine_register"]
    fine = (int(reg["s1"]), int(reg["s2"]), int(reg["gain"])) if int(reg.get("en", 1)) else None
    tf = trace["tuning_fit"]
    fref_hz = float(trace["fref_mhz"]) * 1e6
    ring = tf.get("calib_ring")
    if ring is not None:
        try:
            if not float(ring["hz_per_v"]) > 0:
                raise AgreeError(f"the calibration's ring gain {ring['hz_per_v']!r} Hz a volt is "
                                 "not positive")
        except (KeyError, TypeError, ValueError) as exc:
            raise AgreeError(f"tuning_fit's calib_ring lacks or garbles {exc}") from None
    diag = None
    if tf.get("vddr_cycle_v") is not None:
        try:
            diag = ring_window_gain(trace, fref_hz)
        except AgreeError as exc:
            diag = {"error": str(exc)}
    at = tf.get("vddr_at_levels")
    return Inputs(edges=[list(e) for e in log["edges"]], t_step_s=float(trace["step_edge_s"]),
                  fref_hz=fref_hz, rel_step=float(trace["ref_step_rel"]),
                  k=int(trace["k_step"]), preset=int(trace["preset"]), fine=fine,
                  hz_per_level=float(trace["ring_gain"]["hz_per_level"]),
                  slow=fit_from_record(tf["slow"]),
                  fine_fit=fit_from_record(tf["fine"]) if tf.get("fine") else None,
                  pkg=pkg if pkg is not None else m.read_pkg(ROOT / "rtl" / "mdll_pkg.sv"),
                  vddr_at_levels=None if at is None else {str(k): float(x)
                                                          for k, x in at.items()},
                  ring_cal=ring, closed_loop=diag)


def ring_window_gain(trace: dict, fref_hz: float, n: int = WINDOW) -> dict:
    """`local_ring_gain` over the n reference cycles before the step (a diagnostic: the model
    never runs at it): trace.json's per-cycle
    record (ref_edges_s, edge_error_ps: loopbench.figures; tuning_fit's vddr_cycle_v: VDDR's
    mean over the cycle that ends at each reference edge, loopbench.cycle_vddr), the cycles that
    end at the reference edges up to the step's (the step shortens the cycle after it)."""
    try:
        ref = np.asarray(trace["ref_edges_s"], dtype=float)
        err = trace["edge_error_ps"]
        vddr = trace["tuning_fit"]["vddr_cycle_v"]
    except (KeyError, TypeError, ValueError) as exc:
        raise AgreeError(f"the run's per-cycle record lacks or garbles {exc}") from None
    if not (ref.size == len(err) == len(vddr)) or ref.size == 0:
        raise AgreeError(f"the per-cycle record's lengths differ: {ref.size} reference edges, "
                         f"{len(err)} edge errors, {len(vddr)} VDDR means")
    i0 = int(np.argmin(np.abs(ref - float(trace["step_edge_s"]))))
    if abs(ref[i0] - float(trace["step_edge_s"])) > 0.25 / fref_hz:
        raise AgreeError("no reference edge of the per-cycle record at the step edge")
    if i0 - n + 1 < 1:
        raise AgreeError(f"the per-cycle record holds {i0} cycles before the step, {n} are needed")
    sel = range(i0 - n + 1, i0 + 1)
    e, v = [err[i] for i in sel], [vddr[i] for i in sel]
    if any(x is None for x in e + v):
        raise AgreeError("a cycle of the window before the step has no edge error or VDDR")
    return local_ring_gain(e, v, fref_hz, int(trace.get("n_div", 8)))


def local_ring_gain(err_ps, vddr_v, fref_hz: float, n_div: int = 8) -> dict:
    """The ring's gain in the closed loop, Hz a volt of VDDR, from a run's own cycles at the
    reference fref_hz (a diagnostic beside the model's gain from the calibration, never the
    figure's source: it is read from the run that the model is judged against, and it holds the
    realigned period's supply sensitivity as well as the free-running ring's): each cycle's mean ring frequency n_div / (1 / fref + its edge error) (the
    realignment starts each cycle afresh, SupplyPlant's relation read backwards) against the
    cycle's mean VDDR, a straight line by least squares. Returns {"hz_per_v", "se_hz_per_v" (the
    slope's standard error), "r" (the correlation), "n", "vddr_v" (the cycles' mean VDDR),
    "resid_ps" (the rms edge error that VDDR does not explain: what no model driven by VDDR
    reproduces cycle by cycle)}. Raises AgreeError where the slope does not stand RING_T_MIN
    standard errors above zero (VDDR too still, or the ring not following it)."""
    e = np.asarray(err_ps, dtype=float) * 1e-12
    v = np.asarray(vddr_v, dtype=float)
    if e.size != v.size or e.size < 8 or not (np.isfinite(e).all() and np.isfinite(v).all()):
        raise AgreeError(f"{e.size} edge errors and {v.size} VDDR means: equal numbers of finite "
                         "values, 8 or more, are needed")
    f = n_div / (1.0 / fref_hz + e)
    dv = v - v.mean()
    sxx = float((dv ** 2).sum())
    if not sxx > 0:
        raise AgreeError("VDDR does not move over the cycles: the ring's gain cannot be read")
    slope = float((dv * (f - f.mean())).sum() / sxx)
    res = f - f.mean() - slope * dv
    se = float(np.sqrt((res ** 2).sum() / (e.size - 2) / sxx))
    if not slope > RING_T_MIN * se:
        raise AgreeError(f"the ring's frequency follows VDDR by {slope / 1e6:.3f} +- "
                         f"{se / 1e6:.3f} MHz a volt over the cycles: not {RING_T_MIN:g} standard "
                         "errors above zero, so its gain cannot be read from the run")
    r = float(np.corrcoef(dv, f)[0, 1])
    e_fit = n_div / (f.mean() + slope * dv) - 1.0 / fref_hz
    resid = float(np.sqrt(np.mean((e - e_fit) ** 2)) * 1e12)
    return {"hz_per_v": slope, "se_hz_per_v": se, "r": r, "n": int(e.size),
            "vddr_v": float(v.mean()), "resid_ps": resid}


def step_edge_index(edges, t_step_s: float, tref: float) -> int:
    """The clk edge of the step's reference edge: the nearest, within a quarter period (as
    loopbench.code_after_step pairs them)."""
    t = np.array([e[T] for e in edges], dtype=float)
    if t.size == 0:
        raise AgreeError("the controller's log is empty")
    j = int(np.argmin(np.abs(t - t_step_s)))
    if abs(t[j] - t_step_s) > tref / 4:
        raise AgreeError(f"no clk edge within a quarter period of the step edge at "
                         f"{t_step_s * 1e9:.3f} ns")
    return j


# ----------------------------------------------------------------------------- 1. the logic

class Watched:
    """tandemrail.model.LoopLogic as the replay drives it, bit for bit: LoopLogic holds
    rtl/seq.sv's S_ACQ and S_TRACK (the move to S_TRACK, which also raises the lock watch) and
    rtl/lockdet.sv's run rule (LOL_RUN_CYCLES equal decisions in a row while watched: the
    re-acquisition from the present code, the gear back at ACQ_SHIFT, no load). What it does not
    hold is the product's recalibration on the accumulator's clamp (with the start-up bypass the
    preset loaded again): a clamp raises AgreeError, since the loop then leaves the copy (and a
    locked run does not reach it). One rising clk edge a call, `edge(early)` -> (level, fine) as
    LoopLogic's; `state` is seq's after the edge, `restarts` the re-acquisitions so far.

    It starts as the bypass's entry leaves the registers before the logic's first loop edge (the
    edge after the first logged in S_ACQ), `prev` the decision sampled there."""

    def __init__(self, logic: m.LoopLogic, pkg: dict, prev: int = 0):
        self.logic = logic
        logic.prev = 1 if prev == 1 else 0

    @property
    def state(self) -> int:
        return self.logic.state

    @property
    def restarts(self) -> int:
        return self.logic.reacquisitions

    def edge(self, early: int) -> tuple[int, int]:
        level, fine = self.logic.edge(1 if early else 0)
        if self.logic.clamped:
            raise AgreeError("the accumulator reached its clamp: the product recalibrates there, "
                             "which this copy does not follow")
        return level, fine


def _new_logic(inp: Inputs, preroll: int, prev: int) -> Watched:
    fp = m.FinePath(*inp.fine, x0=inp.preset >> 4) if inp.fine is not None else None
    logic = m.LoopLogic(inp.preset, inp.k, inp.pkg, fp)
    for _ in range(preroll):               # the modulator at the preset since the release
        logic.dsm.step(inp.preset)
    return Watched(logic, inp.pkg, prev)


def _follow(w: Watched, edges, start: int, keep: int):
    """Drive the logic with the logged early from edge `start` to the log's end; returns (the
    first edge whose outcome differs from the log's or None, the edges reproduced, a copy of the
    logic after edge `keep`)."""
    kept = None
    checked = 0
    for j in range(start, len(edges) - 1):
        nxt = edges[j + 1]
        early = edges[j][EARLY]
        if early not in (0, 1):
            return j, checked, kept
        try:
            level, fine = w.edge(early)
        except AgreeError:
            return j, checked, kept
        lg = w.logic
        if ((lg.code, level, fine, lg.gear, w.state)
                != (nxt[CODE], nxt[LEVEL], nxt[FINE], nxt[GEAR], nxt[STATE])):
            return j, checked, kept
        checked += 1
        if j == keep:
            kept = copy.deepcopy(w)
    return None, checked, kept


def replay(inp: Inputs, upto: int) -> dict:
    """The logic's registers after clk edge `upto` (a `Watched`), replayed from the loop's entry
    into S_ACQ with the run's own decisions and checked against the log at every edge up to
    `upto` + 1 (see the module's docstring); the edges after it are checked as far as the log
    goes and their count reported. Returns {"logic", "start", "preroll", "checked", "parted"}
    (parted: the first edge after `upto` whose outcome differs from the log's, or None)."""
    edges = inp.edges
    states = [e[STATE] for e in edges]
    if LOOP_STATES[0] not in states:
        raise AgreeError("the log never enters S_ACQ")
    a0 = states.index(LOOP_STATES[0])
    found, parted = [], []
    for start in (a0, a0 + 1, a0 + 2):
        if start > upto:
            continue
        prev = edges[start - 1][EARLY]
        for pre in range(0, start + 2):
            bad, checked, kept = _follow(_new_logic(inp, pre, prev), edges, start, upto)
            if kept is not None:
                found.append({"logic": kept, "start": start, "preroll": pre, "checked": checked,
                              "parted": bad})
            else:
                parted.append(bad if bad is not None else start + checked)
    if not found:
        raise AgreeError(f"the bit-exact logic does not reproduce the run's log up to the step "
                         f"edge {upto} (S_ACQ from edge {a0}; the longest replay parted from it "
                         f"at edge {max(parted)})")
    regs = {_registers(f["logic"]) for f in found}
    if len(regs) > 1:
        raise AgreeError(f"{len(found)} replays reproduce the log but leave different registers "
                         "at the step")
    return max(found, key=lambda f: f["checked"])


def _registers(w: Watched) -> tuple:
    lg, fp = w.logic, w.logic.fine_path
    return (lg.code, lg.gear, lg.flips, lg.prev, lg.k_step, lg.dsm_x, lg.blank_n, lg.dsm.e1,
            lg.dsm.e2, lg.dsm.level, lg.fine,
            None if fp is None else (fp.m1, fp.m2, fp.fine),
            lg.state, lg.watch, lg.guard, lg.run, lg.run_evt, lg.reacquisitions, lg.clamped)


# ------------------------------------------------------------------------ 2. the tuning path

def _start_level(inp: Inputs) -> int:
    """The DAC level that the bench's top holds before the first clk edge: the preset's nearest
    level within 2..12 (tandemrail/sv/ctrl_start.sv)."""
    lo, hi = m.pkg_value(inp.pkg, "TRIM_LO_LEVEL"), m.pkg_value(inp.pkg, "TRIM_HI_LEVEL")
    return min(max((inp.preset + m.LEVEL_CODES // 2) // m.LEVEL_CODES, lo), hi)


def plant_replay(inp: Inputs, upto: int, level_lock: float, gain_scale: float = 1.0):
    """A SupplyPlant (linear, in levels) that has run the cycles from the log's first clk edge to
    edge `upto` at the logged levels and fine codes (the level and code held from edge j are
    those logged at edge j + 1). Returns (plant, each cycle's effective level - level_lock)."""
    kv = inp.hz_per_level_at(level_lock) * gain_scale
    plant = m.SupplyPlant(inp.fref_hz, kv, level_lock, inp.slow, None, inp.fine_fit,
                          n_div=inp.n_div, jitter_ps=0.0, level0=inp.preset / m.LEVEL_CODES)
    held = _start_level(inp)
    dev = []
    for j in range(upto):
        nxt = inp.edges[j + 1]
        level = nxt[LEVEL] if nxt[LEVEL] >= 0 else held
        fine = nxt[FINE] if nxt[FINE] >= 0 else cosim.FINE_MID
        plant.reference_cycle(0, level, 1, fine)
        dev.append(plant.vddr_dev)
    return plant, np.array(dev)


def lock_offset(dev, early) -> tuple[float, int]:
    """The lock level (as an offset of the cycles' effective levels `dev`) at which an ideal
    detector, early where dev > offset, agrees with the decisions `early` (1 early, 0 late) at
    the most cycles: the middle of the interval that does, the one nearest dev's mean where
    several tie. Returns (offset, cycles that agree)."""
    v = np.asarray(dev, dtype=float)
    d = np.asarray(early)
    if v.size == 0 or v.size != d.size or not np.isin(d, (0, 1)).all():
        raise AgreeError("the lock window's levels and decisions are missing, unequal in number "
                         "or not 0/1")
    s = np.unique(v)
    span = max(float(s[-1] - s[0]), 1e-9)
    cand = np.concatenate([[s[0] - span], (s[:-1] + s[1:]) / 2.0, [s[-1] + span]])
    score = np.array([int(((v > c) == (d == 1)).sum()) for c in cand])
    best = cand[score == score.max()]
    off = float(best[np.argmin(np.abs(best - v.mean()))])
    return off, int(score.max())


# --------------------------------------------------------------------------- 3. the trajectory

def trajectory(inp: Inputs, gain_scale: float = 1.0, n: int = AFTER) -> dict:
    """The model's integral code over the n cycles after the step from the run's state at the
    step (the module's docstring, 1 to 4), with the ring's gain times gain_scale. Returns
    {"codes" (n + 1, k = 0 the code after the step edge's update), "code_run" (the run's, from
    the same log), "edge_error_ps" and "early" (the model's, cycles 1..n), "offset_level",
    "window_agree", "window", "step_edge", "replay", "ring_gain" (`ring_gain_record`)}."""
    j = step_edge_index(inp.edges, inp.t_step_s, inp.tref)
    if j < WINDOW + 1 or j + n + 1 >= len(inp.edges):
        raise AgreeError(f"the log holds {len(inp.edges)} edges with the step at {j}: {WINDOW} "
                         f"before it and {n + 1} after it are needed")
    rep = replay(inp, j)
    logic = rep["logic"]                   # a Watched
    pending = inp.edges[j + 1][EARLY]
    if pending not in (0, 1):
        raise AgreeError("the run's decision on the step edge is unknown")
    ref_level = inp.preset / m.LEVEL_CODES
    _, dev = plant_replay(inp, j, ref_level, gain_scale)
    # cycle i runs from clk edge i to i + 1; the reference edge i + 1 judges it (logged at i + 2)
    cyc = np.arange(j - WINDOW, j)
    off, agree_n = lock_offset(dev[cyc], [inp.edges[i + 2][EARLY] for i in cyc])
    plant, _ = plant_replay(inp, j, ref_level + off, gain_scale)
    plant.fref_hz = inp.fref_hz * (1.0 + inp.rel_step)
    level, fine = logic.logic.dsm.level, logic.logic.fine
    codes, errs, decs = [logic.logic.code], [], []
    restarts = logic.restarts
    for _ in range(n):
        d = plant.reference_cycle(0, level, 1, fine)
        errs.append(plant.error_s * 1e12)
        decs.append(d)
        level, fine = logic.edge(pending)
        codes.append(logic.logic.code)
        pending = d
    run = [inp.edges[j + 1 + k][CODE] for k in range(n + 1)]
    return {"codes": np.array(codes, dtype=float), "code_run": np.array(run, dtype=float),
            "edge_error_ps": errs, "early": decs, "offset_level": off,
            "window_agree": agree_n, "window": WINDOW, "step_edge": j,
            "restarts": logic.restarts - restarts,
            "replay": {"start": rep["start"], "preroll": rep["preroll"],
                       "checked": rep["checked"], "parted": rep["parted"]},
            "ring_gain": ring_gain_record(inp, ref_level + off),
            "diagnostic_closed_loop_gain": closed_loop_record(inp, ref_level + off)}


def ring_gain_record(inp: Inputs, level_lock: float) -> dict:
    """The ring's gain that the model runs at (gain factor 1) and where it comes from, beside the
    calibration's slope."""
    hz = inp.hz_per_level_at(level_lock)
    out = {"source": inp.gain_source, "hz_per_level": hz,
           "calibration_hz_per_level": inp.hz_per_level,
           "ratio_to_calibration": hz / inp.hz_per_level, "level_lock": level_lock}
    if inp.ring_cal is not None:
        out["v_per_level"] = volts_per_level_at(inp.vddr_at_levels, level_lock)
        out["hz_per_v"] = float(inp.ring_cal["hz_per_v"])
        out["calib_ring"] = copy.deepcopy(inp.ring_cal)
    return out


def closed_loop_record(inp: Inputs, level_lock: float) -> dict | None:
    """The diagnostic: the ring's gain a volt read from the run's own closed-loop cycles before
    the step (`ring_window_gain`), with what it would make of a level at the lock level and its
    ratio to the gain that the model runs at. Never the figure's source. None where the trace
    holds no VDDR a cycle; {"error"} where the cycles do not give a slope."""
    d = inp.closed_loop
    if d is None or "error" in d:
        return None if d is None else dict(d)
    out = {k: d[k] for k in ("hz_per_v", "se_hz_per_v", "r", "n", "vddr_v", "resid_ps")}
    if inp.vddr_at_levels:
        hz = d["hz_per_v"] * volts_per_level_at(inp.vddr_at_levels, level_lock)
        out.update({"hz_per_level": hz, "ratio_to_model": hz / inp.hz_per_level_at(level_lock),
                    "ratio_to_calibration": hz / inp.hz_per_level})
    return out


def compare(inp: Inputs, scales=SENSITIVITY) -> dict:
    """The model's trajectory (`trajectory`), the run's code and agree_pct, and the trajectory and
    agree_pct at each ring-gain factor of `scales` (a sensitivity; None where the model's code
    does not move). agree_pct raises measure.MeasureError where the model's own code does not."""
    tr = trajectory(inp)
    out = dict(tr, agree_pct=measure.agree_pct(tr["code_run"], tr["codes"]), sensitivity={})
    for g in scales:
        other = trajectory(inp, gain_scale=g)
        try:
            a = measure.agree_pct(other["code_run"], other["codes"])
        except measure.MeasureError:
            a = None
        out["sensitivity"][f"{g:g}"] = {"gain_scale": g, "agree_pct": a,
                                        "codes": other["codes"].tolist()}
    return out


def record(res: dict) -> dict:
    """`compare`'s result as plain data for trace.json."""
    keep = ("edge_error_ps", "early", "offset_level", "window_agree", "window", "step_edge",
            "restarts", "replay", "agree_pct", "sensitivity", "ring_gain",
            "diagnostic_closed_loop_gain")
    out = {k: res[k] for k in keep}
    out["codes"] = res["codes"].tolist()
    out["code_run"] = res["code_run"].tolist()
    return out


# ------------------------------------------------------------------- offline, on a run's folder

def complete_from_folder(trace: dict, folder: Path) -> dict:
    """A copy of a run's trace.json with what a record made before the bench wrote it lacks,
    read from the run's own folder: tuning_fit's calib_ring (loopbench.calib_ring_gain on
    calibration.json and the calibration's settle decks), vddr_at_levels (the tuning path's DC
    deck's agree_dc_N.txt) and the diagnostic's vddr_cycle_v (loopbench.cycle_vddr on
    closed_loop.raw), and without the bench's earlier comparison ("agreement",
    "code_model_after_step")."""
    from tandemrail import loopbench
    tr = copy.deepcopy(trace)
    for k in ("agreement", "code_model_after_step"):
        tr.pop(k, None)
    tf = tr.get("tuning_fit")
    if tf is None or "ref_edges_s" not in tr:
        raise AgreeError("the trace lacks tuning_fit or ref_edges_s")
    if tf.get("vddr_at_levels") is None:
        at = {}
        for p in sorted(folder.glob("agree_dc_*.txt")):
            try:
                at[p.stem.rsplit("_", 1)[1]] = blockmeas.read_op_values(p, 2, p.name)[1]
            except blockmeas.BlockMeasError as exc:
                raise AgreeError(str(exc)) from None
        tf["vddr_at_levels"] = at or None
    if tf.get("calib_ring") is None:
        import json
        try:
            cal = json.loads((folder / "calibration.json").read_text())
            tf["calib_ring"] = loopbench.calib_ring_gain(folder, cal)
        except (OSError, ValueError, KeyError, loopbench.LoopBenchError) as exc:
            raise AgreeError(f"the calibration's ring gain cannot be read from {folder}: "
                             f"{exc}") from None
    if tf.get("vddr_cycle_v") is None:
        tf["vddr_cycle_v"] = loopbench.cycle_vddr(folder / "closed_loop.raw", tr["ref_edges_s"])
    return tr


def gain_lines(res: dict) -> list[str]:
    """Progress lines of `compare`'s ring gain (the model's) and of the closed-loop diagnostic."""
    ring = res["ring_gain"]
    if ring["source"] == "calibration_slope":
        out = [f"ring gain from the calibration's slope (the trace holds no gain a volt from the "
               f"calibration's decks): {ring['hz_per_level'] / 1e6:.4f} MHz a level"]
    else:
        c = ring["calib_ring"]
        pts = ", ".join(f"level {lv} {f / 1e6:.3f} MHz at {v:.5f} V" for lv, f, v
                        in zip(c["levels"], c["f_hz"], c["vddr_v"]))
        out = [f"ring gain from the calibration's open-loop decks ({pts}): "
               f"{ring['hz_per_v'] / 1e9:.4f} GHz a volt, times the DC table's "
               f"{ring['v_per_level'] * 1e3:.3f} mV a level at the lock level "
               f"{ring['level_lock']:.3f}: {ring['hz_per_level'] / 1e6:.4f} MHz a level, "
               f"{ring['ratio_to_calibration']:.4f} x the calibration's slope"]
    d = res.get("diagnostic_closed_loop_gain")
    if d is None:
        out.append("diagnostic, not the figure's source: no VDDR a cycle in the trace")
    elif "error" in d:
        out.append(f"diagnostic, not the figure's source: {d['error']}")
    else:
        out.append(f"diagnostic, not the figure's source: the run's own {d['n']} cycles before "
                   f"the step give {d['hz_per_v'] / 1e9:.4f} +- {d['se_hz_per_v'] / 1e9:.4f} GHz "
                   f"a volt (r {d['r']:.3f}, {d['resid_ps']:.2f} ps rms unexplained by VDDR)"
                   + ("" if "ratio_to_model" not in d else
                      f", {d['ratio_to_model']:.4f} x the model's gain"))
    return out


def main(argv=None) -> int:
    """python3 -m tandemrail.agree RUN_FOLDER [OUT.json]: `compare` on a bench loop run's folder
    (its trace.json, completed from the folder by `complete_from_folder`), printed at the ring's
    gain and at SENSITIVITY's factors; OUT.json, where given, gets the completed trace with the
    model's code after the step and the comparison's record."""
    import json
    import sys
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print(main.__doc__, file=sys.stderr)
        return 2
    folder = Path(args[0])
    tr = complete_from_folder(json.loads((folder / "trace.json").read_text()), folder)
    res = compare(inputs_from_trace(tr))
    if len(args) == 2:
        # the completed trace with this comparison's model code and record, as the bench writes
        # them (benches/loop.py report_model), for tandemrail.plots
        tr["code_model_after_step"] = [float(c) for c in res["codes"]]
        tr["agreement"] = record(res)
        Path(args[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(args[1]).write_text(json.dumps(tr))
    ring = res["ring_gain"]
    print(f"{folder}: corner {tr.get('corner')}, {tr['fref_mhz']:g} MHz")
    print("  run's code after the step:   " + " ".join(f"{c:.0f}" for c in res["code_run"]))
    print("  model's code after the step: " + " ".join(f"{c:.0f}" for c in res["codes"]))
    for line in gain_lines(res):
        print("  " + line)
    print(f"  lock level {res['offset_level']:+.4f} level from the preset's ({res['window_agree']} "
          f"of {res['window']} decisions)")
    sens = ", ".join(f"{v['gain_scale']:g} x: "
                     + ("none" if v["agree_pct"] is None else f"{v['agree_pct']:.2f} %")
                     for v in res["sensitivity"].values())
    print(f"  agreement {res['agree_pct']:.2f} % at the ring's gain; {sens}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
