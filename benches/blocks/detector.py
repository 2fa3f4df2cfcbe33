#!/usr/bin/env python3
"""Block-development bench of the detector and the reference front end (not a sign-off bench).

It writes decks into a run folder (default build/blocks/detector/) and runs ngspice on them. Sign-off
benches take their models and leaf blocks from signoff's header and netlist; this one builds its
own header with tandemrail.spice.write_header and reads the blocks from circuits/.

What the deck holds (docs/architecture.md, Ring and Detector):
  REF: an ideal 80 MHz pulse through sky130_fd_sc_hd__clkbuf_2 (the SoC's clock buffer) into refbuf.
  refbuf -> REFP/REFN -> the REF input of a mux instance with SEL = 1 (SEL at VDD, SELB at VSS);
    the mux output drives a bank on each half and a dcell (d1), as in the ring.
  refbuf -> REFCK -> bbpd CK (and a sky130_fd_sc_hd__clkbuf_2 input: the logic's clock load);
    refbuf -> REFCKB -> bbpd CKB.
  Ring-stage replica: an ideal differential 640 MHz square wave (starting with a falling half-cycle) (VDDR swing, 60 ps edges) through
    two dcells (d3, d4 replicas), a bank on every replica node; d4's outputs are DP/DN, loaded as FB
    is in the ring: the mux FB input, the bbpd input, a bank.
  EARLY drives a sky130_fd_sc_hd__buf_2 input (the logic's input bridge).
  VDD from the corner's supply through 1 ohm; VDDR an ideal source (default 1.2 V): the regulator
    is not part of this bench.
Method: the skew of the replica's edge is bisected (alterparam, one deck, fixed maximum step) until
the first flip-flop decides early and late alike; EARLY (the resampled output) is the decision read.
Figures printed (name = value):
  offset_ps         FBP/FBN differential crossing at the threshold skew minus REFP/REFN's
                    differential crossing at the mux input (signed; > 0: the decision instant lies
                    after the reference crossing, so a locked ring's edge would lag REF by this much)
  clk_to_early_ps   REFCKB rising (VDD/2 at bbpd CKB) to EARLY's change (VDD/2): with --prior 0 a
                    clearly early input (50 ps before the threshold) and EARLY rising; with
                    --prior 1 a clearly late one and EARLY falling
  refck_delay_ps    REF (VDD/2 at the refbuf input) to REFCK (VDD/2), rising
  refp_delay_ps     REF (VDD/2) to the REFP/REFN crossing at the mux input, rising
  ck_to_decision_ps REFCK (VDD/2) to the threshold FBP/FBN crossing (the flip-flop's aperture delay)
  detector_ua       mean VDD current of bbpd over one 80 MHz reference period (same run)
  refbuf_vdd_ua, refbuf_vddr_ua  mean refbuf currents over the same period (VDDR includes the
                    replica's and mux's, so it is printed only as a bench total: vddr_total_ua)
Mismatch is not drawn here (MC_MM_SWITCH = 0 in the development header): the specification's
offset row over mismatch samples is a sign-off bench.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tandemrail import spice  # noqa: E402

RUN = Path("build/blocks/detector")
TREF = 12.5e-9      # 80 MHz reference
TRING = 1.5625e-9   # 640 MHz ring
T_REF_EDGE = 1.5e-9  # ideal REF source's rising edge starts here


def ring_pwl(t_edge: float, tr: float, v: float, inverted: int, cycles: int = 5) -> str:
    """PWL of the replica's input: high, then a 640 MHz square wave whose rising edge number one
    (ramp midpoint) is at t_edge + tsk; it stops after `cycles` periods (before the end of the run),
    so that no source breakpoint falls on the stop time."""
    pts = []
    lvl = [v, 0.0] if not inverted else [0.0, v]
    t0 = t_edge - TRING / 2 - tr / 2  # start of the falling ramp before the rising edge
    pts.append(("0", lvl[0]))
    state = 0
    for k in range(2 * cycles):
        ts = t0 + k * TRING / 2
        pts.append((f"{{tsk+{ts:.6e}}}", lvl[state]))
        state ^= 1
        pts.append((f"{{tsk+{ts + tr:.6e}}}", lvl[state]))
    return " ".join(f"{t} {val:g}" for t, val in pts)


def deck_text(corner: str, vddr: float, band: int, prior: int, hdr: Path,
              window: float = 400e-12, steps: int = 13, long_tmax: str = "1.9973p") -> str:
    vdd = spice.CORNERS[corner]["vdd"]
    cells = spice.std_cells(["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_2"])
    blocks = spice.leaf_netlist(["saff", "refbuf", "dcell", "mux", "bank"])
    bbpd = (spice.CIRCUITS / "bbpd.spice").read_text()
    bits = " ".join("VDD" if (band >> k) & 1 else "0" for k in range(4))
    # replica input edge: nominally about two stage delays ahead of the expected REFP crossing
    t_nom = T_REF_EDGE + 0.05e-9
    tr = 60e-12
    q1 = vdd if prior else 0.0
    tstop = round(T_REF_EDGE + TREF / 2 + 0.85e-9, 12)
    tlong = round(T_REF_EDGE + TREF + 0.3e-9, 12)
    lines = [
        f"* detector block-development bench: corner {corner}, VDDR {vddr} V, band {band}",
        f".include {hdr}",
        cells, blocks, bbpd,
        ".param tsk=0",
        f"vsup vs 0 {vdd}",
        "rsup vs VDD 1",
        f"vddr VDDR 0 {vddr}",
        "vipd VDD VDDPD 0",
        "virb VDD VDDRB 0",
        "virr VDDR VDDRR 0",
        f"vref refi 0 pulse(0 {vdd} {T_REF_EDGE} 100p 100p {TREF/2 - 100e-12} {TREF})",
        "xcbr refi 0 0 VDD VDD REF sky130_fd_sc_hd__clkbuf_2",
        "xrb VDDRB VDDRR 0 REF REFP REFN REFCK REFCKB refbuf",
        "xmux VDDR 0 DP DN REFP REFN VDD 0 MOP MON mux",
        f"xbm1 MOP 0 {bits} bank", f"xbm2 MON 0 {bits} bank",
        "xd1 VDDR 0 MOP MON D1P D1N dcell",
        f"vrp RIP 0 pwl({ring_pwl(t_nom, tr, vddr, 0)})",
        f"vrn RIN 0 pwl({ring_pwl(t_nom, tr, vddr, 1)})",
        "xr3 VDDR 0 RIP RIN R3P R3N dcell",
        f"xb3p R3P 0 {bits} bank", f"xb3n R3N 0 {bits} bank",
        "xr4 VDDR 0 R3P R3N DP DN dcell",
        f"xb4p DP 0 {bits} bank", f"xb4n DN 0 {bits} bank",
        "xpd VDDPD 0 REFCK DP DN EARLY REFCKB bbpd",
        "xle EARLY 0 0 VDD VDD earlyl sky130_fd_sc_hd__buf_2",
        "xlc REFCK 0 0 VDD VDD refckl sky130_fd_sc_hd__clkbuf_2",
        # initial state: both flip-flops hold `prior`; the resampler is in evaluation at t = 0
        # (REFCKB high), so its sense nodes are set to agree with its input (saff's SB, RB)
        f".ic v(xpd.q1)={q1} v(xpd.qb1)={vdd - q1} v(early)={q1} v(xpd.lateb)={vdd - q1}"
        f" v(xpd.x2.sb)={vdd - q1} v(xpd.x2.rb)={q1}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "let thr = 0",
        "let tearly = 0",
        f"let lo = {-window}",
        f"let hi = {window}",
        "let k = 0",
        f"while k < {steps}",
        "  let mid = (lo + hi) / 2",
        "  alterparam tsk = $&mid",
        "  reset",
        f"  tran 1p {tstop * 1e9 + 0.0003:.4f}n 0 0.9973p",
        f"  meas tran ef find v(early) at={tstop - 20e-12}",
        f"  meas tran q1f find v(xpd.q1) at={T_REF_EDGE + TREF / 2 - 0.05e-9}",
        "  echo step $&k tsk $&mid early $&ef q1 $&q1f",
        f"  if ef > {vdd / 2}",
        "    let lo = mid",
        "  else",
        "    let hi = mid",
        "  end",
        "  let k = k + 1",
        "end",
        "setplot const",
        "let thr = (lo + hi) / 2",
        "alterparam tsk = $&thr",
        "reset",
        f"tran 1p {tstop * 1e9 + 0.0003:.4f}n 0 0.9973p",
        f"meas tran tref when v(ref)={vdd / 2} rise=1",
        f"meas tran tck when v(refck)={vdd / 2} rise=1",
        f"meas tran trp when v(refp)=v(refn) rise=1",
        f"meas tran tfb when v(dp)=v(dn) rise=1",
        "let offset = tfb - trp",
        "let refckd = tck - tref",
        "let refpd = trp - tref",
        "let ap = tfb - tck",
        "echo RESULT offset $&offset refck $&refckd refp $&refpd aperture $&ap",
        "setplot const",
        f"let tearly = thr {'+' if prior else '-'} 50e-12",
        "alterparam tsk = $&tearly",
        "reset",
        f"tran 1p {tlong * 1e9 + 0.0003:.4f}n 0 {long_tmax}",
        f"meas tran tckb when v(refckb)={vdd / 2} rise=1 from={T_REF_EDGE + TREF / 2}",
        f"meas tran tea when v(early)={vdd / 2} {'fall' if prior else 'rise'}=1 from={T_REF_EDGE + TREF / 2}",
        "let cke = tea - tckb",
        f"meas tran ipd avg i(vipd) from={T_REF_EDGE} to={T_REF_EDGE + TREF}",
        f"meas tran irb avg i(virb) from={T_REF_EDGE} to={T_REF_EDGE + TREF}",
        f"meas tran irr avg i(virr) from={T_REF_EDGE} to={T_REF_EDGE + TREF}",
        f"meas tran ivr avg i(vddr) from={T_REF_EDGE} to={T_REF_EDGE + TREF}",
        "echo RESULT2 cke $&cke ipd $&ipd irb $&irb irr $&irr ivr $&ivr",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text: str) -> dict:
    out = {}
    m = re.search(r"RESULT offset (\S+) refck (\S+) refp (\S+) aperture (\S+)", text)
    m2 = re.search(r"RESULT2 cke (\S+) ipd (\S+) irb (\S+) irr (\S+) ivr (\S+)", text)
    if not m or not m2:
        raise spice.SimulationError("bench printed no result line")
    steps = re.findall(r"step (\S+) tsk (\S+) early (\S+) q1 (\S+)", text)
    if len(steps) < 8:
        raise spice.SimulationError("bisection did not run")
    # the first flip-flop and EARLY must agree in every step (no flip while CK is high)
    for _, _, e, q in steps:
        if (float(e) > 0.9) != (float(q) > 0.9):
            raise spice.SimulationError(f"EARLY and the first flip-flop disagree: {e} {q}")
    lo = [float(s[1]) for s in steps if float(s[2]) > 0.9]
    hi = [float(s[1]) for s in steps if float(s[2]) <= 0.9]
    if not lo or not hi:
        raise spice.SimulationError("bisection window did not bracket the threshold")
    out["offset_ps"] = float(m.group(1)) * 1e12
    out["refck_delay_ps"] = float(m.group(2)) * 1e12
    out["refp_delay_ps"] = float(m.group(3)) * 1e12
    out["ck_to_decision_ps"] = float(m.group(4)) * 1e12
    out["clk_to_early_ps"] = float(m2.group(1)) * 1e12
    out["detector_ua"] = float(m2.group(2)) * 1e6
    out["refbuf_vdd_ua"] = float(m2.group(3)) * 1e6
    out["vddr_total_ua"] = -float(m2.group(5)) * 1e6
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--vddr", type=float, default=1.2)
    ap.add_argument("--band", type=int, default=7)
    ap.add_argument("--prior", type=int, default=0, choices=(0, 1),
                    help="state of the first flip-flop before the sampling edge")
    ap.add_argument("--run", type=Path, default=RUN)
    ap.add_argument("--tag", default="")
    ap.add_argument("--steps", type=int, default=13)
    a = ap.parse_args(argv)
    a.run.mkdir(parents=True, exist_ok=True)
    hdr = spice.write_header(a.run / f"hdr_{a.corner}.spice", a.corner)
    name = f"detector_{a.corner}_{a.vddr:g}_b{a.band}_p{a.prior}{a.tag}"
    deck = a.run / f"{name}.spice"
    deck.write_text(deck_text(a.corner, a.vddr, a.band, a.prior, hdr, steps=a.steps))
    text = spice.run(deck, a.run, timeout_s=1500)
    res = parse(text)
    print(f"# {name}: corner {a.corner}, VDDR {a.vddr} V, band {a.band}, prior Q1 {a.prior}")
    for k, v in res.items():
        print(f"{k} = {v:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
