"""The oscillator bench on transistors (bench osc): tuning curves of every band, range and overlap.

One run at one corner and temperature (signoff/mdll.limits.toml, rows range_low, range_high and
band_overlap): the whole mdll (bias, idac, lpf, ldo and xro, loaded as in the loop: outbuf, bbpd,
the DIVOUT load, REF running at 50 MHz through its kit buffer) with realignment off (MODE = 0) and
the DAC held at a static level through tandemrail.deck.driven.

The run is one chain of decks, each after the first continuing the ring and the tuning path of the
one before (the bench loop's `state_nodes` as initial conditions), so that the regulator recovers
from the ring's start once and not in every deck (its recovery from a change of the ring's current
takes some 0.6 us to 1.1 us, docs/failures/48):

1. Start (`settle` with no preset): level 2, band 0, from the plain DC operating point, where
   both halves of the ring sit at the same voltage; the cross-coupling must separate them
   (differential swing of FBP - FBN at least SWING_MIN of VDDR over [START_CHECK_S, SETTLE_S]),
   or the run fails. At a DC point the regulator's replica carries the resting ring's small
   current and sits 0.35 V or more below where the running ring holds it, and the regulator's
   slow path takes about 1 to 1.4 us to walk it there (docs/failures/49). The start deck's
   operating point is found from a known state (`start_nodeset`, docs/failures/75): a first,
   zero-length deck (osc_op) holds the level shifters of sel, div8 and outbuf, whose two inputs
   are equal at the symmetric point, in one of their latched states and sel's flip-flops in the
   state MODE = 0 leaves them in (START_LATCH), and gives every node's voltage, which the start
   deck takes as its .nodeset; the start deck's own operating point holds nothing. The deck is
   continued (SETTLE_S a deck, at most SETTLE_TRIES times) until the frequency has settled:
   successive windows of SETTLE_WINDOW_S agree within SETTLE_TOL. Start and settle decks take
   SETTLE_STEPS a cycle as their largest step (no figure is read from them; ngspice's own error
   control sets most of their steps).
2. For each level of LEVEL_ORDER (2, 7, 12) one level deck steps the band code through the bands
   in the order of `band_order` (0..15, then 15..0, then 0..15), each band's segment lasting
   SEGMENT_CYCLES periods of a generous frequency estimate. Between two levels a settle deck holds
   the band where the last level ended and the next begins, at the new level, until it has
   settled as in 1.
3. In each segment the ring frequency comes from the differential rising edges of FBP - FBN by
   tandemrail.measure.settled_frequency: windows of WINDOW_CYCLES periods, settled once every later
   window agrees within SETTLE_TOL_BAND. A segment that does not settle is measured again in a
   deck of its own (that band alone, continuing the level deck's end, RETRY_STRETCH segments
   long); if it still does not settle, or if a segment's halves are not in antiphase, the run fails.

Every deck bounds ngspice's fallback for an operating point that does not converge (OPTRAN: a
transient of 50 steps instead of the default 10 us, which ran without an end with the ring
oscillating in it) and fails when the fallback was used: its end is not a DC solution.

Figures (the limits file's definitions): f_lo, f_mid, f_hi are the settled frequencies at levels 2,
7 and 12; f_low_mhz is the least f_lo, f_high_mhz the greatest f_hi, overlap_min_pct the least,
over every pair of bands adjacent in frequency (sorted by f_mid), of
100 x (f_hi(slower) - f_lo(faster)) / (f_mid(faster) - f_mid(slower)).

Models come from $SIGNOFF_HEADER and the leaf blocks from $SIGNOFF_NETLIST (or, in a development
run, `tandemrail.spice.write_header` and a folder of leaves); the parents from circuits/.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import deck
from tandemrail import loopbench
from tandemrail import measure
from tandemrail import rawfile
from tandemrail import spice

LEVELS = (2, 7, 12)                 # f_lo, f_mid, f_hi (the limits file)
LEVEL_ORDER = (2, 7, 12)            # the order the chain runs them in
BANDS = tuple(range(16))
STEPS_PER_CYCLE = 25                # time steps a ring cycle at F_STEP (the level decks)
SETTLE_STEPS = 10                   # a start or settle deck's steps a cycle at F_STEP: it only
                                    # brings the ring and the regulator to their running state,
                                    # and no figure is read from it
F_STEP = 1.0e9                      # the time step gives STEPS_PER_CYCLE a cycle up to this
                                    # frequency; slower bands get more steps a cycle, and a band
                                    # above it is named in the run's log
SEGMENT_CYCLES = 10                 # a band's segment: this many periods of f_estimate(band)
F_EST0 = 0.8e9                      # estimate of band 0; the period grows about 9.6 % a band
F_EST_SLOPE = 0.096                 # code (band 15 / band 0 = 0.41 at tt 27 C)
LEAD_S = 20e-9                      # a continuing deck's first segment starts this late: its
                                    # initial conditions are a snapshot of a running ring, whose
                                    # operating point moves VDDR by up to 8 mV at the release
                                    # (ss -40 C, docs/failures/50), back within about 20 ns
WINDOW_CYCLES = 3                   # a segment's settle check: windows of this many periods ...
SETTLE_TOL_BAND = 5e-3              # ... agreeing within 0.5 % of their mean (the 50 MHz
                                    # reference's activity ripples a 10 ns window's frequency by
                                    # about +-0.2 %)
MIN_WINDOWS = 2
SWING_MIN = 0.6                     # differential swing of FB, fraction of VDDR, both ways
RETRY_STRETCH = 3                   # a band measured again gets this many segments' length
SETTLE_S = 200e-9                   # a start or settle deck's length ...
SETTLE_TRIES = 8                    # ... and how many times it may be continued
SETTLE_WINDOW_S = 40e-9             # settle check of a start or settle deck: windows of about
                                    # two periods of the 50 MHz reference (whose activity ripples
                                    # a shorter window's frequency) ...
SETTLE_TOL = 1e-3                   # ... agreeing within 0.1 %, at least
SETTLE_WINDOWS = 2                  # this many windows (the regulator of commit 112c64b takes the
                                    # ring's start within 2 mV in 63-78 ns, circuits/ldo.spice)
SETTLE_FROM_S = 40e-9               # a start deck's settle windows start this late
START_CHECK_S = 100e-9              # the symmetric start is judged over [this, SETTLE_S]
OPTRAN = "optran 1 1 1 400p 20n 0"  # operating point: Newton, gmin and source stepping as
                                    # ngspice's default, and a fallback transient of 50 steps
OPTRAN_NOTE = "Transient op started"
# The start's known state (docs/failures/75): at the symmetric operating point the ring's taps into
# the VDD logic are equal, so each level shifter there (cross-coupled PMOS over two lvt NMOS on a
# tap pair: sel on D1P/D1N, div8 on D2P/D2N, outbuf on TAPP/TAPN) has two latched DC states and a
# symmetric one between them, and the operating point of the whole MDLL depends on which one
# ngspice's stepping falls into (at ss 1.71 V -40 C on the blocks of ca67263 none: Newton, gmin and
# source stepping failed). With the level shifters' clocks static, sel's two flip-flops hold
# whatever their slave latches start in, and with both q1 and q2b high sel drives SEL high at DC,
# so that the mux takes the reference path and the ring latches (FBP at VDDR, FBN at 0). osc_op
# holds the level shifters in one latched state and the flip-flops in the state MODE = 0 leaves
# them in (q1 = q2 = 0, so SEL is low) (node, 1 = VDD, 0 = VSS); that state is a DC solution at
# every corner (the start deck's Newton converges from it with nothing held and leaves each node
# there, a few mV to 0.1 V inside its rail).
START_LATCH = (("xmdll.xro.xsel.lsn", 1), ("xmdll.xro.xsel.lsp", 0),
               ("xmdll.xro.xdiv8.lsn", 1), ("xmdll.xro.xdiv8.lsp", 0),
               ("xmdll.xob.lsn", 1), ("xmdll.xob.lsp", 0),
               ("xmdll.xro.xsel.q1", 0), ("xmdll.xro.xsel.q2", 0))
START_OP_TRAN = "tran 1e-11 2e-11"  # osc_op: its initial transient solution is the known state


class OscBenchError(RuntimeError):
    """The bench could not produce its figures (a failed simulation, an operating point that did
    not converge, an unsettled band, a ring that did not run differentially)."""


@dataclass
class Setup:
    header: Path                 # model header ($SIGNOFF_HEADER, or write_header in development)
    netlist: Path                # leaf blocks ($SIGNOFF_NETLIST)
    run_dir: Path
    corner: str
    vdd: float
    temp: float | None = None    # for the progress lines only (the header sets the temperature)
    parents_dir: Path | None = None
    log: list = field(default_factory=list)
    decks: list = field(default_factory=list)

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number', which signoff reads as figures."""
        line = f"osc: {text}"
        self.log.append(line)
        print(line, flush=True)


def f_estimate(band: int) -> float:
    """A generous estimate of a band's frequency, used only to size its segment."""
    return F_EST0 / (1.0 + F_EST_SLOPE * band)


def band_order(level: int) -> list[int]:
    """The bands of a level deck in the order they run: up at the first and last level of
    LEVEL_ORDER, down at the middle one, so that each change of level keeps the band."""
    k = LEVEL_ORDER.index(level)
    return list(BANDS) if k % 2 == 0 else list(reversed(BANDS))


def band_schedule(bands=BANDS, t0: float = LEAD_S
                  ) -> tuple[list[tuple[float, int]], list[tuple[int, float, float]]]:
    """(schedule, segments): the band code's (start time, band) list for deck.bands_pwl and each
    band's measured segment (band, t_start, t_stop). The first band holds from t = 0 and is
    measured from t0; each later band starts at the end of the previous segment."""
    sched, segs = [], []
    t = t0
    for b in bands:
        sched.append((0.0 if not sched else t, b))
        t1 = t + SEGMENT_CYCLES / f_estimate(b)
        segs.append((b, t, t1))
        t = t1
    return sched, segs


def settle_window_cycles(band: int) -> int:
    """Periods of a start or settle deck's window: about SETTLE_WINDOW_S at the band's estimate."""
    return max(WINDOW_CYCLES, int(round(SETTLE_WINDOW_S * f_estimate(band))))


def level_body(s: Setup, level: int, sched: list[tuple[float, int]],
               preset: dict | None = None) -> list[str]:
    """The deck body at one level: supplies, REF through its kit buffer, the loads, every digital
    input through deck.driven (band bits stepping by sched), the mdll, and the running ring's
    state of an earlier deck's end as initial conditions (none: the plain operating point)."""
    vdd = s.vdd
    body = deck.supplies(vdd) + deck.ref_source(vdd, 50e6) + deck.loads()
    body += deck.static_inputs(vdd, band="pwl", level=level, mode=0)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(sched, k, vdd))
    body.append(deck.mdll_instance())
    if preset:
        if "xmdll.fbp" not in preset:
            raise OscBenchError("a preset must hold the running ring's state (bench loop's "
                                "state_nodes): without it the ring would be kicked")
        body += loopbench.initial_state(preset)
    return body


SAVES = ["v(xmdll.fbp)", "v(xmdll.fbn)", "v(xmdll.vddr)", "v(xmdll.vctrl)"]


def op_fallback(log_text: str) -> bool:
    """Whether ngspice found its operating point only by its transient fallback (OPTRAN_NOTE in
    its log): that end state is not a DC solution."""
    if not isinstance(log_text, str) or not log_text.strip():
        raise measure.MeasureError("no simulator log to read")
    return OPTRAN_NOTE in log_text


def _cpu_children() -> float:
    t = os.times()
    return t.children_user + t.children_system


def _transient(s: Setup, tag: str, body: list[str], t_stop: float, state: list[str],
               steps: int = STEPS_PER_CYCLE) -> tuple[np.ndarray, dict]:
    tmax = 1.0 / (F_STEP * steps)
    raw = s.run_dir / f"{tag}.raw"
    saves = list(dict.fromkeys(SAVES + [f"v({n})" for n in state]))
    control = ["option method=trap", OPTRAN, "save " + " ".join(saves),
               f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}", f"write {raw} " + " ".join(saves)]
    text = deck.deck(f"osc bench: {tag}, corner {s.corner}",
                     [s.header, s.netlist, s.run_dir / "kitcells.spice", s.run_dir / "parents.spice"],
                     body, control)
    path = s.run_dir / f"{tag}.sp"
    path.write_text(text)
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns)")
    c0 = _cpu_children()
    log = spice.run(path, s.run_dir, timeout_s=None)
    cpu = _cpu_children() - c0
    s.decks.append({"deck": tag, "t_stop_ns": round(t_stop * 1e9, 3), "cpu_s": round(cpu, 1),
                    "tmax_ps": round(tmax * 1e12, 2)})
    s.say(f"{tag}: {cpu:.0f} s of simulator CPU")
    if op_fallback(log):
        raise OscBenchError(f"{tag}: the DC operating point did not converge (ngspice fell back "
                            "on its transient operating point, which is not a DC solution)")
    return rawfile.read(raw, saves)


def _edges(t, v) -> np.ndarray:
    return measure.crossings_diff(t, v["v(xmdll.fbp)"], v["v(xmdll.fbn)"], 0.0, "rise",
                                  hysteresis=0.05)


def start_nodeset(s: Setup, level: int, band: int) -> list[str]:
    """The start deck's .nodeset (docs/failures/75): deck osc_op, the start deck's body with the
    nets of START_LATCH held by .ic, whose initial transient solution (the operating point with
    those nets held) gives every node's voltage. Fails when that operating point needed
    ngspice's transient fallback or a START_LATCH net is not in the netlist."""
    raw = s.run_dir / "osc_op.raw"
    body = level_body(s, level, [(0.0, band)], None)
    body += [f".ic v({n})={(s.vdd if hi else 0.0):.4f}" for n, hi in START_LATCH]
    control = ["option method=trap", OPTRAN, START_OP_TRAN, f"write {raw}"]
    text = deck.deck(f"osc bench: osc_op (the start's known state), corner {s.corner}",
                     [s.header, s.netlist, s.run_dir / "kitcells.spice", s.run_dir / "parents.spice"],
                     body, control)
    path = s.run_dir / "osc_op.sp"
    path.write_text(text)
    s.say("running osc_op (the start's operating point with the logic's latches held)")
    c0 = _cpu_children()
    log = spice.run(path, s.run_dir, timeout_s=None)
    cpu = _cpu_children() - c0
    s.decks.append({"deck": "osc_op", "t_stop_ns": 0.0, "cpu_s": round(cpu, 1), "tmax_ps": 0.0})
    if op_fallback(log):
        raise OscBenchError("osc_op: the DC operating point with the logic's latches held did not "
                            "converge (ngspice fell back on its transient operating point)")
    plot = rawfile.read_plots(raw)[-1]
    volts = {n[2:-1] if n.startswith("v(") else n: float(plot.data[n.lower()][0])
             for n, kind in zip(plot.names, plot.types)
             if kind == "voltage" and not n.startswith("m.") and "#" not in n}
    missing = [n for n, _ in START_LATCH if n not in volts]
    if missing:
        raise OscBenchError(f"osc_op: the netlist has no node {', '.join(missing)} (START_LATCH "
                            "names nets of sel, div8 and outbuf)")
    lines = [f"v({n})={x:.6g}" for n, x in volts.items()]
    s.say(f"osc_op: {len(lines)} node voltages for the start deck's .nodeset, "
          f"{cpu:.0f} s of simulator CPU")
    return [".nodeset " + " ".join(lines[i:i + 6]) for i in range(0, len(lines), 6)]


def settle(s: Setup, tag: str, level: int, band: int, preset: dict | None) -> dict:
    """A start (preset None: the plain operating point) or settle deck at one level and band,
    continued from its end until the frequency has settled (SETTLE_WINDOWS windows of
    settle_window_cycles(band) agreeing within SETTLE_TOL), at most SETTLE_TRIES times.
    Returns {"f_hz", "end": the running ring's state, "swing": the start's differential swing
    (start decks only), "t_ns": the simulated time}."""
    state = loopbench.state_nodes(s)
    start = preset is None
    known = start_nodeset(s, level, band) if start else []
    cur, swing, total = preset, None, 0.0
    for more in range(SETTLE_TRIES + 1):
        name = tag if more == 0 else f"{tag}_more{more}"
        body = level_body(s, level, [(0.0, band)], cur) + (known if more == 0 else [])
        t, v = _transient(s, name, body, SETTLE_S, state, SETTLE_STEPS)
        total += SETTLE_S
        if start and more == 0:
            swing = differential(t, v["v(xmdll.fbp)"], v["v(xmdll.fbn)"], v["v(xmdll.vddr)"],
                                 START_CHECK_S, SETTLE_S)
            if swing < SWING_MIN:
                raise OscBenchError(f"from the symmetric start the ring's halves did not "
                                    f"separate: differential swing {swing:.2f} of VDDR over "
                                    f"{START_CHECK_S * 1e9:.0f}..{SETTLE_S * 1e9:.0f} ns")
        cur = loopbench.end_state(v, state)
        t_from = SETTLE_FROM_S if (start and more == 0) else LEAD_S
        try:
            r = measure.settled_frequency(_edges(t, v), t_from, settle_window_cycles(band),
                                          SETTLE_TOL, SETTLE_WINDOWS)
            break
        except measure.MeasureError as exc:
            if more == SETTLE_TRIES:
                raise OscBenchError(f"{tag} did not settle in band {band} at level {level} "
                                    f"after {SETTLE_TRIES} continuations: {exc}") from None
            s.say(f"{name} not settled ({exc}): continued")
    m = t >= r["t_settled"]
    rec = {"f_hz": r["f_hz"], "vddr": float(np.mean(v["v(xmdll.vddr)"][m])),
           "vctrl": float(np.mean(v["v(xmdll.vctrl)"][m])), "windows": r["n_settled"]}
    s.say(f"{tag}: level {level} band {band} settled at {r['f_hz'] / 1e6:.2f} MHz after "
          f"{total * 1e9:.0f} ns, VDDR {rec['vddr']:.4f} V against VCTRL {rec['vctrl']:.4f} V")
    return {**rec, "end": cur, "swing": swing, "t_ns": total * 1e9}


def run_level(s: Setup, level: int, preset: dict) -> tuple[dict, dict]:
    """One level's deck, continuing `preset`: its bands in band_order(level). Returns the
    measured bands (measure_level) and the ring's state at the deck's end."""
    state = loopbench.state_nodes(s)
    sched, segs = band_schedule(band_order(level))
    t, v = _transient(s, f"osc_l{level}", level_body(s, level, sched, preset), segs[-1][2],
                      state)
    unsettled: dict[int, str] = {}
    out = measure_level(s, level, t, v, segs=segs, unsettled=unsettled)
    end = loopbench.end_state(v, state)
    for b, why in sorted(unsettled.items()):
        s.say(f"level {level} band {b} did not settle in the level deck ({why}); measured again "
              "in a deck of its own")
        out[b] = remeasure(s, level, b, end)
    return out, end


def remeasure(s: Setup, level: int, band: int, preset: dict) -> dict:
    """One band at one level in a deck of its own, continuing the level deck's end, with
    RETRY_STRETCH times the segment: for a band whose segment in the level deck did not settle
    (the regulator re-settling after the band switch, docs/failures/18)."""
    sched = [(0.0, band)]
    t1 = LEAD_S + RETRY_STRETCH * SEGMENT_CYCLES / f_estimate(band)
    t, v = _transient(s, f"osc_l{level}_b{band}", level_body(s, level, sched, preset), t1, [])
    return measure_level(s, level, t, v, segs=[(band, LEAD_S, t1)])[band]


def differential(t, vp, vn, vddr, t0: float, t1: float) -> float:
    """The smaller of the differential signal's positive and negative peaks over [t0, t1], as a
    fraction of the mean VDDR there: about 1 for a ring in antiphase, about 0 for one whose halves
    run in phase."""
    t, vp = measure._waveform(t, vp, "t", "vp")
    _, vn = measure._waveform(t, vn, "t", "vn")
    _, vr = measure._waveform(t, vddr, "t", "vddr")
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise measure.MeasureError(f"{int(m.sum())} samples in [{t0:.4g}, {t1:.4g}] s")
    d = vp[m] - vn[m]
    return float(min(d.max(), -d.min()) / vr[m].mean())


def segment_frequency(t, vp, vn, t0: float, t1: float) -> dict:
    """The settled frequency of one band's segment (measure.settled_frequency on the differential
    rising edges of vp - vn that fall in [t0, t1])."""
    edges = measure.crossings_diff(t, vp, vn, 0.0, "rise", hysteresis=0.05)
    e = edges[(edges >= t0) & (edges <= t1)]
    if e.size < 2:
        raise measure.MeasureError(f"{e.size} ring edges in [{t0:.4g}, {t1:.4g}] s: the ring "
                                   "does not run")
    return measure.settled_frequency(e, t0, WINDOW_CYCLES, SETTLE_TOL_BAND, MIN_WINDOWS)


def measure_level(s: Setup, level: int, t, v, segs=None, unsettled: dict | None = None
                  ) -> dict[int, dict]:
    """Each segment's settled frequency, mean VDDR and VCTRL. A segment that does not settle goes
    into `unsettled` ({band: reason}) when that dict is given (to be measured again), else it
    fails the run."""
    segs = segs or band_schedule()[1]
    vp, vn, vr = v["v(xmdll.fbp)"], v["v(xmdll.fbn)"], v["v(xmdll.vddr)"]
    out = {}
    for b, t0, t1 in segs:
        try:
            r = segment_frequency(t, vp, vn, t0, t1)
        except measure.MeasureError as exc:
            if unsettled is None:
                raise OscBenchError(f"level {level} band {b}: {exc}") from None
            unsettled[b] = str(exc)
            continue
        sw = differential(t, vp, vn, vr, r["t_settled"], t1)
        if sw < SWING_MIN:
            raise OscBenchError(f"level {level} band {b}: differential swing {sw:.2f} of VDDR, "
                                "the halves do not run in antiphase")
        if r["f_hz"] > F_STEP:
            s.say(f"level {level} band {b} ran at {r['f_hz'] / 1e6:.1f} MHz, above the "
                  f"{STEPS_PER_CYCLE} steps a cycle of {F_STEP / 1e6:.0f} MHz: its point is coarser")
        m = (t >= r["t_settled"]) & (t <= t1)
        out[b] = {"f_hz": r["f_hz"], "vddr": float(np.mean(vr[m])),
                  "vctrl": float(np.mean(v["v(xmdll.vctrl)"][m])), "swing": sw,
                  "windows": r["n_settled"]}
    return out


# ------------------------------------------------------------------------------------ figures

def _curves(curves) -> dict[int, tuple[float, float, float]]:
    """Check a {band: (f_lo, f_mid, f_hi)} table: every band 0..15 present, three finite
    positive frequencies each."""
    if not isinstance(curves, dict):
        raise measure.MeasureError("curves: a dict {band: (f_lo, f_mid, f_hi)} is needed")
    missing = [b for b in BANDS if b not in curves]
    extra = [b for b in curves if b not in BANDS]
    if missing or extra:
        raise measure.MeasureError(f"curves: bands missing {missing}, unknown {extra}")
    out = {}
    for b in BANDS:
        try:
            f = tuple(float(x) for x in curves[b])
        except (TypeError, ValueError):
            raise measure.MeasureError(f"band {b}: {curves[b]!r} is not three numbers") from None
        if len(f) != 3 or not all(math.isfinite(x) and x > 0 for x in f):
            raise measure.MeasureError(f"band {b}: {curves[b]!r} is not three finite positive "
                                       "frequencies")
        out[b] = f
    return out


def band_overlap(curves) -> tuple[float, tuple[int, int]]:
    """The least overlap of bands adjacent in frequency, in % of their band step, and that pair
    (slower band, faster band). Bands are sorted by f_mid whatever their codes; for each adjacent
    pair 100 x (f_hi(slower) - f_lo(faster)) / (f_mid(faster) - f_mid(slower)). Negative when the
    pair leaves a gap. Two bands with equal f_mid have no band step: MeasureError."""
    c = _curves(curves)
    order = sorted(BANDS, key=lambda b: c[b][1])
    worst, pair = math.inf, None
    for slow, fast in zip(order, order[1:]):
        step = c[fast][1] - c[slow][1]
        if step <= 0:
            raise measure.MeasureError(f"bands {slow} and {fast} have the same f_mid")
        ov = 100.0 * (c[slow][2] - c[fast][0]) / step
        if ov < worst:
            worst, pair = ov, (slow, fast)
    return worst, pair


def figures(curves) -> dict:
    """f_low_mhz, f_high_mhz, overlap_min_pct (and the worst pair, whether f_mid falls
    monotonically with the band code, and whether every band rises with the level)."""
    c = _curves(curves)
    ov, pair = band_overlap(c)
    mids = [c[b][1] for b in BANDS]
    return {"f_low_mhz": min(x[0] for x in c.values()) / 1e6,
            "f_high_mhz": max(x[2] for x in c.values()) / 1e6,
            "overlap_min_pct": ov, "overlap_pair": pair,
            "monotonic_bands": bool(all(a > b for a, b in zip(mids, mids[1:]))),
            "monotonic_levels": bool(all(x[0] < x[1] < x[2] for x in c.values()))}


def run(s: Setup) -> dict:
    """The chain of decks: {"curves": {band: (f_lo, f_mid, f_hi)}, "levels": per-level records,
    "figures": figures(curves), "start_swing", "settles": each start or settle deck's record,
    "decks": each deck's simulated time and CPU seconds}."""
    deck.prepare(s.run_dir, s.parents_dir)
    per, settles = {}, {}
    first = LEVEL_ORDER[0]
    st = settle(s, "osc_start", first, band_order(first)[0], None)
    s.say(f"symmetric start (level {first}, band {band_order(first)[0]}, both halves equal at the "
          f"operating point): differential swing {st['swing']:.2f} of VDDR over "
          f"{START_CHECK_S * 1e9:.0f}..{SETTLE_S * 1e9:.0f} ns")
    settles[first] = {k: st[k] for k in ("f_hz", "swing", "t_ns")}
    cur = st["end"]
    for k, lv in enumerate(LEVEL_ORDER):
        if k:
            band = band_order(lv)[0]
            st = settle(s, f"osc_settle_l{lv}", lv, band, cur)
            settles[lv] = {"f_hz": st["f_hz"], "t_ns": st["t_ns"]}
            cur = st["end"]
        per[lv], cur = run_level(s, lv, cur)
        # the band held from the settle deck is read there (windows of 40 ns within 0.1 %), not
        # in the level deck's first segment, just after the initial conditions' release
        b0 = band_order(lv)[0]
        s.say(f"level {lv} band {b0}: {per[lv][b0]['f_hz'] / 1e6:.2f} MHz in the level deck's "
              f"first segment, {st['f_hz'] / 1e6:.2f} MHz settled: the latter is taken")
        per[lv][b0] = {k: st[k] for k in ("f_hz", "vddr", "vctrl", "windows")}
        r = per[lv]
        s.say(f"level {lv}: VCTRL {r[0]['vctrl']:.4f} V, VDDR {r[0]['vddr']:.4f} V (band 0) .. "
              f"{r[15]['vddr']:.4f} V (band 15); band 0 {r[0]['f_hz'] / 1e6:.1f} MHz, band 15 "
              f"{r[15]['f_hz'] / 1e6:.1f} MHz")
    curves = {b: tuple(per[lv][b]["f_hz"] for lv in LEVELS) for b in BANDS}
    cpu = sum(d["cpu_s"] for d in s.decks)
    s.say(f"{len(s.decks)} decks, {sum(d['t_stop_ns'] for d in s.decks):.0f} ns simulated, "
          f"{cpu:.0f} s of simulator CPU")
    return {"curves": curves, "levels": per, "figures": figures(curves),
            "start_swing": settles[first]["swing"], "settles": settles, "decks": s.decks}


def figure_lines(fig: dict) -> list[str]:
    return [f"f_low_mhz = {fig['f_low_mhz']:.2f}", f"f_high_mhz = {fig['f_high_mhz']:.2f}",
            f"overlap_min_pct = {fig['overlap_min_pct']:.2f}"]


def development_setup(corner: str, temp: float, leaves: Path, run_dir: Path) -> Setup:
    """A development run: a header from the kit at this corner and temperature, and the leaf
    blocks from a folder (every leaf's .spice file); the parents too when the folder holds them
    (xro.spice, bbpd.spice, mdll.spice: a snapshot of one commit), else from circuits/."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    hdr = spice.write_header(run_dir / "header.spice", corner, temp=temp)
    net = run_dir / "leaves.spice"
    net.write_text("\n".join((Path(leaves) / f"{n}.spice").read_text() for n in spice.LEAVES))
    parents = Path(leaves) if all((Path(leaves) / f"{p}.spice").is_file()
                               for p in spice.PARENTS) else None
    return Setup(header=hdr, netlist=net, run_dir=run_dir, corner=corner,
                 vdd=spice.CORNERS[corner]["vdd"], temp=temp, parents_dir=parents)


def env_setup() -> Setup:
    """The signoff run's setup from its environment ($SIGNOFF_*); KeyError names a missing one."""
    e = os.environ
    return Setup(header=Path(e["SIGNOFF_HEADER"]), netlist=Path(e["SIGNOFF_NETLIST"]),
                 run_dir=Path(e["SIGNOFF_DIR"]).resolve(), corner=e["SIGNOFF_CORNER"],
                 vdd=float(e["SIGNOFF_VDD"]), temp=float(e.get("SIGNOFF_TEMP", "nan")))
