#!/usr/bin/env python3
"""Block-development bench of the ring core, NOT a sign-off bench (signoff runs benches/ of its own).

It runs the multiplexed ring's core: mux (SEL held 0, SEL and SELB from an ideal source through
kit buffers sky130_fd_sc_hd__buf_2 on VDD), the four dcells, one bank on each of the ten ring nodes
(docs/architecture.md, Ring taps: every ring node carries one bank), and on each dcell output one
dummy tap input (the nfet_01v8_lvt W=2 L=0.15 gate that the DCVS inputs of sel and div8 present;
the mux carries its own dummy). VDDR is an ideal source: the bench measures the ring's frequency,
its current from VDDR, the per-stage delay and the node swing at each band and VDDR level.

Starts (--start): kick (mux outputs at 0 and VDDR, all else at 0: a differential seed); equal
(every ring node at 0 V, both halves identical); cm (both halves identical and running, stages
alternately at 0 and VDDR: the common-mode solution of known.md); dcop (the DC operating point,
every node at its threshold; a noiseless simulator leaves this point only through round-off, so
it shows start-up time, not the coupling). For equal and cm the bench prints the P-N phase of d2
cycle by cycle (0 in phase, 0.5 antiphase) and the time after which it stays within 0.05 of 0.5.

The band bits come from ideal sources through kit buffers, REFP/REFN are held at 0 and VDDR (the
disabled reference path of the mux), VDD is fed through 1 ohm. Each run is a trap transient with
50 time steps a ring cycle (the step follows a prediction from the previous band and is redone when
the measured cycle is more than 15 % shorter than the prediction, or at the rough frequency when
the run held too few cycles), bounded by a cycle count and a timeout. Decks, logs and waveforms go to build/blocks/ring/ (ignored by git).

Usage:
  python3 benches/blocks/ring.py --corner tt --bands 0,5,10,15 --vddr 0.95,1.15,1.35
  python3 benches/blocks/ring.py --corner ss --temp -40 --bands all
  python3 benches/blocks/ring.py --corner tt --start cm --bands 0,15 --vddr 0.95,1.35
  python3 benches/blocks/ring.py --bands 0,15 --steps 200       (time-step check)
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tandemrail.spice import CIRCUITS, CORNERS, run, std_cells, write_header  # noqa: E402

RUNDIR = Path("build/blocks/ring")
STAGES = ["m", "d1", "d2", "d3", "d4"]            # ring stage outputs, in ring order
NODES = [f"{s}{h}" for s in STAGES for h in "pn"]  # the ten ring nodes
TAPPED = ["d1", "d2", "d3", "d4"]                 # dcell outputs with a tap outside the core
STEPS = {"per_cycle": 50}


CIRC = {"dir": CIRCUITS}


def deck_text(corner: str, temp: float | None, vddr: float, band: int, start: str,
              tstep: float, tstop: float, wave: Path, hdr: Path) -> str:
    vdd = CORNERS[corner]["vdd"]
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [f"* ring core, block-development deck: corner {corner}, temp {temp}, VDDR {vddr} V, "
             f"band {band}, start {start}",
             f".include {hdr}",
             std_cells(["sky130_fd_sc_hd__buf_2"]),
             (CIRC["dir"] / "dcell.spice").read_text(),
             (CIRC["dir"] / "mux.spice").read_text(),
             (CIRC["dir"] / "bank.spice").read_text(),
             "* bench-only tap load: the DCVS input device of a tap (gate only)",
             ".subckt tapload A VSS",
             "XM1 VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 "
             "pd=4.58 ps=4.58",
             ".ends tapload",
             f"Vdds vdds 0 {vdd}", "Rvdd vdds vdd 1",
             f"Vr vddr 0 {vddr}",
             "* SEL = 0, SELB = 1 through kit buffers on VDD",
             "Vseli seli 0 0", "Xbsel seli 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2",
             f"Vselbi selbi 0 {vdd}", "Xbselb selbi 0 0 vdd vdd selb sky130_fd_sc_hd__buf_2",
             "* band bits through kit buffers on VDD (one buffer drives the ten banks' bit)"]
    for k, b in enumerate(bits):
        lines += [f"Vb{k} bi{k} 0 {vdd if b else 0}",
                  f"Xbb{k} bi{k} 0 0 vdd vdd b{k} sky130_fd_sc_hd__buf_2"]
    lines += ["* disabled reference inputs of the mux, held static",
              "Vrefp refp 0 0", f"Vrefn refn 0 {vddr}",
              "* ring: mux -> d1 -> d2 -> d3 -> d4, d4 crossed back (d4.OUTN -> FBP, d4.OUTP -> FBN)",
              "Xmux vddr 0 d4n d4p refp refn sel selb mp mn mux"]
    prev = "m"
    for s in STAGES[1:]:
        lines.append(f"X{s} vddr 0 {prev}p {prev}n {s}p {s}n dcell")
        prev = s
    for n in NODES:
        lines.append(f"Xbk_{n} {n} 0 b0 b1 b2 b3 bank")
    for s in TAPPED:
        lines += [f"Xtap_{s}p {s}p 0 tapload", f"Xtap_{s}n {s}n 0 tapload"]
    if start == "kick":      # one stage driven differentially, the rest at 0: a differential seed
        ic = ".ic v(mp)=0 v(mn)={:.3f}".format(vddr)
        uic = " uic"
    elif start == "equal":   # every ring node at 0: the two halves identical (common-mode state)
        ic = ".ic " + " ".join(f"v({n})=0" for n in NODES)
        uic = " uic"
    elif start == "cm":      # both halves identical and running: stages alternately at 0 and VDDR
        ic = ".ic " + " ".join(f"v({s}{h})={(vddr if k % 2 else 0):.3f}"
                               for k, s in enumerate(STAGES) for h in "pn")
        uic = " uic"
    elif start == "dcop":    # the DC operating point: every node at its inverter threshold
        ic = "* start from the DC operating point"
        uic = ""
    else:
        raise ValueError(start)
    lines += [ic, ".control", "set num_threads=1", "set wr_singlescale", "option method=trap",
              f"save {' '.join(f'v({n})' for n in NODES)} i(vr)",
              f"tran {tstep:.4e} {tstop:.4e} 0 {tstep:.4e}{uic}",
              f"wrdata {wave} {' '.join(f'v({n})' for n in NODES)} i(vr)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, rising=True):
    s = v if rising else -v
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def analyse(wave: Path, vddr: float, skip_cycles: int = 6) -> dict:
    d = np.loadtxt(wave)
    if d.ndim != 2 or d.shape[1] != len(NODES) + 2:
        raise RuntimeError(f"{wave}: unexpected waveform shape {d.shape}")
    t = d[:, 0]
    v = {n: d[:, i + 1] for i, n in enumerate(NODES)}
    ivr = d[:, len(NODES) + 1]
    diff = {s: v[s + "p"] - v[s + "n"] for s in STAGES}
    ref = crossings(t, diff["d3"])
    if len(ref) < skip_cycles + 4:
        rough = float((len(ref) - 1) / (ref[-1] - ref[0])) if len(ref) >= 3 else None
        return {"osc": False, "cycles": int(len(ref)), "f_rough": rough,
                "vlast": {n: float(v[n][-1]) for n in NODES}}
    ref = ref[skip_cycles:]
    per = np.diff(ref)
    t0, t1 = ref[0], ref[-1]
    m = (t >= t0) & (t <= t1)
    f = 1.0 / np.mean(per)
    iavg = -np.trapezoid(ivr[m], t[m]) / (t1 - t0)
    # per-stage delay: differential rising crossing of each stage after the previous stage's
    # (the mux follows d4's falling crossing, d4 being crossed back)
    stage_td = {}
    for k, s in enumerate(STAGES):
        prev = STAGES[k - 1]
        tc = crossings(t, diff[s])
        tp = crossings(t, diff[prev], rising=(k != 0))
        tc = tc[(tc > t0) & (tc < t1)]
        dl = []
        for x in tc:
            before = tp[tp < x]
            if len(before):
                dl.append(x - before[-1])
        stage_td[s] = float(np.mean(dl)) if dl else float("nan")
    # antiphase check on d2: rising crossings of the P and N halves through VDDR/2
    rp = crossings(t, v["d2p"] - vddr / 2)
    rn = crossings(t, v["d2n"] - vddr / 2)
    rp = rp[(rp > t0) & (rp < t1)]
    ph = []
    for x in rp:
        after = rn[rn > x]
        if len(after):
            ph.append(((after[0] - x) * f) % 1.0)
    # from the very start: the P-N phase of each cycle, and the time after which it stays within
    # 0.05 cycle of antiphase (the coupling's pull from a common-mode state)
    allp = crossings(t, v["d2p"] - vddr / 2)
    phases = []
    for x, x2 in zip(allp[:-1], allp[1:]):
        after = rn[rn > x]
        if len(after):   # phase within the local cycle (the start-up cycles are not yet periodic)
            phases.append((float(x), float(((after[0] - x) / (x2 - x)) % 1.0)))
    t_anti = float("nan")
    for k in range(len(phases)):
        if all(abs(ph_ - 0.5) < 0.05 for _, ph_ in phases[k:]):
            t_anti = phases[k][0]
            break
    swing = {n: (float(v[n][m].min()), float(v[n][m].max())) for n in ("mp", "d2p", "d4n")}
    return {"osc": True, "f": float(f), "iavg": float(iavg), "jit": float(np.std(per) / np.mean(per)),
            "stage_td": stage_td, "phase_pn": float(np.mean(ph)) if ph else float("nan"),
            "swing": swing, "cycles": int(len(per)), "t_antiphase": t_anti,
            "phase_first": [round(ph_, 3) for _, ph_ in phases[:8]]}


def f_guess(vddr: float) -> float:
    """First guess of band 0 at tt (refined from each measurement)."""
    return 1.2e9 * (vddr / 1.35) ** 3


def one(corner, temp, vddr, band, start, fg, cycles, tag, timeout):
    RUNDIR.mkdir(parents=True, exist_ok=True)
    tlabel = "nom" if temp is None else f"{temp:g}"
    hdr = RUNDIR / f"hdr_{corner}_{tlabel}.spice"
    if not hdr.exists():
        write_header(hdr, corner, temp=temp)
    name = f"ring_{tag}_{corner}_{tlabel}_v{vddr:.3f}_b{band}_{start}"
    for attempt in range(4):
        T = 1.0 / fg
        tstep = T / STEPS["per_cycle"]
        settle = 3e-9 if start == "kick" else 8e-9
        tstop = settle + cycles * T
        wave = RUNDIR / f"{name}.txt"
        deck = RUNDIR / f"{name}.cir"
        deck.write_text(deck_text(corner, temp, vddr, band, start, tstep, tstop, wave, hdr))
        run(deck, RUNDIR, timeout_s=timeout)
        r = analyse(wave, vddr)
        r.update(corner=corner, temp=CORNERS[corner]["temp"] if temp is None else temp,
                 vddr=vddr, band=band, start=start, tstep=tstep, deck=str(deck))
        if not r["osc"]:
            if r.get("f_rough") and attempt < 2:
                fg = r["f_rough"]   # far slower than predicted: rerun at the rough frequency
                continue
            if attempt == 0:
                fg *= 0.25   # no cycle seen: one four times longer try
                continue
            return r
        spc = 1.0 / (r["f"] * tstep)
        r["steps_per_cycle"] = spc
        if spc >= 0.85 * STEPS["per_cycle"]:
            return r
        fg = r["f"] * 1.02
    return r


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float, default=None, help="override the corner's temperature")
    ap.add_argument("--bands", default="0,5,10,15", help="comma list or 'all'")
    ap.add_argument("--vddr", default="0.95,1.15,1.35")
    ap.add_argument("--start", default="kick", choices=["kick", "equal", "cm", "dcop"])
    ap.add_argument("--cycles", type=int, default=30)
    ap.add_argument("--jobs", type=int, default=2, help="at most 2 ngspice runs at a time")
    ap.add_argument("--timeout", type=float, default=300)
    ap.add_argument("--tag", default="b")
    ap.add_argument("--circuits", default=None, help="another folder of dcell/mux/bank (sweeps)")
    ap.add_argument("--steps", type=int, default=50, help="time steps a ring cycle (50: known.md)")
    a = ap.parse_args(argv)
    STEPS["per_cycle"] = a.steps
    if a.circuits:
        CIRC["dir"] = Path(a.circuits)
    bands = list(range(16)) if a.bands == "all" else [int(x) for x in a.bands.split(",")]
    vs = [float(x) for x in a.vddr.split(",")]
    jobs = max(1, min(2, a.jobs))

    def sweep_v(v):
        out = []
        fg = f_guess(v) * (0.8 if a.corner == "ss" else 1.0)
        prev_f = None
        for b in bands:
            r = one(a.corner, a.temp, v, b, a.start, fg, a.cycles, a.tag, a.timeout)
            out.append(r)
            if r["osc"]:
                fg = r["f"] * (r["f"] / prev_f if prev_f and b > 0 else 0.95)
                prev_f = r["f"]
        return out

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res = [r for rs in ex.map(sweep_v, vs) for r in rs]
    tl = "nom" if a.temp is None else f"{a.temp:g}"
    (RUNDIR / f"ring_{a.tag}_{a.corner}_{tl}_{a.start}.json").write_text(json.dumps(res, indent=1))
    temp = CORNERS[a.corner]["temp"] if a.temp is None else a.temp
    print(f"# ring core, corner {a.corner}, {temp} C, start {a.start} (block-development bench, schematic)")
    print("# td: mean stage delay T/10, then each stage's delay from its input's differential crossing to")
    print("# its own (the mux's slow output also slows d1; the odd/even split comes from the skew between")
    print("# a node's rising and its partner's falling crossing, both halves being equal T/2 apart)")
    print("# band  VDDR/V  f/MHz   I(VDDR)/mA  mA/GHz  td  (mux  d1  d2  d3  d4) /ps   P-N phase  swing d2p/V")
    for r in res:
        if not r["osc"]:
            print(f"  {r['band']:4d}  {r['vddr']:.3f}   no oscillation (last node voltages "
                  f"{', '.join(f'{k}={x:.2f}' for k, x in list(r['vlast'].items())[:4])})")
            continue
        td = " ".join(f"{r['stage_td'][s] * 1e12:5.0f}" for s in STAGES)
        sw = r["swing"]["d2p"]
        print(f"  {r['band']:4d}  {r['vddr']:.3f}  {r['f'] / 1e6:7.1f}  {r['iavg'] * 1e3:8.3f}  "
              f"{r['iavg'] * 1e3 / (r['f'] / 1e9):6.3f}  {1e12 / (10 * r['f']):4.0f} ({td})  "
              f"{r['phase_pn']:.3f}   "
              f"{sw[0]:.3f}..{sw[1]:.3f}")
    if a.start != "kick":
        print(f"# start {a.start} (equal: every ring node at 0 V; cm: both halves identical, stages "
              "alternately at 0 and VDDR): P-N phase of d2 in the first cycles "
              "(0 = in phase, 0.5 = antiphase) and the time after which it stays antiphase")
        for r in res:
            if r["osc"]:
                print(f"  band {r['band']:2d} VDDR {r['vddr']:.3f}: first phases {r['phase_first']}, "
                      f"antiphase from {r['t_antiphase'] * 1e9:.2f} ns")
    # tuning ratio per band
    for b in bands:
        fs = {r["vddr"]: r["f"] for r in res if r["band"] == b and r["osc"]}
        if len(vs) > 1 and min(vs) in fs and max(vs) in fs:
            print(f"tuning_ratio_band{b} = {fs[max(vs)] / fs[min(vs)]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
