"""Bench detector: decks, bisection and read-out of the detector's timing offset.

Row detector_offset (signoff/mdll.limits.toml): offset_ps is the magnitude of the data-to-clock
skew, feedback edge minus reference edge (differential crossings of FBP/FBN and of REFP/REFN at the
multiplexer inputs), at which the first flip-flop of bbpd decides early and late alike, found by
bisection in one mismatch sample (one ngspice run: a sample keeps its mismatch across alterparam
and reset).

The deck (`deck_text`), edges shaped as in the loop:
- data: a ring-stage replica, three dcells in a row (r2, r3, r4), a bank on every node, driven at
  the first by one VDDR-swing edge pair with 80 ps ramps (the source is ideal; the stages shape
  the edge): a rising edge, the one sampled, and a falling one half a 400 MHz period later; r4's
  outputs are DP/DN (the loop's FBP/FBN), loaded as FBP/FBN are in xro: the mux's FB input, a
  bank, the detector's DP/DN.
- clock: the reference path as xro builds it. `refpath_cut` takes from circuits/xro.spice every
  instance joined to REF by nets other than the supplies and digital inputs (refbuf and whatever
  stages xro puts between REF and REFP/REFN), the mux itself (its FB inputs on DP/DN, SEL held at
  1 as around an injected edge) and the mux's output loads. REFCK/REFCKB clock the detector, as in
  mdll, with the logic's clock load (a clkbuf_2) on REFCK and the logic's input (a buf_2) on EARLY.
- VDDR from a bench source through 1 ohm at the DC level of the ring's tuning path as in mdll (a
  point with a DAC level: `tuning_vddr`, one operating point of bias, idac at that level, lpf, ldo
  and fdac at the fine path's zero, tandemrail.regbench.tuning_path_lines), or at a VDDR given
  (development runs). The regulator itself stays out of the bisection's deck: with it (a
  regulated point, development) the threshold moved by 0.1 ps at tt against a bench source at the
  same VDDR, within the bisection's 0.25 ps, at 3.6 times the CPU (docs/runs/detector.md, the
  neighbours' A/B). The regulated point's deck reads its operating point first and takes its
  VDDR as the replica sources' swing. The band through deck.driven on B0..B3.
- REF: an ideal pulse through a clkbuf_2 (deck.ref_source), REF_HIGH_S high so that the falling
  reference edge, which clocks the resampler, comes early and the run stays short.
- development mode replica_ref: the detector's reference pair from a second copy of the replica
  instead of xro's path, so that the two pairs differ only in time: the detector alone.

Each transient: the replica's sampled rising edge is shifted by tsk (the sources are altered, not
re-parsed); the first run of a point (tsk = 0) measures both crossings and centres the
bisection on equal crossings; then BISECT_STEPS steps halve a window of +-WINDOW_S. Every step writes its waveforms (appended to one
raw file); the figure is computed here from those waveforms, not from the simulator's measures:
`step_result` reads each step's crossings and decisions, `threshold` the early/late boundary.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tandemrail import deck as tdeck
from tandemrail import measure, rawfile, regbench, spice

WINDOW_S = 64e-12       # half width of the bisection window around equal crossings
BISECT_STEPS = 9        # 128 ps / 2^9: 0.25 ps resolution
T_REF = 0.3e-9          # ideal REF source's rising edge (start of its 100 ps ramp): the reference
                        # path (refbuf and four dcell copies) is longer than the replica's three
                        # stages, so the replica's edge can still lead the reference crossing
REF_HIGH_S = 1.5e-9     # REF high time of the bench's pulse
TSTOP_S = T_REF + REF_HIGH_S + 1.2e-9
T_EDGE = 0.3e-9         # replica source's sampled rising edge at tsk = 0
RING_T = 2.5e-9         # replica edge pair: the falling edge RING_T / 2 after the rising (400 MHz)
ONE_SHOT_S = 50e-9      # the replica sources' period: one edge pair in the run
RAMP_S = 80e-12         # replica source's ramps
TMAX_S = 10e-12         # maximum time step of every transient
READ_Q1_S = TSTOP_S - 10e-12    # both flip-flops' outputs read here, after the resampling edge
# Nets of xro that join everything and so do not define the reference path.
GLOBAL_NETS = {"vdd", "vddr", "vss", "0", "gnd", "b0", "b1", "b2", "b3", "mode", "rstb"}
REPLICA_REF_S = T_REF + 0.3e-9   # the replica reference source's edge (development mode replica_ref)
SAVES = ["v(dp)", "v(dn)", "v(refp)", "v(refn)", "v(refck)", "v(xpd.q1)", "v(xpd.qb1)",
         "v(early)"]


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


def tstop(ref_high: float = REF_HIGH_S) -> float:
    """End of a run whose REF pulse stays high for ref_high: the resampling edge (REFCK's fall)
    plus 1.2 ns for the resampler and the read-out."""
    if not (math.isfinite(ref_high) and 0.5e-9 <= ref_high <= 20e-9):
        raise DetBenchError(f"REF high time {ref_high!r} s is outside 0.5 to 20 ns")
    return T_REF + ref_high + 1.2e-9


def deck_body(vdd: float, point: Point, t_edge: float, prior: int = 0,
              replica_ref: bool = False, ref_high: float = REF_HIGH_S) -> list[str]:
    """Bench body (without includes): supplies, reference path, replica, detector, loads.
    ref_high: REF's high time; the sign-off bench keeps REF_HIGH_S, and a development run at a
    slow point (VDDR 1.0 V, -40 C), where the reference pair crosses more than REF_HIGH_S after
    REFCK rises, takes a longer one."""
    tstop(ref_high)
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


def _tran(ref_high: float = REF_HIGH_S) -> str:
    return f"tran {TMAX_S:.3g} {tdeck.stop_time(tstop(ref_high))} 0 {TMAX_S:.3g}"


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
    """Centring run and bisection for one point, every step appended to `raw`.

    The replica's edge moves by `alter` of its sources (no reset, so no re-parse: about 0.8 s a
    step instead of 2). Vectors made by `let` live in the current plot and every tran makes a new
    one: the search's own vectors stay in the const plot, each step's measures cross over as
    shell variables, and each step's plot is destroyed once written."""
    half = vdd / 2
    saves = " ".join(SAVES)
    step = [_tran(ref_high),
            f"meas tran earlyd find v(early) at={tstop(ref_high) - 10e-12:.6g}",
            f"write {raw} {saves}",
            "set earlys = $&earlyd",
            "setplot const",
            "destroy all"]
    swing = point.vddr if point.level is None else "$vrs"
    return [
        "option method=trap",
        "set appendwrite",
        *_swing_lines(point, t_edge, replica_ref),
        *step[:4],
        f"meas tran trp0 when v(refp)=v(refn) rise=1 from={T_REF:.6g}",
        "meas tran tfb0 when v(dp)=v(dn) rise=1",
        "let tcx = trp0 - tfb0",
        "set tcs = $&tcx",
        *step[4:],
        "let tc = $tcs",
        "echo centre $&tc",
        f"let lo = tc - {WINDOW_S:.6g}",
        f"let hi = tc + {WINDOW_S:.6g}",
        "let k = 0",
        f"while k < {BISECT_STEPS}",
        "  let mid = (lo + hi) / 2",
        f"  let tdv = mid + {t_edge - RAMP_S / 2:.6g}",
        "  set tds = $&tdv",
        *["  " + ln for ln in _alter_replica(swing, "$tds")],
        *["  " + ln for ln in step],
        "  echo step $&k tsk $&mid early $earlys",
        f"  if $earlys > {half:.4g}",
        "    let lo = mid",
        "  else",
        "    let hi = mid",
        "  end",
        "  let k = k + 1",
        "end",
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


def step_result(t, v: dict, vdd: float, t_read: float = READ_Q1_S) -> Step:
    """One step's skew and decisions from its waveforms.

    The reference crossing is REFP/REFN's first rising differential crossing after T_REF; the
    feedback crossing is the rising DP/DN crossing nearest to it. The first flip-flop's decision
    is the sign of Q1 - QB1 at t_read, resolved when |Q1 - QB1| >= SETTLED_FRAC * VDD (else None:
    a step so near the threshold that the flip-flop is still metastable); EARLY is read at the
    last point, resolved when it is EARLY_FRAC * VDD or more from VDD/2."""
    for name in ("v(dp)", "v(dn)", "v(refp)", "v(refn)", "v(xpd.q1)", "v(xpd.qb1)", "v(early)"):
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
    dq = float(np.interp(t_read, t, np.asarray(v["v(xpd.q1)"]) - np.asarray(v["v(xpd.qb1)"])))
    e = float(np.asarray(v["v(early)"])[-1])
    early = None if abs(dq) < SETTLED_FRAC * vdd else dq > 0
    early_out = None if abs(e - vdd / 2) < EARLY_FRAC * vdd else e > vdd / 2
    return Step(skew_s=float(tf - tr), early=early, early_out=early_out)


DISAGREE_TOL_S = 2e-12   # a resampler that disagrees this near the threshold met a metastable Q1


def threshold(steps: list[Step]) -> tuple[float, float]:
    """(signed threshold skew, bracket width) from a bisection's steps, in seconds.

    The threshold lies between the latest skew decided early and the earliest decided late; it
    is their midpoint (steps left unresolved lie between them and are not used). A step in which
    EARLY disagrees with the first flip-flop counts as unresolved when it lies within
    DISAGREE_TOL_S of the threshold (the first flip-flop was still metastable when the resampler
    took it); farther out it raises, as a resampler that does not pass the decision on. Raises
    too when no resolved step of one kind exists (the window missed the threshold) or when the
    decisions do not order (an early decision at a later skew than a late one, beyond 0.05 ps)."""
    if len(steps) < 2:
        raise DetBenchError(f"{len(steps)} steps: a bisection needs two or more")
    agree = [s for s in steps if s.early is not None and s.early == s.early_out]
    early = [s.skew_s for s in agree if s.early is True]
    late = [s.skew_s for s in agree if s.early is False]
    if not early or not late:
        kind = "early" if early else "late"
        span = [s.skew_s * 1e12 for s in steps]
        raise DetBenchError(f"no step decided {'late' if early else 'early'} (skews "
                            f"{min(span):.1f} to {max(span):.1f} ps, all {kind} or unresolved): "
                            "the threshold is outside the window")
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


def read_steps(raw: Path, vdd: float, ref_high: float = REF_HIGH_S) -> list[Step]:
    """Every step of a point's raw file (centring run first), each read 10 ps before the end
    of a run whose REF pulse was high for ref_high."""
    plots = rawfile.read_plots(raw)
    if not plots:
        raise DetBenchError(f"{raw}: no plots")
    out = []
    for p in plots:
        try:
            rawfile.check_stop(p.scale, float(tdeck.stop_time(tstop(ref_high))),
                               f"{raw}: plot {p.plotname!r}")
        except rawfile.RawFileError as exc:
            raise DetBenchError(str(exc)) from None
        out.append(step_result(p.scale, p.data, vdd, t_read=tstop(ref_high) - 10e-12))
    return out


def run_point(spice_run, run_dir: Path, header: Path, netlist: Path, vdd: float, point: Point,
              parents_dir: Path | None = None, tag: str = "", prior: int = 0,
              t_edge: float | None = None, replica_ref: bool = False,
              ref_high: float = REF_HIGH_S) -> dict:
    """Write and run the deck of one point; return its threshold and steps. A DAC level's point
    without `regulated` first takes the tuning path's VDDR at that level (tuning_vddr) and runs
    the deck with a bench source there."""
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
    m = re.search(r"^centre (\S+)", text, re.M)
    if not m:
        raise DetBenchError(f"{deck_path.name}: the centring run printed no centre")
    if te + float(m.group(1)) - WINDOW_S - RAMP_S / 2 <= 0:
        raise DetBenchError(f"{deck_path.name}: the replica's edge would have to start before the "
                            f"run (centre {float(m.group(1)) * 1e12:.0f} ps): T_REF is too early")
    if len(re.findall(r"^step \d+ ", text, re.M)) != BISECT_STEPS:
        raise DetBenchError(f"{deck_path.name}: the bisection did not run all its steps")
    steps = read_steps(raw, vdd, ref_high)
    if len(steps) != BISECT_STEPS + 1:
        raise DetBenchError(f"{raw.name}: {len(steps)} steps written, {BISECT_STEPS + 1} expected")
    # the centring run (first) lies anywhere against the threshold, up to a ring half-period
    # away, where the replica's next edge decides: only the bisection's steps bracket it
    thr, width = threshold(steps[1:])
    vddr = point.vddr
    if point.level is not None:
        m = re.search(r"^vddr (\S+)", text, re.M)
        if not m:
            raise DetBenchError(f"{deck_path.name}: the operating point printed no VDDR")
        vddr = float(m.group(1))
        if not 0.8 <= vddr <= 1.6:
            raise DetBenchError(f"{deck_path.name}: the tuning path's VDDR {vddr:.4f} V at DAC "
                                f"level {point.level} is outside 0.8..1.6 V")
    return {"point": point, "threshold_s": thr, "bracket_s": width, "steps": steps,
            "vddr_v": vddr}


def tuning_vddr(spice_run, run_dir: Path, header: Path, netlist: Path, vdd: float,
                level: int) -> float:
    """VDDR (V) of the ring's tuning path as in mdll (regbench.tuning_path_lines: bias, idac at
    `level`, lpf, ldo, fdac at the fine path's zero) from one operating point, the regulator's
    own minimum load on VDDR and nothing else (the ring's 0.5 to 1 mA moves it by a few mV,
    docs/runs/reg.md). Raises outside 0.8..1.6 V or on a missing or garbled result."""
    run_dir = Path(run_dir)
    out = run_dir / f"tuning_l{level}.txt"
    if out.exists():
        out.unlink()
    body = tdeck.supplies(vdd) + regbench.tuning_path_lines(vdd, level, vdd)
    path = run_dir / f"tuning_l{level}.spice"
    path.write_text(tdeck.deck(f"detector bench: the tuning path's VDDR at DAC level {level}",
                               [header, netlist], body, ["op", f"wrdata {out} v(VDDR)"],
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
