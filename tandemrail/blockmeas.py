"""Block measurements on transistors that feed the phase-domain model (bench model).

Each function builds a small deck from the corner's model header and the leaf netlist (signoff's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST), runs it once with ngspice and returns plain numbers:

    ring_scan       the ring (xro's contents, flattened so that a ring node can be kicked) from an
                    ideal VDDR: frequency of several bands and VDDR values, its mean current
    ring_isf        one transient of the free-running ring with small charge kicks at one ring
                    node: the impulse sensitivity function (rad per coulomb) against the cycle's
                    phase, and the node voltages over one cycle (the bias points of .noise)
    stage_noise     .noise of one dcell held at the cycle's bias points: the current noise into
                    a ring node (A^2/Hz over frequency, flicker included) at each point
    tuning_path     bias, idac, lpf, ldo and fdac (at code 64) with a ring-like load on VDDR:
                    VDDR against the DAC level, .ac from VDD to VDDR (PSRR), from IOUT to VDDR
                    (the post filter) and from a current sunk from FB to VDDR (fdac's path),
                    .noise at VDDR; VDDR at three fine codes (fdac's step a code) and a code-step
                    transient
    direct_paths    xro free-running on a held VDDR with the detector and the output buffer as in
                    mdll, at two VDD values: the output buffer's and the reference path's delay
                    against VDD (the rail's paths to the output edge that bypass VDDR)

Nothing is cached: every call simulates. A failed simulation raises spice.SimulationError, an
unreadable result BlockMeasError.

Where VDDR comes from a bench source rather than from the regulator, and why:
- ring_scan, ring_bands (bench model steps 2, 2b): the ring's frequency and current against VDDR,
  the table's other axis; the VDDR of each DAC level is the tuning path's own (tuning_levels, with
  the ring's measured load), and the table joins the two. The scan steps VDDR and the band every
  few nanoseconds in one transient; on the regulator each step would wait out its settling (some
  100 ns to 0.4 mV, docs/runs/reg.md), tens of times the scan's CPU. What the regulator adds to the
  frequency at a level, its output impedance to the ring's own switching, was measured by an A/B
  at the 80 MHz operating bands at tt, ss and ff (docs/runs/model.md run 23): the ring with its
  taps on the tuning path ran within 0.07 % of the same ring on a source at its mean VDDR (the
  A/B's resolution), and that VDDR lay within 0.03 mV of the stand-in's. Bench osc and bench
  loop run the ring on the whole tuning path.
- ring_core, ring_isf (step 5): the ISF is the ring's phase response to a charge at its node; the
  regulator's noise and its supply transfer enter the model through the tuning path's own .noise
  and .ac (tuning_ac), which a regulated VDDR in this deck would count a second time (its devices
  are silent in transient in any case).
- stage_noise (step 6): .noise of one stage at held bias points, a small-signal analysis of the
  stage's devices alone; VDDR's own noise is tuning_ac's .noise, added in the model through the
  ring's supply gain.
- direct_paths (step 10): the rail's paths to the output edge that bypass VDDR; VDDR is held so
  that the path through the regulator (tuning_ac's supply transfer, which the sweep adds in its
  phase) is not counted twice.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tandemrail import deck
from tandemrail import measure
from tandemrail import rawfile
from tandemrail import refpath
from tandemrail import regbench
from tandemrail import spice

RING_NODES = ["MP", "MN", "D1P", "D1N", "D2P", "D2N", "OUTP", "OUTN", "FBP", "FBN"]


class BlockMeasError(RuntimeError):
    """A block measurement could not produce its numbers (a result missing or out of reason)."""


class Env(regbench.Setup):
    """Where a block measurement runs (bench reg's setup: models, leaf netlist, run folder,
    corner and supply), with this bench's progress prefix and its decks' includes."""

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number' (signoff reads those as figures)."""
        line = f"model: {text}"
        self.log.append(line)
        print(line, flush=True)

    def includes(self) -> list[Path]:
        return [Path(self.header), Path(self.netlist), self.run_dir / "kitcells.spice",
                self.run_dir / "parents.spice"]


def _prepare(env: Env) -> None:
    deck.prepare(env.run_dir, env.parents_dir)


def _run(env: Env, tag: str, title: str, body: list[str], control: list[str],
         klu: bool = True) -> Path:
    path = env.run_dir / f"{tag}.sp"
    path.write_text(deck.deck(title, env.includes(), body, control, klu=klu, xspice=False))
    spice.run(path, env.run_dir, timeout_s=None)
    return path


# ------------------------------------------------------------------------------------- ring

def flat_xro(parents_text: str, ports: dict[str, str]) -> list[str]:
    """The instances of the parent xro written at the top level: its ports mapped to the deck's
    nets by `ports` (every port must be mapped), its inner nets kept by name, so that a bench can
    reach a ring node (e.g. D2P) with a source."""
    lines = deck.subckt_body(parents_text, "xro")
    head = lines[0].split()
    names = [p for p in head[2:] if "=" not in p]
    missing = [p for p in names if p not in ports]
    if missing:
        raise BlockMeasError(f"xro ports not mapped: {missing}")
    out = []
    for ln in lines[1:-1]:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if not tok[0].lower().startswith("x"):
            raise BlockMeasError(f"xro holds a device, not only instances: {ln}")
        nets = [ports.get(n, n) for n in tok[1:-1]]
        out.append(" ".join([f"{tok[0]}_r", *nets, tok[-1]]))
    return out


# xro's ports at the top level of a ring deck: its own names, DIV as the bench's DIVOUT
XRO_PORTS = {p: p for p in ["VDD", "VDDR", "REF", "MODE", "RSTB", "B0", "B1", "B2", "B3", "FBP",
                            "FBN", "REFCK", "OUTP", "OUTN", "REFCKB", "REFP", "REFN"]}
XRO_PORTS.update({"VSS": "0", "DIV": "DIVOUT"})


def ring_body(env: Env, band: int | list[tuple[float, int]], vddr: float | str,
              fref_hz: float = 80e6) -> list[str]:
    """The ring as in the loop, from an ideal VDDR (a DC level or a PWL string): refbuf, mux, four
    dcells, ten banks, sel and div8 (xro's instances), MODE = 0 (free running), with the detector
    (bbpd) on FBP/FBN and the output buffer into 0.3 pF on OUTP/OUTN as their loads, DIV into the
    core's clkbuf_4, REF through the kit's clkbuf_2. band: a code, or a schedule of (time, code)."""
    vdd = env.vdd
    parents = (env.run_dir / "parents.spice").read_text()
    body = deck.supplies(vdd) + deck.ref_source(vdd, fref_hz) + deck.loads()
    body.append(f"vddr VDDR 0 {vddr if isinstance(vddr, str) else f'dc {vddr:.6g}'}")
    body += deck.driven("mode", "MODE", 0.0) + deck.driven("rstb", "RSTB", vdd)
    sched = band if isinstance(band, list) else [(0.0, int(band))]
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(sched, k, vdd))
    body += flat_xro(parents, XRO_PORTS)
    body.append("xpd_r VDD 0 REFCK FBP FBN EARLY REFCKB REFP REFN bbpd")
    body.append("xob_r VDD 0 OUTP OUT OUTN outbuf")
    body.append(".ic v(FBP)=0 v(FBN)=1.0")
    return body


def ring_core_lines(lines: list[str]) -> list[str]:
    """The ring's core among xro's flattened instances, chosen by the ring's nets (RING_NODES,
    xro's header): the mux, the dcells whose outputs are ring nodes, the banks on ring nodes.
    Raises BlockMeasError unless that is one mux, four dcells and ten banks."""
    ring = {n.lower() for n in RING_NODES}
    core, count = [], {"mux": 0, "dcell": 0, "bank": 0}
    for ln in lines:
        tok = ln.split()
        cell, nets = tok[-1].lower(), [n.lower() for n in tok[1:-1]]
        keep = (cell == "mux" or (cell == "dcell" and set(nets[-2:]) <= ring)
                or (cell == "bank" and nets[0] in ring))
        if keep:
            core.append(ln)
            count[cell] += 1
    if count != {"mux": 1, "dcell": 4, "bank": 10}:
        raise BlockMeasError(f"xro's ring core should be a mux, four dcells and ten banks on "
                             f"the ring's nets {RING_NODES}, found {count}")
    return core



def ring_core_body(env: Env, band: int | list[tuple[float, int]], vddr: float | str,
                   refn_v: float | None = None) -> list[str]:
    """The ring's core alone (mux, four dcells, ten banks) from an ideal VDDR (a DC level or a
    PWL string), MODE's select held at the feedback side (SEL = 0, SELB = 1.8 V through the
    bench's source resistance), the reference pair held static (REFP low, REFN at refn_v, by
    default VDDR's DC level): the deck for the ISF and the coarse band scan, small enough for 200
    steps a cycle over a hundred cycles. Without the taps (sel, div8, the detector, the output
    buffer) the core runs a few per cent faster than the ring in the loop: ring_scan(core=False)
    measures the ring with its taps, and the bench reports both. band: a code or a schedule."""
    vdd = env.vdd
    parents = (env.run_dir / "parents.spice").read_text()
    core = ring_core_lines(flat_xro(parents, XRO_PORTS))
    if refn_v is None:
        if isinstance(vddr, str):
            raise BlockMeasError("a PWL VDDR needs refn_v for the static reference pair")
        refn_v = vddr
    body = [f"vddr VDDR 0 {vddr if isinstance(vddr, str) else f'dc {vddr:.6g}'}"]
    body += deck.driven("sel", "SEL", 0.0) + deck.driven("selb", "SELB", vdd)
    body += deck.driven("refp", "REFP", 0.0) + deck.driven("refn", "REFN", refn_v)
    sched = band if isinstance(band, list) else [(0.0, int(band))]
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(sched, k, vdd))
    body += core
    body.append(".ic v(FBP)=0 v(FBN)=1.0")
    return body


STEPS_FREQ = 50          # time steps a ring cycle for a frequency (shared/known.md)
STEPS_JITTER = 200       # and for the ISF (a jitter figure)


F_FLOOR_HZ = 300e6       # band 0's floor for the scan's window lengths (band b: / (1 + 0.15 b))


@dataclass
class RingScan:
    bands: list[int]
    vddr: list[float]
    f_hz: np.ndarray          # (len(bands), len(vddr))
    i_a: np.ndarray           # mean current from VDDR, same shape


def ring_scan(env: Env, bands: list[int], vddr: list[float], fref_hz: float,
              settle_s: float = 3e-9, meas_cycles: float = 4.0, f_max: float = 1.3e9,
              f_floor: dict[int, float] | None = None, core: bool = False,
              tag: str = "ring_scan") -> RingScan:
    """One transient of the ring with its taps (ring_body) from an ideal VDDR, stepping through
    every (band, VDDR) pair: each pair holds settle_s, then its frequency (differential FBP - FBN
    crossings) and mean current are read (regbench.ring_staircase) over meas_cycles of a floor
    frequency for the band, F_FLOOR_HZ / (1 + 0.15 b): below the ring's slowest corner (ff at
    -40 C, VDDR 0.996 V: band 0 at 355 MHz, band 5 at 250 MHz in this bench's ff runs), so that
    every window holds four edges; f_floor (band -> Hz) gives a band's floor instead where an
    earlier scan knows it. A window with fewer edges raises BlockMeasError. core: the ring's core
    alone (ring_core_body), about four times faster to simulate, a few per cent fast."""
    edge = 0.2e-9
    t = 0.0
    v_pts, b_sched, windows = [], [], []
    first = True
    for b in bands:
        for v in vddr:
            if first:
                v_pts.append((0.0, v))
                b_sched.append((0.0, b))
                t = 6e-9                    # the start from .ic takes a few cycles more
                first = False
            else:
                v_pts += [(t, v_pts[-1][1]), (t + edge, v)]
                b_sched.append((t, b))
            floor = (f_floor or {}).get(b, F_FLOOR_HZ / (1.0 + 0.15 * b))
            meas_s = meas_cycles / floor
            windows.append((t + settle_s, t + settle_s + meas_s))
            t += settle_s + meas_s
    v_pts.append((t, v_pts[-1][1]))
    pwl = "pwl(" + " ".join(f"{a:.6g} {x:.5g}" for a, x in v_pts) + ")"
    if core:
        body = ring_core_body(env, b_sched, pwl, refn_v=max(vddr))
    else:
        body = ring_body(env, b_sched, pwl, fref_hz)
    raw = env.run_dir / f"{tag}.raw"
    tmax = 1.0 / f_max / STEPS_FREQ
    saves = ["v(FBP)", "v(FBN)", "i(vddr)"]
    stop = deck.stop_time(t)
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {stop} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(saves)]
    env.say(f"running {tag}: bands {bands} at VDDR {', '.join(f'{v:.3f}' for v in vddr)} V")
    _run(env, tag, f"model bench: ring scan, {env.corner}", body, control)
    tt, vec = rawfile.read(raw, [s.lower() for s in saves], t_stop=float(stop))
    try:
        f, i = regbench.ring_staircase(tt, vec["v(fbp)"], vec["v(fbn)"], -vec["i(vddr)"],
                                       windows)
    except (regbench.RegBenchError, measure.MeasureError) as exc:
        raise BlockMeasError(f"{tag}: {exc}") from exc
    shape = (len(bands), len(vddr))
    dead = [(b, v) for (b, v), x in zip([(b, v) for b in bands for v in vddr], f) if not x > 0]
    if dead:
        raise BlockMeasError(f"{tag}: the ring made fewer than four edges in its window at "
                             + ", ".join(f"band {b} VDDR {v:.3f} V" for b, v in dead))
    return RingScan(list(bands), list(vddr), np.asarray(f).reshape(shape),
                    np.asarray(i).reshape(shape))


GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0


@dataclass
class Isf:
    f0_hz: float              # the core's free-running frequency
    phase: np.ndarray         # kick phases, 0..1 of a cycle after the reference edge (sorted)
    gamma_q: np.ndarray       # phase shift per charge at those phases, rad/C
    dq_c: float               # the kick's charge
    bias_phase: np.ndarray    # phases of the bias points (M, evenly over one cycle)
    bias_v: dict              # node -> (M,) voltages at those phases (one unkicked cycle)
    vddr: float
    band: int
    edge_slope: float         # d(FBP - FBN)/dt at its rising zero crossing, V/s
    edge_vcm: float           # FBP's voltage at that crossing (the detector's input level)


ISF_KICKS = 30
ISF_GAP_CYCLES = 4            # whole ring cycles between kicks (plus a golden-ratio fraction)
ISF_RUNIN_CYCLES = 10          # unkicked cycles first: start-up and the reference period
ISF_CHARGE_C = 2e-15          # 2 fC: a few % of the node's swing charge (tens of fC)
ISF_PULSE_S = 10e-12
ISF_NODE = "D2P"              # the kicked node: d2's OUTP
ISF_EDGE = ("FBP", "FBN")     # edges read on the feedback pair
BIAS_POINTS = 32
BIAS_NODES = ["D1P", "D1N", "D2P", "D2N"]   # d2's inputs and outputs


def _fit_gamma(phase, gamma, harmonics: int = 6):
    """Least-squares Fourier series of the ISF samples; returns a function of the phase (0..1)."""
    x = 2 * np.pi * np.asarray(phase)
    cols = [np.ones_like(x)]
    for h in range(1, harmonics + 1):
        cols += [np.cos(h * x), np.sin(h * x)]
    a = np.vstack(cols).T
    coef, *_ = np.linalg.lstsq(a, np.asarray(gamma), rcond=None)

    def fn(p):
        xp = 2 * np.pi * np.asarray(p, dtype=float)
        out = coef[0] * np.ones_like(xp)
        for h in range(1, harmonics + 1):
            out = out + coef[2 * h - 1] * np.cos(h * xp) + coef[2 * h] * np.sin(h * xp)
        return out
    return fn


def isf_from_edges(edges, kick_times, dq: float, runin_cycles: int = ISF_RUNIN_CYCLES):
    """Phase shift per charge of each kick, from the ring's rising edges (s) of one transient.

    Around each kick the ring's unkicked period is taken locally (it still drifts by a few
    hundredths of a ps a cycle after the start): T_loc is the mean period of the two edges before
    the kick and of the 2nd to 4th edges after it. With t_a the last edge before the kick, the
    edges 2 to 4 after it are late by dt = mean(t_n - (t_a + n T_loc)), so the kick moved the
    phase by -2 pi dt / T_loc. The kick's phase is (t_kick - t_a) / T_loc in 0..1 (0: the feedback
    pair's rising crossing). Returns (T0 of the unkicked run-in's last half, phases, gamma in rad/C)."""
    e = np.asarray(edges, dtype=float)
    k = np.asarray(kick_times, dtype=float)
    if e.size < runin_cycles + 4 or k.size < 4:
        raise BlockMeasError(f"the ISF transient has {e.size} edges and {k.size} kicks")
    runin = e[e < k[0]]
    if runin.size < runin_cycles // 2 + 2:
        raise BlockMeasError("too few unkicked edges before the first kick")
    half = runin[runin.size // 2:]
    t0 = (half[-1] - half[0]) / (half.size - 1)
    phases, gam = [], []
    for j, tk in enumerate(k):
        before = e[e < tk]
        after = e[e > tk]
        nxt = k[j + 1] if j + 1 < k.size else np.inf
        if before.size < 2 or after.size < 4:
            raise BlockMeasError(f"kick {j}: too few edges around it")
        t_a = before[-1]
        post = after[1:4]                           # the 2nd to 4th edges after the kick
        if post[-1] >= nxt:
            raise BlockMeasError(f"kick {j}: the next kick comes before its edges settle")
        t_loc = float(np.mean([before[-1] - before[-2], *np.diff(post)]))
        n = np.arange(2, 5)
        dt = float(np.mean(post - (t_a + n * t_loc)))
        phases.append((tk - t_a) / t_loc)
        gam.append(-2.0 * np.pi * dt / t_loc / dq)
    order = np.argsort(phases)
    return t0, np.asarray(phases)[order], np.asarray(gam)[order]


def core_frequency(env: Env, band: int, vddr: float, f_est_hz: float, cycles: int = 24,
                   tag: str = "ring_core") -> float:
    """The core's free-running frequency (ring_core_body), over the last half of `cycles` cycles
    at 50 steps a cycle: the period that spaces the ISF's kicks."""
    t_stop = cycles / f_est_hz
    tmax = 1.0 / f_est_hz / STEPS_FREQ
    raw = env.run_dir / f"{tag}.raw"
    stop = deck.stop_time(t_stop)
    control = ["save v(FBP) v(FBN)", f"tran {tmax:.4g} {stop} 0 {tmax:.4g}",
               f"write {raw} v(FBP) v(FBN)"]
    _run(env, tag, f"model bench: the ring core's period, {env.corner}",
         ring_core_body(env, band, vddr), control)
    t, v = rawfile.read(raw, ["v(fbp)", "v(fbn)"], t_stop=float(stop))
    try:
        e = measure.crossings(t, v["v(fbp)"] - v["v(fbn)"], 0.0, "rise", hysteresis=0.05)
    except measure.MeasureError as exc:
        raise BlockMeasError(f"{tag}: {exc}") from exc
    e = e[e > t_stop / 2]
    if e.size < 4:
        raise BlockMeasError(f"{tag}: the core made {e.size} edges in its last half")
    return float((e.size - 1) / (e[-1] - e[0]))


def ring_isf(env: Env, band: int, vddr: float, f_est_hz: float, tag: str = "ring_isf") -> Isf:
    """One transient of the free-running core (ring_core_body) with ISF_KICKS charge kicks of
    ISF_CHARGE_C into ISF_NODE, spaced ISF_GAP_CYCLES + a golden-ratio fraction of a cycle so
    that their phases cover the cycle; 200 steps a cycle. The unkicked run-in's last cycle gives the bias
    points (BIAS_NODES at BIAS_POINTS phases)."""
    t_est = 1.0 / core_frequency(env, band, vddr, f_est_hz, tag=f"{tag}_pre")
    t_k0 = (ISF_RUNIN_CYCLES + 0.3) * t_est
    kicks = [t_k0 + j * (ISF_GAP_CYCLES + GOLDEN) * t_est for j in range(ISF_KICKS)]
    t_stop = kicks[-1] + (ISF_GAP_CYCLES + 1) * t_est
    amp = ISF_CHARGE_C / ISF_PULSE_S
    rise = 1e-12
    pts = ["0 0"]
    for tk in kicks:
        a, b = tk - ISF_PULSE_S / 2, tk + ISF_PULSE_S / 2
        pts += [f"{a - rise:.6e} 0", f"{a:.6e} {amp:.6g}", f"{b:.6e} {amp:.6g}",
                f"{b + rise:.6e} 0"]
    body = ring_core_body(env, band, vddr)
    body.append(f"ikick 0 {ISF_NODE} pwl({' '.join(pts)})")
    dq = amp * (ISF_PULSE_S + rise)                 # the trapezoid's charge
    tmax = t_est / STEPS_JITTER
    saves = [f"v({n})" for n in sorted(set(ISF_EDGE) | set(BIAS_NODES))]
    raw = env.run_dir / f"{tag}.raw"
    stop = deck.stop_time(t_stop)
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {stop} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(saves)]
    env.say(f"running {tag}: {ISF_KICKS} kicks of {ISF_CHARGE_C * 1e15:.1f} fC into "
            f"{ISF_NODE}, band {band}, VDDR {vddr:.3f} V")
    _run(env, tag, f"model bench: ISF of the ring core, {env.corner}", body, control)
    t, v = rawfile.read(raw, [s.lower() for s in saves], t_stop=float(stop))
    try:
        edges = measure.crossings(t, v[f"v({ISF_EDGE[0].lower()})"]
                                  - v[f"v({ISF_EDGE[1].lower()})"], 0.0, "rise",
                                  hysteresis=0.05)
    except measure.MeasureError as exc:
        raise BlockMeasError(f"{tag}: {exc}") from exc
    t0, ph, gam = isf_from_edges(edges, kicks, dq)
    # bias points: the unkicked run-in's last whole cycle, from its last rising edge before the first kick
    runin = edges[edges < kicks[0]]
    ta = runin[-2] if runin[-1] + t0 > kicks[0] else runin[-1]
    bp = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {n: np.interp(ta + bp * t0, t, v[f"v({n.lower()})"]) for n in BIAS_NODES}
    vdiff = v[f"v({ISF_EDGE[0].lower()})"] - v[f"v({ISF_EDGE[1].lower()})"]
    i = int(np.searchsorted(t, ta))
    slope = float((vdiff[i] - vdiff[i - 1]) / (t[i] - t[i - 1]))
    vcm = float(np.interp(ta, t, v[f"v({ISF_EDGE[0].lower()})"]))
    if not slope > 0:
        raise BlockMeasError(f"{tag}: the feedback pair's rising crossing has slope {slope}")
    return Isf(1.0 / t0, ph, gam, dq, bp, bias, vddr, band, slope, vcm)


NOISE_F = (1e3, 1e10, 10)      # .noise from 1 kHz to 10 GHz, points a decade


@dataclass
class StageNoise:
    f_hz: np.ndarray           # (F,)
    s_a2: np.ndarray           # (M, F): current noise into the node at each bias point, A^2/Hz


def stage_noise(env: Env, isf: Isf, tag: str = "stage_noise") -> StageNoise:
    """.noise of one dcell (d2) with its inputs (D1P, D1N) and outputs (D2P, D2N) held by bench
    sources at each of the cycle's bias points, and its bank (the band's bits) on OUTP: the noise
    current into the source that holds OUTP, read through a noiseless current-controlled voltage
    source of 1 ohm, is the current noise of every device on the ISF's node at that instant of the
    cycle (flicker included). Sparse solver: KLU breaks .noise (shared/known.md)."""
    vdd = env.vdd
    bv = isf.bias_v
    m = len(isf.bias_phase)
    body = [f"vddr VDDR 0 dc {isf.vddr:.6g}",
            f"vinp INP 0 dc {bv['D1P'][0]:.6g} ac 1", f"vinn INN 0 dc {bv['D1N'][0]:.6g}",
            f"vop OUTP 0 dc {bv['D2P'][0]:.6g}", f"von OUTN 0 dc {bv['D2N'][0]:.6g}",
            "hsense nsense 0 vop 1",
            "xst VDDR 0 INP INN OUTP OUTN dcell",
            "xbk OUTP 0 B0 B1 B2 B3 bank"]
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", vdd if (isf.band >> k) & 1 else 0.0)
    f1, f2, ppd = NOISE_F
    control = []
    for j in range(m):
        for src, node in (("vinp", "D1P"), ("vinn", "D1N"), ("vop", "D2P"), ("von", "D2N")):
            control.append(f"alter {src} dc = {bv[node][j]:.6g}")
        control.append(f"noise v(nsense) vinp dec {ppd} {f1:g} {f2:g}")
    out = env.run_dir / f"{tag}.txt"
    control.append(f"wrdata {out} " + " ".join(f"noise{2 * j + 1}.onoise_spectrum"
                                               for j in range(m)))
    env.say(f"running {tag}: .noise of one stage at {m} bias points")
    _run(env, tag, f"model bench: stage noise at the cycle's bias points, {env.corner}", body,
         control, klu=False)
    try:
        data = np.loadtxt(out)
    except (OSError, ValueError) as exc:
        raise BlockMeasError(f"{tag}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != 2 * m:
        raise BlockMeasError(f"{tag}: {out} holds shape {data.shape}, not (F, {2 * m})")
    f = data[:, 0]
    s = data[:, 1::2].T ** 2                      # ngspice writes the spectrum in A / sqrt(Hz)
    if not np.isfinite(s).all() or (s <= 0).any():
        raise BlockMeasError(f"{tag}: the noise spectra hold values that are not positive")
    return StageNoise(f, s)


# ------------------------------------------------------------------------------ tuning path

def read_op_values(path: Path, n: int, what: str) -> list[float]:
    """The n values of one operating point that ngspice's wrdata wrote (each vector as a pair of
    columns: a scale and the value); raises BlockMeasError on a missing or garbled file."""
    try:
        row = np.loadtxt(path).ravel()
    except (OSError, ValueError) as exc:
        raise BlockMeasError(f"{what}: {exc}") from exc
    if row.size != 2 * n or not np.isfinite(row).all():
        raise BlockMeasError(f"{what}: garbled operating point {row} (expected {n} values)")
    return [float(x) for x in row[1::2]]


FINE_MID = 64                # the fine path's zero: fdac's code with the loop off
FINE_BITS = 7


def fine_bit(code: int, k: int) -> bool:
    """Bit k of a fine code (F0 the LSB, F6 the MSB); raises BlockMeasError off 0..127."""
    if not 0 <= int(code) < 1 << FINE_BITS:
        raise BlockMeasError(f"fine code {code} is not one of 0..{(1 << FINE_BITS) - 1}")
    return bool((int(code) >> k) & 1)


def fdac_lines(vdd: float, code: int | list[tuple[float, int]] = FINE_MID) -> list[str]:
    """fdac as in mdll, its current IFB sunk from the regulator's feedback node FB, its inputs
    F0..F6 held at a code (default 64, the fine path's zero: F6 high, the rest low) or stepped by
    a schedule of (time, code), through the bench's drivers (deck.driven, as every other logic
    input of the IP)."""
    sched = code if isinstance(code, list) else [(0.0, int(code))]
    for _, c in sched:
        fine_bit(c, 0)
    body = []
    for k in range(FINE_BITS):
        if len(sched) == 1:
            val: float | str = vdd if fine_bit(sched[0][1], k) else 0.0
        else:
            val = deck.schedule_pwl(sched, lambda c, k=k: fine_bit(c, k), vdd)
        body += deck.driven(f"f{k}", f"F{k}", val)
    f = " ".join(f"F{k}" for k in range(FINE_BITS))
    return body + [f"xfdac VDD 0 NBIAS {f} FB fdac"]


def has_fdac(netlist: Path) -> bool:
    """True when the leaf netlist defines fdac (`.subckt fdac ...`)."""
    try:
        text = Path(netlist).read_text()
    except OSError as exc:
        raise BlockMeasError(f"the leaf netlist {netlist}: {exc}") from exc
    return re.search(r"^\s*\.subckt\s+fdac\b", text, re.I | re.M) is not None


def tuning_body(env: Env, level: int, load: list[str], ldoen: float | str | None = None,
                fine: int | list[tuple[float, int]] = FINE_MID) -> list[str]:
    """bias, idac, lpf, ldo and fdac wired as in mdll (the idac's dump on a node of its own,
    fdac's current from the regulator's feedback node FB), the DAC held at a level and fdac at
    the fine code `fine` (default 64, the fine path's zero; or a schedule, `fdac_lines`) through
    the bench's drivers, and the ring's equivalent `load` on VDDR (regbench.ring_load_lines).
    IDAC is the DAC's output net, VCTRL the post filter's, FB the regulator's feedback node."""
    vdd = env.vdd
    body = deck.supplies(vdd)
    body += deck.driven("biasen", "BIASEN", vdd)
    body += deck.driven("ldoen", "LDOEN", vdd if ldoen is None else ldoen)
    for i in range(14):
        body += deck.driven(f"t{i}", f"T{i}", vdd if level > i else 0.0)
    t = " ".join(f"T{i}" for i in range(14))
    body += ["xbias VDD 0 BIASEN NBIAS bias",
             f"xidac VDD 0 NBIAS {t} IDAC idac",
             "xlpf VDD 0 IDAC VCTRL lpf",
             "xldo VDD 0 NBIAS VCTRL LDOEN VDDR FB ldo"]
    body += fdac_lines(vdd, fine)
    return body + load


def tuning_levels(env: Env, levels: list[int], load: list[str], tag: str = "tuning_dc"
                  ) -> dict[int, tuple[float, float]]:
    """VCTRL and VDDR at each DAC level (an operating point each, the thermometer inputs moved
    with alter), the ring's equivalent on VDDR. Returns level -> (vctrl, vddr)."""
    vdd = env.vdd
    control, files = [], {}
    for lv in levels:
        for i in range(14):
            control.append(f"alter v_t{i} dc = {vdd if lv > i else 0.0:.4g}")
        files[lv] = env.run_dir / f"{tag}_{lv}.txt"
        control += ["op", f"wrdata {files[lv]} v(VCTRL) v(VDDR)"]
    _run(env, tag, f"model bench: tuning path at DAC levels {levels}, {env.corner}",
         tuning_body(env, levels[0], load), control)
    out = {}
    for lv, p in files.items():
        vctrl, vddr = read_op_values(p, 2, f"{tag}, level {lv}")
        out[lv] = (vctrl, vddr)
    return out


@dataclass
class TuningAc:
    f_hz: np.ndarray
    supply: np.ndarray         # v(VDDR) / v(VDD) (complex): the tuning path's supply transfer
    iout: np.ndarray           # v(VDDR) / i(into IDAC), V/A (complex): DAC current to ring supply
    noise_f_hz: np.ndarray
    noise_v2: np.ndarray       # VDDR's noise, V^2/Hz (every device of bias, idac, lpf, ldo, fdac)
    fb: np.ndarray | None = None   # v(VDDR) / i(sunk from FB), V/A (complex): fdac's current
                                   # into the regulator's feedback node to the ring supply


TUNE_AC = (1e3, 1e9, 20)


def tuning_ac(env: Env, level: int, load: list[str], tag: str = "tuning_ac") -> TuningAc:
    """At one DAC level, fdac at code 64: .ac from the rail's source (VDD after its 1 ohm as the
    reference) to VDDR; .ac from a current injected into the DAC's output net IDAC to VDDR; .ac
    from a current sunk from FB (beside fdac's own, as fdac sinks it) to VDDR; .noise at VDDR
    (Sparse solver)."""
    body = tuning_body(env, level, load)
    body = [ln + " ac 0" if ln.startswith("vsup ") else ln for ln in body]
    body.append("iinj 0 IDAC dc 0 ac 0")
    body.append("iinjf FB 0 dc 0 ac 0")
    f1, f2, ppd = TUNE_AC
    raw_s = env.run_dir / f"{tag}_supply.raw"
    raw_i = env.run_dir / f"{tag}_iout.raw"
    raw_f = env.run_dir / f"{tag}_fb.raw"
    nfile = env.run_dir / f"{tag}_noise.txt"
    # the noise first: its spectrum is then plot noise1 (a later one is numbered otherwise)
    control = ["alter @vsup[acmag] = 1",
               f"noise v(VDDR) vsup dec {NOISE_F[2]} {f1:g} {f2:g}",
               f"wrdata {nfile} noise1.onoise_spectrum",
               f"ac dec {ppd} {f1:g} {f2:g}",
               f"write {raw_s} v(VDDR) v(VDD)",
               "alter @vsup[acmag] = 0", "alter @iinj[acmag] = 1",
               f"ac dec {ppd} {f1:g} {f2:g}", f"write {raw_i} v(VDDR)",
               "alter @iinj[acmag] = 0", "alter @iinjf[acmag] = 1",
               f"ac dec {ppd} {f1:g} {f2:g}", f"write {raw_f} v(VDDR)"]
    env.say(f"running {tag}: supply, DAC and fine-DAC transfers to VDDR, VDDR's noise, "
            f"level {level}")
    _run(env, tag, f"model bench: tuning path .ac and .noise, {env.corner}", body, control,
         klu=False)
    try:
        f, vs = rawfile.read_raw(raw_s, ["v(vddr)", "v(vdd)"], "ac")
        f_i, vi = rawfile.read_raw(raw_i, ["v(vddr)"], "ac")
        f_f, vf = rawfile.read_raw(raw_f, ["v(vddr)"], "ac")
        nd = np.loadtxt(nfile)
    except (rawfile.RawFileError, OSError, ValueError) as exc:
        raise BlockMeasError(f"{tag}: {exc}") from exc
    sup = vs["v(vddr)"] / vs["v(vdd)"]
    if nd.ndim != 2 or nd.shape[1] < 2 or not np.isfinite(nd).all():
        raise BlockMeasError(f"{tag}: garbled noise spectrum in {nfile}")
    if not (np.isfinite(sup).all() and np.isfinite(vi["v(vddr)"]).all()
            and np.isfinite(vf["v(vddr)"]).all()):
        raise BlockMeasError(f"{tag}: an AC transfer is not finite")
    if f_i.shape != f.shape or f_f.shape != f.shape:
        raise BlockMeasError(f"{tag}: the three .ac sweeps have different frequency grids")
    if not vf["v(vddr)"][0].real > 0:
        raise BlockMeasError(f"{tag}: a current sunk from FB does not raise VDDR "
                             f"({vf['v(vddr)'][0]:.4g} V/A at {f[0].real:g} Hz)")
    return TuningAc(f.real, sup, vi["v(vddr)"], nd[:, 0], nd[:, 1] ** 2, vf["v(vddr)"])


FINE_STEP_CODES = (56, 64, 72)     # the operating points of fdac's step a code: 64 +- 8 codes


def fine_step_dc(env: Env, level: int, load: list[str], codes=FINE_STEP_CODES,
                 tag: str = "fine_dc") -> dict[int, float]:
    """VDDR at fdac codes `codes` (an operating point each, F0..F6 moved with alter), the DAC at
    `level` and the ring's equivalent on VDDR. Returns code -> VDDR (V)."""
    vdd = env.vdd
    control, files = [], {}
    for c in codes:
        for k in range(FINE_BITS):
            control.append(f"alter v_f{k} dc = {vdd if fine_bit(c, k) else 0.0:.4g}")
        files[c] = env.run_dir / f"{tag}_{c}.txt"
        control += ["op", f"wrdata {files[c]} v(VDDR) v(FB)"]
    env.say(f"running {tag}: VDDR at fine codes {list(codes)}, level {level}")
    _run(env, tag, f"model bench: fdac's step a code at level {level}, {env.corner}",
         tuning_body(env, level, load, fine=int(codes[0])), control)
    return {c: read_op_values(p, 2, f"{tag}, code {c}")[0] for c, p in files.items()}


def fine_volts_per_code(vddr_at: dict[int, float]) -> float:
    """dVDDR / dcode (V a code) by a least-squares line through (code, VDDR) pairs; raises
    BlockMeasError unless VDDR rises with the code (fdac's interface: a larger code sinks more
    current from FB)."""
    c = np.array(sorted(vddr_at), dtype=float)
    v = np.array([vddr_at[int(x)] for x in c])
    if c.size < 2 or not np.isfinite(v).all():
        raise BlockMeasError(f"fdac's step: two or more finite points needed, not {vddr_at}")
    slope = float(np.polyfit(c, v, 1)[0])
    if not slope > 0:
        raise BlockMeasError(f"fdac's step: VDDR does not rise with the fine code "
                             f"({slope * 1e6:.3f} uV a code)")
    return slope


FINE_TRAN_CODES = (64, 72)         # the code-step transient: 64 -> 72 at FINE_TRAN_T0
FINE_TRAN_T0 = 200e-9
FINE_TRAN_LEN = 800e-9             # after the step
FINE_TRAN_STEP = 0.5e-9


def fine_step_tran(env: Env, level: int, load: list[str], codes=FINE_TRAN_CODES,
                   tag: str = "fine_tran") -> tuple[np.ndarray, np.ndarray]:
    """One transient from the operating point at codes[0]: fdac's inputs step to codes[1] at
    FINE_TRAN_T0 (through the drivers' edges), VDDR over FINE_TRAN_LEN after it at a
    FINE_TRAN_STEP maximum step (trap). Returns (t - FINE_TRAN_T0, VDDR - its mean over the
    last 50 ns before the step)."""
    sched = [(0.0, int(codes[0])), (FINE_TRAN_T0, int(codes[1]))]
    body = tuning_body(env, level, load, fine=sched)
    raw = env.run_dir / f"{tag}.raw"
    t_stop = FINE_TRAN_T0 + FINE_TRAN_LEN
    stop = deck.stop_time(t_stop)
    control = ["save v(VDDR)", f"tran {FINE_TRAN_STEP:.4g} {stop} 0 {FINE_TRAN_STEP:.4g}",
               f"write {raw} v(VDDR)"]
    env.say(f"running {tag}: fdac's code {codes[0]} -> {codes[1]} at "
            f"{FINE_TRAN_T0 * 1e9:.0f} ns, level {level}")
    _run(env, tag, f"model bench: fdac's code step, {env.corner}", body, control)
    try:
        tt, vec = rawfile.read(raw, ["v(vddr)"], t_stop=float(stop))
    except rawfile.RawFileError as exc:
        raise BlockMeasError(f"{tag}: {exc}") from exc
    v = vec["v(vddr)"]
    before = (tt > FINE_TRAN_T0 - 50e-9) & (tt < FINE_TRAN_T0)
    if before.sum() < 10 or not np.isfinite(v).all():
        raise BlockMeasError(f"{tag}: too few points before the step, or VDDR not finite")
    return tt - FINE_TRAN_T0, v - float(np.mean(v[before]))


# -------------------------------------------------------------------------------- detector

@dataclass
class DetectorPair:
    gm_s: tuple[float, ...]    # transconductance of the first flip-flop's input devices, S
    id_a: tuple[float, ...]    # their drain currents, A
    vcm: float


# The first flip-flop's input devices (circuits/saff.spice): the pfet pairs of its two crossing
# comparators, the ring pair's (D, DB) and the reference pair's (DR, DRB). The decision is which
# pair crossed first, so the timing noise of both comparators adds.
DET_INPUTS = ("xmpca2", "xmpca1", "xmpcb2", "xmpcb1")
DET_DEVICE = "sky130_fd_pr__pfet_01v8"


def detector_pair(env: Env, vcm: float, tag: str = "detector_op") -> DetectorPair:
    """Operating point of the first flip-flop (saff) with both pairs at their crossing: D = DB =
    DR = DRB = vcm (the ring pair's crossing level), CK low (the sense stage precharged, so that
    the op is not the latch's metastable one, which the comparators do not see); returns the
    comparators' input devices' gm and current, from which the model takes their channel noise.
    The two comparators must come out balanced (their outputs within 1 mV) or the measurement
    fails. (A .noise at a latch's metastable point would refer the latch's own noise to the input
    through the static gain, which regeneration does not have.)"""
    vdd = env.vdd
    body = [f"vdd VDD 0 dc {vdd:.4g}", "vck CK 0 dc 0",
            f"vd D 0 dc {vcm:.6g}", f"vdb DB 0 dc {vcm:.6g}",
            f"vdr DR 0 dc {vcm:.6g}", f"vdrb DRB 0 dc {vcm:.6g}",
            "xs VDD 0 CK D DB Q QB DR DRB saff"]
    names = [f"p{k}{q}" for k in range(len(DET_INPUTS)) for q in ("gm", "id")]
    lets = [f"let {n} = @m.xs.{d}.m{DET_DEVICE}[{q}]"
            for n, (d, q) in zip(names, [(d, q) for d in DET_INPUTS for q in ("gm", "id")])]
    opfile = env.run_dir / f"{tag}.txt"
    control = ["op", "let cacb = v(xs.ca) - v(xs.cb)", *lets,
               f"wrdata {opfile} cacb " + " ".join(names)]
    env.say(f"running {tag}: the first flip-flop's comparators at the pairs' crossing")
    _run(env, tag, f"model bench: detector input devices, {env.corner}", body, control, klu=False)
    vals = read_op_values(opfile, 1 + len(names), tag)
    cacb, rest = vals[0], vals[1:]
    if abs(cacb) > 1e-3:
        raise BlockMeasError(f"{tag}: the two comparators are not balanced "
                             f"(ca - cb = {cacb:.4g} V)")
    gm = tuple(float(g) for g in rest[0::2])
    ids = tuple(abs(float(i)) for i in rest[1::2])
    if any(g <= 0 for g in gm):
        raise BlockMeasError(f"{tag}: an input device's gm is not positive ({gm})")
    return DetectorPair(gm, ids, vcm)


# --------------------------------------------------------------- the rail's direct paths

DIRECT_REF_CYCLES = 4           # reference cycles a deck (REF's first edge at DIRECT_T0)
DIRECT_T0 = 2e-9
DIRECT_SETTLE = 20e-9           # the buffer's edges are read after this (the ring's start)
DIRECT_DV = (-0.010, 0.010)     # VDD about its corner value: the ripple's own 20 mV span
DIRECT_STEPS = 50               # time steps a ring cycle
DIRECT_SAVES = ["v(tapp)", "v(tapn)", "v(out)", "v(vdd)", "v(rfp)", "v(rfn)"]


def buffer_delays(t, tapp, tapn, out, vdd: float, t_after: float = 0.0) -> np.ndarray:
    """Delays (s) from each rising crossing of TAPP - TAPN after t_after to OUT's next rising
    crossing of vdd / 2, each taken only when it comes before the tap's next rising crossing
    (the buffer's delay is under a ring period). At least three are needed."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise BlockMeasError(f"buffer delay: VDD must be positive, not {vdd!r}")
    taps = measure.crossings_diff(t, tapp, tapn, 0.0, "rise")
    outs = measure.crossings(t, out, vdd / 2.0, "rise")
    taps = taps[taps > t_after]
    d = []
    for i, x in enumerate(taps):
        nxt = taps[i + 1] if i + 1 < taps.size else math.inf
        later = outs[outs > x]
        if later.size and later[0] < nxt:
            d.append(later[0] - x)
    if len(d) < 3:
        raise BlockMeasError(f"buffer delay: {len(d)} output edges follow the tap's edges "
                             f"after {t_after * 1e9:.1f} ns (three or more needed)")
    return np.asarray(d)


def delay_slope(vdd_pts, delays) -> float:
    """d(delay)/dVDD (s/V) by a least-squares line through (VDD, delay) pairs."""
    v = np.asarray(vdd_pts, dtype=float)
    d = np.asarray(delays, dtype=float)
    if v.ndim != 1 or v.shape != d.shape or v.size < 2:
        raise BlockMeasError("delay slope: matching VDD and delay vectors of two or more values")
    if not (np.isfinite(v).all() and np.isfinite(d).all()) or np.ptp(v) <= 0:
        raise BlockMeasError("delay slope: values not finite, or every VDD the same")
    return float(np.polyfit(v, d, 1)[0])


@dataclass
class DirectPaths:
    vdd_v: list                # VDD of each deck (its mean after the 1 ohm)
    ref_delay_s: list          # REF's mid-edge to the reference pair's crossing (refpath)
    buf_delay_s: list          # TAPP - TAPN crossing to OUT at VDD / 2, median of the edges
    buf_edges: list            # edges measured in each deck

    @property
    def s_ref(self) -> float:
        return delay_slope(self.vdd_v, self.ref_delay_s)

    @property
    def s_buf(self) -> float:
        return delay_slope(self.vdd_v, self.buf_delay_s)


def direct_paths(env: Env, band: int, vddr: float, fref_hz: float, f_ring_hz: float,
                 temp_c: float, tag: str = "direct") -> DirectPaths:
    """xro with MODE = 0 (the ring free-running in `band`, the reference path carrying REF) on a
    bench VDDR held at `vddr` (a source through 1 ohm with the regulator's bypass), loaded as in
    mdll (tandemrail.refpath's deck: the detector on FB and the reference pair, the output buffer
    on the d3 tap into 0.3 pF, DIVOUT into a clkbuf_4, REF through a clkbuf_2 on the bench's own
    rail VDDL), run at VDD = corner value + each of DIRECT_DV with VDDR and VDDL unchanged:
    DIRECT_REF_CYCLES reference cycles at DIRECT_STEPS steps a ring cycle (trap)."""
    p = refpath.Point(env.corner, temp_c, vddr, band, env.run_dir, env.netlist,
                      parents_dir=env.parents_dir)
    kit, parents = env.run_dir / "kitcells.spice", env.run_dir / "parents.spice"
    tmax = 1.0 / (DIRECT_STEPS * f_ring_hz)
    t_stop = DIRECT_T0 + DIRECT_REF_CYCLES / fref_hz
    vd, dr, db, nb = [], [], [], []
    for i, dv in enumerate(DIRECT_DV):
        raw = env.run_dir / f"{tag}_{i}.raw"
        txt = refpath.deck_text(p, Path(env.header), kit, parents, fref_hz, DIRECT_T0, t_stop,
                                tmax, 0, raw)
        src = f"vsup vsrc 0 dc {p.vdd}"
        if txt.count(src) != 1 or txt.count(" ".join(refpath.SAVES)) != 2:
            raise BlockMeasError(f"{tag}: the reference-path deck's VDD source or saves changed")
        txt = txt.replace(src, f"vsup vsrc 0 dc {env.vdd + dv:.6g}")
        txt = txt.replace(" ".join(refpath.SAVES), " ".join(DIRECT_SAVES))
        path = env.run_dir / f"{tag}_{i}.sp"
        path.write_text(txt)
        env.say(f"running {tag}_{i}: buffer and reference path delays, VDD {env.vdd + dv:.3f} V, "
                f"VDDR {vddr:.4f} V held, band {band}")
        spice.run(path, env.run_dir, timeout_s=None)
        try:
            t, v = rawfile.read(raw, DIRECT_SAVES, t_stop=float(deck.stop_time(t_stop)))
        except rawfile.RawFileError as exc:
            raise BlockMeasError(f"{tag}: {exc}") from exc
        vdd_mean = float(np.mean(v["v(vdd)"][t > DIRECT_SETTLE]))
        d = buffer_delays(t, v["v(tapp)"], v["v(tapn)"], v["v(out)"], vdd_mean, DIRECT_SETTLE)
        try:
            r = refpath.ref_delay(t, v, fref_hz, DIRECT_T0)
        except refpath.RefPathError as exc:
            raise BlockMeasError(f"{tag}: {exc}") from exc
        vd.append(vdd_mean)
        dr.append(r)
        db.append(float(np.median(d)))
        nb.append(int(d.size))
    return DirectPaths(vd, dr, db, nb)
