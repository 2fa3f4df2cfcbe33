#!/usr/bin/env python3
"""Block-development bench, not a sign-off bench: div8, sel and outbuf on the multiplexed ring.

Deck (one per corner and VDDR level): the ring assembled from the project's leaves in circuits/
(mux -> d1 -> d2 -> d3 -> d4, d4.OUTN -> FBP, d4.OUTP -> FBN, one bank on each of the ten ring
nodes at a fixed band code) on an ideal VDDR source, with the tap wiring of docs/architecture.md
("Ring taps"):
  d1.OUTP/d1.OUTN -> sel CKTAP/CKTAPB,  d2.OUTP/d2.OUTN -> div8 CK/CKB,
  d3.OUTP/d3.OUTN -> outbuf IN/INB (OUT into 0.3 pF),  d4 (FBP/FBN) -> a saff as the detector's load.
div8's DIV drives sel and a sky130_fd_sc_hd__clkbuf_4 (DIVOUT) plus 5 fF for the logic's counter.
SEL/SELB drive the mux. RSTB and MODE come from ideal pulses through sky130_fd_sc_hd__clkbuf_2;
each of div8, sel and outbuf has its own VDD source through 1 ohm, so that its current is measured
alone. REFP/REFN of the mux are tied to FBP/FBN in the default run, so the edge that SEL hands to
the reference path is the ring's own edge and the ring runs undisturbed: the run measures where
the SEL edges fall against the FBP rising edge that would be replaced. With --inject the mux takes a
real reference instead (ideal pulses at VDDR swing through VDDR inverters, at 1/8 of the ring
frequency measured in the default run, offset in frequency by --df ppm), and the run shows the
reference edge replacing the ring's. The ring runs faster with REFP/REFN driven than with them tied
to FB (less load on FBP), so --df sets the offset only roughly: with --df 2000 the reference was the
slower one (tt, 1.2 V) and the ring waited for it in each SEL pulse; with the reference the faster
one, its edge comes before SEL rises and inject_check (which looks for a SEL rise before each
reference edge) reports no pulse around it. With --mode0 each point is rerun with MODE = 0 and SEL
must stay low.

--band gives the bank code B3..B0 on all ten ring nodes, one code or one per VDDR level (default
0000, 0100, 1000 at 1.0, 1.2, 1.35 V, which put the present ring near 430-650 MHz at tt).
Printed (per corner and VDDR): ring frequency; FBP rising edges per DIV cycle (division ratio) and
DIV duty; SEL pulses per DIV cycle; SEL rise and fall against the FBP rising edge inside the
pulse (ps and fractions of the ring period T), the FBP level at both SEL edges; outbuf's OUT
swing, 20-80 % rise and fall, duty and mean current (also scaled to 640 MHz, current being
proportional to frequency for a CMOS buffer). With --taps, also each block's tap-pin load
(charge drawn from an ideal VDDR step, divided by the step) at tt.
Scratch: decks, logs and waveforms in build/blocks/divsel/.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tandemrail.spice import CORNERS, SimulationError, run, std_cells, write_header  # noqa: E402

RUN = Path("build/blocks/divsel")
CIRC = ROOT / "circuits"
RING_NODES = ["mp", "mn", "d1p", "d1n", "d2p", "d2n", "d3p", "d3n", "d4p", "d4n"]


def cross(t, v, rising=True):
    """Times where v crosses zero (linear interpolation), rising or falling."""
    s = np.asarray(v)
    if rising:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def ring_text(band: str) -> list[str]:
    bits = " ".join("VDD_B" if c == "1" else "0" for c in band[::-1])  # band "b3b2b1b0"
    lines = ["Xmux VDDR 0 FBP FBN REFP REFN SEL SELB mp mn mux",
             "Xd1 VDDR 0 mp mn d1p d1n dcell", "Xd2 VDDR 0 d1p d1n d2p d2n dcell",
             "Xd3 VDDR 0 d2p d2n d3p d3n dcell", "Xd4 VDDR 0 d3p d3n d4p d4n dcell",
             "Vfbp d4n FBP 0", "Vfbn d4p FBN 0"]
    lines += [f"Xbank_{n} {n} 0 {bits} bank" for n in RING_NODES]
    return lines


def deck_text(corner: str, vddr: float, band: str, tstop_ns: float, inject: dict | None,
              mode: int = 1) -> str:
    vdd = CORNERS[corner]["vdd"]
    inc = [f".include {CIRC}/{n}.spice" for n in ("dcell", "mux", "bank", "saff", "div8", "sel",
                                                   "outbuf")]
    lines = ["* divsel block-development deck (not a sign-off bench)",
             f".include h_{corner}.spice", *inc,
             std_cells(["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4"]),
             f"Vddr VDDR 0 {vddr}",
             "Vdd_b VDD_B 0 {vdd}",
             "Vdd_l vl 0 {vdd}", "Rdd_l vl VDDL 1",
             "Vdd_d vd 0 {vdd}", "Rdd_d vd VDDD 1",
             "Vdd_s vs 0 {vdd}", "Rdd_s vs VDDS 1",
             "Vdd_o vo 0 {vdd}", "Rdd_o vo VDDO 1",
             # logic inputs through kit buffers
             f"Vrst rst0 0 PWL(0 0 3n 0 3.05n {vdd})",
             "Xbr rst0 0 0 VDDL VDDL RSTB sky130_fd_sc_hd__clkbuf_2",
             f"Vmode mode0 0 {vdd if mode else 0}",
             "Xbm mode0 0 0 VDDL VDDL MODE sky130_fd_sc_hd__clkbuf_2",
             *ring_text(band),
             "Xdiv VDDD 0 d2p RSTB DIV d2n div8",
             "Xsel VDDS 0 DIV d1p MODE SEL SELB d1n sel",
             "Xob VDDO 0 d3p OUT d3n outbuf",
             "Cout OUT 0 0.3p",
             "Xdivout DIV 0 0 VDDL VDDL DIVOUT sky130_fd_sc_hd__clkbuf_4",
             "Ccnt DIV 0 5f",
             "Xpd VDDL 0 REFCK FBP FBN pdq pdqb saff"]
    if inject is None:
        lines += ["Vrefp REFP FBP 0", "Vrefn REFN FBN 0", "Vrefck REFCK 0 0"]
    else:
        tr, t0 = inject["period_ns"], inject["t0_ns"]
        w = tr / 2 - 0.03
        lines += [f"Vri ri 0 PULSE(0 {vddr} {t0:.4f}n 30p 30p {w:.4f}n {tr:.5f}n)",
                  f"Vrib rib 0 PULSE({vddr} 0 {t0:.4f}n 30p 30p {w:.4f}n {tr:.5f}n)",
                  # VDDR inverters give REFP/REFN the ring's kind of edge; REFP rises when ri falls
                  "XRPp REFP rib VDDR VDDR sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=8",
                  "XRPn REFP rib 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.18",
                  "XRNp REFN ri VDDR VDDR sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=8",
                  "XRNn REFN ri 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.18",
                  "Vrefck REFCK 0 0"]
    lines += [f".ic v(d4n)=0 v(d4p)={vddr}",
              ".control", "set num_threads=1", "option method=trap", "set wr_singlescale",
              f"tran 2p {tstop_ns:.1f}n 0 5p",
              "wrdata wave.dat v(FBP) v(FBN) v(SEL) v(SELB) v(DIV) v(OUT) i(Vdd_d) i(Vdd_s) i(Vdd_o)"
              " v(REFP) v(REFN) v(mp) v(mn) v(d1p) v(d2p) v(d3p)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


COLS = ["FBP", "FBN", "SEL", "SELB", "DIV", "OUT", "idiv", "isel", "iob", "REFP", "REFN", "mp", "mn",
        "d1p", "d2p", "d3p"]


def simulate(corner, vddr, band, tstop_ns, inject=None, tag="", mode=1) -> dict:
    d = RUN / f"{corner}_{vddr:.2f}{tag}"
    d.mkdir(parents=True, exist_ok=True)
    write_header(d / f"h_{corner}.spice", corner)
    deck = d / "divsel.cir"
    deck.write_text(deck_text(corner, vddr, band, tstop_ns, inject, mode))
    run(deck, d, timeout_s=1500)
    a = np.loadtxt(d / "wave.dat")
    if a.ndim != 2 or a.shape[1] != len(COLS) + 1:
        raise SimulationError(f"garbled waveform file in {d}")
    return {"t": a[:, 0], **{c: a[:, i + 1] for i, c in enumerate(COLS)}, "dir": d}


def measure(w: dict, corner: str, vddr: float, t_settle: float) -> dict:
    vdd = CORNERS[corner]["vdd"]
    t = w["t"]
    fb = w["FBP"] - w["FBN"]
    fbr = cross(t, fb)
    fbr = fbr[fbr > t_settle]
    if len(fbr) < 20:
        raise SimulationError("ring did not run: fewer than 20 FBP rising edges")
    T = float(np.median(np.diff(fbr)))
    r = {"f_mhz": 1e-6 / T, "T_ps": T * 1e12}
    # stage timing of the taps against the FBP rising edge (fractions of T)
    e0 = fbr[len(fbr) // 2]
    for name, sig in (("mn_fall", -(w["mn"] - vddr / 2)), ("d1p_rise", w["d1p"] - vddr / 2),
                      ("d2p_rise", w["d2p"] - vddr / 2), ("d3p_rise", w["d3p"] - vddr / 2)):
        x = cross(t, sig)
        x = x[x > e0][0]
        r[name] = (x - e0) / T
    # divider
    dr = cross(t, w["DIV"] - vdd / 2)
    dr = dr[dr > t_settle]
    df = cross(t, w["DIV"] - vdd / 2, False)
    if len(dr) < 3:
        raise SimulationError("DIV made fewer than three rising edges after settling")
    counts = [int(np.sum((fbr > dr[i]) & (fbr <= dr[i + 1]))) for i in range(len(dr) - 1)]
    duty = []
    for i in range(len(dr) - 1):
        f = df[(df > dr[i]) & (df < dr[i + 1])]
        if len(f) == 1:
            duty.append((f[0] - dr[i]) / (dr[i + 1] - dr[i]))
    r["div_counts"] = counts
    r["div_duty"] = float(np.mean(duty)) if duty else float("nan")
    # SEL pulses
    sr = cross(t, w["SEL"] - vdd / 2)
    sf = cross(t, w["SEL"] - vdd / 2, False)
    sr = sr[sr > dr[0]]
    r["sel_per_div"] = [int(np.sum((sr > dr[i]) & (sr <= dr[i + 1]))) for i in range(len(dr) - 1)]
    rise, fall, lo_ok, hi_ok, width = [], [], [], [], []
    for s in sr:
        f = sf[sf > s]
        if not len(f):
            continue
        f = f[0]
        e = fbr[(fbr > s) & (fbr < f)]
        if len(e) != 1:
            rise.append(np.nan)
            fall.append(np.nan)
            continue
        e = e[0]
        rise.append(s - e)
        fall.append(f - e)
        width.append(f - s)
        lo_ok.append(np.interp(s, t, fb) < 0)
        hi_ok.append(np.interp(f, t, fb) > 0)
    rise, fall = np.array(rise), np.array(fall)
    r["sel_rise_ps"] = float(np.nanmean(rise) * 1e12) if len(rise) else float("nan")
    r["sel_fall_ps"] = float(np.nanmean(fall) * 1e12) if len(fall) else float("nan")
    r["sel_rise_T"] = r["sel_rise_ps"] / r["T_ps"]
    r["sel_fall_T"] = r["sel_fall_ps"] / r["T_ps"]
    r["sel_spread_ps"] = float((np.nanmax(rise) - np.nanmin(rise)) * 1e12) if len(rise) else np.nan
    r["sel_edges_ok"] = bool(len(rise) and not np.isnan(rise).any() and all(lo_ok) and all(hi_ok))
    # SEL/SELB crossing skew: SELB falling against SEL rising
    sbf = cross(t, w["SELB"] - vdd / 2, False)
    sk = [sbf[np.argmin(abs(sbf - s))] - s for s in sr] if len(sbf) else []
    r["selb_skew_ps"] = float(np.mean(sk) * 1e12) if sk else float("nan")
    # outbuf
    m = (t > t_settle)
    out = w["OUT"][m]
    tm = t[m]
    r["out_max"], r["out_min"] = float(out.max()), float(out.min())
    lo, hi = 0.2 * vdd, 0.8 * vdd
    r20, r80 = cross(tm, out - lo), cross(tm, out - hi)
    f80, f20 = cross(tm, out - hi, False), cross(tm, out - lo, False)
    tr = [r80[r80 > x][0] - x for x in r20[:-1] if np.any(r80 > x)]
    tf = [f20[f20 > x][0] - x for x in f80[:-1] if np.any(f20 > x)]
    r["out_rise_ps"] = float(np.mean(tr) * 1e12)
    r["out_fall_ps"] = float(np.mean(tf) * 1e12)
    orr = cross(tm, out - vdd / 2)
    off = cross(tm, out - vdd / 2, False)
    od = [(off[off > x][0] - x) / (orr[i + 1] - x) for i, x in enumerate(orr[:-1]) if np.any(off > x)]
    r["out_duty"] = float(np.mean(od))
    span = (t > dr[0]) & (t < dr[-1])
    ts = t[span]
    for k in ("idiv", "isel", "iob"):
        r[k + "_ma"] = float(-np.trapezoid(w[k][span], ts) / (ts[-1] - ts[0]) * 1e3)
    r["iob_640_ma"] = r["iob_ma"] * 640 / r["f_mhz"]
    return r


def report(corner, vddr, r, tag=""):
    print(f"[{corner} VDDR={vddr:.2f}{tag}] ring f = {r['f_mhz']:.1f} MHz (T = {r['T_ps']:.0f} ps); "
          f"taps after FBP rise: mux.OUTN fall {r['mn_fall']:.3f} T, d1.OUTP rise "
          f"{r['d1p_rise']:.3f} T, d2.OUTP rise {r['d2p_rise']:.3f} T, d3.OUTP rise "
          f"{r['d3p_rise']:.3f} T")
    ok = all(c == 8 for c in r["div_counts"])
    print(f"  div8: FBP rising edges per DIV cycle {r['div_counts']} -> ratio 8 "
          f"{'OK' if ok else 'WRONG'}; DIV duty {100 * r['div_duty']:.1f} %; "
          f"I(div8) = {r['idiv_ma']:.3f} mA")
    ok1 = all(c == 1 for c in r["sel_per_div"])
    print(f"  sel: SEL pulses per DIV cycle {r['sel_per_div']} ({'OK' if ok1 else 'WRONG'}); "
          f"SEL rise {r['sel_rise_ps']:+.0f} ps ({r['sel_rise_T']:+.3f} T), fall "
          f"{r['sel_fall_ps']:+.0f} ps ({r['sel_fall_T']:+.3f} T) against the FBP rising edge; "
          f"spread {r['sel_spread_ps']:.1f} ps; FBP low at rise / high at fall: "
          f"{'yes' if r['sel_edges_ok'] else 'NO'}; SELB fall - SEL rise {r['selb_skew_ps']:+.1f} ps; "
          f"I(sel) = {r['isel_ma']:.3f} mA")
    print(f"  outbuf: OUT {r['out_min']:.3f} .. {r['out_max']:.3f} V, rise(20-80) "
          f"{r['out_rise_ps']:.0f} ps, fall(80-20) {r['out_fall_ps']:.0f} ps, duty "
          f"{100 * r['out_duty']:.1f} %, I = {r['iob_ma']:.3f} mA at {r['f_mhz']:.0f} MHz "
          f"({r['iob_640_ma']:.3f} mA scaled to 640 MHz)")
    sys.stdout.flush()


def inject_check(w, corner, vddr, t_settle):
    """With a real reference: SEL edges against the REFP rising edge that replaced FBP's, the
    mux output's edges and FBP/REFP agreement at each SEL edge."""
    vdd = CORNERS[corner]["vdd"]
    t = w["t"]
    ref = w["REFP"] - w["REFN"]
    fb = w["FBP"] - w["FBN"]
    rr = cross(t, ref)
    rr = rr[rr > t_settle]
    sr = cross(t, w["SEL"] - vdd / 2)
    sf = cross(t, w["SEL"] - vdd / 2, False)
    mnf = cross(t, -(w["mn"] - w["mp"]))   # mux.OUTN falling = the edge handed on
    fbr = cross(t, fb)
    T = float(np.median(np.diff(fbr[fbr > t_settle])))
    out = []
    for e in rr:
        s = sr[(sr < e) & (sr > e - T)]
        f = sf[(sf > e) & (sf < e + T)]
        if not len(s) or not len(f):
            out.append(None)
            continue
        s, f = s[-1], f[0]
        agree_s = (np.interp(s, t, fb) > 0) == (np.interp(s, t, ref) > 0)
        agree_f = (np.interp(f, t, fb) > 0) == (np.interp(f, t, ref) > 0)
        fe = fbr[np.argmin(abs(fbr - e))]
        n_m = int(np.sum((mnf > s) & (mnf < f)))
        out.append((s - e, f - e, fe - e, agree_s, agree_f, n_m))
    return T, out


def tapload(corner="tt", vddr=1.2):
    """Charge drawn by one tap pin of each block from an ideal VDDR step (50 ps edges), the other
    pin of the pair held at the complementary level."""
    d = RUN / f"tapload_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    write_header(d / f"h_{corner}.spice", corner)
    lines = ["* tap-load deck", f".include h_{corner}.spice"]
    lines += [f".include {CIRC}/{n}.spice" for n in ("div8", "sel", "outbuf")]
    lines += ["Vdd VDD 0 {vdd}", "Vrst RSTB 0 {vdd}", "Vmode MODE 0 {vdd}", "Vdv DIV0 0 0",
              f"Vp p 0 PULSE(0 {vddr} 1n 50p 50p 2n 4n)", f"Vn n 0 PULSE({vddr} 0 1n 50p 50p 2n 4n)"]
    for blk, call in (("div8", "VDD 0 {a} RSTB dv {b} div8"),
                      ("sel", "VDD 0 DIV0 {a} MODE s sb {b} sel"),
                      ("outbuf", "VDD 0 {a} o {b} outbuf")):
        lines += [f"Va_{blk} p a_{blk} 0", f"Vb_{blk} n b_{blk} 0",
                  f"X{blk} " + call.format(a=f"a_{blk}", b=f"b_{blk}")]
    lines += [".control", "set num_threads=1", "option method=trap", "set wr_singlescale",
              "tran 1p 6n", "wrdata tap.dat i(Va_div8) i(Va_sel) i(Va_outbuf)", ".endc", ".end"]
    deck = d / "tap.cir"
    deck.write_text("\n".join(lines) + "\n")
    run(deck, d, timeout_s=600)
    a = np.loadtxt(d / "tap.dat")
    t = a[:, 0]
    m = (t > 0.95e-9) & (t < 2.9e-9)    # the rising step and its settling
    for i, blk in enumerate(("div8", "sel", "outbuf")):
        q = np.trapezoid(a[m, i + 1], t[m])
        print(f"  tap load of {blk}: {abs(q) / vddr * 1e15:.2f} fF (charge of a 0 -> {vddr} V step,"
              f" {corner})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--vddr", default="1.0,1.2,1.35")
    ap.add_argument("--band", default="0000,0100,1000",
                    help="bank code B3B2B1B0 on every ring node: one code, or one per VDDR level")
    ap.add_argument("--ns", type=float, default=100.0, help="transient length")
    ap.add_argument("--inject", action="store_true")
    ap.add_argument("--df", type=float, default=2000.0, help="reference offset in ppm (inject)")
    ap.add_argument("--taps", action="store_true")
    ap.add_argument("--mode0", action="store_true",
                    help="also run with MODE = 0 and check that SEL stays low (free-running ring)")
    a = ap.parse_args()
    fail = False
    if a.taps:
        tapload()
    levels = [float(x) for x in a.vddr.split(",")]
    bands = a.band.split(",")
    if len(bands) == 1:
        bands = bands * len(levels)
    if len(bands) != len(levels) or any(len(b) != 4 or set(b) - {"0", "1"} for b in bands):
        ap.error("--band takes one 4-bit code or one per VDDR level")
    for corner in a.corners.split(","):
        for v, band in zip(levels, bands):
            try:
                print(f"[{corner} VDDR={v:.2f}] band B3..B0 = {band}")
                w = simulate(corner, v, band, a.ns)
                r = measure(w, corner, v, 12e-9)
                report(corner, v, r)
                if not (all(c == 8 for c in r["div_counts"]) and all(c == 1 for c in r["sel_per_div"])
                        and r["sel_edges_ok"]):
                    fail = True
                if a.mode0:
                    w0 = simulate(corner, v, band, a.ns, tag="_mode0", mode=0)
                    vdd = CORNERS[corner]["vdd"]
                    m0 = w0["t"] > 5e-9
                    smax, sbmin = float(w0["SEL"][m0].max()), float(w0["SELB"][m0].min())
                    ok0 = smax < 0.1 * vdd and sbmin > 0.9 * vdd
                    print(f"  MODE = 0: SEL max {smax:.3f} V, SELB min {sbmin:.3f} V after 5 ns "
                          f"({'SEL held low' if ok0 else 'SEL NOT held low'})")
                    fail |= not ok0
                if a.inject:
                    tr = r["T_ps"] * 8e-3 * (1 - a.df * 1e-6)
                    wi = simulate(corner, v, band, a.ns, {"period_ns": tr, "t0_ns": 5.0}, "_inj")
                    T, res = inject_check(wi, corner, v, 40e-9)
                    for x in res:
                        if x is None:
                            print("  inject: a reference edge with no SEL pulse around it")
                            continue
                        print(f"  inject: SEL rise {x[0] * 1e12:+.0f} ps ({x[0] / T:+.3f} T), fall "
                              f"{x[1] * 1e12:+.0f} ps ({x[1] / T:+.3f} T) against REFP rise; FBP's"
                              f" own edge {x[2] * 1e12:+.0f} ps; FBP = REFP at rise/fall: "
                              f"{x[3]}/{x[4]}; mux.OUTN falling edges in pulse: {x[5]}")
            except SimulationError as exc:
                print(f"[{corner} VDDR={v:.2f}] FAILED: {exc}")
                fail = True
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
