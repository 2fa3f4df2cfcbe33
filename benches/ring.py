#!/usr/bin/env python3
"""Bench ring (a signoff command bench of signoff/xro.toml): the free-running drawn ring.

The locked signoff/xro.limits.toml defines the bench and its two rows: xro alone on the netlist
that signoff gives ($SIGNOFF_NETLIST: the extracted xro once its layout is listed), realignment
off (MODE = 0), the divider running (RSTB high), VDDR held at the row's vddr by a bench source
through 1 ohm, VDD from the corner's supply through 1 ohm, REF driven by the kit's
sky130_fd_sc_hd__clkbuf_2 from an ideal pulse, and xro's outputs loaded by the MDLL's next stages
as circuits/mdll.spice connects them: the output buffer (outbuf) on the d3 tap with 0.3 pF after
it, the detector (bbpd, its two saff flip-flops) on FBP/FBN, the reference pair and REFCK/REFCKB,
and DIV into a kit clkbuf_4 (tandemrail.deck's `ref_source` and `loads`). Its figures:

  f_fast_mhz  band 0 (the fastest) at VDDR 1.35 V   (row ring_fast, at least 640 MHz)
  f_slow_mhz  band 15 (the slowest) at VDDR 1.0 V   (row ring_slow, at most 400 MHz)

signoff runs it once for each corner and point of the rows' `at` (temp -40 and 125 C, vddr 1.35
or 1.0 V), with $SIGNOFF_HEADER (models, temperature), $SIGNOFF_NETLIST, $SIGNOFF_DIR,
$SIGNOFF_VDD and $SIGNOFF_VDDR. A run measures the one point that its VDDR names and prints that
point's figure; a VDDR that no row names is an error. xro and everything inside it are taken from
$SIGNOFF_NETLIST alone (a netlist that lacks a subcircuit xro uses is an error, never filled from
circuits/); the loads (bbpd, saff, outbuf) come from circuits/ and the kit cells from the kit.

Every deck starts the ring from a differential kick (.ic FBP = 0, FBN = VDDR, on xro's ports,
which the extracted netlist keeps) at a DC operating point that must converge (bench loop's
bounded fallback, `loopbench.check_op`), trap, STEPS_PER_CYCLE time steps a period of its step
rate. First the ring's own rate: a rate deck of RATE_CYCLES periods at the point's guess, its
rate read over the rising edges after the kick's first one, run again at a slower guess while it
shows fewer than RATE_PERIODS periods there (`measure_rate`). Then the record, sized from that
rate alone (`own_point`): RECORD_CYCLES periods at LENGTH_MARGIN of it, STEPS_PER_CYCLE steps a
period at STEP_MARGIN of it (71 and 80 of the ring's own periods), so that a 45 MHz band-15 ring
and a 1.2 GHz band-0 ring take the same count of periods and of steps a period. The frequency is
tandemrail.measure.settled_frequency on the differential rising edges of FBP - FBN from
LEAD_CYCLES on: windows of WINDOW_CYCLES periods (one divider cycle each, so that every window
holds the same switching of div8 and sel) agreeing within SETTLE_TOL, over at least MIN_CYCLES
periods. A record that has not settled over MIN_CYCLES is run again, at most RETRIES times: over
RECORD_CYCLES periods of the rate that it ran at where that is slower than its length rate (with
its time step from that rate too), else RETRY_STRETCH times as long. The halves must run in
antiphase over the measured span (differential swing at least bench osc's SWING_MIN of VDDR both
ways). Every failure exits non-zero. The last progress line gives the point's simulator CPU (the
sum over its decks, decks.json in the run folder with each deck's Newton iterations and accepted
and rejected time points).

Development run (not signoff's): --corner C --temp T --point fast|slow [--bare] --run DIR takes the
models from the kit (tandemrail.spice.write_header, with signoff's simulator settings in a
.spiceinit of the run folder) and xro with its children from circuits/ (--circuits DIR); --bare
drops the children's wire-load capacitors (Ccw_* and cw_* lines, the estimates that stand in for
the layout's wires), which gives the bare schematic that the layout is compared against.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from tandemrail import deck, loopbench, measure, osc, rawfile, spice  # noqa: E402
from detector import SIGNOFF_SPICEINIT  # noqa: E402  (benches/detector.py)


@dataclass(frozen=True)
class Point:
    figure: str
    band: int
    vddr: float
    f_length: float      # a deck's length: RECORD_CYCLES (a rate deck: RATE_CYCLES) periods at it
    f_step: float        # its time step: STEPS_PER_CYCLE a period up to this frequency


# The rows' points (xro.limits.toml), with the first rate deck's guess of the ring's frequency as
# both rates: near the middle of the drawn ring's range at that point (band 0 711.68 to 1213.23
# MHz, band 15 45.39 to 355.80 MHz in the CI command's run of 9e38a91: docs/runs/ring.md), not a
# bound. A ring faster than the guess shows more periods in that rate deck, one slower is run
# again at a guess from the edges it showed (`next_guess`); the record itself is sized from the
# ring's measured rate alone (`own_point`). docs/runs/ring.md has every point's figure.
POINTS = {
    "fast": Point("f_fast_mhz", band=0, vddr=1.35, f_length=0.9e9, f_step=0.9e9),
    "slow": Point("f_slow_mhz", band=15, vddr=1.0, f_length=200e6, f_step=200e6),
}
F_REF = osc.F_REF          # REF at 50 MHz, as in bench osc (the MDLL's 50 to 80 MHz range)
STEPS_PER_CYCLE = 50       # time steps a ring period (trap: 50 a period for a frequency reading)
RECORD_CYCLES = 64         # the record: this many periods at LENGTH_MARGIN of the ring's rate
LENGTH_MARGIN = 0.9        # the record's length rate and time-step rate against the ring's rate
STEP_MARGIN = 1.6          # measured in the rate deck: 71 of its periods at 80 steps each.
                           # Trap reads the ring slower at a coarser step, about 9 / N^2 of its
                           # frequency at N steps a period (band 0 at tt: 911.98 and 1035.33 MHz
                           # at 62.5 steps against 913.21 and 1036.54 at the CI record's 99 and
                           # 87, docs/runs/ring.md); that record took 62 to 144 steps a period,
                           # and 80 keeps every figure within about 0.09 % of its own
RATE_CYCLES = 10           # a rate deck: this many periods at its guess, from the kick ...
RATE_PERIODS = 4           # ... the ring's rate over at least this many periods after its first
                           # rising edge (the kick's)
RATE_LOW = 0.8             # a rate deck that showed too few periods is run again over
                           # (RATE_PERIODS + 2) / RATE_LOW periods of the rate its edges gave ...
RATE_TRIES = 4             # ... at most this many rate decks a point
LEAD_CYCLES = 4            # the kick's first periods are left out of the settle check
WINDOW_CYCLES = 8          # one divider cycle a window
SETTLE_TOL = 1e-3          # the settled windows agree within 0.1 % of their mean
MIN_CYCLES = 20            # the figure spans at least this many settled periods (the rows: "over
MIN_WINDOWS = math.ceil(MIN_CYCLES / WINDOW_CYCLES)     # 20 or more cycles once settled")
RETRY_STRETCH = 2          # a record that has not settled runs again this many times as long ...
RETRIES = 2                # ... at most this many times
LOADS = ("bbpd", "saff", "outbuf")     # the MDLL's next stages, from circuits/
DUT = "xro"
KIT_PREFIX = "sky130_fd_pr__"          # the kit's devices, defined by the model header
SAVES = ["v(fbp)", "v(fbn)", "v(vddr)", "i(vddr_src)"]


class RingBenchError(RuntimeError):
    """The bench could not produce its figure (a netlist without the ring, an unknown point, a
    ring that did not settle or did not run differentially)."""


@dataclass
class Setup(osc.Setup):
    """Bench osc's run setup (header, netlist, run folder, corner, supply, temperature, log, decks)
    with the folder that the loads come from."""
    loads_dir: Path = spice.CIRCUITS

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number', which signoff reads as figures."""
        self.log.append(f"ring: {text}")
        print(self.log[-1], flush=True)


# ------------------------------------------------------------------------ netlist and points

def point_for_vddr(vddr: float) -> Point:
    """The row's point whose VDDR this is (within 1 uV); RingBenchError for any other VDDR."""
    for p in POINTS.values():
        if abs(vddr - p.vddr) < 1e-6:
            return p
    raise RingBenchError(f"no row of bench ring is defined at VDDR {vddr:g} V (its points: "
                         + ", ".join(f"{p.figure} at {p.vddr:g} V" for p in POINTS.values())
                         + ")")


def subckt_names(text: str) -> set[str]:
    """The (lower-case) names of every .subckt that a netlist defines."""
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def instantiated(text: str, name: str) -> set[str]:
    """The (lower-case) subcircuit names that the X lines of subcircuit `name` instantiate
    (continuations joined; the name is the last field that is not a parameter)."""
    out = set()
    for ln in deck.subckt_body(text, name)[1:]:
        tok = ln.split()
        if tok and tok[0][0] in "xX":
            plain = [t for t in tok[1:] if "=" not in t]
            if plain:
                out.add(plain[-1].lower())
    return out


def missing_subckts(text: str, top: str = DUT) -> list[str]:
    """Subcircuits that `top` uses, at any depth, that the netlist does not define (the kit's
    devices aside), sorted. RingBenchError when the netlist has no `top` at all."""
    defined = subckt_names(text)
    if top.lower() not in defined:
        raise RingBenchError(f"the netlist defines no subcircuit {top}")
    missing, seen, todo = set(), set(), [top.lower()]
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        for c in instantiated(text, n):
            if c.startswith(KIT_PREFIX):
                continue
            if c in defined:
                todo.append(c)
            else:
                missing.add(c)
    return sorted(missing)


drop_wire_loads = spice.drop_wire_loads   # the bare schematic: the LVS schematic's rule


def loads_text(netlist_text: str, folder: Path = spice.CIRCUITS) -> str:
    """The next stages' subcircuits (LOADS) from circuits/, each only where the netlist does not
    define it already (the kit cells come from `deck.prepare`)."""
    have = subckt_names(netlist_text)
    return "\n".join((Path(folder) / f"{n}.spice").read_text() for n in LOADS
                     if n not in have) + "\n"


def body_lines(vdd: float, p: Point) -> list[str]:
    """The deck's circuit: supplies, the bench's VDDR source, REF through its kit buffer, the
    digital inputs through deck.driven, xro with its loads as in mdll, the ring's kick."""
    body = deck.supplies(vdd)
    body += [f"vddr_src vddr_s 0 dc {p.vddr:g}", "rddr vddr_s VDDR 1"]
    body += deck.ref_source(vdd, F_REF)
    body += deck.driven("mode", "MODE", 0.0)
    body += deck.driven("rstb", "RSTB", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", vdd if (p.band >> k) & 1 else 0.0)
    body += ["xro VDD VDDR 0 REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK TAPP TAPN DIVOUT REFCKB "
             "RFP RFN xro",
             "xpd VDD 0 REFCK FBP FBN EARLY REFCKB RFP RFN bbpd",
             "xob VDD 0 TAPP OUT TAPN outbuf",
             "cearly EARLY 0 2f"]
    body += deck.loads()
    body.append(f".ic v(fbp)=0 v(fbn)={p.vddr:g}")
    return body


def record_span(p: Point, stretch: float = 1.0) -> float:
    """The record's length (s): RECORD_CYCLES periods at the point's length rate."""
    return stretch * RECORD_CYCLES / p.f_length


def rate_span(p: Point) -> float:
    """A rate deck's length (s): RATE_CYCLES periods at its guess."""
    return RATE_CYCLES / p.f_length


def time_step(p: Point) -> float:
    return 1.0 / (p.f_step * STEPS_PER_CYCLE)


# ------------------------------------------------------------------------------ measurement

def reading(t, vp, vn, vddr, p: Point) -> dict:
    """The point's settled frequency from one record: measure.settled_frequency on the rising
    edges of vp - vn (bench loop's hysteresis) from LEAD_CYCLES periods at the length rate
    on, windows of WINDOW_CYCLES, within SETTLE_TOL, at least MIN_WINDOWS settled; and the
    halves' antiphase over the settled span (osc.differential at least osc.SWING_MIN). Returns
    {"f_hz", "t_settled", "n_cycles", "windows_hz", "swing", "vddr"}; MeasureError when the record
    has not settled over MIN_CYCLES, RingBenchError when the halves are not in antiphase."""
    edges = measure.crossings_diff(t, vp, vn, 0.0, "rise", hysteresis=loopbench.EDGE_HYST)
    r = measure.settled_frequency(edges, LEAD_CYCLES / p.f_length, WINDOW_CYCLES, SETTLE_TOL,
                                  MIN_WINDOWS)
    n = r["n_settled"] * WINDOW_CYCLES
    if n < MIN_CYCLES:
        raise measure.MeasureError(f"{n} settled periods, fewer than {MIN_CYCLES}")
    t_end = float(edges[-1])
    swing = osc.differential(t, vp, vn, vddr, r["t_settled"], t_end)
    if swing < osc.SWING_MIN:
        raise RingBenchError(f"differential swing {swing:.2f} of VDDR over the settled span: the "
                             "ring's halves do not run in antiphase")
    return {"f_hz": r["f_hz"], "t_settled": r["t_settled"], "n_cycles": n,
            "windows_hz": r["windows_hz"], "swing": swing,
            "vddr": measure.window_mean(t, vddr, r["t_settled"], t_end)}


def figure_line(p: Point, f_hz: float) -> str:
    """The figure as signoff reads it: 'f_fast_mhz = 812.34' (MHz, two decimals)."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise RingBenchError(f"{p.figure}: {f_hz!r} is no frequency")
    return f"{p.figure} = {f_hz / 1e6:.2f}"


# ----------------------------------------------------------------------------------- the run

def _transient(s: Setup, tag: str, p: Point, t_stop: float):
    raw = s.run_dir / f"{tag}.raw"
    stop = deck.stop_time(t_stop)
    tmax = time_step(p)
    control = ["option method=trap", loopbench.OPTRAN, "save " + " ".join(SAVES),
               f"tran {tmax:.4g} {stop} 0 {tmax:.4g}", loopbench.RUSAGE,
               f"write {raw} " + " ".join(SAVES)]
    path = s.run_dir / f"{tag}.sp"
    path.write_text(deck.deck(f"bench ring: {tag}, {s.corner} {s.temp:g} C, band {p.band}, "
                              f"VDDR {p.vddr:g} V",
                              [s.header, s.netlist, s.run_dir / "kitcells.spice",
                               s.run_dir / "loads.spice"], body_lines(s.vdd, p), control,
                              xspice=False))
    text, wall, cpu = loopbench._run_timed(s, path)
    loopbench.check_op(text, tag)
    st = loopbench.sim_stats(text)
    st.update({"deck": tag, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1),
               "t_stop_ns": round(t_stop * 1e9, 3), "tmax_ps": round(tmax * 1e12, 3)})
    s.decks.append(st)
    (s.run_dir / "decks.json").write_text(json.dumps(s.decks, indent=1))
    s.say(f"{tag}: {cpu:.0f} s of CPU ({wall:.0f} s wall), {st['accepted']} accepted and "
          f"{st['rejected']} rejected time points over {t_stop * 1e9:.0f} ns")
    t, v = rawfile.read(raw, SAVES, t_stop=float(stop))
    return t, v


def prepare(s: Setup) -> None:
    """The run folder's kit cells and loads; RingBenchError when the netlist lacks the ring."""
    text = Path(s.netlist).read_text()
    miss = missing_subckts(text)
    if miss:
        raise RingBenchError(f"the netlist lacks {', '.join(miss)}, which {DUT} uses: the bench "
                             "takes the ring only from the netlist it is given")
    s.run_dir.mkdir(parents=True, exist_ok=True)
    (s.run_dir / "kitcells.spice").write_text(spice.std_cells(deck.KIT_CELLS))
    (s.run_dir / "loads.spice").write_text(loads_text(text, s.loads_dir))


def ring_rate(t, vp, vn) -> float | None:
    """The ring's mean rate over a record (rising differential edges a second), or None when the
    record holds fewer than two edges."""
    e = measure.crossings_diff(t, vp, vn, 0.0, "rise", hysteresis=loopbench.EDGE_HYST)
    return float((e.size - 1) / (e[-1] - e[0])) if e.size >= 2 else None


def rate_of(edges) -> float | None:
    """A rate deck's reading: the ring's rate (Hz) over its rising edges after the first (the
    kick's), or None when those span fewer than RATE_PERIODS periods."""
    e = np.asarray(edges, dtype=float)[1:]
    if e.size < RATE_PERIODS + 1:
        return None
    return float((e.size - 1) / (e[-1] - e[0]))


def next_guess(p: Point, edges) -> Point:
    """The next rate deck's point after one (sized by p) that showed too few periods. Where it
    showed two edges or more, their mean rate f: STEPS_PER_CYCLE steps a period of f and a
    length of (RATE_PERIODS + 2) / RATE_LOW periods of f (7.5), which holds RATE_PERIODS periods
    after the first edge even where f was RATE_LOW too high. With fewer edges (the ring made at
    most one period), a deck RATE_CYCLES times as long at a step that rate gives. Always longer
    than p's deck."""
    e = np.asarray(edges, dtype=float)
    span = rate_span(p)
    if e.size >= 2:
        f = (e.size - 1) / (e[-1] - e[0])
        span = max(2 * span, (RATE_PERIODS + 2) / (RATE_LOW * f))
        return replace(p, f_length=RATE_CYCLES / span, f_step=f)
    g = p.f_length / RATE_CYCLES
    return replace(p, f_length=g, f_step=g)


def own_point(p: Point, f_rate: float) -> Point:
    """The record's point from the ring's measured rate f_rate (Hz): RECORD_CYCLES periods at
    LENGTH_MARGIN of it (71 of the ring's periods), STEPS_PER_CYCLE steps a period at STEP_MARGIN
    of it (80 a period of the ring)."""
    if not (math.isfinite(f_rate) and f_rate > 0):
        raise RingBenchError(f"{f_rate!r} is no ring rate")
    return replace(p, f_length=LENGTH_MARGIN * f_rate, f_step=STEP_MARGIN * f_rate)


def measure_rate(s: Setup, p: Point) -> float:
    """The ring's rate (Hz) from rate decks: the kick, RATE_CYCLES periods at the point's guess,
    STEPS_PER_CYCLE steps a period of it, run again at a slower guess (`next_guess`) while it
    shows fewer than RATE_PERIODS periods after its first edge, at most RATE_TRIES decks."""
    q = p
    for k in range(RATE_TRIES):
        t, v = _transient(s, f"ring_b{p.band}_rate{k}", q, rate_span(q))
        e = measure.crossings_diff(t, v["v(fbp)"], v["v(fbn)"], 0.0, "rise",
                                   hysteresis=loopbench.EDGE_HYST)
        f = rate_of(e)
        if f is not None:
            s.say(f"ring_b{p.band}_rate{k}: the ring runs at {f / 1e6:.2f} MHz over "
                  f"{e.size - 2} periods")
            return f
        q = next_guess(q, e)
        s.say(f"ring_b{p.band}_rate{k}: {e.size} rising edges, too few: run again over "
              f"{rate_span(q) * 1e9:.0f} ns at steps for {q.f_step / 1e6:.1f} MHz")
    raise RingBenchError(f"band {p.band} at VDDR {p.vddr:g} V: {RATE_TRIES} rate decks showed "
                         f"fewer than {RATE_PERIODS} ring periods after the first edge")


def retry_point(p: Point, f_seen: float | None) -> Point:
    """The point for a record run again: where the record before held fewer than RECORD_CYCLES
    periods (its ring's rate f_seen, Hz, under its length rate), its length rate LENGTH_MARGIN of
    f_seen and its step rate at most STEP_MARGIN of it; else unchanged."""
    if f_seen is None or not (math.isfinite(f_seen) and f_seen > 0) or f_seen >= p.f_length:
        return p
    return replace(p, f_length=LENGTH_MARGIN * f_seen, f_step=min(p.f_step, STEP_MARGIN * f_seen))


def retry_plan(p: Point, stretch: float, f_seen: float | None) -> tuple[Point, float]:
    """The next record's point and stretch: a ring slower than the record's length rate gets a
    record of RECORD_CYCLES periods at its own rate (`retry_point`), one that ran as sized and
    has not settled a record RETRY_STRETCH times as long."""
    q = retry_point(p, f_seen)
    return (q, stretch) if q.f_length < p.f_length else (q, stretch * RETRY_STRETCH)


def run_point(s: Setup, p: Point) -> dict:
    """One point: the ring's rate (`measure_rate`), then the record sized from it, run again
    while it has not settled (`retry_plan`: at the rate that the record before ran at, or
    longer). Returns the reading with "cpu_s" (every deck's
    simulator CPU) and "decks"."""
    prepare(s)
    f_rate = measure_rate(s, p)
    stretch, q = 1.0, own_point(p, f_rate)
    for k in range(RETRIES + 1):
        tag = f"ring_b{p.band}" + (f"_retry{k}" if k else "")
        t, v = _transient(s, tag, q, record_span(q, stretch))
        try:
            r = reading(t, v["v(fbp)"], v["v(fbn)"], v["v(vddr)"], q)
            break
        except measure.MeasureError as exc:
            if k == RETRIES:
                raise RingBenchError(f"band {p.band} at VDDR {p.vddr:g} V did not settle in "
                                     f"{RETRIES + 1} records: {exc}") from None
            q, stretch = retry_plan(q, stretch, ring_rate(t, v["v(fbp)"], v["v(fbn)"]))
            s.say(f"{tag} not settled ({exc}): run again over {RECORD_CYCLES * stretch:g} "
                  f"periods of {q.f_length / 1e6:.1f} MHz, steps for {q.f_step / 1e6:.1f} MHz")
    i_ma = -measure.window_mean(t, v["i(vddr_src)"], r["t_settled"], float(t[-1])) * 1e3
    if r["f_hz"] > q.f_step:
        s.say(f"the ring ran at {r['f_hz'] / 1e6:.1f} MHz, above the step rate of "
              f"{q.f_step / 1e6:.0f} MHz: fewer than {STEPS_PER_CYCLE} steps a period")
    cpu = loopbench.run_cpu_s(s.decks)
    s.say(f"{s.corner} {s.temp:g} C, band {p.band}, VDDR {p.vddr:g} V: {r['f_hz'] / 1e6:.2f} MHz "
          f"over {r['n_cycles']} settled periods from {r['t_settled'] * 1e9:.1f} ns (ring VDDR "
          f"{r['vddr']:.4f} V, I(VDDR) {i_ma:.3f} mA, differential swing {r['swing']:.2f} of "
          f"VDDR); {cpu:.0f} s of simulator CPU in {len(s.decks)} deck(s)")
    out = {**r, "i_vddr_ma": i_ma, "cpu_s": cpu, "decks": s.decks, "corner": s.corner,
           "temp": s.temp, "band": p.band, "vddr_set": p.vddr, "figure": p.figure}
    (s.run_dir / "ring.json").write_text(json.dumps(out, indent=1))
    return out


# ------------------------------------------------------------------------------ entry points

FAILURES = (spice.SimulationError, rawfile.RawFileError, measure.MeasureError, RingBenchError,
            loopbench.LoopBenchError, deck.DeckError)


def env_setup(env=os.environ) -> tuple[Setup, Point]:
    """The signoff run's setup and point from its environment; KeyError names a missing one."""
    p = point_for_vddr(float(env["SIGNOFF_VDDR"]))
    s = Setup(header=Path(env["SIGNOFF_HEADER"]), netlist=Path(env["SIGNOFF_NETLIST"]),
              run_dir=Path(env["SIGNOFF_DIR"]).resolve(), corner=env["SIGNOFF_CORNER"],
              vdd=float(env["SIGNOFF_VDD"]), temp=float(env.get("SIGNOFF_TEMP", "nan")))
    return s, p


def dev_netlist(circuits: Path, bare: bool) -> tuple[str, int]:
    """xro and its children from a circuits folder as one text (the children in the order that
    `missing_subckts` finds them), their wire-load capacitors dropped when bare."""
    folder = Path(circuits)
    text = (folder / f"{DUT}.spice").read_text()
    while True:
        miss = missing_subckts(text)
        if not miss:
            break
        text += "\n" + "\n".join((folder / f"{n}.spice").read_text() for n in miss)
    return drop_wire_loads(text) if bare else (text, 0)


def dev_setup(a) -> tuple[Setup, Point]:
    p = POINTS[a.point]
    temp = spice.CORNERS[a.corner]["temp"] if a.temp is None else a.temp
    run = a.run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    hdr = spice.write_header(run / "header.spice", a.corner, temp=temp)
    hdr.write_text(hdr.read_text() + f".param vddr={p.vddr:g}\n")
    init = run / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SIGNOFF_SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    text, n = dev_netlist(a.circuits, a.bare)
    net = run / "cells.spice"
    net.write_text(text)
    s = Setup(header=hdr, netlist=net, run_dir=run, corner=a.corner,
              vdd=spice.CORNERS[a.corner]["vdd"], temp=temp)
    s.say(f"development run: {a.corner} {temp:g} C, {DUT} and its children from {a.circuits}"
          + (f", {n} wire-load capacitors dropped (bare schematic)" if a.bare
             else ", with their wire-load capacitors"))
    return s, p


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(spice.CORNERS), help="development run: corner")
    ap.add_argument("--temp", type=float, help="development run: temperature, C")
    ap.add_argument("--point", choices=sorted(POINTS), help="development run: fast or slow")
    ap.add_argument("--bare", action="store_true",
                    help="development run: drop the wire-load capacitors of xro's children")
    ap.add_argument("--circuits", type=Path, default=spice.CIRCUITS)
    ap.add_argument("--run", type=Path, help="development run: run folder")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            if a.temp is None or not a.point or not a.run:
                ap.error("a development run needs --corner, --temp, --point and --run")
            s, p = dev_setup(a)
        else:
            s, p = env_setup()
    except KeyError as exc:
        print(f"ring: ${exc.args[0]} is not set: this bench runs under signoff", file=sys.stderr)
        return 2
    except RingBenchError as exc:
        print(f"ring: {exc}", file=sys.stderr)
        return 2
    try:
        res = run_point(s, p)
        line = figure_line(p, res["f_hz"])
    except FAILURES as exc:
        print(f"ring: the bench could not be measured: {exc}", file=sys.stderr)
        return 1
    print(line)
    return 0


if __name__ == "__main__":
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("ring")
    sys.exit(main())
