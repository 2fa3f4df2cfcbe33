"""The closed-loop bench on transistors (bench loop).

One run at one corner and one reference frequency:

1. Calibration, on the whole mdll netlist (`calibrate`, `refine`): an open-loop deck (MODE = 0)
   holds DAC level 7 while the band steps 15, 10, 5, 0; a line through the four periods gives
   every band's frequency, and the band nearest 8 x fref is taken. Two static decks measure that
   band at level 7 (started from the scan's end) and at level 3 or 11 (from its own operating
   point); the level for
   8 x fref is interpolated between them (and the neighbouring band is tried once where that level
   falls outside 2..12). Every frequency of these decks is read only once it has settled
   (`measure.settled_frequency`: successive windows agree), not after a fixed wait; a deck that
   has not settled is run again, longer. The scan is frequency-only and runs at Setup.steps_freq
   steps a ring cycle; the static decks run at the closed loop's time step. Dithered rounds follow, with the modulator at the preset
   code and a zero step and realignment on: each measures the edge error at the multiplexer inputs
   (the ring's frequency error, and the difference between the reference and feedback paths
   through the multiplexer) and corrects the level; a second round runs only when the first
   moved the level by more than REFINE_AGAIN; a round whose select pulse covered a neighbouring
   ring edge (edge error near a whole ring period) is rejected, realigned and run again. The
   last round's tuning-path voltages preset the closed loop. (The product's own band search
   counts DIV in the logic; this bench's calibration is the same search made by simulation at
   this corner.)
2. Closed loop (MODE = 1): every analog block as transistors, the digital filter (rtl/acc, dsm2,
   therm through rtl/dfilt) in ngspice's d_cosim on Icarus, kit buffers between the bridges and the
   analog inputs. The run starts from the calibrated band and DAC code with the loop's voltages
   preset; the divider is released at a time that leaves the ring out of phase with the reference.
   After ACQ_CYCLES of acquisition and LOCK_WINDOW cycles in lock, the reference frequency steps
   by REF_STEP (the bench's source changes its period at a reference edge, still through the kit
   clkbuf_2), and the run goes on for AFTER_STEP cycles (and two more, so that the last code is
   logged).
3. Figures, as the limits file defines them: locked (the last 32 cycles before the step against
   the 32 before them), spur_dbc (printed only when locked), power_mw (the last 32 cycles before
   the step), and the integral code's trajectory over the 30 cycles after the step for agree_pct.

Every deck's models come from $SIGNOFF_HEADER and the leaf blocks from $SIGNOFF_NETLIST (or, in a
development run, from the caller); the parents (xro, bbpd, mdll) are included from circuits/.
Each deck's wall time and the simulator's accepted and rejected time points (ngspice's rusage)
are logged and written to decks.json in the run folder.
"""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import deck
from tandemrail import spice
from tandemrail import measure
from tandemrail import rawfile

ROOT = spice.ROOT
N_DIV = 8
ACC_BITS = 18
LEVEL_LSB = 1 << (ACC_BITS - 4)        # accumulator counts per DAC level (top 14 bits = level * 1024)

ACQ_CYCLES = 40        # closed loop: reference cycles of acquisition before the lock window
LOCK_WINDOW = 2 * measure.LOCK_CYCLES   # the 32 judged cycles and the 32 before them
AFTER_STEP = measure.AGREE_CYCLES       # cycles recorded after the reference step
REF_STEP = 1e-3        # the reference step: +0.1 % of frequency


class LoopBenchError(RuntimeError):
    """The bench could not produce its figures (a failed simulation or an unreadable result)."""


class DesignMiss(RuntimeError):
    """The design cannot reach the operating point (no band brackets 8 x fref): a measured miss."""


class Mispairing(LoopBenchError):
    """A realigned round whose select pulse covered a neighbouring ring edge: its edge error is
    near a whole ring period and says nothing about the ring's frequency. periods: how many ring
    periods the covered edge lay from the nearest one (feedback minus reference, rounded)."""

    def __init__(self, text: str, periods: int):
        super().__init__(text)
        self.periods = periods


@dataclass
class Setup:
    header: Path                 # model header (signoff's $SIGNOFF_HEADER)
    netlist: Path                # leaf blocks (signoff's $SIGNOFF_NETLIST)
    run_dir: Path
    corner: str
    vdd: float
    fref_mhz: float
    k_step: int = 16             # integral step, accumulator counts a decision
    acq_cycles: int = ACQ_CYCLES  # closed loop: cycles before the 64-cycle lock window
    steps_freq: int = 20         # time steps a ring cycle (at F_SCAN_MAX) in the band scan
    steps_loop: int = 35         # time steps a ring cycle in the realigned decks
    parents_dir: Path | None = None   # development runs only: parents from another folder
    extra_saves: list = field(default_factory=list)   # development runs only: more vectors
    log: list = field(default_factory=list)
    decks: list = field(default_factory=list)          # each deck's wall time and time points

    @property
    def fout(self) -> float:
        return N_DIV * self.fref_mhz * 1e6

    @property
    def tref(self) -> float:
        return 1e-6 / self.fref_mhz

    @property
    def n_cycles(self) -> int:
        """Closed-loop reference cycles: the release's two, acquisition, the lock window, the 30
        after the step and two more, so that the last code after the step is logged."""
        return 2 + self.acq_cycles + LOCK_WINDOW + AFTER_STEP + 2

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number', which signoff reads as figures."""
        line = f"loop: {text}"
        self.log.append(line)
        print(line, flush=True)


# ---------------------------------------------------------------------------------------------
# Deck pieces (tandemrail/deck.py holds those that every bench shares)

internal_nodes = deck.internal_nodes

RUSAGE = "rusage time traniter tranpoints accept rejected trantime"


def sim_stats(log_text: str) -> dict:
    """The simulator's own count of a transient run, from the lines that RUSAGE prints:
    {"accepted", "rejected", "iterations", "tran_s"}. Raises LoopBenchError when one is missing."""
    keys = {"accepted": r"Accepted timepoints\s*=\s*(\d+)",
            "rejected": r"Rejected timepoints\s*=\s*(\d+)",
            "iterations": r"Transient iterations\s*=\s*(\d+)",
            "tran_s": r"Transient analysis time\s*=\s*([0-9.eE+-]+)"}
    out = {}
    for k, pat in keys.items():
        m = re.findall(pat, log_text)
        if len(m) != 1:
            raise LoopBenchError(f"the simulator's log gives {len(m)} values of {k}, not one "
                                 "(rusage missing from the deck, or two analyses)")
        out[k] = float(m[0]) if k == "tran_s" else int(m[0])
    return out


def _deck(s: Setup, title: str, body: list[str], control: list[str]) -> str:
    return deck.deck(title, [s.header, s.netlist, s.run_dir / "kitcells.spice",
                             s.run_dir / "parents.spice"], body, control)


def _prepare(s: Setup) -> None:
    deck.prepare(s.run_dir, s.parents_dir)


def _transient(s: Setup, tag: str, title: str, body: list[str], saves: list[str], tmax: float,
               t_stop: float) -> tuple[np.ndarray, dict]:
    """Write, run and read one transient deck; log its wall time and time points."""
    raw = s.run_dir / f"{tag}.raw"
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
               RUSAGE, f"write {raw} " + " ".join(saves)]
    deck_path = s.run_dir / f"{tag}.sp"
    deck_path.write_text(_deck(s, title, body, control))
    t0 = time.monotonic()
    text = spice.run(deck_path, s.run_dir, timeout_s=None)
    wall = time.monotonic() - t0
    st = sim_stats(text)
    st.update({"deck": tag, "wall_s": round(wall, 1), "t_stop_ns": round(t_stop * 1e9, 3),
               "tmax_ps": round(tmax * 1e12, 3)})
    s.decks.append(st)
    (s.run_dir / "decks.json").write_text(json.dumps(s.decks, indent=1))
    s.say(f"{tag}: {wall:.0f} s wall, {st['accepted']} accepted and {st['rejected']} rejected "
          f"time points over {t_stop * 1e9:.0f} ns")
    return rawfile.read(raw)


# ---------------------------------------------------------------------------------------------
# Calibration

def _ring_edges(t: np.ndarray, vp: np.ndarray, vn: np.ndarray) -> np.ndarray:
    return measure.crossings(t, vp - vn, 0.0, "rise")


def _ring_freq(t: np.ndarray, vp: np.ndarray, vn: np.ndarray, t0: float, t1: float) -> float:
    edges = _ring_edges(t, vp, vn)
    e = edges[(edges >= t0) & (edges <= t1)]
    if len(e) < 4:
        return float("nan")
    return (len(e) - 1) / (e[-1] - e[0])


def _open_loop(s: Setup, tag: str, bands: list[tuple[float, int]],
               levels: list[tuple[float, int]], t_stop: float, save_nodes: list[str],
               f_max: float, steps: int, preset: dict | None = None):
    """An open-loop deck (MODE = 0): the band and DAC codes follow their schedules; the time step
    gives `steps` steps a cycle up to the ring frequency f_max. The static control
    inputs are bench sources on the blocks' digital inputs (a register's levels, through
    deck.driven); the reference still comes through its kit buffer."""
    body = open_loop_body(s, bands, levels, preset)
    tmax = 1.0 / f_max / steps
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)"] + [f"v({n})" for n in save_nodes]
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns, {steps} steps a cycle up to "
          f"{f_max / 1e6:.0f} MHz)")
    return _transient(s, tag, f"loop bench: {tag}, open loop, {s.corner}", body, saves, tmax,
                      t_stop)


def open_loop_body(s: Setup, bands: list[tuple[float, int]],
                   levels: list[tuple[float, int]], preset: dict | None = None) -> list[str]:
    """The open-loop deck's circuit: supplies, REF through its kit buffer, the loads, every
    digital input of mdll through deck.driven (band and DAC codes on their schedules), mdll,
    and the tuning path's node voltages of `preset` (node -> V) as initial conditions."""
    vdd = s.vdd
    body = deck.supplies(vdd) + deck.ref_source(vdd, s.fref_mhz * 1e6) + deck.loads()
    body += deck.driven("mode", "MODE", 0.0) + deck.driven("rstb", "RSTB", vdd)
    body += deck.driven("ldoen", "LDOEN", vdd) + deck.driven("biasen", "BIASEN", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(bands, k, vdd))
    for i in range(14):
        body += deck.driven(f"t{i}", f"T{i}", deck.levels_pwl(levels, i, vdd))
    body.append(deck.mdll_instance())
    if preset:
        body.append(".ic " + " ".join(f"v({n})={x:.5f}" for n, x in preset.items()))
    body += deck.ring_kick()
    return body


def tuning_nodes(s: Setup) -> list[str]:
    text = Path(s.netlist).read_text()
    nodes = ["xmdll.vctrl", "xmdll.vddr", "xmdll.idac", "xmdll.nbias"]
    for inst, cell in (("xlpf", "lpf"), ("xldo", "ldo")):
        nodes += [f"xmdll.{inst}.{n}" for n in internal_nodes(text, cell)]
    return nodes


SCAN_BANDS = [15, 10, 5, 0]     # scanned at SCAN_LEVEL; the period is near linear in the band code
SCAN_LEVEL = 7
F_SCAN_MAX = 1.25e9             # the scan's time step gives steps_freq steps a cycle up to this
SCAN_FIRST = 120e-9             # the first band's span: the start from the operating point
SCAN_SPAN = 60e-9               # every later band's span (the regulator follows the band's load)
SCAN_WINDOW = 6                 # ring cycles a settle window in the scan
SCAN_TOL = 1e-2                 # the scan picks a band (bands lie 4 to 10 % apart): 1 % will do
STATIC_STOP = 168e-9            # a static deck's length (run again 1.5 times as long if unsettled)
STATIC_WINDOW = 16              # ring cycles a settle window in a static deck
STATIC_TOL = 1e-3               # 0.1 % of frequency: 0.07 DAC level at tt, which the rounds correct
STATIC_FROM = 40e-9             # settle windows start after the ring's own start-up
LONGER = 1.5                    # an unsettled deck runs again this much longer, at most twice
LEVEL_SPAN = 4                  # the second static level lies this far from SCAN_LEVEL
REFINE_CYCLES = 24              # each dithered round: reference cycles...
REFINE_MEASURED = 8             # ...of which the last 8 are measured (the tuning path still
                                # drifts through a round: docs/runs/loop.md)
PRESET_CYCLES = 2               # the next deck's preset voltages: the round's last 2 cycles
REFINE_ROUNDS = 2               # at most; the second runs only if the first moved the level much
REFINE_AGAIN = 0.15             # DAC levels: a first correction larger than this is refined again


def _scan(s: Setup, nodes: list[str], stretch: float = 1.0) -> dict:
    """Deck calib_scan: the ring at SCAN_LEVEL while the band steps through SCAN_BANDS. Each
    band's frequency is read once successive windows of SCAN_WINDOW cycles agree within SCAN_TOL
    (`measure.settled_frequency`); a scan in which one band has not settled runs again with every
    span LONGER times as long, at most twice."""
    t, bands, spans = 0.0, [], []
    for b in SCAN_BANDS:
        span = (SCAN_FIRST if not bands else SCAN_SPAN) * stretch
        bands.append((t, b))
        spans.append((b, t, t + span))
        t += span
    tvec, vec = _open_loop(s, "calib_scan" + ("" if stretch == 1.0 else f"_x{stretch:g}"), bands,
                           [(0.0, SCAN_LEVEL)], t, nodes, F_SCAN_MAX, s.steps_freq)
    edges = _ring_edges(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"])
    f = {}
    try:
        for b, t0, t1 in spans:
            e = edges[(edges >= t0) & (edges <= t1)]
            if len(e) < 2 * SCAN_WINDOW + 1:
                raise DesignMiss(f"the ring did not oscillate in band {b} at DAC level "
                                 f"{SCAN_LEVEL}")
            f[b] = measure.settled_frequency(e, t0, SCAN_WINDOW, SCAN_TOL)["f_hz"]
    except measure.MeasureError as exc:
        if stretch >= LONGER ** 2:
            raise LoopBenchError(f"the band scan did not settle in {stretch:.2f} times its "
                                 f"spans: {exc}") from None
        s.say(f"band scan not settled ({exc}): run again with spans {LONGER} times as long")
        return _scan(s, nodes, stretch * LONGER)
    s.say("band scan at level %d: " % SCAN_LEVEL
          + ", ".join(f"band {b} {x / 1e6:.1f} MHz" for b, x in f.items()))
    fb = np.array([f[b] for b in SCAN_BANDS])
    if not np.all(np.diff(fb) > 0):
        raise DesignMiss(f"the bands are not monotonic: {fb / 1e6} MHz")
    if fb.max() > F_SCAN_MAX:
        s.say(f"the fastest scanned band ran at {fb.max() / 1e6:.0f} MHz, above the scan's "
              f"{F_SCAN_MAX / 1e6:.0f} MHz of {s.steps_freq} steps a cycle: its point is coarse")
    period = np.polyfit(SCAN_BANDS, 1.0 / fb, 1)
    # the tuning path at the scan's end (the running ring at SCAN_LEVEL, settled through the
    # regulator's slow start): the static decks start from it
    end = tvec >= t - 4 * SCAN_WINDOW / fb[-1]
    return {"f_scan": {str(b): x for b, x in f.items()},
            "f_band": {b: 1.0 / np.polyval(period, b) for b in range(16)},
            "end_v": {n: float(np.mean(vec[f"v({n})"][end])) for n in nodes}}


def _static_point(s: Setup, tag: str, band: int, level: int, nodes: list[str],
                  t_stop: float = STATIC_STOP, preset: dict | None = None) -> tuple:
    """One static deck: band and DAC level held, the tuning path started from `preset` (the band
    scan's end, for the scan's own level: the regulator's recovery from the ring's start, some
    600 ns since 15a6689, is then behind it) or else from the operating point. The ring's frequency is read from the first window of STATIC_WINDOW
    cycles after which all agree within STATIC_TOL (`measure.settled_frequency`), and the tuning
    path's mean voltages over that settled span; a deck that has not settled runs again LONGER
    times as long, at most twice. The time step is the closed loop's (Setup.steps_loop a cycle at 8 x
    fref): trap integration slows a ring by a fraction of a percent that grows with the step
    (docs/runs/loop.md), so the static points and the loop must share it for the interpolated
    level to hold in the loop."""
    f_max = 1.2 * s.fout
    tvec, vec = _open_loop(s, tag, [(0.0, band)], [(0.0, level)], t_stop, nodes, s.fout,
                           s.steps_loop, preset)
    edges = _ring_edges(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"])
    if len(edges[edges > STATIC_FROM]) < 2 * STATIC_WINDOW + 1:
        raise DesignMiss(f"the ring did not oscillate in band {band} at DAC level {level}")
    try:
        st = measure.settled_frequency(edges, STATIC_FROM, STATIC_WINDOW, STATIC_TOL)
    except measure.MeasureError as exc:
        if t_stop >= STATIC_STOP * LONGER ** 2 * (1 - 1e-9):
            raise LoopBenchError(f"{tag} did not settle in {t_stop * 1e9:.0f} ns: {exc}") from None
        s.say(f"{tag} not settled ({exc}): run again {LONGER} times as long")
        return _static_point(s, tag + "_long", band, level, nodes, LONGER * t_stop, preset)
    f = st["f_hz"]
    if f > f_max:
        s.say(f"band {band} level {level} ran at {f / 1e6:.1f} MHz, 20 % above 8 x fref, with "
              f"fewer than {s.steps_loop} steps a cycle: the point is coarse")
    sel = (tvec >= st["t_settled"]) & (tvec <= t_stop)
    s.say(f"{tag}: settled from {st['t_settled'] * 1e9:.0f} ns ({st['n_settled']} windows of "
          f"{STATIC_WINDOW} cycles)")
    return f, {n: float(np.mean(vec[f"v({n})"][sel])) for n in nodes}


def calibrate(s: Setup) -> dict:
    """Band and DAC preset for 8 x fref at this corner.

    1. calib_scan: the band steps 15, 10, 5, 0 at level 7; the ring's period is close to linear in
       the band code (each band adds the same capacitance), so a line through the four periods
       gives every band's frequency at level 7, and the band nearest the target is taken.
    2. calib_static_<band>a and b: that band at level 7 and at level 3 or 11 (the side of the
       target), the first started from the scan's end state, the second from its own
       operating point; the level for the target is
       interpolated linearly in frequency between the two, and so are the tuning path's preset
       voltages. Where that level falls outside 2..12, the neighbouring band on the target's side
       is measured the same way, once (as a band search would step to it).
    3. `refine`: dithered rounds with realignment on correct the level and give the closed loop's
       preset."""
    target = s.fout
    nodes = tuning_nodes(s)
    scan = _scan(s, nodes)
    f_band = scan["f_band"]
    band = min(range(16), key=lambda b: abs(math.log(f_band[b] / target)))
    s.say(f"band {band} (line through the scan: {f_band[band] / 1e6:.1f} MHz at level "
          f"{SCAN_LEVEL})")
    misses = []
    for attempt in range(2):
        lvl_b = SCAN_LEVEL + LEVEL_SPAN if f_band[band] < target else SCAN_LEVEL - LEVEL_SPAN
        fa, va = _static_point(s, f"calib_static_{band}a", band, SCAN_LEVEL, nodes,
                               preset=scan["end_v"])
        # the other level starts from its own operating point: a DC solution holds its post
        # filter at that level, which a start from the scan's level 7 would have to slew
        fb, vb = _static_point(s, f"calib_static_{band}b", band, lvl_b, nodes)
        s.say(f"band {band}: level {SCAN_LEVEL} {fa / 1e6:.2f} MHz, level {lvl_b} "
              f"{fb / 1e6:.2f} MHz")
        rel = (fb / fa - 1.0) / (lvl_b - SCAN_LEVEL)
        if rel <= 0:
            raise DesignMiss(f"the ring does not speed up with the DAC level in band {band}")
        level = SCAN_LEVEL + (target / fa - 1.0) / rel
        if 2.0 <= level <= 12.0:
            break
        misses.append(f"DAC level {level:.2f} in band {band}")
        # the neighbour on the side of the target: a higher band code is a slower ring
        nxt = band + 1 if level < 2.0 else band - 1
        if attempt == 1 or not 0 <= nxt <= 15:
            raise DesignMiss(f"8 x fref = {target / 1e6:.1f} MHz needs "
                             + " and ".join(misses) + ", outside the held range 2..12")
        s.say(f"{misses[-1]} is outside 2..12: band {nxt} next")
        band = nxt
    s.say(f"static calibration: {100 * rel:.2f} % a level, DAC level {level:.3f}")
    w = (level - SCAN_LEVEL) / (lvl_b - SCAN_LEVEL)
    cal = {"band": band, "level": float(level), "rel_slope_per_level": rel,
           "f_scan": scan["f_scan"],
           "f_band_level7": {str(b): x for b, x in f_band.items()},
           "f_static": {str(SCAN_LEVEL): fa, str(lvl_b): fb},
           "dv_per_level": {n: (vb[n] - va[n]) / (lvl_b - SCAN_LEVEL) for n in nodes},
           "preset_v": {n: va[n] + w * (vb[n] - va[n]) for n in nodes}}
    return refine(s, cal, nodes)


# ---------------------------------------------------------------------------------------------
# Closed loop

T_REF0 = 2e-9          # the bench's first reference edge (the filter's reset acts at it)
EDGE = 100e-12         # the reference source's edges (into the kit clkbuf_2)


def default_release(s: Setup) -> float:
    """The divider's and the filter's release before any alignment is known: mid-way between the
    second and third reference edges, which leaves room to move it by up to half a reference
    period either way."""
    return T_REF0 + 1.5 * s.tref


def ref_step_edges(tref: float, n_before: int, n_after: int, rel_step: float,
                   t0: float = T_REF0) -> np.ndarray:
    """Rising edges of the bench's reference source: n_before periods of tref from t0, then
    n_after periods of tref / (1 + rel_step) (a frequency step of rel_step at edge n_before).
    Returns n_before + n_after + 1 edge times."""
    if n_before < 1 or n_after < 0:
        raise LoopBenchError("a reference step needs at least one period before it")
    before = t0 + tref * np.arange(n_before + 1)
    after = before[-1] + tref / (1.0 + rel_step) * np.arange(1, n_after + 1)
    return np.concatenate([before, after])


def ref_step_source(vdd: float, edges: np.ndarray, node: str = "REF") -> list[str]:
    """REF from a bench PWL with a rising edge at each of `edges` (100 ps edges, high for half of
    each period), through the kit clkbuf_2 on VDDL, as deck.ref_source drives it."""
    pts = [(0.0, 0.0)]
    for a, b in zip(edges[:-1], edges[1:]):
        half = a + (b - a) / 2
        pts += [(a, 0.0), (a + EDGE, vdd), (half, vdd), (half + EDGE, 0.0)]
    text = " ".join(f"{t:.9g} {v:g}" for t, v in pts)
    return [f"vref refsrc 0 pwl({text})",
            f"xrefdrv refsrc 0 0 VDDL VDDL {node} sky130_fd_sc_hd__clkbuf_2"]


def loop_body(s: Setup, cal: dict, tag: str, mode: int, k_step: int, t_release: float,
              src_edges: np.ndarray | None, t_ref0: float = T_REF0):
    """The realigned deck's circuit and its d_cosim block: supplies, REF through its kit buffer
    (a plain pulse from t_ref0, or the stepped source when src_edges is given), the loads, MODE, the
    releases, the enables and the band through deck.driven, the digital filter in d_cosim with
    T0..T13 from its kit buffers, mdll, and the preset voltages. Returns (lines, CosimBlock)."""
    from tandemrail import cosim

    vdd = s.vdd
    preset = int(round(cal["level"] * LEVEL_LSB))
    if src_edges is None:
        ref = deck.ref_source(vdd, s.fref_mhz * 1e6, t_ref0)
    else:
        ref = ref_step_source(vdd, src_edges)
    body = deck.supplies(vdd) + ref + deck.loads()
    body += deck.driven("mode", "MODE", vdd if mode else 0.0)
    rel = f"pwl(0 0 {t_release:.6g} 0 {t_release + EDGE:.6g} {vdd})"
    body += deck.driven("rstb", "RSTB", rel) + deck.driven("rstn", "RSTN", rel)
    body += deck.driven("ldoen", "LDOEN", vdd) + deck.driven("biasen", "BIASEN", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", vdd if (cal["band"] >> k) & 1 else 0.0)
    cos = cosim.build(s.run_dir, preset=preset, k=k_step, clk="REFCK", early="EARLY",
                      rst_n="RSTN", vdd="VDDL", vss="0", outs=[f"T{i}" for i in range(14)],
                      vdd_level=vdd, include_cells=False, prefix=f"dlf_{tag}")
    body += cos.lines
    body.append(deck.mdll_instance())
    ics = [f"v({n})={v:.5f}" for n, v in cal["preset_v"].items()]
    if ics:
        body.append(".ic " + " ".join(ics))
    body += deck.ring_kick()
    return body, cos


def _loop_deck(s: Setup, cal: dict, tag: str, mode: int, k_step: int, n_cycles: int,
               save_nodes: list[str], title: str, t_release: float | None = None,
               step_at: int | None = None, t_ref0: float = T_REF0):
    """The whole mdll with the digital filter in d_cosim; MODE = 1 closes the loop, MODE = 0 with
    k_step = 0 holds the modulator at the preset code with the ring free-running. RSTB (divider)
    and RSTN (filter) are released together at t_release. step_at: the reference source's edge
    (counted from T_REF0) after which its frequency is REF_STEP higher (None: no step).
    t_ref0: the plain reference source's first edge (a calibration round moves it to meet the
    ring's phase)."""
    from tandemrail import cosim

    preset = int(round(cal["level"] * LEVEL_LSB))
    if t_release is None:
        t_release = default_release(s)
    if step_at is None:
        t_stop = t_ref0 + n_cycles * s.tref
        src_edges = None
    else:
        src_edges = ref_step_edges(s.tref, step_at, n_cycles - step_at, REF_STEP)
        t_stop = float(src_edges[-1])
    body, cos = loop_body(s, cal, tag, mode, k_step, t_release, src_edges, t_ref0)
    tmax = 1.0 / s.fout / s.steps_loop
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)", REFP_V, REFN_V,
             "v(refck)", "v(early)", "v(out)", "i(vsup)", "v(xmdll.vddr)", "v(xmdll.vctrl)",
             "v(xmdll.xro.sel)"]
    saves += [f"v({n})" for n in save_nodes]
    saves += [x for x in s.extra_saves if x not in saves]
    saves = list(dict.fromkeys(saves))
    s.say(f"running {tag}: {n_cycles} reference cycles, MODE {mode}, band {cal['band']}, "
          f"preset {preset} (level {cal['level']:.3f}), step {k_step}, {s.steps_loop} steps a "
          "ring cycle" + ("" if step_at is None else f", reference step at edge {step_at}"))
    tvec, vec = _transient(s, tag, title, body, saves, tmax, t_stop)
    try:
        times, codes, earlies = cos.read_trace(s.run_dir)
    except cosim.TraceError as exc:
        raise LoopBenchError(f"the logic's trajectory of {tag} cannot be read: {exc}") from None
    return {"t": tvec, "v": vec, "clk_times": times, "codes": codes, "early": earlies,
            "t_release": t_release, "t_stop": t_stop, "src_edges": src_edges,
            "step_at": step_at}


def first_select(t: np.ndarray, sel: np.ndarray, fb_edges: np.ndarray, ref_edges: np.ndarray,
                 t_release: float, vdd: float, t_ring: float) -> dict:
    """Where the first select pulse after the release fell against the reference.

    sel: the select line (xro's SEL, VDD swing); fb_edges, ref_edges: rising differential edges of
    the ring's feedback pair and of the reference pair at the multiplexer inputs; t_ring: the
    ring's period (a fallback when too few free-running edges precede the pulse).
    Returns the first SEL rise, the feedback edge inside that pulse (the ring edge that the
    multiplexer replaces), the reference edge nearest it, their difference (the phase error that
    the first realignment meets, feedback minus reference), the ring period measured before the
    pulse, and `shift`: the whole number of ring periods by which a later release would put the
    pulse on the ring edge nearest the reference edge (the release picks which ring edge is
    replaced; the ring's own phase sets where its edges lie)."""
    rises = measure.crossings(t, sel, vdd / 2, "rise")
    rises = rises[rises > t_release]
    if len(rises) == 0:
        raise LoopBenchError("no select pulse followed the divider's release")
    t_sel = float(rises[0])
    after = fb_edges[fb_edges >= t_sel]
    if len(after) == 0 or len(ref_edges) == 0:
        raise LoopBenchError("no feedback or reference edge near the first select pulse")
    e_s = float(after[0])
    free = fb_edges[(fb_edges > t_release) & (fb_edges < t_sel)]
    period = float(np.median(np.diff(free))) if len(free) >= 3 else float(t_ring)
    t_r = float(ref_edges[np.argmin(np.abs(ref_edges - e_s))])
    return {"t_sel": t_sel, "fb_edge": e_s, "ref_edge": t_r, "phase_error": e_s - t_r,
            "period": period, "shift": int(round((t_r - e_s) / period))}


def select_errors(sel_rises: np.ndarray, fb_edges: np.ndarray,
                  ref_edges: np.ndarray) -> np.ndarray:
    """For each select pulse (its rising edge), the feedback edge that it covers (the first after
    the rise: the ring edge that the multiplexer replaces) minus the reference edge nearest that
    feedback edge (s)."""
    fb = np.asarray(fb_edges, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    out = []
    for t_sel in np.asarray(sel_rises, dtype=float):
        after = fb[fb >= t_sel]
        if len(after) == 0 or len(ref) == 0:
            raise LoopBenchError(f"no feedback or reference edge after the select pulse at "
                                 f"{t_sel:.6g} s")
        out.append(after[0] - ref[np.argmin(np.abs(ref - after[0]))])
    return np.array(out)


def round_error(sel_err: np.ndarray, near_err: np.ndarray, t_ring: float) -> float:
    """The edge error of a realigned round (s): the mean over its measured cycles of the
    covered feedback edge minus the reference edge (`select_errors`).

    With the select pulse on the right ring edge this equals the nearest-edge error
    (`measure.edge_errors`) and lies well inside half a ring period. A pulse on a neighbouring
    edge reads a whole ring period off the nearest-edge error (near +-t_ring): that is a
    mispairing, not a frequency error, and raises Mispairing rather than steering the level by it.
    """
    a = np.asarray(sel_err, dtype=float)
    b = np.asarray(near_err, dtype=float)
    if a.size == 0 or a.size != b.size or not np.isfinite(a).all() or not np.isfinite(b).all():
        raise LoopBenchError("a round's edge errors are missing, unequal in number or not finite")
    e, e_near = float(np.mean(a)), float(np.mean(b))
    if abs(e - e_near) > t_ring / 2 or abs(e) > t_ring / 2:
        raise Mispairing(f"the select pulses covered a feedback edge {e * 1e12:.0f} ps from the "
                         f"reference edge, {(e - e_near) / t_ring:+.2f} ring periods from the "
                         f"nearest one ({e_near * 1e12:.0f} ps): a neighbouring ring edge",
                         int(round((e - e_near) / t_ring)))
    return e


# the multiplexer's reference pair: xro's REFP/REFN ports, nets RFP/RFN of mdll
REFP_V, REFN_V = "v(xmdll.rfp)", "v(xmdll.rfn)"


def _mux_edges(t: np.ndarray, v: dict) -> tuple[np.ndarray, np.ndarray]:
    """Rising differential edges at the multiplexer inputs: (reference pair, ring feedback pair)."""
    ref = measure.crossings(t, v[REFP_V] - v[REFN_V], 0.0, "rise")
    fb = measure.crossings(t, v["v(xmdll.fbp)"] - v["v(xmdll.fbn)"], 0.0, "rise")
    return ref, fb


def _select_of(s: Setup, res: dict) -> dict:
    t, v = res["t"], res["v"]
    ref, fb = _mux_edges(t, v)
    return first_select(t, v["v(xmdll.xro.sel)"], fb, ref, res["t_release"], s.vdd, 1.0 / s.fout)


ALIGN_CYCLES = 3     # the alignment deck: reference cycles, enough for the first select pulse


def align(s: Setup, cal: dict) -> tuple[float, float]:
    """The release time that puts the first select pulse on the ring edge nearest a reference
    edge, and the phase error that the pulse then meets. A short deck (MODE = 1, step 0, the
    preset of `cal`) releases at `default_release` and shows which ring edge the first pulse took;
    the release moves by that many ring periods. Every dithered round and the closed loop start
    the same way from the same preset, so the ring's phase at the release is the same in each to
    within a small fraction of a period (checked again in each round). Without it the first
    pulses can miss the reference edge by up to half a reference period, and the multiplexer then
    pulls the ring toward it by only a fraction of a period each cycle (up to about 30 cycles at
    640 MHz). Returns (release, phase): phase is the covered feedback edge minus the reference
    edge after the move (within half a ring period), which the dithered rounds take out by moving
    their reference source (the closed loop keeps it: it starts with that phase error)."""
    res = _loop_deck(s, cal, "calib_align", mode=1, k_step=0, n_cycles=ALIGN_CYCLES, save_nodes=[],
                     title=f"loop bench: calib_align, MODE 1, {s.corner}")
    sel = _select_of(s, res)
    t_rel = res["t_release"] + sel["shift"] * sel["period"]
    phase = sel["phase_error"] + sel["shift"] * sel["period"]
    s.say(f"first select pulse: feedback - reference edge {sel['phase_error'] * 1e12:.0f} ps; "
          f"release moved by {sel['shift']} ring periods to {t_rel * 1e9:.3f} ns, leaving "
          f"{phase * 1e12:.0f} ps")
    return t_rel, phase


def _round(s: Setup, out: dict, r: int, t_rel: float, t_ref0: float,
           nodes: list[str]) -> tuple:
    """One dithered round from the release t_rel with the reference's first edge at t_ref0:
    (edge error, the round's result, its first select pulse, the early decisions of its last
    REFINE_MEASURED cycles)."""
    tag = f"calib_dither{r}"
    res = _loop_deck(s, out, tag, mode=1, k_step=0, n_cycles=REFINE_CYCLES, save_nodes=nodes,
                     title=f"loop bench: {tag}, MODE 1, {s.corner}", t_release=t_rel,
                     t_ref0=t_ref0)
    sel = _select_of(s, res)
    t, v = res["t"], res["v"]
    t1 = res["t_stop"]
    t0 = t1 - REFINE_MEASURED * s.tref
    ref, fb = _mux_edges(t, v)
    rises = measure.crossings(t, v["v(xmdll.xro.sel)"], s.vdd / 2, "rise")
    rises = rises[(rises >= t0 - 0.5 * s.tref) & (rises <= t1 - 0.5 / s.fout)]
    if len(rises) < REFINE_MEASURED // 2:
        raise LoopBenchError(f"{tag}: only {len(rises)} select pulses in its last "
                             f"{REFINE_MEASURED} cycles")
    e_sel = select_errors(rises, fb, ref)
    # the same reference edges, each paired with its nearest feedback edge instead
    covered = [fb[fb >= x][0] for x in rises]
    e_near = measure.edge_errors(ref[[int(np.argmin(np.abs(ref - c))) for c in covered]], fb)
    early = [x for x in res["early"][-REFINE_MEASURED:] if x >= 0]
    e = round_error(e_sel, e_near, 1.0 / s.fout)
    return e, res, sel, early


def secant_slope(rounds: list[dict], level: float, e: float, static_slope: float) -> float:
    """The edge error's fall for a rise of one DAC level (s) for a round's correction: the
    secant through the last accepted round and this one where it is sane (positive, within a
    factor 3 of the static decks' slope, and the levels at least 0.02 apart), else the static
    decks' slope (static_slope = Tref x relative frequency a level). The secant holds the
    dithered loop's own gain, which the static decks miss where their tuning path has not
    settled (docs/runs/loop.md, run 12)."""
    done = [r for r in rounds if "edge_error_ps" in r]
    if done:
        d_level = level - done[-1]["level"]
        if abs(d_level) >= 0.02:
            # more level, a faster ring, an earlier edge: the error falls as the level rises
            sec = -(e - done[-1]["edge_error_ps"] * 1e-12) / d_level
            if static_slope / 3 <= sec <= 3 * static_slope:
                return sec
    return static_slope


def refine(s: Setup, cal: dict, nodes: list[str]) -> dict:
    """Calibration's last step: dithered rounds with realignment on (MODE = 1) and the modulator at
    the preset code with a zero step, so that the DAC's switching and the regulator see what they
    see in the loop (docs/failures/05). Each round runs REFINE_CYCLES reference cycles from the
    aligned release, with its reference source moved by the phase that `align` left so that the
    realignment starts without a phase step (a step of half a ring period rings through the
    regulator for some 15 cycles: docs/runs/loop.md; a later round moves it further by what the
    last round's first select pulse still met), and measures the
    ring's feedback edge that each select pulse covers against the reference edge at the
    multiplexer inputs over the last REFINE_MEASURED cycles; that edge error holds the ring's
    frequency error (its period error accumulated over N cycles) and the difference
    between the reference and feedback paths through the multiplexer. The level is corrected by
    error / slope (the static decks' Tref x tuning slope, and for a later round the secant
    through the last two rounds, `secant_slope`); a second round runs only when the first
    correction exceeds
    REFINE_AGAIN levels. A round whose pulses covered a neighbouring ring edge (`round_error`:
    a mispairing) is rejected: the release moves by the whole ring periods it was off and the
    round runs again, once. The tuning path's voltages over the round's last PRESET_CYCLES
    cycles (its end, not its mean: the post filter is still settling from the static preset
    towards the dithered DAC's level), moved by the static decks' volts per level for the
    corrected level, are the next run's preset."""
    out = dict(cal)
    out["rounds"] = []
    t_rel, phase = align(s, out)
    dv = out["dv_per_level"]
    r = 0
    rejected = 0
    while r < REFINE_ROUNDS:
        try:
            e, res, sel, early = _round(s, out, r + rejected, t_rel, T_REF0 + phase, nodes)
        except Mispairing as exc:
            if rejected:
                raise LoopBenchError(f"a second dithered round was mispaired: {exc}") from None
            rejected += 1
            # a pulse that covered a later ring edge comes from a release that late: move it
            shift = -exc.periods
            t_rel += shift / s.fout
            s.say(f"round rejected: {exc}; release moved by {shift} ring periods, run again")
            out["rounds"].append({"rejected": str(exc)})
            continue
        t, v = res["t"], res["v"]
        t1 = res["t_stop"]
        win = (t >= t1 - PRESET_CYCLES * s.tref) & (t <= t1)
        # a late feedback edge (e > 0) means a slow ring: more level
        slope = secant_slope(out["rounds"], out["level"], e, s.tref * out["rel_slope_per_level"])
        step = e / slope
        level = out["level"] + step
        out["rounds"].append({"mode": 1, "level": out["level"], "edge_error_ps": e * 1e12,
                              "slope_ps_per_level": slope * 1e12,
                              "early": sum(early), "measured": len(early),
                              "reference_moved_ps": phase * 1e12,
                              "first_select_error_ps": sel["phase_error"] * 1e12})
        s.say(f"dithered at level {out['level']:.3f} (reference moved by {phase * 1e12:.0f} ps, "
              f"first select {sel['phase_error'] * 1e12:.0f} ps), realigned: feedback - "
              f"reference edge {e * 1e12:.1f} ps over the last {REFINE_MEASURED} (early "
              f"{sum(early)} of {len(early)}); level {level:.3f} next")
        if not 2.0 <= level <= 12.0:
            raise DesignMiss(f"8 x fref needs DAC level {level:.2f} in band {out['band']}, "
                             "outside the held range 2..12")
        out["level"] = float(level)
        out["preset_v"] = {n: float(np.mean(v[f"v({n})"][win])) + step * dv[n] for n in nodes}
        t_rel += sel["shift"] * sel["period"]
        # what this round's first select pulse still met (a level's change of the ring's phase
        # there is not predicted: with the regulator of 15a6689 the ring's start, not its settled
        # frequency, sets it; docs/runs/loop.md, run 11)
        phase += sel["phase_error"] + sel["shift"] * sel["period"]
        r += 1
        if abs(step) <= REFINE_AGAIN:
            break
    out["t_release"] = t_rel
    (s.run_dir / "calibration.json").write_text(json.dumps(out, indent=1))
    return out


def closed_loop(s: Setup, cal: dict) -> dict:
    """The closed loop: acquisition, the 64-cycle lock window, the reference step at the source's
    edge 2 + acq_cycles + 64 and AFTER_STEP (+2) cycles after it."""
    step_at = 2 + s.acq_cycles + LOCK_WINDOW
    res = _loop_deck(s, cal, "closed_loop", mode=1, k_step=s.k_step, n_cycles=s.n_cycles,
                     save_nodes=[], title=f"loop bench: closed loop, {s.corner}, "
                                          f"fref {s.fref_mhz} MHz",
                     t_release=cal.get("t_release"), step_at=step_at)
    sel = _select_of(s, res)
    s.say(f"closed loop: the first select pulse met a phase error of "
          f"{sel['phase_error'] * 1e12:.0f} ps (feedback - reference edge)")
    return res


def step_index(ref_edges: np.ndarray, t_step_src: float, tref: float) -> int:
    """The index of the reference edge at the multiplexer inputs that carries the source's step
    edge (the first edge from the step on): the first edge at or after the source's edge, which
    must follow it by less than half a reference period (the clkbuf_2 and the reference buffer's
    delay)."""
    ref = np.asarray(ref_edges, dtype=float)
    k = int(np.searchsorted(ref, t_step_src))
    if k >= ref.size or not ref[k] - t_step_src < tref / 2:
        raise LoopBenchError(f"no reference edge at the multiplexer within half a period of the "
                             f"source's step edge at {t_step_src * 1e9:.3f} ns")
    return k


def code_after_step(clk_times, codes, t_step_edge: float, tref: float,
                    n: int = AFTER_STEP) -> np.ndarray:
    """The integral code over the reference cycles from the step on: entry k is the code that
    the logic's update at the clock edge of reference edge k after the step produced (k = 0 the
    step's own edge), k = 0..n. The log gives at each clock edge the code before it, so the code
    after clock edge j is the one logged at edge j + 1. t_step_edge: the step's reference edge
    at the multiplexer inputs; the clock edge nearest it (within a quarter period) is k = 0."""
    clk = np.asarray(clk_times, dtype=float)
    code = np.asarray(codes, dtype=float)
    if clk.size != code.size or clk.size == 0:
        raise LoopBenchError("the logic's log has unequal or no times and codes")
    j = int(np.argmin(np.abs(clk - t_step_edge)))
    if abs(clk[j] - t_step_edge) > tref / 4:
        raise LoopBenchError(f"no clock edge of the logic within a quarter period of the step "
                             f"edge at {t_step_edge * 1e9:.3f} ns")
    seg = code[j + 1:j + 2 + n]
    if seg.size != n + 1 or (seg < 0).any():
        raise LoopBenchError(f"the log holds {seg.size} defined codes after the step, "
                             f"{n + 1} are needed")
    return seg


def ring_gain(cal: dict, fout: float) -> dict:
    """The ring's gain from the calibration decks: relative frequency a DAC level (the static
    decks), Hz a level and Hz an accumulator count (LEVEL_LSB counts a level) at fout."""
    rel = float(cal["rel_slope_per_level"])
    return {"rel_per_level": rel, "hz_per_level": rel * fout,
            "hz_per_count": rel * fout / LEVEL_LSB}


def figures(s: Setup, res: dict, cal: dict | None = None) -> dict:
    """The bench's figures from the closed loop's result (`closed_loop`).

    locked: `measure.lock_decision` on the 64 reference edges before the step's edge (the last 32
    judged, the 32 before them for the settle test), each paired with the detector decision that
    judged it (`measure.decisions_for_edges`). spur_dbc: OUT over those 64 periods, ending at the
    step's edge; None unless locked (an unlocked run has no spur figure). power_mw: the mean over
    the 32 judged cycles. code_step: the integral code over the 30 cycles after the step
    (`code_after_step`), with the ring's gain from the calibration (`ring_gain`) for the model."""
    t, v = res["t"], res["v"]
    ref_edges, fb_edges = _mux_edges(t, v)
    src = res.get("src_edges")
    if src is None or res.get("step_at") is None:
        raise LoopBenchError("the closed loop ran without the reference step")
    k_step = step_index(ref_edges, float(src[res["step_at"]]), s.tref)
    before = ref_edges[:k_step]
    before = before[before > res["t_release"] + s.tref]
    if len(before) < LOCK_WINDOW:
        raise LoopBenchError(f"only {len(before)} reference cycles before the step were "
                             f"recorded; {LOCK_WINDOW} are needed")
    dec = measure.decisions_for_edges(before, res["clk_times"], res["early"], s.tref)
    locked, sub = measure.lock_decision(before, fb_edges, dec, n_div=N_DIV)
    t_step = float(ref_edges[k_step])
    t_lo = float(before[-measure.LOCK_CYCLES])
    power = measure.power_mw(t, v["i(vsup)"], s.vdd, t_lo, t_step)
    spur = None
    if locked:
        spur = measure.spur_dbc(t, v["v(out)"], s.fref_mhz * 1e6, s.fout,
                                n_periods=LOCK_WINDOW, t_end=t_step)
    code_step = code_after_step(res["clk_times"], res["codes"], t_step, s.tref)
    gain = ring_gain(cal, s.fout) if cal is not None else None
    # the per-cycle trace for the lock-transient plot and the model comparison
    all_ref = ref_edges[ref_edges > res["t_release"] + s.tref]
    err = (measure.edge_errors(all_ref, fb_edges) * 1e12).tolist()
    dec_all = measure.decisions_for_edges(all_ref, res["clk_times"], res["early"], s.tref)
    codes = [c for c in res["codes"] if c >= 0]
    trace = {"fref_mhz": s.fref_mhz, "corner": s.corner, "k_step": s.k_step,
             "ref_edges_s": all_ref.tolist(), "edge_error_ps": err,
             "decisions": dec_all.tolist(), "codes": codes,
             "step_edge_s": t_step, "ref_step_rel": REF_STEP,
             "code_after_step": code_step.tolist(), "ring_gain": gain,
             "sub": {k: x for k, x in sub.items() if k != "errors_ps"}}
    (s.run_dir / "trace.json").write_text(json.dumps(trace))
    return {"locked": int(locked), "spur_dbc": spur, "power_mw": power, "sub": sub,
            "code_step": code_step, "gain": gain}


def figure_lines(fig: dict, agree: float | None) -> list[str]:
    """The lines `name = number` that the bench prints, as signoff reads them: locked and
    power_mw always, spur_dbc only when locked = 1 (an unlocked run has no spur figure), agree_pct
    only when the model gave one (None: not printed)."""
    out = [f"locked = {int(fig['locked'])}", f"power_mw = {fig['power_mw']:.3f}"]
    if fig["locked"]:
        spur = fig["spur_dbc"]
        if spur is None or not math.isfinite(spur):
            raise LoopBenchError(f"locked, but the spur figure is {spur!r}")
        out.append(f"spur_dbc = {spur:.2f}")
    if agree is not None:
        if not math.isfinite(agree):
            raise LoopBenchError(f"agree_pct is {agree!r}")
        out.append(f"agree_pct = {agree:.2f}")
    return out
