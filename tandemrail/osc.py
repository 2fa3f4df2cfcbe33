"""The oscillator bench on transistors (bench osc): tuning curves of every band, range and overlap.

One run at one corner and temperature (signoff/mdll.limits.toml, rows range_low, range_high and
band_overlap): the whole mdll (bias, idac, lpf, ldo and xro, loaded as in the loop: outbuf, bbpd,
the DIVOUT load, REF running at 50 MHz through its kit buffer) with realignment off (MODE = 0) and
the DAC held at a static level through tandemrail.deck.driven.

The run is a start and three chains of decks, one a level, each deck after the start continuing
the ring and the tuning path of the one before (the bench loop's `state_nodes` as .ic), so that
the regulator recovers from the ring's start once and not in every deck (docs/failures/48, 49).
At most MAX_DECKS (3) ngspice processes run at once, one thread each:

0. The DC table (`tuning_table`, deck osc_dc): the tuning path alone (bench loop's
   `tuning_circuit`) at levels 2, 7 and 12, its ring stand-in a current sink set to each load of
   LOAD_GRID_MA in turn (an operating point each), the table taken where the regulator's replica
   node VREP meets VDDR: the load that the replica (fitted to the ring) says the running ring
   draws. It presets the start's tuning path and gives each level its slow nodes.
1. Start (`settle` with no preset, deck osc_start): level 2, band 0, from the plain operating
   point, where both halves of the ring sit at the same voltage; the cross-coupling must separate
   them (differential swing of FBP - FBN at least SWING_MIN of VDDR over [START_CHECK_S,
   SETTLE_S]), or the run fails. Its operating point holds by .ic, released at t = 0, the tuning
   path at the DC table's level 2 (`tuning_ic`, docs/failures/49) and the VDD logic that takes
   the ring's taps in a known state (`latch_ic`, START_LATCH, docs/failures/75: the level shifters
   of sel, div8 and outbuf latched, sel's flip-flops as MODE = 0 leaves them). The ring's own nets
   are left to the operating point.
2. Levels 7 and 12 fork from the start's end side by side: a settle deck each (osc_settle_l7
   holding band 15, osc_settle_l12 band 0), LEVEL_SETTLE_S long, with the tuning path moved from
   level 2 (bench loop's `move_tuning`: the post filter and the reference filter take the DC
   table's values at the new level, every other node of the tuning path the running ring's value
   plus the table's change).
3. A start or settle deck that has not settled is continued from its end (SETTLE_MORE_S a deck, at
   most SETTLE_TRIES times). Settled (`settle_reading`) needs two checks on its differential
   edges: successive windows of SETTLE_WINDOW_S agree within SETTLE_TOL (SETTLE_WINDOWS at least;
   their mean is the band's reading at that level), and the tail of the approach, in windows of
   one reference period fitted by one exponential (`measure.settled_approach`, FIT_TOL rms),
   ends within SETTLE_TOL of its asymptote (docs/failures/86). The held bands (band 0 at levels 2
   and 12, band 15 at level 7) are read here, not in a level deck's first segment, just after
   the release of its initial conditions.
4. Then the three level decks run side by side (osc_l2, osc_l7, osc_l12), each continuing its
   start or settle deck and stepping the band code in the order of `band_order` (0..15 at levels
   2 and 12, 15..0 at level 7). Each band's segment is SEGMENT_CYCLES periods at its estimate
   (`segment_estimates`: the three held readings give band 0 and 15 at level 7, hence the band
   code's shape, and each level's curve through its held band; a lower bound, so that a segment
   holds at least SEGMENT_CYCLES periods of the ring); the held band's own segment lasts to
   RELEASE_S, away from the release.
5. In each segment the ring frequency comes from the differential rising edges of FBP - FBN by
   tandemrail.measure.settled_frequency: windows of WINDOW_CYCLES periods, settled once every
   later window agrees within SETTLE_TOL_BAND (MIN_WINDOWS at least). A segment that does not
   settle is measured again in a deck of its own (that band alone, continuing the level deck's
   end, RETRY_STRETCH segments long); if it still does not settle, or if a segment's halves are
   not in antiphase, the run fails.

Every deck takes the same time step bound (STEPS_PER_CYCLE at F_STEP), bounds ngspice's fallback
for an operating point that does not converge (OPTRAN: 50 steps instead of the default 10 us) and
fails when the fallback was used. A run is 7 decks where nothing needs continuing, 1.23 to 1.48
us of simulated time (1.57 in the one chain before), and its wall time is that of the start, one
settle deck and one level deck (docs/runs/osc.md runs 50 to 62). Each deck's record (curves.json
"decks") and progress line give its simulator CPU, Newton iterations and accepted and rejected time
points, the run's last progress line its total simulator CPU (docs/runs/osc.md runs 63 to 66:
where a point's CPU goes).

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
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import deck
from tandemrail import loopbench
from tandemrail import measure
from tandemrail import rawfile
from tandemrail import spice

LEVELS = (2, 7, 12)                 # f_lo, f_mid, f_hi (the limits file)
LEVEL_ORDER = (2, 7, 12)            # the start's level first; the others fork from its end
BANDS = tuple(range(16))
STEPS_PER_CYCLE = 25                # time steps a ring cycle at F_STEP, in every deck: the
                                    # band a start or settle deck holds is read there as a figure,
                                    # and trap integration reads a ring faster at a finer step
                                    # (band 0 at level 2, tt 27 C: 745.75 MHz at this bound, 744.95
                                    # at the 100 ps that those decks had before, docs/runs/osc.md)
F_STEP = 1.0e9                      # the time step gives STEPS_PER_CYCLE a cycle up to this
                                    # frequency; slower bands get more steps a cycle, and a band
                                    # above it is named in the run's log
SEGMENT_CYCLES = 7.5                # a band's segment: this many periods at the band's estimate
                                    # (`segment_estimates`, a lower bound): 7 periods hold the 7
                                    # rising edges of MIN_WINDOWS windows of WINDOW_CYCLES, and the
                                    # half period more covers the estimate and the reference's
                                    # ripple. In the CI command's run of 9f5f376 every one of the
                                    # 270 segments after a band change, cut to its first 7.5
                                    # periods, still settled (docs/runs/osc.md)
EST_LOW = 0.97                      # the estimate: this fraction of the shape's value (the shape
                                    # of `segment_estimates` read -2.1 to +1.7 % off the 288
                                    # readings of that run, -2.1 to +1.9 % in docs/runs/osc.md
                                    # runs 51 to 60)
LEVEL_EXP = 0.622                   # band 0's ln(f(7) / f(2)) over ln(f(12) / f(2)) (levels 2, 7,
                                    # 12): 0.617 to 0.631 at the six points of that run
RELEASE_S = 32.5e-9                 # a level deck's second band starts no earlier than this: the
                                    # held band keeps it away from the release (see `run`)
F_EST0 = 0.8e9                      # a fixed estimate of band 0 (the start and settle decks'
F_EST_SLOPE = 0.096                 # windows); the period grows about 9.6 % a band code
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
SETTLE_S = 200e-9                   # the start deck's length
LEVEL_SETTLE_S = 140e-9             # a settle deck's length at a change of level (the tuning
                                    # path moved: at tt 27 C the ring settled by 110-130 ns)
SETTLE_MORE_S = 140e-9              # a continuation deck where a start or settle deck has not
                                    # settled ...
SETTLE_TRIES = 8                    # ... and how many of them at most
SETTLE_WINDOW_S = 40e-9             # settle check of a start or settle deck: windows of about
                                    # two periods of the 50 MHz reference (whose activity ripples
                                    # a shorter window's frequency) ...
SETTLE_TOL = 1e-3                   # ... agreeing within 0.1 %, at least
SETTLE_WINDOWS = 2                  # this many windows (the regulator of commit 112c64b takes the
                                    # ring's start within 2 mV in 63-78 ns, circuits/ldo.spice)
F_REF = 50e6                        # the reference's frequency (REF runs as in the loop)
                                    # the settle check's tail fit: windows of one reference
                                    # period, as near as whole ring periods come ...
FIT_WINDOWS = 4                     # ... at least this many in the fitted tail ...
FIT_TOL = 5e-4                      # ... with an rms residual of at most 0.05 % (bench loop's)
SETTLE_FROM_S = 40e-9               # the start's settle windows start this late
START_CHECK_S = 100e-9              # the symmetric start is judged over [this, SETTLE_S]
OPTRAN = loopbench.OPTRAN           # operating point: Newton, gmin and source stepping as
                                    # ngspice's default, and a fallback transient of 50 steps
OPTRAN_NOTE = loopbench.OPTRAN_NOTE
# The start's known state (docs/failures/75): at the symmetric operating point the ring's taps into
# the VDD logic are equal, so each level shifter there (cross-coupled PMOS over two lvt NMOS on a
# tap pair: sel's on D1P/D1N and on MP/MN, div8 on D2P/D2N, outbuf on TAPP/TAPN) has two latched DC states and a
# symmetric one between them, and the operating point of the whole MDLL depends on which one
# ngspice's stepping falls into (at ss 1.71 V -40 C on the blocks of ca67263 none: Newton, gmin and
# source stepping failed). With the level shifters' clocks static, sel's two flip-flops hold
# whatever their slave latches start in, and with both q1 and q2b high sel drives SEL high at DC,
# so that the mux takes the reference path and the ring latches (FBP at VDDR, FBN at 0). The start
# deck's operating point holds the level shifters in one latched state and the flip-flops in the
# state MODE = 0 leaves them in (q1 = q2 = 0, so SEL is low) (node, 1 = VDD, 0 = VSS); that state
# is a DC solution at every corner (from it Newton converged with nothing held and left each node a
# few mV to 0.1 V inside its rail, where the .ic releases it at t = 0). Until the DC table's preset
# a zero-length deck of its own (osc_op) found that operating point and gave the start deck every
# node as its .nodeset; with the tuning path held too, the start deck's own operating point is the
# same problem, and the extra deck's model parsing (22 to 26 s) is saved.
START_LATCH = loopbench.START_LATCH   # (defined there: bench loop's first deck holds it too)
START_CELLS = {"xmdll.xro.xsel": "sel", "xmdll.xro.xdiv8": "div8", "xmdll.xob": "outbuf"}
TUNING_PREFIXES = ("xmdll.vctrl", "xmdll.vddr", "xmdll.idac", "xmdll.nbias", "xmdll.xlpf.",
                   "xmdll.xldo.")      # the tuning path's nodes (bench loop's tuning_nodes)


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
    """A fixed estimate of a band's frequency, which sizes the start and settle decks' windows
    (`settle_window_cycles`)."""
    return F_EST0 / (1.0 + F_EST_SLOPE * band)


def band_order(level: int) -> list[int]:
    """The bands of a level deck in the order they run: up at levels 2 and 12, from band 0,
    down at level 7, from band 15. Its first band is the one its start or settle deck holds, so
    that band 0 at level 2 (the start), band 15 at level 7 and band 0 at level 12 (f_high_mhz)
    are read by the settle checks, and the start's band 0 and level 7's band 15 give the band
    code's shape before any level deck is written (`segment_estimates`)."""
    k = LEVEL_ORDER.index(level)
    return list(BANDS) if k % 2 == 0 else list(reversed(BANDS))


def segment_estimates(held: dict[int, float]) -> dict[int, dict[int, float]]:
    """Each level's band frequencies for sizing its segments (level -> {band: Hz}), from the
    settled readings of the held bands (level -> Hz: band 0 at level 2, band 15 at level 7, band 0
    at level 12; band_order). Band 0 at level 7 is taken between levels 2 and 12 (ln f at
    LEVEL_EXP of the way), which with level 7's band 15 gives the band code's shape,
    f(b) = f(0) / (1 + u b / 15), the same at every level (u within 1 % of itself over the
    levels of each point of the CI command's run of 9f5f376); each level's curve goes through its
    held band's reading, times EST_LOW (a lower bound: a segment then holds at least
    SEGMENT_CYCLES periods). OscBenchError when band 15 does not run slower than band 0."""
    lv2, lv7, lv12 = LEVEL_ORDER
    f = {lv: float(held[lv]) for lv in LEVEL_ORDER}
    if not all(math.isfinite(x) and x > 0 for x in f.values()):
        raise OscBenchError(f"the held bands' readings {held} are not positive frequencies")
    f7_0 = math.exp((1 - LEVEL_EXP) * math.log(f[lv2]) + LEVEL_EXP * math.log(f[lv12]))
    u = f7_0 / f[lv7] - 1.0
    if not u > 0:
        raise OscBenchError(f"band 15 at level {lv7} ({f[lv7] / 1e6:.2f} MHz) does not run "
                            f"slower than band 0 there ({f7_0 / 1e6:.2f} MHz, between levels "
                            f"{lv2} and {lv12})")
    last = BANDS[-1]
    out = {}
    for lv in LEVEL_ORDER:
        b0 = band_order(lv)[0]
        f0 = f[lv] * (1.0 + u * b0 / last)
        out[lv] = {b: EST_LOW * f0 / (1.0 + u * b / last) for b in BANDS}
    return out


def band_schedule(bands, f_est: dict[int, float], t0: float = LEAD_S
                  ) -> tuple[list[tuple[float, int]], list[tuple[int, float, float]]]:
    """(schedule, segments): the band code's (start time, band) list for deck.bands_pwl and each
    band's measured segment (band, t_start, t_stop), SEGMENT_CYCLES periods at f_est[band]. The
    first band holds from t = 0, is measured from t0 and lasts to RELEASE_S at least; each later
    band starts at the end of the previous segment."""
    sched, segs = [], []
    t = t0
    for b in bands:
        sched.append((0.0 if not sched else t, b))
        t1 = t + SEGMENT_CYCLES / f_est[b]
        if not segs:
            t1 = max(t1, RELEASE_S)
        segs.append((b, t, t1))
        t = t1
    return sched, segs


def settle_window_cycles(band: int) -> int:
    """Periods of a start or settle deck's window: about SETTLE_WINDOW_S at the band's estimate."""
    return max(WINDOW_CYCLES, int(round(SETTLE_WINDOW_S * f_estimate(band))))


def level_body(s: Setup, level: int, sched: list[tuple[float, int]],
               preset: dict | None = None, tuning: dict | None = None) -> list[str]:
    """The deck body at one level: supplies, REF through its kit buffer, the loads, every digital
    input through deck.driven (band bits stepping by sched), the mdll, and as initial conditions
    either the running ring's state of an earlier deck's end (`preset`) or, for the symmetric
    start, the tuning path's nodes alone (`tuning`, `tuning_ic`); neither: the plain operating
    point."""
    vdd = s.vdd
    body = deck.supplies(vdd) + deck.ref_source(vdd, F_REF) + deck.loads()
    body += deck.static_inputs(vdd, band="pwl", level=level, mode=0)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(sched, k, vdd))
    body.append(deck.mdll_instance())
    if preset and tuning:
        raise OscBenchError("a deck continues a running ring or presets the tuning path, not both")
    if preset:
        if "xmdll.fbp" not in preset:
            raise OscBenchError("a preset must hold the running ring's state (bench loop's "
                                "state_nodes): without it the ring would be kicked")
        body += loopbench.initial_state(preset)
    if tuning:
        body += tuning_ic(tuning)
    return body


def tuning_ic(tuning: dict) -> list[str]:
    """.ic lines (six nodes a line) for the tuning path's nodes alone: the symmetric start's
    preset. A node of the ring, its banks or the select logic (anything outside the tuning path,
    the nets of bench loop's `tuning_nodes`) would break the start's symmetry or its known
    state: OscBenchError."""
    bad = [n for n in tuning if not n.startswith(TUNING_PREFIXES)]
    if bad:
        raise OscBenchError(f"the start's preset holds nodes outside the tuning path: {bad[:4]}")
    items = [f"v({n})={x:.5f}" for n, x in tuning.items()]
    return [(".ic " if i == 0 else "+ ") + " ".join(items[i:i + 6])
            for i in range(0, len(items), 6)]


SAVES = ["v(xmdll.fbp)", "v(xmdll.fbn)", "v(xmdll.vddr)", "v(xmdll.vctrl)"]


# The tuning path's DC table (`tuning_table`): bench loop's tuning path alone (`tuning_circuit`)
# with its resistor stand-in for the ring replaced by a current sink that a bench source sets, swept
# at each level, and the point taken where the regulator's replica node VREP meets VDDR: the replica
# is fitted to the ring (circuits/ldo.spice: the ring draws 0.86 to 1.13 times N replicas at every
# point), so that load is the running ring's as the regulator itself estimates it. Bench loop's
# fixed 600 ohm draws about 2.5 times the present ring's current at tt 27 C (VG 75 mV low, VREP
# 0.30 V high against a running ring): a start preset from it overshot VDDR by 60 mV and did not
# settle in its 200 ns deck, where one from the matched load settled (docs/runs/osc.md).
LOAD_GRID_MA = tuple(round(0.3 + 0.1 * k, 3) for k in range(13))   # the stand-in's loads (mA):
                                    # one operating point each (0.3 to 1.5 mA; the crossings lay at
                                    # 0.60 to 0.98 mA at the five points run; a sweep 10 uA a step
                                    # gave the same table within 0.008 mV at ff -40 C). Not a DC sweep:
                                    # with signoff's ngbehavior=hsa a sweep of this circuit fell
                                    # to gmin stepping at every point and had not ended after 8
                                    # minutes (docs/runs/osc.md)
LOAD_GAIN = 1e-3                    # the sink's transconductance (A/V) from its bench source


def table_circuit(vdd: float, parents: str) -> list[str]:
    """The DC table's circuit: bench loop's `tuning_circuit` (mdll's tuning path alone, its
    instance and net names as in mdll) with its resistor stand-in for the ring replaced by a
    sink of LOAD_GAIN times the voltage of bench source vload (its node ILOAD a port of the
    subcircuit), the thermometer inputs at 0 (each level sets them by alter), the enables on and
    the fine DAC at its zero, every input through `deck.driven`."""
    try:
        sub, kept = loopbench.tuning_circuit(parents)
    except (loopbench.LoopBenchError, deck.DeckError) as exc:
        raise OscBenchError(f"the tuning path's DC table: {exc}") from None
    res = [ln for ln in sub if ln.split()[0].lower() == "rringload"]
    if len(res) != 1:
        raise OscBenchError("bench loop's tuning circuit has no single resistor stand-in")
    sub = [f"{sub[0]} ILOAD", *(ln for ln in sub[1:-1] if ln not in res),
           f"gringload VDDR VSS ILOAD VSS {LOAD_GAIN:g}", sub[-1]]
    top = dict(zip(deck.subckt_body(parents, "mdll")[0].split()[2:],
                   deck.mdll_instance().split()[1:-1]))
    body = deck.supplies(vdd) + sub + ["vload nload 0 dc 0"]
    fixed = {"BIASEN": vdd, "LDOEN": vdd}
    fixed.update({f"F{k}": vdd if (deck.FINE_ZERO >> k) & 1 else 0.0
                  for k in range(deck.FINE_BITS)})
    for p in kept:
        u = p.upper()
        if re.fullmatch(r"T\d+", u):
            body += deck.driven(u.lower(), top[p], 0.0)
        elif u in fixed:
            body += deck.driven(u.lower(), top[p], fixed[u])
        elif u not in ("VDD", "VSS"):
            raise OscBenchError(f"the tuning path uses mdll's port {p}, which the DC table "
                                "does not drive")
    body.append("xmdll " + " ".join(top[p] for p in kept) + " nload mdll_tuning")
    return body


def tuning_table(s: Setup, levels=LEVELS, tag: str = "osc_dc"
                 ) -> tuple[dict[int, dict], dict[int, float]]:
    """The tuning path's DC solution at each level with the running ring's stand-in (the load at
    which VREP = VDDR, interpolated between its loads): (level -> {node: V} over bench loop's
    `tuning_nodes`, the table that `loopbench.move_tuning` reads; level -> the stand-in's mA).
    One deck of operating points, LOAD_GRID_MA at each level. OscBenchError when VREP does not
    cross VDDR over the grid or the table fails bench loop's `check_dc`."""
    nodes = loopbench.tuning_nodes(s)
    vdd = s.vdd
    body = table_circuit(vdd, (s.run_dir / "parents.spice").read_text())
    vecs = [f"v({n})" for n in nodes]
    control, files = ["set appendwrite"], {}
    for lv in levels:
        control += [f"alter v_t{i} dc = {vdd if lv > i else 0.0:.4g}" for i in range(14)]
        files[lv] = s.run_dir / f"{tag}_{lv}.raw"
        files[lv].unlink(missing_ok=True)
        for x in LOAD_GRID_MA:
            control += [f"alter vload dc = {x * 1e-3 / LOAD_GAIN:.6g}", "op",
                        f"write {files[lv]} " + " ".join(vecs)]
    path = s.run_dir / f"{tag}.sp"
    path.write_text(deck.deck(f"osc bench: {tag}, the tuning path's DC solution with the ring's "
                              f"stand-in, corner {s.corner}", [s.header, s.netlist], body,
                              control, xspice=False))
    s.say(f"running {tag}: the tuning path's operating points with its ring stand-in at "
          f"{len(LOAD_GRID_MA)} loads, levels " + ", ".join(str(lv) for lv in levels))
    w0 = time.monotonic()
    _, cpu = spice.run_timed(path, s.run_dir, timeout_s=None)
    s.decks.append({"deck": tag, "t_stop_ns": 0.0, "cpu_s": round(cpu, 1), "tmax_ps": 0.0,
                    "wall_s": round(time.monotonic() - w0, 1)})
    out, load = {}, {}
    for lv, raw in files.items():
        plots = [pl for pl in rawfile.read_plots(raw)
                 if pl.plotname.lower().startswith("operating")]
        if len(plots) != len(LOAD_GRID_MA):
            raise OscBenchError(f"{tag}: {raw.name} holds {len(plots)} operating points, not "
                                f"{len(LOAD_GRID_MA)}")
        try:
            volts = {n: np.array([float(pl.data[f"v({n})"][0]) for pl in plots]) for n in nodes}
        except KeyError as exc:
            raise OscBenchError(f"{tag}: {raw.name} lacks {exc.args[0]}") from None
        out[lv], load[lv] = matched_point(np.array(LOAD_GRID_MA) * 1e-3, volts)
    try:
        loopbench.check_dc(out)
    except loopbench.LoopBenchError as exc:
        raise OscBenchError(f"{tag}: {exc}") from None
    s.say(f"{tag}: {cpu:.0f} s of simulator CPU; stand-in " + ", ".join(
        f"{load[lv]:.3f} mA (VDDR {out[lv]['xmdll.vddr']:.4f} V)" for lv in levels)
          + " at levels " + ", ".join(str(lv) for lv in levels))
    return out, load


def matched_point(load_a, volts: dict) -> tuple[dict, float]:
    """Every node's voltage where VREP - VDDR first crosses zero along the ring's stand-in's
    loads (load_a, A, rising), linear between the two points that bracket it (VREP - VDDR is
    close to linear in the load: 31, 29 and 28 mV a 0.1 mA step at ff -40 C), and the load there
    (mA). VREP rises with the load (the replica follows the pass devices' gate): no crossing,
    or loads that do not rise, raises OscBenchError."""
    x = np.asarray(load_a, dtype=float)
    d = np.asarray(volts["xmdll.xldo.vrep"], dtype=float) - np.asarray(volts["xmdll.vddr"], float)
    if x.size < 2 or d.shape != x.shape or not np.all(np.diff(x) > 0):
        raise OscBenchError("the stand-in's loads do not rise")
    k = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    if k.size == 0:
        raise OscBenchError(f"VREP does not meet VDDR over the stand-in's {x[0] * 1e3:.2f} to "
                            f"{x[-1] * 1e3:.2f} mA (VREP - VDDR {d[0] * 1e3:+.1f} to "
                            f"{d[-1] * 1e3:+.1f} mV)")
    i = int(k[0])
    w = -d[i] / (d[i + 1] - d[i])
    out = {n: float((1 - w) * v[i] + w * v[i + 1]) for n, v in volts.items()}
    return out, float(((1 - w) * x[i] + w * x[i + 1]) * 1e3)


def op_fallback(log_text: str) -> bool:
    """Whether ngspice found its operating point only by its transient fallback (OPTRAN_NOTE in
    its log): that end state is not a DC solution."""
    if not isinstance(log_text, str) or not log_text.strip():
        raise measure.MeasureError("no simulator log to read")
    return OPTRAN_NOTE in log_text


def _transient(s: Setup, tag: str, body: list[str], t_stop: float, state: list[str],
               steps: int = STEPS_PER_CYCLE) -> tuple[np.ndarray, dict]:
    tmax = 1.0 / (F_STEP * steps)
    raw = s.run_dir / f"{tag}.raw"
    saves = list(dict.fromkeys(SAVES + [f"v({n})" for n in state]))
    stop = deck.stop_time(t_stop)
    control = ["option method=trap", OPTRAN, "save " + " ".join(saves),
               f"tran {tmax:.4g} {stop} 0 {tmax:.4g}", loopbench.RUSAGE,
               f"write {raw} " + " ".join(saves)]
    text = deck.deck(f"osc bench: {tag}, corner {s.corner}",
                     [s.header, s.netlist, s.run_dir / "kitcells.spice", s.run_dir / "parents.spice"],
                     body, control)
    path = s.run_dir / f"{tag}.sp"
    path.write_text(text)
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns)")
    w0 = time.monotonic()
    log, cpu = spice.run_timed(path, s.run_dir, timeout_s=None)
    try:
        st = loopbench.sim_stats(log)
    except loopbench.LoopBenchError as exc:
        raise OscBenchError(f"{tag}: {exc}") from None
    s.decks.append({"deck": tag, "t_stop_ns": round(t_stop * 1e9, 3), "cpu_s": round(cpu, 1),
                    "tmax_ps": round(tmax * 1e12, 2), "wall_s": round(time.monotonic() - w0, 1),
                    **st})
    s.say(f"{tag}: {cpu:.0f} s of simulator CPU, {st['iterations']} Newton iterations, "
          f"{st['accepted']} accepted and {st['rejected']} rejected time points")
    if op_fallback(log):
        raise OscBenchError(f"{tag}: the DC operating point did not converge (ngspice fell back "
                            "on its transient operating point, which is not a DC solution)")
    return rawfile.read(raw, saves, t_stop=float(stop))


def _edges(t, v) -> np.ndarray:
    return measure.crossings_diff(t, v["v(xmdll.fbp)"], v["v(xmdll.fbn)"], 0.0, "rise",
                                  hysteresis=0.05)


def latch_ic(s: Setup) -> list[str]:
    """.ic of the start's known state (START_LATCH, docs/failures/75): the level shifters of sel,
    div8 and outbuf latched and sel's flip-flops in the state MODE = 0 leaves them in. ngspice
    passes over an .ic of a node that is not there, so each net is first looked up among the
    inner nets of its cell in the leaf netlist: OscBenchError names any that is missing."""
    text = Path(s.netlist).read_text()
    missing = []
    for node, _ in START_LATCH:
        path, net = node.rsplit(".", 1)
        try:
            inner = deck.internal_nodes(text, START_CELLS[path])
        except deck.DeckError:
            inner = []
        if net not in inner:
            missing.append(node)
    if missing:
        raise OscBenchError(f"the netlist has no node {', '.join(missing)} (START_LATCH names "
                            "nets of sel, div8 and outbuf)")
    return [f".ic v({n})={(s.vdd if hi else 0.0):.4f}" for n, hi in START_LATCH]


def fit_window_cycles(f_hz: float) -> int:
    """Ring periods of the settle check's tail-fit window: the whole number nearest one reference
    period at the ring's frequency f_hz (the reference's activity ripples the ring at F_REF, and
    a window of 7 periods at 398 MHz, 0.88 of a reference period, left 0.061 % rms about the fit
    where 8 left 0.008 %: ff -40 C, level 7, band 15, docs/runs/osc.md); at least WINDOW_CYCLES."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise measure.MeasureError(f"ring frequency {f_hz!r}: no fit window")
    return max(WINDOW_CYCLES, int(round(f_hz / F_REF)))


def settle_reading(t, v: dict, t_from: float, t_to: float, band: int) -> dict:
    """The settled frequency of a band held over [t_from, t_to] (a start's or a level change's
    settle span), once two checks pass on its differential edges there:
    - successive windows of settle_window_cycles(band) (about 40 ns) agree within SETTLE_TOL, at
      least SETTLE_WINDOWS of them (`measure.settled_frequency`: the reading);
    - the tail of the approach, in windows of `fit_window_cycles` (one reference period at the
      span's mean frequency), is fitted
      by one exponential within FIT_TOL rms and the record ends within SETTLE_TOL of its
      asymptote (`measure.settled_approach`, at least FIT_WINDOWS windows): a slow approach
      whose windows already agree (a ring 0.3 % short with a 130 ns time constant passed the
      first check alone, docs/failures/86) is not settled.
    Returns {"f_hz", "vddr", "vctrl" (means over the settled windows), "windows", "f_fit_hz",
    "fit_end_rel", "tau_ns", "fit_resid_rel"}; MeasureError when either check fails."""
    e = _edges(t, v)
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size < 2:
        raise measure.MeasureError(f"{e.size} ring edges in [{t_from:.4g}, {t_to:.4g}] s: the "
                                   "ring does not run")
    r = measure.settled_frequency(e, t_from, settle_window_cycles(band), SETTLE_TOL,
                                  SETTLE_WINDOWS)
    f_mean = (e.size - 1) / (e[-1] - e[0])
    fit = measure.settled_approach(e, t_from, fit_window_cycles(f_mean), SETTLE_TOL, FIT_WINDOWS,
                                   fit_tol_rel=FIT_TOL)
    m = (t >= r["t_settled"]) & (t <= t_to)
    return {"f_hz": r["f_hz"], "vddr": float(np.mean(v["v(xmdll.vddr)"][m])),
            "vctrl": float(np.mean(v["v(xmdll.vctrl)"][m])), "windows": r["n_settled"],
            "f_fit_hz": fit["f_hz"], "fit_end_rel": fit["offset_end_rel"],
            "tau_ns": fit["tau_s"] * 1e9, "fit_resid_rel": fit["resid_rel"]}


def settle(s: Setup, tag: str, level: int, band: int, preset: dict | None,
           tuning: dict | None = None) -> dict:
    """A start or settle deck: one band at one level, continued from its end until
    `settle_reading` passes, at most SETTLE_TRIES times (continuations of SETTLE_MORE_S, judged
    from LEAD_S). preset None: the symmetric start, SETTLE_S long, judged from SETTLE_FROM_S: the
    plain operating point with the tuning path held at `tuning` and the logic at START_LATCH
    (released at t = 0), from which the ring's halves must separate (differential swing at least
    SWING_MIN over [START_CHECK_S, SETTLE_S]). Otherwise `preset` is a running ring's state (its
    tuning path moved to this level by `loopbench.move_tuning`) and the deck LEVEL_SETTLE_S
    long, judged from LEAD_S. Every deck takes the level decks' time step, so that the band read
    here is read as the level deck reads the others. Returns the reading with "end" (the ring's
    state at the last deck's end), "swing" (the start's) and "t_ns" (the simulated time)."""
    state = loopbench.state_nodes(s)
    start = preset is None
    cur, swing, total = preset, None, 0.0
    for more in range(SETTLE_TRIES + 1):
        first = more == 0
        name = tag if first else f"{tag}_more{more}"
        span = (SETTLE_S if start else LEVEL_SETTLE_S) if first else SETTLE_MORE_S
        body = level_body(s, level, [(0.0, band)], cur, tuning if start and first else None)
        if start and first:
            body += latch_ic(s)
        t, v = _transient(s, name, body, span, state)
        total += span
        if start and first:
            swing = differential(t, v["v(xmdll.fbp)"], v["v(xmdll.fbn)"], v["v(xmdll.vddr)"],
                                 START_CHECK_S, SETTLE_S)
            if swing < SWING_MIN:
                raise OscBenchError(f"from the symmetric start the ring's halves did not "
                                    f"separate: differential swing {swing:.2f} of VDDR over "
                                    f"{START_CHECK_S * 1e9:.0f}..{SETTLE_S * 1e9:.0f} ns")
        cur = loopbench.end_state(v, state)
        try:
            rec = settle_reading(t, v, SETTLE_FROM_S if start and first else LEAD_S, span, band)
            break
        except measure.MeasureError as exc:
            if more == SETTLE_TRIES:
                raise OscBenchError(f"{tag} did not settle in band {band} at level {level} "
                                    f"after {SETTLE_TRIES} continuations: {exc}") from None
            s.say(f"{name} not settled ({exc}): continued")
    s.say(f"{tag}: level {level} band {band} settled at {rec['f_hz'] / 1e6:.2f} MHz after "
          f"{total * 1e9:.0f} ns (tail fit {rec['f_fit_hz'] / 1e6:.2f} MHz, the record "
          f"{100 * rec['fit_end_rel']:+.3f} % from it), VDDR {rec['vddr']:.4f} V against VCTRL "
          f"{rec['vctrl']:.4f} V")
    return {**rec, "end": cur, "swing": swing, "t_ns": total * 1e9}


def run_level(s: Setup, level: int, preset: dict, f_est: dict[int, float]) -> tuple[dict, dict]:
    """One level's deck, continuing `preset`: its bands in band_order(level), each segment sized
    by f_est (band -> Hz, `segment_estimates`). Returns the measured bands (measure_level) and
    the ring's state at the deck's end."""
    state = loopbench.state_nodes(s)
    sched, segs = band_schedule(band_order(level), f_est)
    t, v = _transient(s, f"osc_l{level}", level_body(s, level, sched, preset), segs[-1][2],
                      state)
    unsettled: dict[int, str] = {}
    out = measure_level(s, level, t, v, segs=segs, unsettled=unsettled)
    end = loopbench.end_state(v, state)
    for b, why in sorted(unsettled.items()):
        s.say(f"level {level} band {b} did not settle in the level deck ({why}); measured again "
              "in a deck of its own")
        out[b] = remeasure(s, level, b, end, f_est[b])
    return out, end


def remeasure(s: Setup, level: int, band: int, preset: dict, f_est: float) -> dict:
    """One band at one level in a deck of its own, continuing the level deck's end, with
    RETRY_STRETCH times the segment (at the band's estimate f_est): for a band whose segment in
    the level deck did not settle (the regulator re-settling after the band switch,
    docs/failures/18)."""
    sched = [(0.0, band)]
    t1 = LEAD_S + RETRY_STRETCH * SEGMENT_CYCLES / f_est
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


def measure_level(s: Setup, level: int, t, v, segs, unsettled: dict | None = None
                  ) -> dict[int, dict]:
    """Each segment's (band, t_start, t_stop) settled frequency, mean VDDR and VCTRL. A segment
    that does not settle goes into `unsettled` ({band: reason}) when that dict is given (to be
    measured again), else it fails the run."""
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


MAX_DECKS = 3                       # ngspice processes of one run at once, one thread each


def run(s: Setup) -> dict:
    """The decks: the DC table, the start (level 2), then the settle decks of levels 7 and 12
    side by side, each forking from the start's end, then the three level decks side by side.
    Returns {"curves": {band: (f_lo, f_mid, f_hi)}, "levels": per-level records, "figures":
    figures(curves), "start_swing", "settles": each start or settle deck's record,
    "stand_in_ma": the DC table's ring stand-in a level, "estimates": the segments' band
    estimates a level, "decks": each deck's simulated time, CPU and wall seconds, "wall_s"}."""
    w0 = time.monotonic()
    deck.prepare(s.run_dir, s.parents_dir)
    table, load = tuning_table(s)
    slow = loopbench.slow_nodes(s)
    first = LEVEL_ORDER[0]
    st = {first: settle(s, "osc_start", first, band_order(first)[0], None, table[first])}
    s.say(f"symmetric start (level {first}, band {band_order(first)[0]}, both halves equal at "
          f"the operating point): differential swing {st[first]['swing']:.2f} of VDDR over "
          f"{START_CHECK_S * 1e9:.0f}..{SETTLE_S * 1e9:.0f} ns")

    def fork(lv: int) -> dict:
        # the slow nodes take the new level's DC solution, the others the running ring's value
        # plus the table's change (bench loop's move_tuning)
        try:
            pre = loopbench.move_tuning(st[first]["end"], first, lv, table, slow)
        except loopbench.LoopBenchError as exc:
            raise OscBenchError(str(exc)) from None
        return settle(s, f"osc_settle_l{lv}", lv, band_order(lv)[0], pre)

    with ThreadPoolExecutor(max_workers=MAX_DECKS) as pool:
        jobs = {lv: pool.submit(fork, lv) for lv in LEVEL_ORDER[1:]}
        st.update({lv: job.result() for lv, job in jobs.items()})
        est = segment_estimates({lv: st[lv]["f_hz"] for lv in LEVEL_ORDER})
        jobs = {lv: pool.submit(run_level, s, lv, st[lv]["end"], est[lv]) for lv in LEVEL_ORDER}
        done = {lv: job.result() for lv, job in jobs.items()}
    per, settles = {}, {}
    for lv in LEVEL_ORDER:
        band = band_order(lv)[0]
        per[lv] = done[lv][0]
        settles[lv] = {key: st[lv][key] for key in ("f_hz", "f_fit_hz", "fit_end_rel", "tau_ns",
                                                    "t_ns", "swing")}
        # the band held from the start or settle deck is read there (settle_reading), not in the
        # level deck's first segment: at the release of its initial conditions VDDR dips by 0.2
        # to 0.6 mV for some 40 ns (tt -40 C, level 7: that segment read 343.09 MHz against
        # 343.78 settled), and that segment keeps the next band away from the release
        s.say(f"level {lv} band {band}: {per[lv][band]['f_hz'] / 1e6:.2f} MHz in the level "
              f"deck's first segment, {st[lv]['f_hz'] / 1e6:.2f} MHz settled: the latter is taken")
        per[lv][band] = {key: st[lv][key] for key in ("f_hz", "vddr", "vctrl", "windows")}
        r = per[lv]
        s.say(f"level {lv}: VCTRL {r[0]['vctrl']:.4f} V, VDDR {r[0]['vddr']:.4f} V (band 0) .. "
              f"{r[15]['vddr']:.4f} V (band 15); band 0 {r[0]['f_hz'] / 1e6:.1f} MHz, band 15 "
              f"{r[15]['f_hz'] / 1e6:.1f} MHz")
    curves = {b: tuple(per[lv][b]["f_hz"] for lv in LEVELS) for b in BANDS}
    cpu = sum(d["cpu_s"] for d in s.decks)
    wall = time.monotonic() - w0
    s.say(f"{len(s.decks)} decks, {sum(d['t_stop_ns'] for d in s.decks):.0f} ns simulated, "
          f"{cpu:.0f} s of simulator CPU, {wall:.0f} s of wall time")
    return {"curves": curves, "levels": per, "figures": figures(curves),
            "start_swing": settles[first]["swing"], "settles": settles,
            "stand_in_ma": load, "estimates": est, "decks": s.decks, "wall_s": wall}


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
