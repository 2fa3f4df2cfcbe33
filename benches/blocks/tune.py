#!/usr/bin/env python3
"""Block-development bench of the tuning path (bias, idac, lpf, ldo); not a sign-off bench.

It writes ngspice decks into the run folder (default build/blocks/tune/), runs them one at a time and
prints `name = number` lines. The decks hold the four leaf blocks from circuits/, with

- VDD from an ideal source through 1 ohm (the AC source of the PSRR run sits there);
- T0..T13, the bias EN and the regulator EN driven at 1.8 V through sky130_fd_sc_hd__buf_2 cells
  from ideal DC or pulse sources;
- a ring-load stand-in on VDDR: a bench resistor RL from VDDR to a bench source V0, so that the
  stand-in draws I(V) = (V - V0) / RL. It is sized to draw --load mA at VDDR = 1.15 V (DAC level 7);
  V0 = 0.575 V (the default) gives the incremental conductance of a load whose current grows as the
  square of its supply, a guess at the ring's shape; --v0 0 makes it a plain resistor. It is a
  stand-in, not the ring.

Figures printed (names as below, units in the names):
  vctrl_l<L>_v, vddr_l<L>_v, err_l<L>_mv   VCTRL, VDDR and VDDR - VCTRL at levels 0, 2, 7, 12, 14
  iload_l<L>_ma                            stand-in current at each level
  idd_l<L>_ua                              current from VDD less the stand-in's, each level
  bw_mhz                                   -3 dB frequency of VDDR / IOUT (AC current into IOUT)
  att20_db, att40_db                       attenuation of VDDR / IOUT at 20 and 40 MHz (DC = 0 dB)
  peak_db                                  largest rise of |VDDR / IOUT| above its DC value
  psrr_<f>mhz_db                           VDDR / VDD at 0.1, 1, 10, 20, 50 MHz (level 7; VDD's AC
                                           source sits before the 1 ohm, so bias, idac and lpf are in
                                           the path as well as ldo)
  psrr_worst_db                            the largest VDDR / VDD from 100 kHz to 50 MHz
  step_mv, step_tau_ns, step_t1090_ns, step_over_pct, step_settle_ns
                                           VDDR after a level step 6 -> 7 (T6 rises at 1 us):
                                           time to 63 %, 10-90 % time, overshoot, time to stay
                                           within 2 % of the step
  ss_vfinal_v, ss_v_before_v, ss_t10_us, ss_t90_us, ss_t30mv_us, ss_over_mv
                                           soft start: EN of the regulator rises at 1 us (level 7);
                                           times after that edge to 10 %, 90 % of the final VDDR and
                                           to stay within 30 mV of it; overshoot above the final value
                                           (this run's stand-in is a plain resistor, V0 = 0)
Usage: tune.py [--corner tt|ss|ff] [--load MA] [--v0 V] [--tests dc,ac,psrr,step,ss] [--run DIR]
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tandemrail import spice  # noqa: E402

LEVELS = [0, 2, 7, 12, 14]
VDDR_NOM = 1.15       # VDDR at level 7, where the stand-in is sized
TIMEOUT_S = 600


def deck_common(run: Path, corner: str, load_ma: float, v0: float, level: int,
                t_src: dict[int, str] | None = None, en_ldo: str | None = None,
                vdd_ac: bool = False, iout_ac: bool = False) -> list[str]:
    hdr = spice.write_header(run / f"hdr_{corner}.spice", corner)
    vdd = spice.CORNERS[corner]["vdd"]
    rl = (VDDR_NOM - v0) / (load_ma * 1e-3)
    lines = [
        "* tuning-path block-development deck (benches/blocks/tune.py); not a sign-off deck",
        f".include {hdr}",
        spice.std_cells(["sky130_fd_sc_hd__buf_2"]),
        spice.leaf_netlist(["bias", "idac", "lpf", "ldo"]),
        f"vsup vsup 0 dc {vdd}" + (" ac 1" if vdd_ac else ""),
        "rsup vsup vdd 1",
        f"vhi hi 0 dc {vdd}",
        # bias enable and regulator enable through kit buffers
        "xbe hi 0 0 vdd vdd biasen sky130_fd_sc_hd__buf_2",
        (en_ldo or "ven eni 0 dc {}".format(vdd)),
        "xle eni 0 0 vdd vdd ldoen sky130_fd_sc_hd__buf_2",
    ]
    for k in range(14):
        src = (t_src or {}).get(k) or f"vt{k} ti{k} 0 dc {vdd if k < level else 0}"
        lines.append(src)
        lines.append(f"xtb{k} ti{k} 0 0 vdd vdd t{k} sky130_fd_sc_hd__buf_2")
    lines += [
        "xbias vdd 0 biasen nbias bias",
        "xidac vdd 0 nbias " + " ".join(f"t{k}" for k in range(14)) + " iout vddr idac",
        "xlpf vdd 0 iout vctrl lpf",
        "xldo vdd 0 nbias vctrl ldoen vddr ldo",
        "* ring-load stand-in (bench element, not the ring)",
        f"vv0 nv0 0 dc {v0}",
        f"rload vddr nv0 {rl:.6g}",
    ]
    if iout_ac:
        lines.append("iac 0 iout dc 0 ac 1")
    return lines


def control(body: list[str]) -> list[str]:
    return [".control", "set num_threads=1", "option method=trap"] + body + [".endc", ".end"]


def values(text: str, tag: str) -> list[float]:
    out = []
    for ln in text.splitlines():
        if ln.startswith(tag):
            out.append([float(x) for x in ln.split()[1:]])
    if not out:
        raise spice.SimulationError(f"no '{tag}' lines in the ngspice output")
    return out


def run_deck(run: Path, name: str, lines: list[str]) -> str:
    deck = run / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    return spice.run(deck, cwd=run, timeout_s=TIMEOUT_S)


def test_dc(run, corner, load_ma, v0):
    vdd = spice.CORNERS[corner]["vdd"]
    rl = (VDDR_NOM - v0) / (load_ma * 1e-3)
    body = []
    for lv in LEVELS:
        for k in range(14):
            body.append(f"alter vt{k} dc = {vdd if k < lv else 0}")
        body += ["op", f"echo DC {lv} $&v(vctrl) $&v(vddr) $&i(vsup)"]
    text = run_deck(run, f"dc_{corner}", deck_common(run, corner, load_ma, v0, 0) + control(body))
    for lv, vc, vr, isup in values(text, "DC "):
        il = (vr - v0) / rl
        print(f"vctrl_l{int(lv)}_v = {vc:.4f}")
        print(f"vddr_l{int(lv)}_v = {vr:.4f}")
        print(f"err_l{int(lv)}_mv = {1000 * (vr - vc):.1f}")
        print(f"iload_l{int(lv)}_ma = {1000 * il:.3f}")
        print(f"idd_l{int(lv)}_ua = {1e6 * (-isup - il):.1f}")


def test_ac(run, corner, load_ma, v0):
    body = ["ac dec 40 10k 200meg", "let h = mag(v(vddr))",
            "wrdata ac_h.txt h"]
    run_deck(run, f"ac_{corner}", deck_common(run, corner, load_ma, v0, 7, iout_ac=True)
             + control(body))
    d = np.loadtxt(run / "ac_h.txt")
    f, h = d[:, 0], d[:, 1]
    db = 20 * np.log10(h / h[0])
    below = np.nonzero(db < -3.0)[0]
    if len(below) == 0:
        raise spice.SimulationError("VDDR / IOUT never falls 3 dB below its DC value")
    i = below[0]
    bw = f[i - 1] * (f[i] / f[i - 1]) ** ((-3.0 - db[i - 1]) / (db[i] - db[i - 1]))
    print(f"bw_mhz = {bw / 1e6:.3f}")
    print(f"att20_db = {-np.interp(math.log10(20e6), np.log10(f), db):.1f}")
    print(f"att40_db = {-np.interp(math.log10(40e6), np.log10(f), db):.1f}")
    print(f"peak_db = {max(0.0, db.max()):.2f}")


def test_psrr(run, corner, load_ma, v0):
    body = ["ac dec 20 10k 100meg", "let h = mag(v(vddr))", "wrdata psrr_h.txt h"]
    run_deck(run, f"psrr_{corner}", deck_common(run, corner, load_ma, v0, 7, vdd_ac=True)
             + control(body))
    d = np.loadtxt(run / "psrr_h.txt")
    f, h = d[:, 0], d[:, 1]
    for fm in (0.1, 1, 10, 20, 50):
        v = np.interp(math.log10(fm * 1e6), np.log10(f), 20 * np.log10(h))
        print(f"psrr_{str(fm).replace('.', 'p')}mhz_db = {v:.1f}")
    print(f"psrr_worst_db = {20 * np.log10(h[(f >= 1e5) & (f <= 5e7)].max()):.1f}")


def test_step(run, corner, load_ma, v0):
    vdd = spice.CORNERS[corner]["vdd"]
    t_src = {6: f"vt6 ti6 0 pulse(0 {vdd} 1u 100p 100p 1 2)"}
    body = ["tran 1n 4u", "wrdata step_v.txt v(vddr)"]
    run_deck(run, f"step_{corner}", deck_common(run, corner, load_ma, v0, 6, t_src=t_src)
             + control(body))
    d = np.loadtxt(run / "step_v.txt")
    t, v = d[:, 0], d[:, 1]
    t0 = 1e-6
    v1 = v[(t > 0.9e-6) & (t < t0)].mean()
    v2 = v[t > 3.8e-6].mean()
    dv = v2 - v1
    if abs(dv) < 5e-3:
        raise spice.SimulationError(f"VDDR moved only {dv * 1e3:.2f} mV for one level")
    x = (v - v1) / dv
    after = t >= t0

    def cross(frac):
        idx = np.nonzero(after & (x >= frac))[0]
        if len(idx) == 0:
            raise spice.SimulationError(f"VDDR never reached {frac:.0%} of its step")
        j = idx[0]
        return t[j - 1] + (frac - x[j - 1]) / (x[j] - x[j - 1]) * (t[j] - t[j - 1])

    print(f"step_mv = {dv * 1e3:.2f}")
    print(f"step_tau_ns = {(cross(0.632) - t0) * 1e9:.1f}")
    print(f"step_t1090_ns = {(cross(0.9) - cross(0.1)) * 1e9:.1f}")
    print(f"step_over_pct = {max(0.0, 100 * (x[after].max() - 1)):.2f}")
    outside = np.nonzero(after & (np.abs(x - 1) > 0.02))[0]
    print(f"step_settle_ns = {(t[outside[-1]] - t0) * 1e9 if len(outside) else 0.0:.1f}")


def test_ss(run, corner, load_ma, v0):
    vdd = spice.CORNERS[corner]["vdd"]
    en = f"ven eni 0 pulse(0 {vdd} 1u 1n 1n 1 2)"
    body = ["tran 5n 16u", "wrdata ss_v.txt v(vddr)"]
    # the stand-in here is a plain resistor (V0 = 0) drawing the same current at 1.15 V: with V0 > 0
    # the bench source would drive current into VDDR while the regulator is off
    run_deck(run, f"ss_{corner}", deck_common(run, corner, load_ma, 0.0, 7, en_ldo=en)
             + control(body))
    d = np.loadtxt(run / "ss_v.txt")
    t, v = d[:, 0], d[:, 1]
    t0 = 1e-6
    vf = v[t > 15e-6].mean()
    after = t >= t0

    def first(cond):
        idx = np.nonzero(after & cond)[0]
        if len(idx) == 0:
            raise spice.SimulationError("soft start: VDDR never reached its level")
        return (t[idx[0]] - t0) * 1e6

    print(f"ss_vfinal_v = {vf:.4f}")
    print(f"ss_v_before_v = {v[(t > 0.5e-6) & (t < t0)].mean():.4f}")
    print(f"ss_t10_us = {first(v >= 0.1 * vf):.3f}")
    print(f"ss_t90_us = {first(v >= 0.9 * vf):.3f}")
    outside = np.nonzero(after & (np.abs(v - vf) > 0.03))[0]
    print(f"ss_t30mv_us = {(t[outside[-1]] - t0) * 1e6:.3f}")
    print(f"ss_over_mv = {max(0.0, (v[after].max() - vf) * 1e3):.1f}")


TESTS = {"dc": test_dc, "ac": test_ac, "psrr": test_psrr, "step": test_step, "ss": test_ss}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--load", type=float, default=1.0, help="stand-in current at 1.15 V, mA")
    ap.add_argument("--v0", type=float, default=0.575, help="stand-in source voltage, V")
    ap.add_argument("--tests", default="dc,ac,psrr,step,ss")
    ap.add_argument("--run", default="build/blocks/tune")
    a = ap.parse_args()
    run = Path(a.run) / f"{a.corner}_{a.load:g}ma_v0{a.v0:g}"
    run.mkdir(parents=True, exist_ok=True)
    print(f"# corner {a.corner}, stand-in {a.load} mA at {VDDR_NOM} V, V0 = {a.v0} V, decks in {run}")
    for name in a.tests.split(","):
        TESTS[name](run, a.corner, a.load, a.v0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
