"""The output buffer's own bench (development; not a sign-off bench): outbuf's delay against VDD,
its output edges, duty cycle and supply current, at one corner and temperature.

    python3 -m tandemrail.outbufbench --corner ss --temp -40 --out build/ob/ss-40 [--outbuf FILE]

One deck a corner (models from tandemrail.spice.write_header; leaves from circuits/, outbuf from
--outbuf if given) holds four copies of the same chain, each on its own VDD source through 1 ohm:
a complementary pulse pair (0 to VDDR, PULSE_EDGE edges) through SOURCE_OHMS into a dcell, a
second dcell whose outputs are the tap TAPP/TAPN (as d3 in the ring), a third dcell on the tap (the
ring's next stage), a bank on every dcell output (the band's code), the ring stages on a bench
VDDR; outbuf on the tap into 0.3 pF. The copies are the two output rates of the product (640 MHz
in band 3, 400 MHz in band 12, the bands that hold 8 x 80 and 8 x 50 MHz) at VDD = corner value
-DV and +DV. STEPS time steps a 640 MHz cycle (trap), T_STOP long, measured from T_MEAS on.

Figures a rate: the delay from the tap's differential crossing to OUT at VDD / 2 for OUT's rising
and falling edges (mean of the two VDD values) and its slope against VDD, OUT's 20-80 % rise and
fall times, OUT's duty cycle (high time at VDD / 2 over the period) and the tap's own, and the
mean current from VDD over whole output periods.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from tandemrail import blockmeas, deck, measure, rawfile, spice

PULSE_EDGE = 150e-12
SOURCE_OHMS = deck.SOURCE_OHMS
DV = 0.01
RATES = {"640": (640e6, 3), "400": (400e6, 12)}
VDDR = {"tt": 1.177, "ss": 1.154, "ff": 1.150}   # bench model's 50 MHz VDDR of each process
STEPS = 200
T_STOP = 25e-9
T_MEAS = 5e-9
LOAD_F = 0.3e-12


class OutbufBenchError(RuntimeError):
    """The bench could not produce its figures."""


def edge_delays(t, tapp, tapn, out, vdd: float, direction: str, t_after: float = 0.0):
    """Delays (s) from each crossing of TAPP - TAPN in `direction` ("rise" or "fall") after
    t_after to OUT's next crossing of vdd / 2 in the same direction, before the tap's next one
    (bench model's `blockmeas.buffer_delays`; a falling edge is a rising one of the swapped pair
    and of vdd - OUT). At least three are needed."""
    if direction not in ("rise", "fall"):
        raise OutbufBenchError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise OutbufBenchError(f"VDD must be positive, not {vdd!r}")
    try:
        if direction == "rise":
            return blockmeas.buffer_delays(t, tapp, tapn, out, vdd, t_after)
        return blockmeas.buffer_delays(t, tapn, tapp, vdd - np.asarray(out, dtype=float), vdd,
                                       t_after)
    except blockmeas.BlockMeasError as exc:
        raise OutbufBenchError(f"{direction} edges: {exc}") from None


def transition_times(t, v, vdd: float, t_after: float = 0.0) -> tuple[float, float]:
    """Median 20-80 % rise time and 80-20 % fall time (s) of a full-swing signal after t_after:
    each rising 80 % crossing paired with the last 20 % crossing before it (falling alike)."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise OutbufBenchError(f"VDD must be positive, not {vdd!r}")
    out = []
    for lo_dir, hi_dir, first, second in (("rise", "rise", 0.2, 0.8), ("fall", "fall", 0.8, 0.2)):
        a = measure.crossings(t, v, first * vdd, lo_dir)
        b = measure.crossings(t, v, second * vdd, hi_dir)
        b = b[b > t_after]
        w = []
        for x in b:
            prev = a[a < x]
            if prev.size:
                w.append(x - prev[-1])
        if len(w) < 3:
            raise OutbufBenchError(f"{len(w)} whole {lo_dir} transitions (three or more needed)")
        out.append(float(np.median(w)))
    return out[0], out[1]


def duty_cycle(rises, falls, t_after: float = 0.0) -> float:
    """Mean high time over the mean period, from the rising and falling crossings of one level:
    each high time from a rise to the next fall, over whole periods after t_after."""
    r = np.asarray(rises, dtype=float)
    f = np.asarray(falls, dtype=float)
    r = r[r > t_after]
    highs = []
    for i in range(r.size - 1):
        nf = f[(f > r[i]) & (f < r[i + 1])]
        if nf.size != 1:
            raise OutbufBenchError("the signal does not fall exactly once in a period")
        highs.append(nf[0] - r[i])
    if len(highs) < 3:
        raise OutbufBenchError(f"{len(highs)} whole periods (three or more needed)")
    per = (r[-1] - r[0]) / (r.size - 1)
    return float(np.mean(highs) / per)


def copy_lines(tag: str, vdd: float, vddr: float, f_hz: float, band: int) -> list[str]:
    """One copy of the chain (module docstring), its nets suffixed by tag."""
    per = 1.0 / f_hz
    high = per / 2 - PULSE_EDGE
    lines = [f"vsup_{tag} vsrc_{tag} 0 dc {vdd:.6g}", f"rsup_{tag} vsrc_{tag} vdd_{tag} 1",
             f"vinp_{tag} sp_{tag} 0 pulse(0 {vddr:.6g} 1n {PULSE_EDGE:.3g} {PULSE_EDGE:.3g} "
             f"{high:.6g} {per:.6g})",
             f"vinn_{tag} sn_{tag} 0 pulse({vddr:.6g} 0 1n {PULSE_EDGE:.3g} {PULSE_EDGE:.3g} "
             f"{high:.6g} {per:.6g})",
             f"rinp_{tag} sp_{tag} inp_{tag} {SOURCE_OHMS:g}",
             f"rinn_{tag} sn_{tag} inn_{tag} {SOURCE_OHMS:g}",
             f"xa_{tag} VDDR 0 inp_{tag} inn_{tag} ap_{tag} an_{tag} dcell",
             f"xb_{tag} VDDR 0 ap_{tag} an_{tag} tapp_{tag} tapn_{tag} dcell",
             f"xc_{tag} VDDR 0 tapp_{tag} tapn_{tag} cp_{tag} cn_{tag} dcell",
             f"xob_{tag} vdd_{tag} 0 tapp_{tag} out_{tag} tapn_{tag} outbuf",
             f"cout_{tag} out_{tag} 0 {LOAD_F:g}"]
    bits = " ".join(f"bb{k}_{band}" for k in range(4))
    for n in ("ap", "an", "tapp", "tapn", "cp", "cn"):
        lines.append(f"xbk_{n}_{tag} {n}_{tag} 0 {bits} bank")
    return lines


def copies() -> list[tuple[str, str, float]]:
    """(tag, rate, dv) of the deck's copies."""
    return [(f"r{rate}_{'lo' if dv < 0 else 'hi'}", rate, dv) for rate in RATES
            for dv in (-DV, DV)]


def build(run: Path, corner: str, temp: float, outbuf: Path | None) -> Path:
    run.mkdir(parents=True, exist_ok=True)
    vdd = spice.CORNERS[corner]["vdd"]
    vddr = VDDR[corner]
    header = spice.write_header(run / "header.spice", corner, temp=temp)
    leaves = [(Path(outbuf) if outbuf else spice.CIRCUITS / "outbuf.spice").read_text()]
    leaves += [(spice.CIRCUITS / f"{n}.spice").read_text() for n in ("dcell", "bank")]
    (run / "cells.spice").write_text("\n".join(leaves) + "\n")
    body = [f"vddr VDDR 0 dc {vddr:.6g}"]
    for _, band in RATES.values():
        for k in range(4):
            body += deck.driven(f"b{k}_{band}", f"bb{k}_{band}", vdd if (band >> k) & 1 else 0.0)
    saves = []
    for tag, rate, dv in copies():
        f_hz, band = RATES[rate]
        body += copy_lines(tag, vdd + dv, vddr, f_hz, band)
        saves += [f"v(tapp_{tag})", f"v(tapn_{tag})", f"v(out_{tag})", f"v(vdd_{tag})",
                  f"i(vsup_{tag})"]
    tmax = 1.0 / (max(f for f, _ in RATES.values()) * STEPS)
    raw = run / "outbuf.raw"
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {deck.stop_time(T_STOP)} 0 {tmax:.4g}",
               "rusage time traniter tranpoints accept rejected",
               f"write {raw} " + " ".join(saves)]
    path = run / "outbuf.sp"
    path.write_text(deck.deck(f"outbuf bench, {corner} {temp} C", [header, run / "cells.spice"],
                              body, control, xspice=False))
    return path


def figures(t, vec: dict) -> dict:
    """Each rate's figures (module docstring) from the deck's vectors."""
    res = {}
    for rate in RATES:
        per = {}
        for tag, r, dv in copies():
            if r != rate:
                continue
            v_dd = float(np.mean(vec[f"v(vdd_{tag})"][t > T_MEAS]))
            tp, tn, out = vec[f"v(tapp_{tag})"], vec[f"v(tapn_{tag})"], vec[f"v(out_{tag})"]
            d_r = edge_delays(t, tp, tn, out, v_dd, "rise", T_MEAS)
            d_f = edge_delays(t, tp, tn, out, v_dd, "fall", T_MEAS)
            tr, tf = transition_times(t, out, v_dd, T_MEAS)
            o_r = measure.crossings(t, out, v_dd / 2, "rise")
            o_f = measure.crossings(t, out, v_dd / 2, "fall")
            duty = duty_cycle(o_r, o_f, T_MEAS)
            tap_duty = duty_cycle(measure.crossings_diff(t, tp, tn, 0.0, "rise"),
                                  measure.crossings_diff(t, tp, tn, 0.0, "fall"), T_MEAS)
            o_r = o_r[o_r > T_MEAS]
            m = (t >= o_r[0]) & (t <= o_r[-1])
            i_mean = float(-np.trapezoid(vec[f"i(vsup_{tag})"][m], t[m]) / (o_r[-1] - o_r[0]))
            per[dv] = {"vdd": v_dd, "rise": float(np.median(d_r)), "fall": float(np.median(d_f)),
                       "tr": tr, "tf": tf, "duty": duty, "tap_duty": tap_duty, "i": i_mean}
        lo, hi = per[-DV], per[DV]
        dv_real = hi["vdd"] - lo["vdd"]
        res[rate] = {
            "rise_ps": 0.5e12 * (lo["rise"] + hi["rise"]),
            "fall_ps": 0.5e12 * (lo["fall"] + hi["fall"]),
            "rise_slope_ps_v": 1e12 * (hi["rise"] - lo["rise"]) / dv_real,
            "fall_slope_ps_v": 1e12 * (hi["fall"] - lo["fall"]) / dv_real,
            "tr_ps": 0.5e12 * (lo["tr"] + hi["tr"]), "tf_ps": 0.5e12 * (lo["tf"] + hi["tf"]),
            "duty_pct": 50.0 * (lo["duty"] + hi["duty"]),
            "tap_duty_pct": 50.0 * (lo["tap_duty"] + hi["tap_duty"]),
            "i_ma": 0.5e3 * (lo["i"] + hi["i"])}
    return res


def run(corner: str, temp: float, out: Path, outbuf: Path | None = None) -> dict:
    out = Path(out).resolve()
    path = build(out, corner, temp, outbuf)
    text, cpu = spice.run_timed(path, path.parent, timeout_s=None)
    saves = [s for tag, _, _ in copies() for s in (f"v(tapp_{tag})", f"v(tapn_{tag})",
                                                   f"v(out_{tag})", f"v(vdd_{tag})",
                                                   f"i(vsup_{tag})")]
    t, vec = rawfile.read(path.parent / "outbuf.raw", saves, t_stop=float(deck.stop_time(T_STOP)))
    res = {"corner": corner, "temp": temp, "cpu_s": round(cpu, 1), "rates": figures(t, vec)}
    (Path(out) / "figures.json").write_text(json.dumps(res, indent=1))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--outbuf", default=None)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    temp = spice.CORNERS[a.corner]["temp"] if a.temp is None else a.temp
    res = run(a.corner, temp, Path(a.out), Path(a.outbuf) if a.outbuf else None)
    for rate, r in res["rates"].items():
        print(f"outbuf {a.corner} {temp:g} C {rate} MHz: rise {r['rise_ps']:.1f} ps "
              f"({r['rise_slope_ps_v']:+.1f} ps/V), fall {r['fall_ps']:.1f} ps "
              f"({r['fall_slope_ps_v']:+.1f} ps/V), tr/tf {r['tr_ps']:.1f}/{r['tf_ps']:.1f} ps, "
              f"duty {r['duty_pct']:.2f} % (tap {r['tap_duty_pct']:.2f} %), "
              f"I(VDD) {r['i_ma']:.3f} mA")
    print(f"outbuf: {res['cpu_s']} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
