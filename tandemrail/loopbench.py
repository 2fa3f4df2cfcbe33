"""The closed-loop bench on transistors (bench loop).

One run at one corner and one reference frequency:

1. Calibration, on the whole mdll netlist (`calibrate`, `refine`): an open-loop deck (MODE = 0)
   holds DAC level 7 while the band steps 15, 10, 5, 0; a line through the four periods gives
   every band's frequency, and the band nearest 8 x fref is taken. Two static decks, each started
   from its own operating point, measure that band at level 7 and at level 3 or 11; the level for
   8 x fref is interpolated between them (and the neighbouring band is tried once where that level
   falls outside 2..12). Dithered rounds follow, with the modulator at the preset
   code and a zero step and realignment on: each measures the edge error at the multiplexer inputs
   (the ring's frequency error, and the difference between the reference and feedback paths
   through the multiplexer) and corrects the level; the last one's tuning-path voltages preset the
   closed loop. (The product's own band search counts DIV in the logic; this bench's calibration
   is the same search made by simulation at this corner.)
2. Closed loop (MODE = 1): every analog block as transistors, the digital filter (rtl/acc, dsm2,
   therm through rtl/dfilt) in ngspice's d_cosim on Icarus, kit buffers between the bridges and the
   analog inputs. The run starts from the calibrated band and DAC code with the loop's voltages
   preset; the divider is released at a time that leaves the ring out of phase with the reference,
   and the run lasts a fixed number of reference cycles.
3. Figures, as the limits file defines them: locked, spur_dbc, power_mw.

Every deck's models come from $SIGNOFF_HEADER and the leaf blocks from $SIGNOFF_NETLIST (or, in a
development run, from the caller); the parents (xro, bbpd, mdll) are included from circuits/.
"""
from __future__ import annotations

import json
import math
import re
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
STEPS_PER_RING_CYCLE = 50


class LoopBenchError(RuntimeError):
    """The bench could not produce its figures (a failed simulation or an unreadable result)."""


class DesignMiss(RuntimeError):
    """The design cannot reach the operating point (no band brackets 8 x fref): a measured miss."""


@dataclass
class Setup:
    header: Path                 # model header (signoff's $SIGNOFF_HEADER)
    netlist: Path                # leaf blocks (signoff's $SIGNOFF_NETLIST)
    run_dir: Path
    corner: str
    vdd: float
    fref_mhz: float
    k_step: int = 16             # integral step, accumulator counts a decision
    n_cycles: int = 104          # closed-loop length, reference cycles (the last 64 are measured)
    parents_dir: Path | None = None   # development runs only: parents from another folder
    extra_saves: list = field(default_factory=list)   # development runs only: more vectors
    log: list = field(default_factory=list)

    @property
    def fout(self) -> float:
        return N_DIV * self.fref_mhz * 1e6

    @property
    def tref(self) -> float:
        return 1e-6 / self.fref_mhz

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number', which signoff reads as figures."""
        line = f"loop: {text}"
        self.log.append(line)
        print(line, flush=True)


# ---------------------------------------------------------------------------------------------
# Deck pieces (tandemrail/deck.py holds those that every bench shares)

internal_nodes = deck.internal_nodes


def _deck(s: Setup, title: str, body: list[str], control: list[str]) -> str:
    return deck.deck(title, [s.header, s.netlist, s.run_dir / "kitcells.spice",
                             s.run_dir / "parents.spice"], body, control)


def _prepare(s: Setup) -> None:
    deck.prepare(s.run_dir, s.parents_dir)


# ---------------------------------------------------------------------------------------------
# Calibration

def _ring_freq(t: np.ndarray, vp: np.ndarray, vn: np.ndarray, t0: float, t1: float) -> float:
    edges = measure.crossings(t, vp - vn, 0.0, "rise")
    e = edges[(edges >= t0) & (edges <= t1)]
    if len(e) < 4:
        return float("nan")
    return (len(e) - 1) / (e[-1] - e[0])


def _open_loop(s: Setup, tag: str, bands: list[tuple[float, int]],
               levels: list[tuple[float, int]], t_stop: float, save_nodes: list[str],
               f_max: float):
    """An open-loop deck (MODE = 0): the band and DAC codes follow their schedules; the time step
    gives STEPS_PER_RING_CYCLE steps a cycle up to the ring frequency f_max. The static control
    inputs are bench sources on the blocks' digital inputs (a register's levels); the reference
    still comes through its kit buffer."""
    vdd = s.vdd
    body = deck.supplies(vdd) + deck.ref_source(vdd, s.fref_mhz * 1e6) + deck.loads()
    body += deck.driven("mode", "MODE", 0.0) + deck.driven("rstb", "RSTB", vdd)
    body += deck.driven("ldoen", "LDOEN", vdd) + deck.driven("biasen", "BIASEN", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(bands, k, vdd))
    for i in range(14):
        body += deck.driven(f"t{i}", f"T{i}", deck.levels_pwl(levels, i, vdd))
    body.append(deck.mdll_instance())
    body += deck.ring_kick()
    tmax = 1.0 / f_max / STEPS_PER_RING_CYCLE
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)"] + [f"v({n})" for n in save_nodes]
    raw = s.run_dir / f"{tag}.raw"
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(saves)]
    deck_path = s.run_dir / f"{tag}.sp"
    deck_path.write_text(_deck(s, f"loop bench: {tag}, open loop, {s.corner}", body, control))
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns)")
    spice.run(deck_path, s.run_dir, timeout_s=None)
    return rawfile.read(raw)


def tuning_nodes(s: Setup) -> list[str]:
    text = Path(s.netlist).read_text()
    nodes = ["xmdll.vctrl", "xmdll.vddr", "xmdll.idac", "xmdll.nbias"]
    for inst, cell in (("xlpf", "lpf"), ("xldo", "ldo")):
        nodes += [f"xmdll.{inst}.{n}" for n in internal_nodes(text, cell)]
    return nodes


SCAN_BANDS = [15, 10, 5, 0]     # scanned at SCAN_LEVEL; the period is near linear in the band code
SCAN_LEVEL = 7
F_SCAN_MAX = 1.25e9             # the scan's time step gives 50 steps a cycle up to this frequency
LEVEL_SPAN = 4                  # the second static level lies this far from SCAN_LEVEL
REFINE_CYCLES = 32              # each dithered round: reference cycles, the last 16 measured
REFINE_ROUNDS = 2               # at most; the second runs only if the first moved the level much
REFINE_AGAIN = 0.05             # DAC levels: a first correction larger than this is refined again


def _scan(s: Setup, nodes: list[str]) -> dict:
    """Deck calib_scan: the ring at SCAN_LEVEL while the band steps through SCAN_BANDS. A band
    switch settles in a few ring cycles; the regulator settles from the operating point in
    about 75 ns at tt, so the first window opens at 100 ns."""
    settle0, win_settle, win_meas = 100e-9, 20e-9, 40e-9
    t, bands, wins = settle0 - win_settle, [], []
    for b in SCAN_BANDS:
        bands.append((0.0 if not bands else t, b))
        wins.append((b, t + win_settle, t + win_settle + win_meas))
        t += win_settle + win_meas
    tvec, vec = _open_loop(s, "calib_scan", bands, [(0.0, SCAN_LEVEL)], t, nodes, F_SCAN_MAX)
    f = {b: _ring_freq(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"], t0, t1)
         for b, t0, t1 in wins}
    s.say("band scan at level %d: " % SCAN_LEVEL
          + ", ".join(f"band {b} {x / 1e6:.1f} MHz" for b, x in f.items()))
    fb = np.array([f[b] for b in SCAN_BANDS])
    if not np.all(np.isfinite(fb)):
        raise DesignMiss("the ring did not oscillate in every scanned band at DAC level "
                         f"{SCAN_LEVEL}")
    if not np.all(np.diff(fb) > 0):
        raise DesignMiss(f"the bands are not monotonic: {fb / 1e6} MHz")
    if fb.max() > F_SCAN_MAX:
        s.say(f"the fastest scanned band ran at {fb.max() / 1e6:.0f} MHz, above the scan's "
              f"{F_SCAN_MAX / 1e6:.0f} MHz of 50 steps a cycle: its point is coarse")
    period = np.polyfit(SCAN_BANDS, 1.0 / fb, 1)
    return {"f_scan": {str(b): x for b, x in f.items()},
            "f_band": {b: 1.0 / np.polyval(period, b) for b in range(16)}}


def _static_point(s: Setup, tag: str, band: int, level: int, nodes: list[str]) -> tuple:
    """One static deck: band and DAC level held from the operating point (so the post filter
    starts settled); the ring's frequency over 48 ns after 120 ns, and the tuning path's mean
    voltages over that window."""
    t0, t1 = 120e-9, 168e-9
    tvec, vec = _open_loop(s, tag, [(0.0, band)], [(0.0, level)], t1, nodes, 1.2 * s.fout)
    f = _ring_freq(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"], t0, t1)
    if not math.isfinite(f):
        raise DesignMiss(f"the ring did not oscillate in band {band} at DAC level {level}")
    if f > 1.2 * s.fout:
        s.say(f"band {band} level {level} ran at {f / 1e6:.1f} MHz, above the deck's 50 steps a "
              "cycle: the point is coarse")
    sel = (tvec >= t0) & (tvec <= t1)
    return f, {n: float(np.mean(vec[f"v({n})"][sel])) for n in nodes}


def calibrate(s: Setup) -> dict:
    """Band and DAC preset for 8 x fref at this corner.

    1. calib_scan: the band steps 15, 10, 5, 0 at level 7; the ring's period is close to linear in
       the band code (each band adds the same capacitance), so a line through the four periods
       gives every band's frequency at level 7, and the band nearest the target is taken.
    2. calib_static_<band>a and b: that band at level 7 and at level 3 or 11 (the side of the
       target), each deck started from its own operating point; the level for the target is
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
        fa, va = _static_point(s, f"calib_static_{band}a", band, SCAN_LEVEL, nodes)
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


def default_release(s: Setup) -> float:
    """The divider's and the filter's release before any alignment is known: mid-way between the
    second and third reference edges, which leaves room to move it by up to half a reference
    period either way."""
    return T_REF0 + 1.5 * s.tref


def _loop_deck(s: Setup, cal: dict, tag: str, mode: int, k_step: int, n_cycles: int,
               save_nodes: list[str], title: str, t_release: float | None = None):
    """The whole mdll with the digital filter in d_cosim; MODE = 1 closes the loop, MODE = 0 with
    k_step = 0 holds the modulator at the preset code with the ring free-running. RSTB (divider)
    and RSTN (filter) are released together at t_release."""
    from tandemrail import cosim

    vdd = s.vdd
    preset = int(round(cal["level"] * LEVEL_LSB))
    t_ref0 = T_REF0
    if t_release is None:
        t_release = default_release(s)
    t_stop = t_ref0 + n_cycles * s.tref
    body = deck.supplies(vdd) + deck.ref_source(vdd, s.fref_mhz * 1e6, t_ref0) + deck.loads()
    body += deck.driven("mode", "MODE", vdd if mode else 0.0)
    edge = 100e-12
    rel = f"pwl(0 0 {t_release:.6g} 0 {t_release + edge:.6g} {vdd})"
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
    tmax = 1.0 / s.fout / STEPS_PER_RING_CYCLE
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)", "v(xmdll.xro.refp)", "v(xmdll.xro.refn)",
             "v(refck)", "v(early)", "v(out)", "i(vsup)", "v(xmdll.vddr)", "v(xmdll.vctrl)",
             "v(xmdll.xro.sel)"]
    saves += [f"v({n})" for n in save_nodes]
    saves += [x for x in s.extra_saves if x not in saves]
    saves = list(dict.fromkeys(saves))
    raw = s.run_dir / f"{tag}.raw"
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(saves)]
    deck_path = s.run_dir / f"{tag}.sp"
    deck_path.write_text(_deck(s, title, body, control))
    s.say(f"running {tag}: {n_cycles} reference cycles, MODE {mode}, band {cal['band']}, "
          f"preset {preset} (level {cal['level']:.3f}), step {k_step}")
    spice.run(deck_path, s.run_dir, timeout_s=None)
    tvec, vec = rawfile.read(raw)
    codes, earlies = cos.read_trace(s.run_dir)
    return {"t": tvec, "v": vec, "codes": codes, "early": earlies, "t_release": t_release,
            "t_stop": t_stop}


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


def _mux_edges(t: np.ndarray, v: dict) -> tuple[np.ndarray, np.ndarray]:
    """Rising differential edges at the multiplexer inputs: (reference pair, ring feedback pair)."""
    ref = measure.crossings(t, v["v(xmdll.xro.refp)"] - v["v(xmdll.xro.refn)"], 0.0, "rise")
    fb = measure.crossings(t, v["v(xmdll.fbp)"] - v["v(xmdll.fbn)"], 0.0, "rise")
    return ref, fb


def _select_of(s: Setup, res: dict) -> dict:
    t, v = res["t"], res["v"]
    ref, fb = _mux_edges(t, v)
    return first_select(t, v["v(xmdll.xro.sel)"], fb, ref, res["t_release"], s.vdd, 1.0 / s.fout)


ALIGN_CYCLES = 4     # the alignment deck: reference cycles, enough for the first select pulse


def align(s: Setup, cal: dict) -> float:
    """The release time that puts the first select pulse on the ring edge nearest a reference
    edge. A short deck (MODE = 1, step 0, the preset of `cal`) releases at `default_release` and
    shows which ring edge the first pulse took; the release moves by that many ring periods. Every
    dithered round and the closed loop start the same way from the same preset, so the ring's
    phase at the release is the same in each to within a small fraction of a period (checked again
    in each round). Without it the first pulses can miss the reference edge by up to half a
    reference period, and the multiplexer then pulls the ring toward it by only a fraction of a
    period each cycle (up to about 30 cycles at 640 MHz)."""
    res = _loop_deck(s, cal, "calib_align", mode=1, k_step=0, n_cycles=ALIGN_CYCLES, save_nodes=[],
                     title=f"loop bench: calib_align, MODE 1, {s.corner}")
    sel = _select_of(s, res)
    t_rel = res["t_release"] + sel["shift"] * sel["period"]
    s.say(f"first select pulse: feedback - reference edge {sel['phase_error'] * 1e12:.0f} ps; "
          f"release moved by {sel['shift']} ring periods to {t_rel * 1e9:.3f} ns")
    return t_rel


def refine(s: Setup, cal: dict, nodes: list[str]) -> dict:
    """Calibration's last step: dithered rounds with realignment on (MODE = 1) and the modulator at
    the preset code with a zero step, so that the DAC's switching and the regulator see what they
    see in the loop (docs/failures/05). Each round runs REFINE_CYCLES reference cycles from the
    aligned release and measures the ring's feedback edge against the reference edge at the
    multiplexer inputs over the last 16; that edge error holds the ring's frequency error (its
    period error accumulated over N cycles) and the difference between the reference and feedback
    paths through the multiplexer. The level is corrected by error / (Tref x tuning slope); a
    second round runs when the first correction exceeds REFINE_AGAIN levels. The tuning path's
    voltages at the end of a round, moved by the static decks' volts per level for the corrected
    level, are the next run's preset."""
    out = dict(cal)
    out["rounds"] = []
    t_rel = align(s, out)
    dv = out["dv_per_level"]
    for r in range(REFINE_ROUNDS):
        res = _loop_deck(s, out, f"calib_dither{r}", mode=1, k_step=0, n_cycles=REFINE_CYCLES,
                         save_nodes=nodes, title=f"loop bench: calib_dither{r}, MODE 1, {s.corner}",
                         t_release=t_rel)
        sel = _select_of(s, res)
        t, v = res["t"], res["v"]
        t1 = res["t_stop"]
        t0 = t1 - 16 * s.tref
        win = (t >= t0) & (t <= t1)
        err = _edge_errors(s, t, v, t0, t1)
        e = float(np.mean(err))
        early = [x for x in res["early"][-16:] if x >= 0]
        # a late feedback edge (e > 0) means a slow ring: more level
        step = e / (s.tref * out["rel_slope_per_level"])
        level = out["level"] + step
        out["rounds"].append({"mode": 1, "level": out["level"], "edge_error_ps": e * 1e12,
                              "early_of_16": sum(early),
                              "first_select_error_ps": sel["phase_error"] * 1e12})
        s.say(f"dithered at level {out['level']:.3f} (first select {sel['phase_error'] * 1e12:.0f} "
              f"ps), realigned: feedback - reference edge {e * 1e12:.1f} ps over the last 16 "
              f"(early {sum(early)} of {len(early)}); level {level:.3f} next")
        if not 2.0 <= level <= 12.0:
            raise DesignMiss(f"8 x fref needs DAC level {level:.2f} in band {out['band']}, "
                             "outside the held range 2..12")
        out["level"] = float(level)
        out["preset_v"] = {n: float(np.mean(v[f"v({n})"][win])) + step * dv[n] for n in nodes}
        t_rel += sel["shift"] * sel["period"]
        if abs(step) <= REFINE_AGAIN:
            break
    out["t_release"] = t_rel
    (s.run_dir / "calibration.json").write_text(json.dumps(out, indent=1))
    return out


def _edge_errors(s: Setup, t, v, t0: float, t1: float) -> np.ndarray:
    """Feedback minus reference edge at the multiplexer inputs, for each reference edge in
    [t0, t1]: each reference edge paired with the nearest feedback edge."""
    ref, fb = _mux_edges(t, v)
    ref = ref[(ref >= t0) & (ref <= t1)]
    if len(ref) < 4 or len(fb) < 4:
        raise LoopBenchError("too few edges to measure the realigned edge error")
    return _paired_errors(ref, fb)


def _paired_errors(ref: np.ndarray, fb: np.ndarray) -> np.ndarray:
    """Each reference edge's nearest feedback edge, minus the reference edge (s)."""
    return np.array([fb[np.argmin(np.abs(fb - te))] - te for te in ref])


def closed_loop(s: Setup, cal: dict) -> dict:
    res = _loop_deck(s, cal, "closed_loop", mode=1, k_step=s.k_step, n_cycles=s.n_cycles,
                     save_nodes=[], title=f"loop bench: closed loop, {s.corner}, "
                                          f"fref {s.fref_mhz} MHz",
                     t_release=cal.get("t_release"))
    sel = _select_of(s, res)
    s.say(f"closed loop: the first select pulse met a phase error of "
          f"{sel['phase_error'] * 1e12:.0f} ps (feedback - reference edge)")
    return res


def figures(s: Setup, res: dict) -> dict:
    t, v = res["t"], res["v"]
    ref_edges, fb_edges = _mux_edges(t, v)
    ref_edges = ref_edges[ref_edges > res["t_release"] + s.tref]
    codes = np.asarray(res["codes"], dtype=float)
    early = np.asarray(res["early"], dtype=int)
    n = min(len(ref_edges), len(codes), len(early))
    if n < 96:
        raise LoopBenchError(f"only {n} reference cycles were recorded; 96 are needed")
    locked, sub = measure.lock_decision(ref_edges[-32:], fb_edges, early[-32:], codes[-32:],
                                        full_scale=float(1 << ACC_BITS))
    t_lo = ref_edges[-64]
    t_hi = ref_edges[-1]
    spur = measure.spur_dbc(t, v["v(out)"], s.fref_mhz * 1e6, s.fout, n_periods=64, t_end=t_hi)
    power = measure.power_mw(t, v["i(vsup)"], s.vdd, t_lo, t_hi)
    # the per-cycle trace for the lock-transient plot
    err = (_paired_errors(ref_edges, fb_edges) * 1e12).tolist()
    trace = {"fref_mhz": s.fref_mhz, "corner": s.corner,
             "ref_edges_s": ref_edges.tolist(), "edge_error_ps": err,
             "codes": codes.tolist(), "early": early.tolist(), "sub": sub}
    (s.run_dir / "trace.json").write_text(json.dumps(trace))
    return {"locked": int(locked), "spur_dbc": spur, "power_mw": power, "sub": sub}
