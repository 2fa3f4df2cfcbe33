"""The oscillator bench on transistors (bench osc): tuning curves of every band, range and overlap.

One run at one corner and temperature (signoff/mdll.limits.toml, rows range_low, range_high and
band_overlap): the whole mdll (bias, idac, lpf, ldo and xro, loaded as in the loop: outbuf, bbpd,
the DIVOUT load, REF running at 50 MHz through its kit buffer) with realignment off (MODE = 0) and
the DAC held at a static level through tandemrail.deck.driven.

1. A short deck from the plain DC operating point, where both halves of the ring sit at the same
   voltage: the cross-coupling must separate them (differential swing of FBP - FBN at least
   SWING_MIN of VDDR over its second half), or the run fails (`symmetric_start`).
2. For each of the levels 2, 7 and 12 one deck that starts from its own operating point with the
   loop bench's differential kick (deck.ring_kick), so that the tuning path (idac, lpf, ldo)
   begins settled at that level and the regulator's trim is not wound up by a ring parked at its
   metastable point, then steps the band code 0, 1, ..., 15 through deck.driven; each band's
   segment lasts SEGMENT_CYCLES periods of a generous frequency estimate.
3. In each segment the ring frequency comes from the differential rising edges of FBP - FBN by
   tandemrail.measure.settled_frequency: windows of WINDOW_CYCLES periods, settled once every later
   window agrees within SETTLE_TOL (a supply still moving or a band switch still ringing shows as a
   trend and is not measured). A segment that does not settle is measured again in a deck of its
   own (that band alone, from the kick's operating point, RETRY_STRETCH times as long); if it still
   does not settle, or if a segment's halves are not in antiphase, the run fails.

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
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import deck
from tandemrail import measure
from tandemrail import rawfile
from tandemrail import spice

LEVELS = (2, 7, 12)                 # f_lo, f_mid, f_hi (the limits file)
BANDS = tuple(range(16))
STEPS_PER_CYCLE = 25                # time steps a ring cycle at F_STEP (25-50 for frequency)
F_STEP = 1.0e9                      # the time step gives STEPS_PER_CYCLE a cycle up to this
                                    # frequency (the fastest band at level 12 ran at 874 MHz at
                                    # tt -40 C); slower bands get more steps a cycle, and a band
                                    # above it is named in the run's log
SETTLE0_S = 120e-9                  # before band 0: from the kick's operating point the ring
                                    # and the regulator settle in about 80 ns (tt 27 C, level 2);
                                    # the settle check below judges it at every point
SEGMENT_CYCLES = 10                 # a band's segment: this many periods of f_estimate(band)
F_EST0 = 0.8e9                      # estimate of band 0; the period grows about 9.6 % a band
F_EST_SLOPE = 0.096                 # code (band 15 / band 0 = 0.41 at tt 27 C)
WINDOW_CYCLES = 3                   # settle check: windows of this many periods ...
SETTLE_TOL = 5e-3                   # ... agreeing within 0.5 % of their mean (the 50 MHz
                                    # reference's activity ripples a 10 ns window's frequency by
                                    # about +-0.2 %)
MIN_WINDOWS = 2
SWING_MIN = 0.6                     # differential swing of FB, fraction of VDDR, both ways
RETRY_STRETCH = 3                   # a band measured again gets this many segments' length
START_LEVEL, START_BAND = 7, 7      # the symmetric-start deck's codes ...
START_S = 80e-9                     # ... and its length (judged over its second half)


class OscBenchError(RuntimeError):
    """The bench could not produce its figures (a failed simulation, an unsettled band, a ring
    that did not run differentially)."""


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

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number', which signoff reads as figures."""
        line = f"osc: {text}"
        self.log.append(line)
        print(line, flush=True)


def f_estimate(band: int) -> float:
    """A generous estimate of a band's frequency, used only to size its segment."""
    return F_EST0 / (1.0 + F_EST_SLOPE * band)


def band_schedule(bands=BANDS) -> tuple[list[tuple[float, int]], list[tuple[int, float, float]]]:
    """(schedule, segments): the band code's (start time, band) list for deck.bands_pwl and each
    band's measured segment (band, t_start, t_stop). Band b starts at the end of the previous
    segment (band 0 at t = 0, measured from SETTLE0_S)."""
    sched, segs = [], []
    t = SETTLE0_S
    for b in bands:
        sched.append((0.0 if not sched else t, b))
        t1 = t + SEGMENT_CYCLES / f_estimate(b)
        segs.append((b, t, t1))
        t = t1
    return sched, segs


def level_body(s: Setup, level: int, sched: list[tuple[float, int]], kick: bool = True
               ) -> list[str]:
    """The deck body of one level: supplies, REF through its kit buffer, the loads, every digital
    input through deck.driven (band bits stepping by sched), the mdll, and (kick) the loop
    bench's differential start (deck.ring_kick)."""
    vdd = s.vdd
    body = deck.supplies(vdd) + deck.ref_source(vdd, 50e6) + deck.loads()
    body += deck.static_inputs(vdd, band="pwl", level=level, mode=0)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(sched, k, vdd))
    body.append(deck.mdll_instance())
    if kick:
        body += deck.ring_kick()
    return body


SAVES = ["v(xmdll.fbp)", "v(xmdll.fbn)", "v(xmdll.vddr)", "v(xmdll.vctrl)"]


def _transient(s: Setup, tag: str, body: list[str], t_stop: float) -> tuple[np.ndarray, dict]:
    tmax = 1.0 / (F_STEP * STEPS_PER_CYCLE)
    raw = s.run_dir / f"{tag}.raw"
    control = ["option method=trap", "save " + " ".join(SAVES),
               f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}", f"write {raw} " + " ".join(SAVES)]
    text = deck.deck(f"osc bench: {tag}, corner {s.corner}",
                     [s.header, s.netlist, s.run_dir / "kitcells.spice", s.run_dir / "parents.spice"],
                     body, control)
    path = s.run_dir / f"{tag}.sp"
    path.write_text(text)
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns)")
    spice.run(path, s.run_dir, timeout_s=None)
    return rawfile.read(raw, SAVES)


def run_level(s: Setup, level: int) -> tuple[np.ndarray, dict]:
    """One level's deck: bands 0..15 stepped from a kicked operating point."""
    sched, segs = band_schedule()
    return _transient(s, f"osc_l{level}", level_body(s, level, sched), segs[-1][2])


def remeasure(s: Setup, level: int, band: int) -> dict:
    """One band at one level in a deck of its own, from the kick's operating point, with
    RETRY_STRETCH times the segment: for a band whose segment in the level deck did not settle
    (the regulator re-settling after the band switch, docs/failures/18)."""
    sched = [(0.0, band)]
    t1 = SETTLE0_S + RETRY_STRETCH * SEGMENT_CYCLES / f_estimate(band)
    t, v = _transient(s, f"osc_l{level}_b{band}", level_body(s, level, sched), t1)
    return measure_level(s, level, t, v, segs=[(band, SETTLE0_S, t1)])[band]


def symmetric_start(s: Setup) -> float:
    """A short deck from the plain DC operating point, where both halves of the ring sit at the
    same voltage (no .ic): the cross-coupling must take the ring into differential operation.
    Returns the differential swing (fraction of VDDR, see `differential`) over its second half;
    raises OscBenchError below SWING_MIN (the halves stayed together)."""
    body = level_body(s, START_LEVEL, [(0.0, START_BAND)], kick=False)
    t, v = _transient(s, "osc_start", body, START_S)
    sw = differential(t, v["v(xmdll.fbp)"], v["v(xmdll.fbn)"], v["v(xmdll.vddr)"],
                      START_S / 2, START_S)
    if sw < SWING_MIN:
        raise OscBenchError(f"from the symmetric start the ring's halves did not separate: "
                            f"differential swing {sw:.2f} of VDDR after {START_S / 2 * 1e9:.0f} ns")
    return sw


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
    return measure.settled_frequency(e, t0, WINDOW_CYCLES, SETTLE_TOL, MIN_WINDOWS)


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
    """All three levels: {"curves": {band: (f_lo, f_mid, f_hi)}, "levels": per-level records,
    "figures": figures(curves)}."""
    deck.prepare(s.run_dir, s.parents_dir)
    sw = symmetric_start(s)
    s.say(f"symmetric start (level {START_LEVEL}, band {START_BAND}, both halves equal at the "
          f"operating point): differential swing {sw:.2f} of VDDR over {START_S / 2 * 1e9:.0f}.."
          f"{START_S * 1e9:.0f} ns")
    per = {}
    for lv in LEVELS:
        t, v = run_level(s, lv)
        unsettled: dict[int, str] = {}
        per[lv] = measure_level(s, lv, t, v, unsettled=unsettled)
        for b, why in sorted(unsettled.items()):
            s.say(f"level {lv} band {b} did not settle in the level deck ({why}); measured again "
                  "in a deck of its own")
            per[lv][b] = remeasure(s, lv, b)
        r = per[lv]
        s.say(f"level {lv}: VCTRL {r[0]['vctrl']:.4f} V, VDDR {r[0]['vddr']:.4f} V (band 0) .. "
              f"{r[15]['vddr']:.4f} V (band 15); band 0 {r[0]['f_hz'] / 1e6:.1f} MHz, band 15 "
              f"{r[15]['f_hz'] / 1e6:.1f} MHz")
    curves = {b: tuple(per[lv][b]["f_hz"] for lv in LEVELS) for b in BANDS}
    return {"curves": curves, "levels": per, "figures": figures(curves), "start_swing": sw}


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
