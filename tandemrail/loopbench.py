"""The closed-loop bench on transistors (bench loop).

One run at one corner and one reference frequency:

1. Calibration, on the whole mdll netlist (`calibrate`): an open-loop deck (MODE = 0) holds DAC
   level 7 while the band steps through 15, 10, 5 and 0; a line through the four periods gives
   every band's frequency, and the band nearest 8 x fref is taken. Settle decks continue the
   scan's running ring in that band, at level 7 (another band where the settled point shows it
   nearer) and then at a level near the target; the two frequencies give the band's slope, the level for 8 x fref is interpolated from
   the near one, and the logic's gain trim (its bit-exact copy in tandemrail.model) gives the
   integral step K from that tuning. Every frequency is read only once it has settled
   (`measure.settled_frequency`: successive windows agree), not after a fixed wait; a deck that
   has not settled is run again, longer. Each deck after the first starts from the end of the one
   before (`state_nodes`: the ring's nets and the tuning path as initial conditions), so the ring
   keeps running, as it does in the product through its band search and gain trim, and the
   regulator does not have to recover from a ring that starts from rest. The scan runs at
   Setup.steps_freq steps a ring cycle; the settle deck at the closed loop's time step. A short
   realigned deck then finds the divider's release that puts the first select pulse on the ring
   edge nearest a reference edge. (The product's own band search and gain trim count DIV in the
   logic over thousands of reference cycles; this bench's calibration is the same search made by
   simulation at this corner.) Last, a realigned deck with the step held at zero (`held`)
   measures the edge error that the settle decks cannot see (the dithered DAC, the realignment's
   load, the logic's events in the time step) and corrects the level; where its select pulses
   lost the reference (a ring so late that the pulse opened after the reference edge), it is
   corrected from the last captured pulses and run again. Every realigned deck starts with the
   tuning path's nodes moved from the level they were settled at to its own level, along the
   gradient of the last two settled decks (`tuning_gradient`, `shift_tuning`).
2. Closed loop (MODE = 1): every analog block as transistors, the loop datapath of mdll_ctrl
   (rtl/dfilt: the blanking, the acquisition gear, acc, dsm2, therm) in ngspice's d_cosim on
   Icarus, kit buffers between the bridges and the analog inputs. The run starts from the
   calibrated band, DAC code and K, continuing the held deck's ring with its tuning path moved to
   the corrected level; the divider is released where the first select pulse
   meets the ring edge nearest a reference edge, with the phase error between them left in.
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

from tandemrail import cosim
from tandemrail import deck
from tandemrail import spice
from tandemrail import measure
from tandemrail import rawfile

ROOT = spice.ROOT
N_DIV = 8
ACC_BITS = 18
LEVEL_LSB = 1 << (ACC_BITS - 4)        # accumulator counts per DAC level (top 14 bits = level * 1024)

ACQ_BLANK = cosim.acq_constants()[2]   # the logic's blanking after the loop closes (rtl/mdll_pkg.sv)
ACQ_CYCLES = 56 + ACQ_BLANK  # closed loop: reference cycles of acquisition before the lock
                       # window: the logic's blanking, then 56 (the first realignment's phase step
                       # moves VDDR for some 300 ns, and the gear's 4K overshoots on the tuning
                       # path's two poles before it drops: docs/runs/loop.md runs 21 and 30-36)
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
    k_step: int | None = None    # integral step (accumulator counts a decision): None takes
                                 # the gain trim's K from the calibration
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

# Differential edges are counted with this hysteresis (V): a pair that wiggles through zero near
# an edge (the reference pair as the multiplexer switches) gives one edge, not two; a ring's
# differential swing is about +-1 V.
EDGE_HYST = 0.1


def _ring_edges(t: np.ndarray, vp: np.ndarray, vn: np.ndarray) -> np.ndarray:
    return measure.crossings(t, vp - vn, 0.0, "rise", EDGE_HYST)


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
    saves = list(dict.fromkeys(saves))
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns, {steps} steps a cycle up to "
          f"{f_max / 1e6:.0f} MHz)")
    return _transient(s, tag, f"loop bench: {tag}, open loop, {s.corner}", body, saves, tmax,
                      t_stop)


def open_loop_body(s: Setup, bands: list[tuple[float, int]],
                   levels: list[tuple[float, int]], preset: dict | None = None) -> list[str]:
    """The open-loop deck's circuit: supplies, REF through its kit buffer, the loads, every
    digital input of mdll through deck.driven (band and DAC codes on their schedules), mdll,
    and the node voltages of `preset` (node -> V) as initial conditions: a running ring's state
    (`state_nodes`, from an earlier deck's end) continues that ring; without one the ring is
    kicked from the operating point."""
    vdd = s.vdd
    body = deck.supplies(vdd) + deck.ref_source(vdd, s.fref_mhz * 1e6) + deck.loads()
    body += deck.driven("mode", "MODE", 0.0) + deck.driven("rstb", "RSTB", vdd)
    body += deck.driven("ldoen", "LDOEN", vdd) + deck.driven("biasen", "BIASEN", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(bands, k, vdd))
    for i in range(14):
        body += deck.driven(f"t{i}", f"T{i}", deck.levels_pwl(levels, i, vdd))
    body += deck.fine_inputs(vdd)
    body.append(deck.mdll_instance())
    return body + initial_state(preset)


def initial_state(preset: dict | None) -> list[str]:
    """.ic lines for `preset` (node -> V), six nodes a line; the ring's differential kick
    (deck.ring_kick) when the preset holds no running ring."""
    items = [f"v({n})={x:.5f}" for n, x in (preset or {}).items()]
    lines = [("+ " if i else ".ic ") + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    return lines if _continues(preset) else lines + deck.ring_kick()


def tuning_nodes(s: Setup) -> list[str]:
    text = Path(s.netlist).read_text()
    nodes = ["xmdll.vctrl", "xmdll.vddr", "xmdll.idac", "xmdll.nbias", "xmdll.fb"]
    for inst, cell in (("xlpf", "lpf"), ("xldo", "ldo")):
        nodes += [f"xmdll.{inst}.{n}" for n in internal_nodes(text, cell)]
    return nodes


# The ring's own nets (xro's feedback loop: the multiplexer's outputs, the four stages, the taps,
# the feedback pair), the multiplexer's feedback-side inner nets and the inner nets of the banks on
# those nets. With the tuning path's nodes they are a running ring's state: a deck whose .ic holds
# their values at the end of an earlier deck continues that ring (phase, supply, post filter), where
# a start from the operating point (a static ring that draws no current) would make the regulator
# recover from the ring's start for some 0.6 us (docs/failures/14). The reference path, the select
# lines, the divider and the detector are left to the operating point: each deck starts with REF
# low and the divider in reset or counting afresh.
RING_NETS = ["xmdll.fbp", "xmdll.fbn", "xmdll.tapp", "xmdll.tapn", "xmdll.xro.mp", "xmdll.xro.mn",
             "xmdll.xro.d1p", "xmdll.xro.d1n", "xmdll.xro.d2p", "xmdll.xro.d2n",
             "xmdll.xro.xmux.fin", "xmdll.xro.xmux.fip"]
RING_BANKS = ["xbk_mp", "xbk_mn", "xbk_d1p", "xbk_d1n", "xbk_d2p", "xbk_d2n", "xbk_outp",
              "xbk_outn", "xbk_fbp", "xbk_fbn"]


def state_nodes(s: Setup) -> list[str]:
    """The nodes whose values at a deck's end let the next deck continue its running ring: the
    ring's nets, its banks' inner nets and the tuning path (`tuning_nodes`)."""
    text = Path(s.netlist).read_text()
    banks = [f"xmdll.xro.{b}.{n}" for b in RING_BANKS for n in internal_nodes(text, "bank")]
    return RING_NETS + banks + tuning_nodes(s)


def end_state(vec: dict, nodes: list[str]) -> dict:
    """The node voltages at a deck's last time point (node -> V), for the next deck's .ic."""
    return {n: float(vec[f"v({n})"][-1]) for n in nodes}


def tuning_gradient(a: tuple[float, dict], b: tuple[float, dict], nodes: list[str]) -> dict:
    """Each tuning-path node's change a DAC level (node -> V a level), from the end states of two
    settled static decks at different levels: a and b are (level, state)."""
    (la, va), (lb, vb) = a, b
    if la == lb:
        raise ValueError("two settled states at the same DAC level give no gradient")
    return {n: (va[n] - vb[n]) / (la - lb) for n in nodes}


def shift_tuning(state: dict, d_level: float, grad: dict) -> dict:
    """A running ring's state with its tuning path moved by d_level DAC levels along `grad`
    (`tuning_gradient`): the loop's voltages preset for a level that the state was not settled
    at. The ring's own nets are left as they are (they follow VDDR within a ring cycle)."""
    out = dict(state)
    for n, g in grad.items():
        out[n] = state[n] + d_level * g
    return out


def _continues(preset: dict | None) -> bool:
    """Whether a preset holds a running ring's state (then the ring is not kicked)."""
    return bool(preset) and "xmdll.fbp" in preset


SCAN_LEVEL = 7
F_SCAN_MAX = 1.25e9             # the scan's time step gives steps_freq steps a cycle up to this
SCAN_FIRST = 180e-9             # the first band's span: the ring's start from the operating point
                                # (the regulator recovers from it over some 0.3 us: the first band
                                # is read late in its span)
SCAN_SPAN = 60e-9               # every later band's span (the regulator follows the band's load)
SCAN_WINDOW = 6                 # ring cycles a settle window in the scan
SCAN_TOL = 1e-2                 # the scan picks a band (bands lie 4 to 10 % apart): 1 % will do
SETTLE_BAND = 120e-9            # a settle deck at the scan's level after a change of band only
SETTLE_LEVEL = 320e-9           # a settle deck after a change of DAC level (the post filter's pole,
                                # about 56 ns at tt, and the regulator take some 300 ns to 0.1 %:
                                # docs/failures/60)
SETTLE_MORE = 160e-9            # a continuation deck where a settle deck has not settled
SETTLE_TRIES = 2                # continuations at most
SETTLE_WINDOW = 16              # ring cycles a settle window in a settle deck
SETTLE_TOL = 1e-3               # a level the loop may start from: 0.1 % of frequency
SETTLE_TOL_BAND = 3e-3          # the scan's level, which picks the band and gives the slope with
                                # the near level (two or more levels away: 0.3 % of frequency is
                                # under 10 % of the slope)
SETTLE_FROM = 20e-9             # settle windows start this long after a deck's start
BAND_HOPS = 3                   # band changes at the scan's level at most
LONGER = 1.5                    # an unsettled scan runs again this much longer, at most twice
LEVEL_MIN_STEP = 2              # the near level lies at least this far from the scan's level
REL_NOMINAL = 0.014             # relative frequency a DAC level (tt, band 3, docs/runs/loop.md):
                                # only to pick the settle deck's near level before it is measured


def scan_bands(fout: float) -> list[int]:
    """The scan's bands, in order: 15, 10, 5 and 0, ending on the one nearest the band that 8 x
    fref usually needs (640 MHz near band 4, 400 MHz near band 10 at level 7), so that the settle
    deck, which continues the scan's ring, starts with a small change of band."""
    return [15, 10, 0, 5] if fout > 520e6 else [0, 5, 15, 10]


def _scan(s: Setup, nodes: list[str], stretch: float = 1.0) -> dict:
    """Deck calib_scan: the ring at SCAN_LEVEL while the band steps through `scan_bands`. Each
    band's frequency is read once successive windows of SCAN_WINDOW cycles agree within SCAN_TOL
    (`measure.settled_frequency`); a scan in which one band has not settled runs again with every
    span LONGER times as long, at most twice. Returns the bands' frequencies, a line through
    their periods for every band, and the running ring's state at the deck's end."""
    order = scan_bands(s.fout)
    t, bands, spans = 0.0, [], []
    for b in order:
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
          + ", ".join(f"band {b} {f[b] / 1e6:.1f} MHz" for b in sorted(f)))
    bs = sorted(f)
    fb = np.array([f[b] for b in bs])
    if not np.all(np.diff(fb) < 0):
        raise DesignMiss(f"the bands are not monotonic: {fb / 1e6} MHz for bands {bs}")
    if fb.max() > F_SCAN_MAX:
        s.say(f"the fastest scanned band ran at {fb.max() / 1e6:.0f} MHz, above the scan's "
              f"{F_SCAN_MAX / 1e6:.0f} MHz of {s.steps_freq} steps a cycle: its point is coarse")
    period = np.polyfit(bs, 1.0 / fb, 1)
    return {"f_scan": {str(b): x for b, x in f.items()}, "last_band": order[-1],
            "f_band": {b: 1.0 / np.polyval(period, b) for b in range(16)},
            "end": end_state(vec, nodes)}


def _settle(s: Setup, tag: str, band: int, level: int, start: dict, nodes: list[str],
            span: float, tol: float) -> dict:
    """A settle deck: the ring of `start` (a running ring's state, `state_nodes`) continued in
    `band` at DAC `level`, MODE 0, at the closed loop's time step (Setup.steps_loop a cycle at
    8 x fref: trap integration slows a ring by a fraction of a percent that grows with the step,
    docs/runs/loop.md, so the settle decks and the loop must share it for the level to hold in the
    loop). The frequency is read once successive windows of SETTLE_WINDOW cycles agree within
    `tol` (from SETTLE_FROM on); a deck that has not settled is continued from its end by a deck
    of SETTLE_MORE, at most SETTLE_TRIES times. Returns the frequency and the ring's state at the
    end."""
    cur, t_span = start, span
    for more in range(SETTLE_TRIES + 1):
        name = tag if more == 0 else f"{tag}_more{more}"
        tvec, vec = _open_loop(s, name, [(0.0, band)], [(0.0, level)], t_span, nodes, s.fout,
                               s.steps_loop, cur)
        edges = _ring_edges(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"])
        if len(edges) < 2 * SETTLE_WINDOW + 1:
            raise DesignMiss(f"the ring did not oscillate in band {band} at DAC level {level}")
        cur = end_state(vec, nodes)
        try:
            f = measure.settled_frequency(edges, SETTLE_FROM, SETTLE_WINDOW, tol)["f_hz"]
            break
        except measure.MeasureError as exc:
            if more == SETTLE_TRIES:
                raise LoopBenchError(f"{tag} did not settle in band {band} at level {level} "
                                     f"after {SETTLE_TRIES} continuations: {exc}") from None
            s.say(f"{name} not settled ({exc}): continued for {SETTLE_MORE * 1e9:.0f} ns")
            t_span = SETTLE_MORE
    s.say(f"{tag}: band {band}, level {level}: {f / 1e6:.2f} MHz")
    return {"f": f, "end": cur}


def near_level(target: float, f7: float) -> int:
    """The settle deck's near level: the integer level nearest the target by a nominal slope from
    the band's frequency f7 at SCAN_LEVEL, inside 2..12 and at least LEVEL_MIN_STEP from
    SCAN_LEVEL (so that the two parts give the slope)."""
    guess = SCAN_LEVEL + math.log(target / f7) / math.log(1.0 + REL_NOMINAL)
    near = int(min(12, max(2, round(guess))))
    if abs(near - SCAN_LEVEL) < LEVEL_MIN_STEP:
        near = SCAN_LEVEL + (LEVEL_MIN_STEP if guess >= SCAN_LEVEL else -LEVEL_MIN_STEP)
    return near


def trim_step(band: int, f_near: float, near: int, rel: float, fref_hz: float) -> dict:
    """The integral step K and preset that the logic's gain trim (rtl/gaintrim.sv, through its
    bit-exact copy tandemrail.model.gain_trim) sets in `band` for the ring that the settle deck
    measured: f = f_near (1 + rel)^(level - near) at every DAC level of that band."""
    from tandemrail import model
    levels = np.arange(model.N_LEVELS, dtype=float)
    # every band the same line (the trim reads only `band`; the table must be positive throughout)
    f = np.tile(f_near * (1.0 + rel) ** (levels - near), (model.N_BANDS, 1))
    pkg = model.read_pkg(ROOT / "rtl" / "mdll_pkg.sv")
    return model.gain_trim(model.DcoTable(f), band, fref_hz, pkg, n_div=N_DIV)


def calibrate(s: Setup) -> dict:
    """Band, DAC preset and integral step for 8 x fref at this corner, and the running ring's
    state that the closed loop starts from. Every deck after the scan continues the ring of the
    deck before it (`state_nodes`).

    1. calib_scan: the band steps through 15, 10, 5, 0 (`scan_bands`) at level 7; the ring's
       period is close to linear in the band code (each band adds the same capacitance), so a
       line through the four periods gives every band's frequency at level 7, and the band
       nearest the target is taken.
    2. calib_band_<b>: that band at level 7 (a change of band only). The scan's line, scaled
       through this settled point, is asked again for the band nearest the target; where that is
       another band, it is settled the same way (BAND_HOPS at most).
    3. calib_slope_<b>: the near level (`near_level`: the integer level nearest the target by a
       nominal slope, two or more from 7); the two settled frequencies give the band's relative
       slope a level, and the level for the target is interpolated from the near one. A level
       outside 2..12 is a miss (no band holds the target).
    4. calib_final_<b>: where the nearest integer level to that level is not the near one, the
       ring is settled there too and the level interpolated again from it, so that the held deck
       starts within half a level of the target.
    5. The integral step K: the logic's gain trim on that band's tuning (`trim_step`), unless the
       run sets Setup.k_step.
    6. `align` (the divider's release) and `held`: the realigned deck with the step held at zero,
       continued from the last settle deck's ring, which corrects the level and settles the tuning path
       at the dithered level; the closed loop starts from its end, with the release aligned again.
    """
    target = s.fout
    nodes = state_nodes(s)
    scan = _scan(s, nodes)
    f_line = dict(scan["f_band"])
    band = min(range(16), key=lambda b: abs(math.log(f_line[b] / target)))
    s.say(f"band {band} (line through the scan: {f_line[band] / 1e6:.1f} MHz at level "
          f"{SCAN_LEVEL})")
    cur, hops, f7 = scan["end"], [], None
    for hop in range(BAND_HOPS + 1):
        st = _settle(s, f"calib_band_{band}", band, SCAN_LEVEL, cur, nodes, SETTLE_BAND,
                     SETTLE_TOL_BAND)
        cur, f7 = st["end"], st["f"]
        hops.append({"band": band, "f_hz": f7})
        scale = f7 / f_line[band]
        f_line = {b: x * scale for b, x in f_line.items()}
        nxt = min(range(16), key=lambda b: abs(math.log(f_line[b] / target)))
        if nxt == band or any(h["band"] == nxt for h in hops) or hop == BAND_HOPS:
            break
        s.say(f"band {band} runs at {f7 / 1e6:.2f} MHz at level {SCAN_LEVEL}: band {nxt} is "
              "nearer the target")
        band = nxt
    near = near_level(target, f7)
    hops_end = cur
    st = _settle(s, f"calib_slope_{band}", band, near, cur, nodes, SETTLE_LEVEL, SETTLE_TOL)
    cur, f_near = st["end"], st["f"]
    rel = (f_near / f7) ** (1.0 / (near - SCAN_LEVEL)) - 1.0
    if rel <= 0:
        raise DesignMiss(f"the ring does not speed up with the DAC level in band {band}")
    level = near + math.log(target / f_near) / math.log(1.0 + rel)
    if not 2.0 <= level <= 12.0:
        raise DesignMiss(f"8 x fref = {target / 1e6:.1f} MHz needs DAC level {level:.2f} in band "
                         f"{band} ({100 * rel:.2f} % a level), outside the held range 2..12")
    start_level = near
    settled = [(float(SCAN_LEVEL), hops_end), (float(near), cur)]
    if int(round(level)) != near:
        # the near level keeps two levels from 7 for the slope; the held deck must start within
        # half a level of the target, or its tuning path is still moving at its end
        # (docs/failures/73)
        start_level = int(round(level))
        st = _settle(s, f"calib_final_{band}", band, start_level, cur, nodes, SETTLE_LEVEL,
                     SETTLE_TOL)
        cur = st["end"]
        settled.append((float(start_level), cur))
        level = start_level + math.log(target / st["f"]) / math.log(1.0 + rel)
        if not 2.0 <= level <= 12.0:
            raise DesignMiss(f"8 x fref needs DAC level {level:.2f} in band {band}, outside "
                             "the held range 2..12")
    trim = trim_step(band, f_near, near, rel, s.fref_mhz * 1e6)
    if trim["fail"]:
        raise DesignMiss(f"the gain trim fails in band {band} (counts {trim['c_lo']} and "
                         f"{trim['c_hi']} at its two levels)")
    k = s.k_step if s.k_step is not None else trim["k"]
    s.say(f"calibration: band {band}, {100 * rel:.2f} % a level, DAC level {level:.3f} (the loop "
          f"starts from the ring settled at level {start_level}); the gain trim's K {trim['k']} "
          f"(counts {trim['c_lo']}, {trim['c_hi']})"
          + ("" if k == trim["k"] else f", K {k} set for this run"))
    cal = {"band": band, "level": float(level), "start_level": start_level,
           "rel_slope_per_level": rel, "k_step": int(k), "k_trim": int(trim["k"]),
           "trim_counts": [trim["c_lo"], trim["c_hi"]], "band_hops": hops,
           "f_scan": scan["f_scan"], "f_band_level7": {str(b): x for b, x in f_line.items()},
           "f_settle": {str(SCAN_LEVEL): f7, str(near): f_near},
           "preset_v": cur}
    # the tuning path's change a level, from the last two settled decks (the two nearest the
    # target); the held deck and the closed loop start with their tuning path moved to their own
    # level along it, so that the DAC's move from the settled level to the dithered one does not
    # start the loop with a tuning-path transient of some 20 reference cycles (docs/failures/74)
    grad = tuning_gradient(settled[-1], settled[-2], tuning_nodes(s))
    cal["tuning_gradient"] = grad
    cal["preset_v"] = shift_tuning(cur, level - settled[-1][0], grad)
    cal["t_release"], cal["phase_s"] = align(s, cal)
    held(s, cal, nodes)
    cal["t_release"], cal["phase_s"] = align(s, cal)
    (s.run_dir / "calibration.json").write_text(json.dumps(cal, indent=1))
    return cal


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
    body += deck.fine_inputs(vdd)
    body.append(deck.mdll_instance())
    return body + initial_state(cal["preset_v"]), cos


def _loop_deck(s: Setup, cal: dict, tag: str, mode: int, k_step: int, n_cycles: int,
               save_nodes: list[str], title: str, t_release: float | None = None,
               step_at: int | None = None, t_ref0: float = T_REF0):
    """The whole mdll with the digital filter in d_cosim; MODE = 1 closes the loop, MODE = 0 with
    k_step = 0 holds the modulator at the preset code with the ring free-running. RSTB (divider)
    and RSTN (filter) are released together at t_release. step_at: the reference source's edge
    (counted from T_REF0) after which its frequency is REF_STEP higher (None: no step).
    t_ref0: the plain reference source's first edge (a calibration round moves it to meet the
    ring's phase)."""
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


def captured(sel_rises: np.ndarray, sel_falls: np.ndarray, ref_edges: np.ndarray) -> np.ndarray:
    """For each select pulse, whether the reference edge nearest its rise fell inside it (rise
    before the edge, fall after it): only then does the multiplexer pass the reference's edge.
    A pulse that opens after the reference edge passes the reference's level at its own rise, so
    the ring is realigned to its own select timing and runs free of the reference."""
    rises = np.asarray(sel_rises, dtype=float)
    falls = np.asarray(sel_falls, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size == 0:
        raise LoopBenchError("no reference edge to judge the select pulses by")
    out = []
    for r in rises:
        f = falls[falls > r]
        if f.size == 0:
            out.append(False)
            continue
        e = ref[np.argmin(np.abs(ref - r))]
        out.append(bool(r < e < f[0]))
    return np.array(out, dtype=bool)


def capture_loss_error(sel_err: np.ndarray, ok: np.ndarray, n_last: int = 2) -> float | None:
    """The edge error (s) of a realigned deck that lost the reference: the mean of sel_err over
    the last n_last captured pulses (ok, `captured`) before the first pulse that missed it, where
    the ring's late edge let the select pulse open after the reference edge. None when no pulse
    missed it, or when fewer than n_last captured pulses precede the first miss (nothing to
    steer by)."""
    a = np.asarray(sel_err, dtype=float)
    ok = np.asarray(ok, dtype=bool)
    if a.size != ok.size:
        raise LoopBenchError("the select errors and the capture flags differ in number")
    if ok.all():
        return None
    first = int(np.argmin(ok))
    if first < n_last:
        return None
    return float(np.mean(a[first - n_last:first]))


# the multiplexer's reference pair: xro's REFP/REFN ports, nets RFP/RFN of mdll
REFP_V, REFN_V = "v(xmdll.rfp)", "v(xmdll.rfn)"


def _mux_edges(t: np.ndarray, v: dict) -> tuple[np.ndarray, np.ndarray]:
    """Rising differential edges at the multiplexer inputs: (reference pair, ring feedback pair)."""
    ref = measure.crossings(t, v[REFP_V] - v[REFN_V], 0.0, "rise", EDGE_HYST)
    fb = measure.crossings(t, v["v(xmdll.fbp)"] - v["v(xmdll.fbn)"], 0.0, "rise", EDGE_HYST)
    return ref, fb


def _select_of(s: Setup, res: dict) -> dict:
    t, v = res["t"], res["v"]
    ref, fb = _mux_edges(t, v)
    return first_select(t, v["v(xmdll.xro.sel)"], fb, ref, res["t_release"], s.vdd, 1.0 / s.fout)


ALIGN_CYCLES = 3     # the alignment deck: reference cycles, enough for the first select pulse


def align(s: Setup, cal: dict) -> tuple[float, float]:
    """The release time that puts the first select pulse on the ring edge nearest a reference
    edge, and the phase error that the pulse then meets. A short deck (MODE = 1, step 0, the
    preset of `cal`: the settle deck's running ring) releases at `default_release` and shows which
    ring edge the first pulse took; the release moves by that many ring periods. The closed loop
    starts from the same state with the same sources up to the release, so the ring's phase at the
    release is the same in both. Without it the first pulses can miss the reference edge by up to
    half a reference period, and the multiplexer then pulls the ring toward it by only a fraction
    of a period each cycle (up to about 30 cycles at 640 MHz). Returns (release, phase): phase is
    the covered feedback edge minus the reference edge after the move (within half a ring
    period), the phase error with which the closed loop starts."""
    res = _loop_deck(s, cal, "calib_align", mode=1, k_step=0, n_cycles=ALIGN_CYCLES, save_nodes=[],
                     title=f"loop bench: calib_align, MODE 1, {s.corner}")
    sel = _select_of(s, res)
    t_rel = res["t_release"] + sel["shift"] * sel["period"]
    phase = sel["phase_error"] + sel["shift"] * sel["period"]
    s.say(f"first select pulse: feedback - reference edge {sel['phase_error'] * 1e12:.0f} ps; "
          f"release moved by {sel['shift']} ring periods to {t_rel * 1e9:.3f} ns, leaving "
          f"{phase * 1e12:.0f} ps")
    return t_rel, phase


def check_select(rises: np.ndarray, tref: float, tol: float = 0.1) -> None:
    """The select line must pulse once a reference cycle after the release: every interval
    between its rising edges within tol of tref (after the first, which the release sets).
    Raises DesignMiss (the divider or the select logic miscounts: a measured miss of the design,
    not a bench failure) otherwise."""
    r = np.asarray(rises, dtype=float)
    if r.size < 3:
        raise DesignMiss(f"the select line pulsed {r.size} times after the release")
    gaps = np.diff(r[1:])
    bad = np.abs(gaps / tref - 1.0) > tol
    if bad.any():
        k = int(np.argmax(bad))
        raise DesignMiss(f"the select line does not pulse once a reference cycle: "
                         f"{int(bad.sum())} of {gaps.size} intervals off by more than "
                         f"{100 * tol:.0f} %, the first {gaps[k] * 1e9:.2f} ns at "
                         f"{r[k + 1] * 1e9:.1f} ns")


HELD_SPAN = 600e-9    # the held deck: about this long (whole reference cycles): the tuning path
                      # moves from the static level to the dithered one, VCTRL by up to half a
                      # level through the post filter and the regulator's reference filter (320 ns
                      # left it still moving: docs/failures/73)...
HELD_MEASURED = 8     # ...of which the last 8 cycles give the edge error


def held(s: Setup, cal: dict, nodes: list[str]) -> None:
    """Calibration's last deck, calib_held: the closed loop's own deck (MODE = 1, realignment on,
    the modulator dithering at the preset code) with the step held at zero, continued from the
    last settle deck's ring, with the release of `align` and the reference source moved by the phase
    that align left (a phase step of a third of a ring period at the first realignment moves
    VDDR by about 8 mV for some 300 ns: build/dev/loop2, tt 80 MHz). The mean edge error over its
    last HELD_MEASURED cycles (each select pulse's covered feedback edge against the reference
    edge at the multiplexer inputs) holds what the settle decks cannot see: the dithered DAC and
    the realignment's load on the tuning path (docs/failures/05), and the time steps that the
    logic's events add; the level is corrected by error / (Tref x the relative slope a level).
    A deck whose pulses covered a neighbouring ring edge (`round_error`: a mispairing) moves the
    release by the whole ring periods it was off and runs again, once. A deck whose ring ran so
    late that its select pulses opened after the reference edge (`captured`, `capture_loss_error`)
    is corrected by the error of its last pulses that still passed the reference, aligned again
    and run again, once (docs/failures/76). The deck's end (the ring
    running, the tuning path settled at the dithered level) is the closed loop's start. Updates
    cal (level, t_release, preset_v, held)."""
    n_cycles = max(2 * HELD_MEASURED, int(round(HELD_SPAN / s.tref)))
    moved = corrected = False
    for attempt in range(3):
        res = _loop_deck(s, cal, "calib_held", mode=1, k_step=0, n_cycles=n_cycles,
                         save_nodes=nodes, title=f"loop bench: calib_held, MODE 1, {s.corner}",
                         t_release=cal["t_release"], t_ref0=T_REF0 + cal["phase_s"])
        t, v = res["t"], res["v"]
        t1 = res["t_stop"]
        t0 = t1 - HELD_MEASURED * s.tref
        ref, fb = _mux_edges(t, v)
        rises = measure.crossings(t, v["v(xmdll.xro.sel)"], s.vdd / 2, "rise", EDGE_HYST)
        falls = measure.crossings(t, v["v(xmdll.xro.sel)"], s.vdd / 2, "fall", EDGE_HYST)
        check_select(rises[rises > cal["t_release"]], s.tref)
        # the pulses after the first realignment: did each pass the reference's edge?
        after = rises[(rises > cal["t_release"]) & (rises <= t1 - 0.5 / s.fout)][1:]
        ok = captured(after, falls, ref)
        lost = capture_loss_error(select_errors(after, fb, ref), ok)
        rises = rises[(rises >= t0 - 0.5 * s.tref) & (rises <= t1 - 0.5 / s.fout)]
        if len(rises) < HELD_MEASURED // 2:
            raise LoopBenchError(f"calib_held: only {len(rises)} select pulses in its last "
                                 f"{HELD_MEASURED} cycles")
        e_sel = select_errors(rises, fb, ref)
        covered = [fb[fb >= x][0] for x in rises]
        e_near = measure.edge_errors(ref[[int(np.argmin(np.abs(ref - c))) for c in covered]], fb)
        try:
            e = round_error(e_sel, e_near, 1.0 / s.fout)
            break
        except Mispairing as exc:
            if lost is not None and not corrected:
                # the ring ran late enough that the select pulses opened after the reference
                # edge (docs/failures/76): the level is corrected by the error of the last
                # pulses that still passed the reference, and the deck runs again
                corrected = True
                old = cal["level"]
                cal["level"] = old + lost / (s.tref * cal["rel_slope_per_level"])
                cal["preset_v"] = shift_tuning(cal["preset_v"], cal["level"] - old,
                                               cal["tuning_gradient"])
                first = int(np.argmin(ok))
                s.say(f"calib_held lost the reference at select pulse {first + 1} after the "
                      f"first ({exc}); the pulses before it read {lost * 1e12:.1f} ps: level "
                      f"{old:.3f} -> {cal['level']:.3f}, deck run again")
                if not 2.0 <= cal["level"] <= 12.0:
                    raise DesignMiss(f"8 x fref needs DAC level {cal['level']:.2f} in band "
                                     f"{cal['band']} in the realigned loop, outside 2..12")
                # the moved tuning path changes the ring's phase at the release: align again
                cal["t_release"], cal["phase_s"] = align(s, cal)
                continue
            if moved:
                raise LoopBenchError(f"calib_held was mispaired twice: {exc}") from None
            moved = True
            cal["t_release"] -= exc.periods / s.fout
            s.say(f"calib_held rejected: {exc}; release moved by {-exc.periods} ring periods")
    else:
        raise LoopBenchError("calib_held found no measurable round in three runs")
    early = [x for x in res["early"][-HELD_MEASURED:] if x >= 0]
    old = cal["level"]
    new = old + e / (s.tref * cal["rel_slope_per_level"])
    s.say(f"calib_held at level {old:.3f}: feedback - reference edge {e * 1e12:.1f} ps over the "
          f"last {HELD_MEASURED} cycles (early {sum(early)} of {len(early)}): level {new:.3f}")
    if not 2.0 <= new <= 12.0:
        raise DesignMiss(f"8 x fref needs DAC level {new:.2f} in band {cal['band']} in the "
                         "realigned loop, outside the held range 2..12")
    cal["held"] = {"level": old, "edge_error_ps": e * 1e12, "early": sum(early),
                   "measured": len(early), "level_after": new, "cycles": n_cycles}
    cal["level"] = float(new)
    # the held deck's end, its tuning path moved from the held level to the corrected one
    cal["preset_v"] = shift_tuning(end_state(v, nodes), new - old, cal["tuning_gradient"])


def closed_loop(s: Setup, cal: dict) -> dict:
    """The closed loop: acquisition, the 64-cycle lock window, the reference step at the source's
    edge 2 + acq_cycles + 64 and AFTER_STEP (+2) cycles after it."""
    step_at = 2 + s.acq_cycles + LOCK_WINDOW
    res = _loop_deck(s, cal, "closed_loop", mode=1, k_step=cal["k_step"], n_cycles=s.n_cycles,
                     save_nodes=[], title=f"loop bench: closed loop, {s.corner}, "
                                          f"fref {s.fref_mhz} MHz",
                     t_release=cal.get("t_release"), step_at=step_at)
    sel = _select_of(s, res)
    rises = measure.crossings(res["t"], res["v"]["v(xmdll.xro.sel)"], s.vdd / 2, "rise",
                              EDGE_HYST)
    check_select(rises[rises > res["t_release"]], s.tref)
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
    k_used = cal.get("k_step", s.k_step) if cal is not None else s.k_step
    trace = {"fref_mhz": s.fref_mhz, "corner": s.corner, "k_step": k_used,
             "ref_edges_s": all_ref.tolist(), "edge_error_ps": err,
             "decisions": dec_all.tolist(), "codes": codes,
             "step_edge_s": t_step, "ref_step_rel": REF_STEP,
             "code_after_step": code_step.tolist(), "ring_gain": gain,
             "sub": {k: x for k, x in sub.items() if k != "errors_ps"}}
    (s.run_dir / "trace.json").write_text(json.dumps(trace))
    return {"locked": int(locked), "spur_dbc": spur, "power_mw": power, "sub": sub,
            "code_step": code_step, "gain": gain, "k_step": k_used}


def add_to_trace(s: Setup, items: dict) -> None:
    """Add entries (e.g. the model's code after the step) to the run's trace.json."""
    path = s.run_dir / "trace.json"
    trace = json.loads(path.read_text())
    trace.update(items)
    path.write_text(json.dumps(trace))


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
