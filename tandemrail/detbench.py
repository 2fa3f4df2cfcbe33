"""Bench detector: deck, search and read-out of the detector's timing offset.

Row detector_offset (signoff/mdll.limits.toml): offset_ps is the magnitude of the data-to-clock
skew, feedback edge minus reference edge (differential crossings of FBP/FBN and of REFP/REFN at the
multiplexer inputs), at which the first flip-flop of bbpd decides early and late alike, found in
one mismatch sample by one ngspice run (a sample keeps its mismatch across alter).

The deck (`deck_text`), edges shaped as in the loop:
- data: a ring-stage replica, three dcells in a row (r2, r3, r4), a bank on every node, driven at
  the first by one VDDR-swing edge pair with 80 ps ramps (the source is ideal; the stages shape
  the edge): a rising edge, the one sampled, and a falling one half a 400 MHz period later; r4's
  outputs are DP/DN (the loop's FBP/FBN), loaded as in xro: the mux's FB input, a bank, bbpd.
- clock: the reference path as xro builds it. `refpath_cut` takes from circuits/xro.spice every
  instance joined to REF by nets other than the supplies and digital inputs (refbuf and the
  stages between REF and REFP/REFN), the mux (its FB inputs on DP/DN, SEL held at 1 as around an
  injected edge) and the mux's output loads. REFCK/REFCKB clock the detector as in mdll, with the
  logic's clock load (a clkbuf_2) on REFCK and its input (a buf_2) on EARLY.
- VDDR from a bench source through 1 ohm, at the DC level of the ring's tuning path at the
  point's DAC level (`tuning_vddr`: one operating point of bias, idac, lpf, ldo and fdac at the
  fine path's zero, regbench.tuning_path_lines) or at a VDDR given (development). The regulator
  stays out of the search's deck: in it (a regulated point, development) it moved the threshold
  by 0.04 to 0.11 ps at 2.2 to 3.6 times the CPU (docs/runs/detector.md). The band on B0..B3.
- REF: an ideal pulse through a clkbuf_2 (deck.ref_source) rising at T_REF and high for
  REF_HIGH_S, so that the replica's falling edge comes while REFCK is still high (the first
  flip-flop must hold its decision through it) and REFCK's fall, after which the resampler has
  taken Q1/QB1, comes early.
- development mode replica_ref: the reference pair from a second copy of the replica instead of
  xro's path, so that the two pairs differ only in time: the detector alone.

The run (`control_lines`): trap, time steps of at most TMAX_S, every transient with its own
operating point (`option noopiter`: straight to gmin stepping, where the direct attempt fails
after its 100 iterations at nearly every sample, to the same solution).
1. Centring run: the replica's edge at T_EDGE (tsk = 0), to REF's fall. It gives the centre tc
   (the replica shift at which the two pairs would cross together) and REFCK's rise, which sets
   every step's read time (`read_time`: READ_AFTER_S after REFCK's rise plus REF_HIGH_S).
2. Search: the replica's sampled edge moved by `alter` to tsk = tc + u, one full transient a
   step: u = 0, then on the side that EARLY points to u = 1, 2, 4, 8 ps (FIRST_S doubling up to
   WINDOW_S) until a decision flips, then halvings of that bracket to RESOLUTION_S (0.25 ps).
   Every u lies on a 0.25 ps grid about tc; a search takes 4 to MAX_STEPS steps (4 for a
   threshold within 1 ps of tc, 5 within 2 ps, 7 within 4 ps, 9 within 8 ps).
3. No flip up to WINDOW_S: the figure is a lower bound, the skew of the outermost step (every
   resolved step decided alike, `outside_bound`), refused under BOUND_FLOOR_S (7 ps), so that it
   fails the row's 5 ps and never passes.
The script steers by EARLY alone and prints the centre, the read time, each step's tsk and the
end ("bracket" or "outside"). Every run is appended to one raw file, and the figure is computed
here from those waveforms (`search_result`), not from the simulator's measures: `read_run`
checks every run's stop time, `centre_times` the printed centre and read time, `step_result`
reads each step's crossings and decisions at its read time (Q1 - QB1 resolved by SETTLED_FRAC,
EARLY by EARLY_FRAC, REFCKB's rise and REFCK's fall EDGE_MARGIN_S or more before the read), and
`threshold` takes the early/late boundary (a resampler that disagrees farther than
DISAGREE_TOL_S from it raises). Runs, CPU and A/Bs: docs/runs/detector.md.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tandemrail import deck as tdeck
from tandemrail import measure, rawfile, regbench, spice

T_REF = 0.0             # ideal REF source's rising edge (start of its 100 ps ramp), at the run's
                        # start: the reference path (refbuf and four dcell copies) is longer than
                        # the replica's three stages, so the replica's edge still comes later
REF_HIGH_S = 1.5e-9     # REF high time of the bench's pulse
T_EDGE = 0.05e-9        # replica source's sampled rising edge at tsk = 0 (the centring run; its
                        # ramp starts RAMP_S / 2 earlier)
RING_T = 2.5e-9         # replica edge pair: the falling edge RING_T / 2 after the rising (400 MHz)
ONE_SHOT_S = 50e-9      # the replica sources' period: one edge pair in the run
RAMP_S = 80e-12         # replica source's ramps
TMAX_S = 12.5e-12       # maximum time step of every transient: 200 steps a cycle of the
                        # replica's 400 MHz, the project's step for timing
READ_AFTER_S = 0.25e-9  # a step's read: REFCK's rise (centring run) + REF's high time + this;
                        # REFCK falls 1.58 to 1.69 ns after it rises (REF high 1.5 ns, the 90
                        # samples of the CI command's run), 60 ps or more before the read; the
                        # step runs 10 ps beyond its read
EDGE_MARGIN_S = 50e-12  # each step's REFCKB rise and REFCK fall at least this before its read
RESOLUTION_S = 0.25e-12  # the search's final bracket (replica edge shift between an early and a
                         # late decision)
FIRST_S = 1e-12          # the search's first offset from the centre; each further one doubles
WINDOW_S = 8e-12         # its last offset: a threshold beyond it gives a lower bound
MAX_STEPS = 9            # centre, offsets 1, 2, 4, 8 ps, then 4 halvings of the widest bracket
BOUND_FLOOR_S = 7e-12    # a lower bound must reach this (row detector_offset: at most 5 ps)
# Nets of xro that join everything and so do not define the reference path.
GLOBAL_NETS = {"vdd", "vddr", "vss", "0", "gnd", "b0", "b1", "b2", "b3", "mode", "rstb"}
REPLICA_REF_S = T_REF + 0.3e-9   # the replica reference source's edge (development mode replica_ref)
SAVES = ["v(dp)", "v(dn)", "v(refp)", "v(refn)", "v(refck)", "v(refckb)", "v(xpd.q1)",
         "v(xpd.qb1)", "v(early)"]


class DetBenchError(RuntimeError):
    """The bench could not measure a threshold (a failed run, no bracket, garbled data)."""


VDDR_GUESS = 1.2         # the replica sources' swing in the deck's text when the tuning path makes
                         # VDDR: the control script sets it to the operating point's VDDR first


@dataclass(frozen=True)
class Point:
    """One operating point of the bench: the band code and either a DAC level or a VDDR (V) from
    a bench source through 1 ohm (development runs). A level's VDDR is the tuning path's (bias,
    idac at that level, lpf, ldo and fdac at its zero, as in mdll): its operating point, then a
    bench source at that VDDR in the bench's deck (the sign-off bench); or, with regulated, the
    tuning path itself in the deck (a development A/B: the regulator's output impedance to the
    replica's and the reference path's switching, at about 3.6 times the CPU)."""
    band: int
    vddr: float | None = None
    level: int | None = None
    regulated: bool = False

    def __post_init__(self):
        if not 0 <= self.band <= 15:
            raise DetBenchError(f"band {self.band} is outside 0..15")
        if (self.vddr is None) == (self.level is None):
            raise DetBenchError("a point has a DAC level or a VDDR, one of the two")
        if self.vddr is not None and not 0.8 <= self.vddr <= 1.6:
            raise DetBenchError(f"VDDR {self.vddr} V is outside 0.8..1.6 V")
        if self.level is not None and not 0 <= self.level < regbench.N_LEVELS:
            raise DetBenchError(f"DAC level {self.level} is outside 0..{regbench.N_LEVELS - 1}")
        if self.regulated and self.level is None:
            raise DetBenchError("a regulated point needs a DAC level")

    @property
    def swing(self) -> float:
        """The replica sources' swing in the deck's text (VDDR_GUESS for a tuning-path point,
        which the control script replaces by the operating point's VDDR)."""
        return VDDR_GUESS if self.vddr is None else self.vddr

    @property
    def label(self) -> str:
        if self.level is None:
            return f"band {self.band}, VDDR {self.vddr:g} V"
        return (f"band {self.band}, DAC level {self.level} (VDDR " +
                ("from the tuning path in the deck)" if self.regulated
                 else "of the tuning path's operating point)"))

    @property
    def tag(self) -> str:
        return f"b{self.band}_" + (f"v{self.vddr:g}" if self.level is None
                                   else f"l{self.level}" + ("r" if self.regulated else ""))


# ------------------------------------------------------------------------------ reference path

def _instances(lines: list[str]) -> list[tuple[str, list[str], str]]:
    """(name, nets, cell) of every X instance line of a subcircuit body."""
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0].lower() == "x":
            plain = [t for t in tok[1:] if "=" not in t]
            out.append((tok[0], plain[:-1], plain[-1]))
    return out


def refpath_cut(parents: str) -> str:
    """Subcircuit det_refpath from xro: the reference path, the mux and the mux's output loads.

    Ports: VDD VDDR VSS REF MODE RSTB B0 B1 B2 B3 FBP FBN REFP REFN REFCK REFCKB SELX SELBX, where
    SELX/SELBX take the place of the mux's SEL/SELB (the select logic is not in the cut)."""
    body = tdeck.subckt_body(parents, "xro")
    head = body[0].split()
    ports = [p for p in head[2:] if "=" not in p]
    for need in ("REF", "REFP", "REFN", "REFCK", "REFCKB", "FBP", "FBN"):
        if need not in ports:
            raise DetBenchError(f"xro has no port {need}")
    insts = _instances(body[1:])
    muxes = [i for i in insts if i[2].lower() == "mux"]
    if len(muxes) != 1:
        raise DetBenchError(f"xro holds {len(muxes)} mux instances, one expected")
    mux = muxes[0]
    others = [i for i in insts if i is not mux]
    # connected component of REF over the instances other than the mux
    reach = {"ref"}
    comp: list = []
    grew = True
    while grew:
        grew = False
        for inst in others:
            if inst in comp:
                continue
            nets = {n.lower() for n in inst[1]} - GLOBAL_NETS
            if nets & reach:
                comp.append(inst)
                reach |= nets
                grew = True
    if not any(i[2].lower() == "refbuf" for i in comp):
        raise DetBenchError("xro's reference path holds no refbuf")
    if not {"refp", "refn"} <= reach:
        raise DetBenchError("xro's reference path does not reach REFP/REFN")
    if {"fbp", "fbn"} & reach:
        raise DetBenchError("xro's reference path joins the feedback pair: cannot cut it")
    mux_nets = list(mux[1])
    if len(mux_nets) != 10:
        raise DetBenchError(f"mux instance {mux[0]} has {len(mux_nets)} nets, 10 expected")
    out_nets = {mux_nets[8].lower(), mux_nets[9].lower()}
    loads = [i for i in others if i not in comp and out_nets & {n.lower() for n in i[1]}]
    mux_nets[6], mux_nets[7] = "SELX", "SELBX"
    ports = ["VDD", "VDDR", "VSS", "REF", "MODE", "RSTB", "B0", "B1", "B2", "B3", "FBP", "FBN",
             "REFP", "REFN", "REFCK", "REFCKB", "SELX", "SELBX"]
    lines = [".subckt det_refpath " + " ".join(ports)]
    for name, nets, cell in comp + [(mux[0], mux_nets, "mux")] + loads:
        lines.append(f"{name} {' '.join(nets)} {cell}")
    # A load's nets that nothing else in the cut touches are its outputs or inputs that the cut
    # does not drive (sel takes the mux outputs as its select-window tap, and its DIV comes from
    # div8, which is not in the cut): each gets a DC path to VSS, so that an input sits at 0
    # (sel idle, SEL low) and the deck has no floating gate node.
    known = {x.lower() for x in ports} | GLOBAL_NETS
    for _, nets, _ in comp + [(mux[0], mux_nets, "mux")]:
        known |= {n.lower() for n in nets}
    count: dict[str, int] = {}
    for _, nets, _ in loads:
        for n in {x.lower() for x in nets}:
            count[n] = count.get(n, 0) + 1
    tied = []
    for _, nets, _ in loads:
        for n in nets:
            if n.lower() not in known and count[n.lower()] == 1 and n.lower() not in tied:
                tied.append(n.lower())
                lines.append(f"rtie_{n} {n} VSS 1e9")
    lines.append(".ends det_refpath")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------- the deck

def ring_pulse(vp: bool, vddr: float, td: float, ramp: float = RAMP_S) -> str:
    """Pulse of one half of the replica's source: VDDR swing, one rising ramp (P half; the N
    half is its complement) starting at td and the falling one RING_T / 2 later, then quiet for
    the rest of the run. It starts low (the operating point is the settled low half cycle); the
    falling edge comes while the reference clock is still high, so the first flip-flop must hold
    its decision through the ring's next edge."""
    v1, v2 = (0.0, vddr) if vp else (vddr, 0.0)
    return (f"pulse({v1:g} {v2:g} {td:.6g} {ramp:.6g} {ramp:.6g} {RING_T / 2 - ramp:.6g} "
            f"{ONE_SHOT_S:.6g})")


def _bank(node: str, tag: str) -> str:
    return f"xbk_{tag} {node} 0 B0 B1 B2 B3 bank"


def check_ref_high(ref_high: float) -> float:
    if not (math.isfinite(ref_high) and 0.5e-9 <= ref_high <= 20e-9):
        raise DetBenchError(f"REF high time {ref_high!r} s is outside 0.5 to 20 ns")
    return ref_high


def centre_stop(ref_high: float = REF_HIGH_S) -> float:
    """End of the centring run: REF's fall. The run only needs both crossings and REFCK's rise,
    and the reference pair must cross while REF is still high (a slower point takes a longer
    ref_high)."""
    return T_REF + check_ref_high(ref_high)


def read_time(t_ck: float, ref_high: float = REF_HIGH_S) -> float:
    """A search step's read time (s) for a point whose REFCK rises at t_ck (the centring run's):
    REFCK falls about ref_high + 0.1 to 0.15 ns later, after the resampler has taken Q1/QB1,
    and the read comes READ_AFTER_S after REFCK's rise plus ref_high."""
    return t_ck + check_ref_high(ref_high) + READ_AFTER_S


def deck_body(vdd: float, point: Point, t_edge: float, prior: int = 0,
              replica_ref: bool = False, ref_high: float = REF_HIGH_S) -> list[str]:
    """Bench body (without includes): supplies, reference path, replica, detector, loads.
    ref_high: REF's high time; the sign-off bench keeps REF_HIGH_S, and a development run at a
    slow point (VDDR 1.0 V, -40 C), where the reference pair crosses more than REF_HIGH_S after
    REFCK rises, takes a longer one."""
    check_ref_high(ref_high)
    q1 = vdd if prior else 0.0
    body = tdeck.supplies(vdd)
    if point.level is not None and not point.regulated:
        raise DetBenchError("a DAC level's point without the regulator in the deck runs through "
                            "run_point, which takes its VDDR from the tuning path's operating point")
    if point.level is None:
        body += [f"vvddr nvddr 0 dc {point.vddr:g}", "rvddr nvddr VDDR 1"]
    for k in range(4):
        body += tdeck.driven(f"b{k}", f"B{k}", vdd if (point.band >> k) & 1 else 0.0)
    body += tdeck.driven("mode", "MODE", vdd)
    body += tdeck.driven("rstb", "RSTB", vdd)
    body += tdeck.driven("selx", "SELX", vdd)
    body += tdeck.driven("selbx", "SELBX", 0.0)
    body += tdeck.ref_source(vdd, 1.0 / (2 * ref_high + 200e-12), t0=T_REF)
    body += [
        f"xcut VDD VDDR 0 REF MODE RSTB B0 B1 B2 B3 DP DN {'XRP XRN' if replica_ref else 'REFP REFN'} "
        "REFCK REFCKB SELX SELBX det_refpath",
        f"vrip RIP 0 {ring_pulse(True, point.swing, t_edge - RAMP_S / 2)}",
        f"vrin RIN 0 {ring_pulse(False, point.swing, t_edge - RAMP_S / 2)}",
        "xr2 VDDR 0 RIP RIN R2P R2N dcell", _bank("R2P", "r2p"), _bank("R2N", "r2n"),
        "xr3 VDDR 0 R2P R2N R3P R3N dcell", _bank("R3P", "r3p"), _bank("R3N", "r3n"),
        "xr4 VDDR 0 R3P R3N DP DN dcell", _bank("DP", "dp"), _bank("DN", "dn"),
    ]
    if replica_ref:
        # the detector's reference pair from a second copy of the replica, its edge fixed at
        # t_ref_edge: the pairs then differ only in time, which measures the detector alone
        body += [
            f"vqip QIP 0 {ring_pulse(True, point.swing, REPLICA_REF_S - RAMP_S / 2)}",
            f"vqin QIN 0 {ring_pulse(False, point.swing, REPLICA_REF_S - RAMP_S / 2)}",
            "xq2 VDDR 0 QIP QIN Q2P Q2N dcell", _bank("Q2P", "q2p"), _bank("Q2N", "q2n"),
            "xq3 VDDR 0 Q2P Q2N Q3P Q3N dcell", _bank("Q3P", "q3p"), _bank("Q3N", "q3n"),
            "xq4 VDDR 0 Q3P Q3N REFP REFN dcell", _bank("REFP", "qrp"), _bank("REFN", "qrn"),
            # the mux's FB input load, as DP/DN carry it
            "xqm VDDR 0 REFP REFN 0 0 SELX SELBX QMP QMN mux"]
    body += ["xpd VDD 0 REFCK DP DN EARLY REFCKB REFP REFN bbpd"]
    body += [
        "xle EARLY 0 0 VDDL VDDL earlyl sky130_fd_sc_hd__buf_2",
        "xlc REFCK 0 0 VDDL VDDL refckl sky130_fd_sc_hd__clkbuf_2",
        # both flip-flops start holding `prior`; the resampler is in evaluation at t = 0 (REFCKB
        # high), so its sense nodes are set to agree with its input
        f".ic v(xpd.q1)={q1} v(xpd.qb1)={vdd - q1} v(early)={q1} v(xpd.lateb)={vdd - q1} "
        f"v(xpd.x2.sb)={vdd - q1} v(xpd.x2.rb)={q1}",
    ]
    if point.level is not None:
        # VDDR from the ring's tuning path as in mdll (the regulator and its bypass, the post
        # filter, the current DAC at the point's level, the bias, fdac at the fine path's zero),
        # its instances last, so that every device before them draws the same mismatch as in
        # the deck with a bench source (the kit draws in the order of the instances)
        body += regbench.tuning_path_lines(vdd, point.level, vdd)
    return body


def _tran(t_stop: float | str) -> str:
    stop = t_stop if isinstance(t_stop, str) else tdeck.stop_time(t_stop)
    return f"tran {TMAX_S:.3g} {stop} 0 {TMAX_S:.3g}"


def _alter_replica(vddr: float | str, td: str, names=("vrip", "vrin")) -> list[str]:
    """Control lines that move the replica's sampled edge: its ramp starts at td (a shell
    variable reference such as "$tds"); vddr, its swing, a level or a shell variable ("$vrs")."""
    out = []
    vr = vddr if isinstance(vddr, str) else f"{vddr:g}"
    for name, vp in zip(names, (True, False)):
        v1, v2 = ("0", vr) if vp else (vr, "0")
        out.append(f"alter @{name}[pulse] = [ {v1} {v2} {td} {RAMP_S:.6g} {RAMP_S:.6g} "
                   f"{RING_T / 2 - RAMP_S:.6g} {ONE_SHOT_S:.6g} ]")
    return out


def _swing_lines(point: Point, t_edge: float, replica_ref: bool) -> list[str]:
    """For a tuning-path point: an operating point first, whose VDDR (printed as "vddr V") becomes
    the replica sources' swing (shell variable vrs) for every step; else nothing."""
    if point.level is None:
        return []
    out = ["op", "let vrx = v(VDDR)", "set vrs = $&vrx", "echo vddr $&vrx"]
    out += _alter_replica("$vrs", f"{t_edge - RAMP_S / 2:.6g}")
    if replica_ref:
        out += _alter_replica("$vrs", f"{REPLICA_REF_S - RAMP_S / 2:.6g}", ("vqip", "vqin"))
    return out + ["setplot const", "destroy all"]


def control_lines(raw: str, vdd: float, point: Point, t_edge: float,
                  ref_high: float = REF_HIGH_S, replica_ref: bool = False) -> list[str]:
    """Centring run and search for one point, every run appended to `raw`.

    The centring run (tsk = 0, up to REF's fall) gives the centre tc, the replica shift at which
    the two pairs cross together. The search then runs full steps: one at tc; then, on the side
    that its decision points to, offsets of FIRST_S, 2 FIRST_S, ... up to WINDOW_S until a
    decision flips; then halvings of that bracket down to RESOLUTION_S. It prints "centre",
    one "step" line a step and then "bracket LO HI" (the final tsk pair) or "outside LAST" (no
    flip up to WINDOW_S: LAST is the outermost step's tsk). The script steers by EARLY alone; the
    figure is read from the waveforms (read_run, threshold, outside_bound).

    The replica's edge moves by `alter` of its sources (no reset, so no re-parse). Vectors made
    by `let` live in the current plot and every tran makes a new one: the search's own vectors
    stay in the const plot, each step's measures cross over as shell variables, and each step's
    plot is destroyed once written. `option noopiter` sends every transient's operating point
    straight to gmin stepping, where the direct attempt at it fails after its 100 iterations
    at nearly every sample (docs/runs/detector.md)."""
    half = vdd / 2
    saves = " ".join(SAVES)
    swing = point.vddr if point.level is None else "$vrs"
    t_src = f"{t_edge - RAMP_S / 2:.6g}"
    step = [
        f"let tdv = mid + {t_src}",
        "set tds = $&tdv",
        *_alter_replica(swing, "$tds"),
        _tran("$tsps"),
        "meas tran earlyd find v(early) at=$trds",
        f"write {raw} {saves}",
        "set earlys = $&earlyd",
        "setplot const",
        "destroy all",
        "echo step $&k tsk $&mid early $earlys",
        "let k = k + 1",
        f"if $earlys > {half:.4g}",
        "  let e = 1",
        "else",
        "  let e = 0",
        "end",
    ]

    def at(indent: str) -> list[str]:
        return [indent + ln for ln in step]

    return [
        "option method=trap",
        "option noopiter",
        "set appendwrite",
        *_swing_lines(point, t_edge, replica_ref),
        _tran(centre_stop(ref_high)),
        f"meas tran trp0 when v(refp)=v(refn) rise=1 from={T_REF:.6g}",
        "meas tran tfb0 when v(dp)=v(dn) rise=1",
        f"meas tran tck0 when v(refck)={half:.6g} rise=1 from={T_REF:.6g}",
        f"write {raw} {saves}",
        "let tcx = trp0 - tfb0",
        "set tcs = $&tcx",
        f"let trd = tck0 + {ref_high + READ_AFTER_S:.6g}",
        "set trds = $&trd",
        "let tsp = trd + 10e-12",
        "set tsps = $&tsp",
        "setplot const",
        "destroy all",
        "let tc = $tcs",
        "echo centre $&tc",
        "echo read $trds stop $tsps",
        "let k = 0",
        "let mid = tc",
        *at(""),
        "let sgn = 2 * e - 1",
        "let last = mid",
        f"let d = {FIRST_S:.6g}",
        "let found = 0",
        "while found = 0",
        f"  if d > {WINDOW_S * (1 + 1e-6):.6g}",
        "    break",
        "  end",
        "  let mid = tc + sgn * d",
        *at("  "),
        "  if sgn > 0 and e = 0",
        "    let found = 1",
        "    let lo = last",
        "    let hi = mid",
        "  end",
        "  if sgn < 0 and e = 1",
        "    let found = 1",
        "    let lo = mid",
        "    let hi = last",
        "  end",
        "  let last = mid",
        "  let d = 2 * d",
        "end",
        "if found = 1",
        f"  while hi - lo > {1.5 * RESOLUTION_S:.6g}",
        "    let mid = (lo + hi) / 2",
        *at("    "),
        "    if e = 1",
        "      let lo = mid",
        "    else",
        "      let hi = mid",
        "    end",
        "  end",
        "  echo bracket $&lo $&hi",
        "else",
        "  echo outside $&last",
        "end",
        "rusage totiter tranpoints",
    ]


def deck_text(header: Path, netlist: Path, kitcells: Path, parents: Path, cut: Path,
              vdd: float, point: Point, raw: str, t_edge: float, prior: int = 0,
              replica_ref: bool = False, ref_high: float = REF_HIGH_S) -> str:
    body = deck_body(vdd, point, t_edge, prior, replica_ref, ref_high)
    control = control_lines(raw, vdd, point, t_edge, ref_high, replica_ref) + ["quit"]
    return tdeck.deck(f"detector bench: {point.label}",
                      [header, netlist, kitcells, parents, cut], body, control, klu=True,
                      xspice=False)


# -------------------------------------------------------------------------------- measurement

@dataclass(frozen=True)
class Step:
    skew_s: float              # FB crossing minus REF crossing at the mux inputs
    early: bool | None         # the first flip-flop's decision (Q1 above QB1); None: unresolved
    early_out: bool | None     # EARLY after the resampler; None: unresolved


SETTLED_FRAC = 0.5       # |Q1 - QB1| of a resolved decision, a fraction of VDD
EARLY_FRAC = 0.3         # |EARLY - VDD/2| of a resolved output, a fraction of VDD


def step_result(t, v: dict, vdd: float, t_read: float) -> Step:
    """One step's skew and decisions from its waveforms.

    The reference crossing is REFP/REFN's first rising differential crossing after T_REF; the
    feedback crossing is the rising DP/DN crossing nearest to it. The first flip-flop's decision
    is the sign of Q1 - QB1 at t_read, resolved when |Q1 - QB1| >= SETTLED_FRAC * VDD (else None:
    a step so near the threshold that the flip-flop is still metastable); EARLY is read at the
    last point, resolved when it is EARLY_FRAC * VDD or more from VDD/2. The resampling edge
    (REFCKB's rise) and REFCK's fall must both come EDGE_MARGIN_S or more before t_read, else
    the step raises: a read before them would take the flip-flops' prior state."""
    for name in ("v(dp)", "v(dn)", "v(refp)", "v(refn)", "v(refck)", "v(refckb)", "v(xpd.q1)",
                 "v(xpd.qb1)", "v(early)"):
        if name not in v:
            raise measure.MeasureError(f"step waveform lacks {name}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise measure.MeasureError(f"VDD {vdd!r} is not a positive level")
    ref = measure.crossings_diff(t, v["v(refp)"], v["v(refn)"], 0.0, "rise", hysteresis=0.02)
    ref = ref[ref > T_REF]
    if ref.size == 0:
        raise measure.MeasureError("no rising REFP/REFN crossing after the reference edge")
    fb = measure.crossings_diff(t, v["v(dp)"], v["v(dn)"], 0.0, "rise", hysteresis=0.02)
    if fb.size == 0:
        raise measure.MeasureError("no rising DP/DN crossing")
    tr = ref[0]
    tf = fb[np.argmin(np.abs(fb - tr))]
    t = np.asarray(t, dtype=float)
    if not t[0] <= t_read <= t[-1]:
        raise measure.MeasureError(f"read time {t_read:.3e} s is outside the run")
    ck_fall = measure.crossings(t, v["v(refck)"], vdd / 2, "fall")
    ckb_rise = measure.crossings(t, v["v(refckb)"], vdd / 2, "rise")
    for edge, what in ((ckb_rise, "REFCKB's rise"), (ck_fall, "REFCK's fall")):
        if edge.size == 0 or edge[0] > t_read - EDGE_MARGIN_S:
            raise measure.MeasureError(
                f"{what} {'is missing' if edge.size == 0 else f'at {edge[0]:.4e} s'}: the read "
                f"at {t_read:.4e} s must come {EDGE_MARGIN_S * 1e12:g} ps or more after it")
    dq = float(np.interp(t_read, t, np.asarray(v["v(xpd.q1)"]) - np.asarray(v["v(xpd.qb1)"])))
    e = float(np.asarray(v["v(early)"])[-1])
    early = None if abs(dq) < SETTLED_FRAC * vdd else dq > 0
    early_out = None if abs(e - vdd / 2) < EARLY_FRAC * vdd else e > vdd / 2
    return Step(skew_s=float(tf - tr), early=early, early_out=early_out)


DISAGREE_TOL_S = 2e-12   # a resampler that disagrees this near the threshold met a metastable Q1


def threshold(steps: list[Step]) -> tuple[float, float]:
    """(signed threshold skew, bracket width) from a search's steps, in seconds.

    The threshold lies between the latest skew decided early and the earliest decided late; it
    is their midpoint (steps left unresolved lie between them and are not used). A step in which
    EARLY disagrees with the first flip-flop counts as unresolved when it lies within
    DISAGREE_TOL_S of the threshold (the first flip-flop was still metastable when the resampler
    took it); farther out it raises, as a resampler that does not pass the decision on. Raises
    too when no resolved step of one kind exists (the steps next to the threshold were
    unresolved or disagreed) or when the decisions do not order (an early decision at a later
    skew than a late one, beyond 0.05 ps)."""
    if len(steps) < 2:
        raise DetBenchError(f"{len(steps)} steps: a search needs two or more")
    agree = [s for s in steps if s.early is not None and s.early == s.early_out]
    early = [s.skew_s for s in agree if s.early is True]
    late = [s.skew_s for s in agree if s.early is False]
    if not early or not late:
        kind = "early" if early else "late"
        span = [s.skew_s * 1e12 for s in steps]
        raise DetBenchError(f"no step decided {'late' if early else 'early'} (skews "
                            f"{min(span):.1f} to {max(span):.1f} ps, all {kind} or unresolved): "
                            "no bracket of resolved steps")
    a, b = max(early), min(late)
    if a > b + 0.05e-12:
        raise DetBenchError(f"decisions out of order: early at {a * 1e12:.3f} ps, late at "
                            f"{b * 1e12:.3f} ps")
    thr = (a + b) / 2
    for s in steps:
        if s.early is not None and s.early != s.early_out and abs(s.skew_s - thr) > DISAGREE_TOL_S:
            raise DetBenchError(f"EARLY ({s.early_out}) differs from the first flip-flop "
                                f"({int(s.early)}) at skew {s.skew_s * 1e12:.2f} ps, "
                                f"{(s.skew_s - thr) * 1e12:+.2f} ps from the threshold")
    return thr, abs(b - a)


def outside_bound(steps: list[Step]) -> float:
    """Signed lower bound (s) of the threshold skew of a search that found no flip up to
    WINDOW_S: every resolved step decided alike, so the threshold lies beyond the outermost of
    them, whose skew this returns (positive when all decided early: the threshold is later).
    A step in which EARLY disagrees with the first flip-flop counts as unresolved within
    DISAGREE_TOL_S of that skew and raises farther in. Raises too when the resolved steps
    decided both ways or none is resolved, when the outermost lies on the wrong side of zero,
    and when the bound is under BOUND_FLOOR_S (the centre was off by more than the window
    allows): a bound printed as the figure is at least that large."""
    agree = [s for s in steps if s.early is not None and s.early == s.early_out]
    kinds = {s.early for s in agree}
    if len(kinds) != 1:
        raise DetBenchError(f"the search found no flip, but its resolved steps decided "
                            f"{'both ways' if kinds else 'nothing'}")
    early = kinds.pop()
    b = max(s.skew_s for s in agree) if early else min(s.skew_s for s in agree)
    for s in steps:
        if s.early is not None and s.early != s.early_out and abs(s.skew_s - b) > DISAGREE_TOL_S:
            raise DetBenchError(f"EARLY ({s.early_out}) differs from the first flip-flop "
                                f"({int(s.early)}) at skew {s.skew_s * 1e12:.2f} ps")
    if (b > 0) != early or abs(b) < BOUND_FLOOR_S:
        raise DetBenchError(f"every step decided {'early' if early else 'late'}, the outermost "
                            f"at skew {b * 1e12:+.2f} ps: no bound of at least "
                            f"{BOUND_FLOOR_S * 1e12:g} ps")
    return b


def centre_times(t, v: dict, vdd: float) -> tuple[float, float]:
    """The centring run's skew (s: DP/DN's first rising differential crossing minus REFP/REFN's
    first after T_REF) and REFCK's first rise after T_REF (s, at VDD/2), as the control
    script's measures take them."""
    for name in ("v(dp)", "v(dn)", "v(refp)", "v(refn)", "v(refck)"):
        if name not in v:
            raise measure.MeasureError(f"centring waveform lacks {name}")
    ref = measure.crossings_diff(t, v["v(refp)"], v["v(refn)"], 0.0, "rise")
    ref = ref[ref > T_REF]
    fb = measure.crossings_diff(t, v["v(dp)"], v["v(dn)"], 0.0, "rise")
    ck = measure.crossings(t, v["v(refck)"], vdd / 2, "rise")
    ck = ck[ck > T_REF]
    if ref.size == 0 or fb.size == 0 or ck.size == 0:
        raise measure.MeasureError("the centring run lacks the reference or the feedback crossing "
                                   "or REFCK's rise: a slow point needs a longer REF high time")
    return float(fb[0] - ref[0]), float(ck[0])


def read_run(raw: Path, vdd: float, t_read: float, t_stop: float,
             ref_high: float = REF_HIGH_S) -> tuple[tuple[float, float], list[Step]]:
    """A point's raw file: the centring run's times (centre_times; its run ends at REF's fall,
    centre_stop) and every search step (each run to t_stop, read at t_read)."""
    plots = rawfile.read_plots(raw)
    if len(plots) < 2:
        raise DetBenchError(f"{raw}: {len(plots)} plots, a centring run and steps expected")
    try:
        rawfile.check_stop(plots[0].scale, float(tdeck.stop_time(centre_stop(ref_high))),
                           f"{raw}: centring plot")
        for p in plots[1:]:
            rawfile.check_stop(p.scale, t_stop, f"{raw}: plot {p.plotname!r}")
    except rawfile.RawFileError as exc:
        raise DetBenchError(str(exc)) from None
    times = centre_times(plots[0].scale, plots[0].data, vdd)
    return times, [step_result(p.scale, p.data, vdd, t_read) for p in plots[1:]]


CENTRE_TOL_S = 0.05e-12   # the printed centre and read time against the centring waveform


def search_result(text: str, raw: Path, vdd: float, t_edge: float = T_EDGE,
                  ref_high: float = REF_HIGH_S, name: str = "deck") -> dict:
    """The figure of one search: the control script's printed lines (text: centre, read time,
    steps, end line, rusage) checked against the raw file's waveforms (read_run), then the
    threshold of the steps (threshold) or, when the search found no flip up to WINDOW_S, the
    lower bound of it (outside_bound)."""
    m = re.search(r"^centre (\S+)", text, re.M)
    if not m:
        raise DetBenchError(f"{name}: the centring run printed no centre")
    tc = float(m.group(1))
    if t_edge + tc - WINDOW_S - RAMP_S / 2 <= 0:
        raise DetBenchError(f"{name}: the replica's edge would have to start before the run "
                            f"(centre {tc * 1e12:.0f} ps): T_EDGE is too early")
    tsk = [float(x) for x in re.findall(r"^step \d+ tsk (\S+) ", text, re.M)]
    ends = re.findall(r"^(bracket|outside) (\S+)(?: (\S+))?\s*$", text, re.M)
    if len(ends) != 1:
        raise DetBenchError(f"{name}: the search printed {len(ends)} end lines, one expected")
    if not 2 <= len(tsk) <= MAX_STEPS:
        raise DetBenchError(f"{name}: the search ran {len(tsk)} steps, 2 to {MAX_STEPS} expected")
    m = re.search(r"^read (\S+) stop (\S+)", text, re.M)
    if not m:
        raise DetBenchError(f"{name}: the centring run printed no read time")
    t_read, t_stop = float(m.group(1)), float(m.group(2))
    (skew0, t_ck), steps = read_run(raw, vdd, t_read, t_stop, ref_high)
    if len(steps) != len(tsk):
        raise DetBenchError(f"{raw.name}: {len(steps)} steps written, {len(tsk)} printed")
    if abs(tc + skew0) > CENTRE_TOL_S or abs(read_time(t_ck, ref_high) - t_read) > CENTRE_TOL_S:
        raise DetBenchError(f"{name}: the printed centre {tc * 1e12:.3f} ps and read time "
                            f"{t_read * 1e9:.5f} ns differ from the centring run's skew "
                            f"{skew0 * 1e12:+.3f} ps and REFCK rise {t_ck * 1e9:.5f} ns")
    kind, a, b = ends[0]
    if kind == "bracket":
        if not 0 < float(b) - float(a) <= 1.5 * RESOLUTION_S:
            raise DetBenchError(f"{name}: the search ended on a bracket of "
                                f"{(float(b) - float(a)) * 1e12:.3f} ps")
        thr, width = threshold(steps)
        outside = False
    else:
        if abs(float(a) - tc) < WINDOW_S * (1 - 1e-6):
            raise DetBenchError(f"{name}: the search stopped at {(float(a) - tc) * 1e12:+.2f} ps "
                                "from the centre, inside its window")
        thr, width, outside = outside_bound(steps), None, True
    cost = {k: int(v) for k, v in re.findall(r"^(Total iterations|Transient timepoints) = (\d+)",
                                             text, re.M)}
    return {"threshold_s": thr, "bracket_s": width, "outside": outside, "steps": steps,
            "centre_s": tc, "read_s": t_read, "iterations": cost.get("Total iterations"),
            "points": cost.get("Transient timepoints")}


def run_point(spice_run, run_dir: Path, header: Path, netlist: Path, vdd: float, point: Point,
              parents_dir: Path | None = None, tag: str = "", prior: int = 0,
              t_edge: float | None = None, replica_ref: bool = False,
              ref_high: float = REF_HIGH_S) -> dict:
    """Write and run the deck of one point; return its threshold (or, with "outside", the lower
    bound of it) and steps. A DAC level's point without `regulated` first takes the tuning
    path's VDDR at that level (tuning_vddr) and runs the deck with a bench source there."""
    run_dir = Path(run_dir)
    if point.level is not None and not point.regulated:
        v = tuning_vddr(spice_run, run_dir, header, netlist, vdd, point.level)
        res = run_point(spice_run, run_dir, header, netlist, vdd, Point(point.band, round(v, 4)),
                        parents_dir, tag, prior, t_edge, replica_ref, ref_high)
        res.update(point=point, vddr_v=v)
        return res
    kc, pa = tdeck.prepare(run_dir, parents_dir)
    cut = run_dir / "refpath_cut.spice"
    cut.write_text(refpath_cut(pa.read_text()))
    name = f"det_{point.tag}{tag}"
    raw = run_dir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    te = T_EDGE if t_edge is None else t_edge
    deck_path = run_dir / f"{name}.spice"
    deck_path.write_text(deck_text(header, netlist, kc, pa, cut, vdd, point, raw.name, te, prior,
                                   replica_ref, ref_high))
    text = spice_run(deck_path, run_dir)
    res = search_result(text, raw, vdd, te, ref_high, deck_path.name)
    vddr = point.vddr
    if point.level is not None:
        m = re.search(r"^vddr (\S+)", text, re.M)
        if not m:
            raise DetBenchError(f"{deck_path.name}: the operating point printed no VDDR")
        vddr = float(m.group(1))
        if not 0.8 <= vddr <= 1.6:
            raise DetBenchError(f"{deck_path.name}: the tuning path's VDDR {vddr:.4f} V at DAC "
                                f"level {point.level} is outside 0.8..1.6 V")
    res.update(point=point, vddr_v=vddr)
    return res


def tuning_vddr(spice_run, run_dir: Path, header: Path, netlist: Path, vdd: float,
                level: int) -> float:
    """VDDR (V) of the ring's tuning path as in mdll (regbench.tuning_path_lines: bias, idac at
    `level`, lpf, ldo, fdac at the fine path's zero) from one operating point, the regulator's
    own minimum load on VDDR and nothing else (the ring's 0.5 to 1 mA moves it by a few mV,
    docs/runs/reg.md). The operating point goes straight to gmin stepping in steps of 3 (the
    default 10 takes some 600 iterations here, 3 some 340, to the same VDDR to 10 digits:
    docs/runs/detector.md). Raises outside 0.8..1.6 V or on a missing or garbled result."""
    run_dir = Path(run_dir)
    out = run_dir / f"tuning_l{level}.txt"
    if out.exists():
        out.unlink()
    body = tdeck.supplies(vdd) + regbench.tuning_path_lines(vdd, level, vdd)
    path = run_dir / f"tuning_l{level}.spice"
    path.write_text(tdeck.deck(f"detector bench: the tuning path's VDDR at DAC level {level}",
                               [header, netlist], body,
                               ["option noopiter", "option gminfactor=3", "op",
                                f"wrdata {out} v(VDDR)"],
                               klu=True, xspice=False))
    spice_run(path, run_dir)
    try:
        row = np.loadtxt(out).ravel()
    except (OSError, ValueError) as exc:
        raise DetBenchError(f"{path.name}: no VDDR: {exc}") from None
    if row.size != 2 or not np.isfinite(row).all():
        raise DetBenchError(f"{path.name}: garbled operating point {row}")
    v = float(row[1])
    if not 0.8 <= v <= 1.6:
        raise DetBenchError(f"{path.name}: VDDR {v:.4f} V at DAC level {level} is outside "
                            "0.8..1.6 V")
    return v


# ------------------------------------------------------------------------ development runs

def leaves() -> list[str]:
    """The leaf blocks that a development deck of this bench takes (signoff's cells)."""
    return list(spice.LEAVES)


def gate_shift(cell_text: str, device: str, dv: float) -> str:
    """A leaf's text with a dc source of dv volts in series with one device's gate (development
    runs: the threshold's sensitivity to that device's threshold voltage). The device's gate
    becomes the net <gate>_dv, dv above the gate's net: an nfet's threshold lowered by dv, a
    pfet's |threshold| raised by dv. Raises on an unknown device or a value that is not finite."""
    if not math.isfinite(dv):
        raise DetBenchError(f"gate shift {dv!r} V is not a number")
    out, found = [], 0
    for ln in cell_text.splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == device.lower() and len(tok) >= 6:
            found += 1
            gate = tok[2]
            tok[2] = f"{gate}_dv"
            out.append(" ".join(tok))
            out.append(f"Vdv_{tok[0]} {gate}_dv {gate} dc {dv:.6g}")
        else:
            out.append(ln)
    if found != 1:
        raise DetBenchError(f"device {device} appears {found} times, once expected")
    return "\n".join(out) + "\n"


def dev_header(path: Path, corner: str, temp: float, seed: int = 0) -> Path:
    """A development header (tandemrail.spice.write_header) with the kit's mismatch on and a
    fixed seed, as signoff sets them for a sample; seed 0 leaves mismatch off."""
    hdr = spice.write_header(path, corner, temp=temp)
    if seed:
        text = hdr.read_text()
        if ".param MC_MM_SWITCH=0" not in text:
            raise DetBenchError("the development header has no mismatch switch to turn on")
        hdr.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
                       + f".option seed={int(seed)}\n")
    return hdr
