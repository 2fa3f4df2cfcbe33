"""The closed-loop bench on transistors (bench loop).

One run at one corner and one reference frequency:

1. Calibration, open loop (MODE = 0, realignment off), on the whole mdll netlist: the DAC is held
   at level 7 while the band steps from 15 (slowest) to 0 (fastest); the band whose ring frequency is
   nearest 8 x fref is taken, and a second run steps the DAC over three levels in that band. The DAC
   preset is the level, interpolated on the measured tuning curve, that puts the ring at 8 x fref.
   The tuning path's node voltages at the bracketing levels are interpolated to preset the closed
   loop. (The product's own band search counts DIV in the logic; this bench's calibration is the
   same search made by simulation at this corner.)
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

from tandemrail import spice
from tandemrail import measure
from tandemrail import rawfile

ROOT = spice.ROOT
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"]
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
    k_step: int = 48             # integral step, accumulator counts a decision
    n_cycles: int = 240          # closed-loop length, reference cycles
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
# Deck pieces

def _parents(folder: Path | None = None) -> str:
    folder = Path(folder) if folder else spice.CIRCUITS
    return "\n".join((folder / f"{p}.spice").read_text() for p in spice.PARENTS)


def _subckt_body(netlist_text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise LoopBenchError(f"the netlist has no subcircuit {name}")
    text = re.sub(r"\n\+", " ", m.group(0))
    return text.splitlines()


def internal_nodes(netlist_text: str, name: str) -> list[str]:
    """Nets of a leaf subcircuit that are not its ports (for .save and .ic)."""
    lines = _subckt_body(netlist_text, name)
    ports = {p.lower() for p in lines[0].split()[2:] if "=" not in p}
    nodes: set[str] = set()
    for ln in lines[1:]:
        tok = ln.split()
        if not tok or tok[0].startswith(("*", ".")):
            continue
        kind = tok[0][0].lower()
        plain = [t for t in tok[1:] if "=" not in t]
        if kind == "x":
            nets = plain[:-1]
        elif kind in "rcl":
            nets = plain[:2]
        elif kind == "m":
            nets = plain[:4]
        else:
            continue
        nodes.update(n.lower() for n in nets)
    nodes -= ports
    nodes -= {"0", "gnd"}
    return sorted(n for n in nodes if "#" not in n)


def _bench_supplies(vdd: float) -> list[str]:
    # VDD from its source through 1 ohm (analog blocks only, so its current is their power);
    # the bench's kit cells (REF driver, input buffers, DIVOUT load, bridges' buffers) have their
    # own 1.8 V source through 1 ohm.
    return [
        f"vsup vsrc 0 dc {vdd}",
        "rsup vsrc VDD 1",
        f"vlog vlsrc 0 dc {vdd}",
        "rlog vlsrc VDDL 1",
    ]


def _kit_buffer(src_node: str, out_node: str, tag: str) -> str:
    return f"xb_{tag} {src_node} 0 0 VDDL VDDL {out_node} sky130_fd_sc_hd__buf_2"


def _static(name: str, node: str, value: float | str) -> list[str]:
    """A digital input held by an ideal source through a kit buffer (real edges and drive)."""
    src = f"s_{name}"
    m = re.fullmatch(r"pwl\(0 ([-0-9.e+]+)\)", value) if isinstance(value, str) else None
    if m:
        value = float(m.group(1))
    if isinstance(value, str):
        line = f"v_{name} {src} 0 {value}"
    else:
        line = f"v_{name} {src} 0 dc {value}"
    return [line, _kit_buffer(src, node, name)]


def _ref_source(vdd: float, fref_hz: float, t0: float = 2e-9) -> list[str]:
    per = 1.0 / fref_hz
    edge = 100e-12
    return [
        f"vref refsrc 0 pulse(0 {vdd} {t0:.6g} {edge:.3g} {edge:.3g} {per / 2 - edge:.6g} {per:.6g})",
        "xrefdrv refsrc 0 0 VDDL VDDL REF sky130_fd_sc_hd__clkbuf_2",
    ]


def _loads() -> list[str]:
    return [
        "cout OUT 0 0.3p",
        "xdivload DIVOUT 0 0 VDDL VDDL divcore sky130_fd_sc_hd__clkbuf_4",
        "cdivcore divcore 0 5f",
    ]


def _mdll_instance() -> str:
    t = " ".join(f"T{i}" for i in range(14))
    return (f"xmdll VDD 0 REF OUT DIVOUT REFCK EARLY {t} B0 B1 B2 B3 MODE LDOEN BIASEN RSTB mdll")


def _deck(s: Setup, title: str, body: list[str], control: list[str]) -> str:
    netlist = Path(s.netlist).read_text()
    parts = [
        f"* {title}",
        f".include {s.header}",
        f".include {s.netlist}",
        f".include {s.run_dir / 'kitcells.spice'}",
        f".include {s.run_dir / 'parents.spice'}",
        *body,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *control,
        ".endc",
        ".end",
    ]
    del netlist
    return "\n".join(parts) + "\n"


def _prepare(s: Setup) -> None:
    s.run_dir.mkdir(parents=True, exist_ok=True)
    (s.run_dir / "kitcells.spice").write_text(spice.std_cells(KIT_CELLS))
    (s.run_dir / "parents.spice").write_text(_parents(s.parents_dir))


def _levels_pwl(schedule: list[tuple[float, int]], bit: int, vdd: float, edge=50e-12) -> str:
    """PWL of thermometer bit `bit` for a schedule of (start time, level)."""
    pts = []
    prev = None
    for t, lvl in schedule:
        v = vdd if lvl > bit else 0.0
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts.append((t, prev))
            pts.append((t + edge, v))
        prev = v
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _bands_pwl(schedule: list[tuple[float, int]], bit: int, vdd: float, edge=50e-12) -> str:
    pts = []
    prev = None
    for t, band in schedule:
        v = vdd if (band >> bit) & 1 else 0.0
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts.append((t, prev))
            pts.append((t + edge, v))
        prev = v
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _ring_kick() -> list[str]:
    """A differential start for the ring: FB high / low, so that it cannot sit at its metastable
    point. Only the feedback pair is set; the rest of the ring follows from the operating point."""
    return [".ic v(xmdll.fbp)=0 v(xmdll.fbn)=1.0"]


# ---------------------------------------------------------------------------------------------
# Calibration

def _ring_freq(t: np.ndarray, vp: np.ndarray, vn: np.ndarray, t0: float, t1: float) -> float:
    edges = measure.crossings(t, vp - vn, 0.0, "rise")
    e = edges[(edges >= t0) & (edges <= t1)]
    if len(e) < 4:
        return float("nan")
    return (len(e) - 1) / (e[-1] - e[0])


def _open_loop(s: Setup, tag: str, bands: list[tuple[float, int]],
               levels: list[tuple[float, int]], t_stop: float, save_nodes: list[str]):
    vdd = s.vdd
    body = _bench_supplies(vdd) + _ref_source(vdd, s.fref_mhz * 1e6) + _loads()
    body += _static("mode", "MODE", 0.0) + _static("rstb", "RSTB", vdd)
    body += _static("ldoen", "LDOEN", vdd) + _static("biasen", "BIASEN", vdd)
    for k in range(4):
        body += _static(f"b{k}", f"B{k}", _bands_pwl(bands, k, vdd))
    for i in range(14):
        body += _static(f"t{i}", f"T{i}", _levels_pwl(levels, i, vdd))
    body.append(_mdll_instance())
    body += _ring_kick()
    tmax = 1.0 / s.fout / STEPS_PER_RING_CYCLE
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)"] + [f"v({n})" for n in save_nodes]
    raw = s.run_dir / f"{tag}.raw"
    control = [f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(saves)]
    deck = s.run_dir / f"{tag}.sp"
    deck.write_text(_deck(s, f"loop bench: {tag}, open loop, {s.corner}", body, control))
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns)")
    spice.run(deck, s.run_dir, timeout_s=1500)
    return rawfile.read(raw)


def tuning_nodes(s: Setup) -> list[str]:
    text = Path(s.netlist).read_text()
    nodes = ["xmdll.vctrl", "xmdll.vddr", "xmdll.idac", "xmdll.nbias"]
    for inst, cell in (("xlpf", "lpf"), ("xldo", "ldo")):
        nodes += [f"xmdll.{inst}.{n}" for n in internal_nodes(text, cell)]
    return nodes


def calibrate(s: Setup) -> dict:
    target = s.fout
    settle0, win_settle, win_meas = 400e-9, 25e-9, 40e-9
    order = list(range(15, -1, -1))
    t = settle0
    bands = []
    wins = []
    for b in order:
        bands.append((0.0 if not bands else t, b))
        wins.append((b, t + win_settle, t + win_settle + win_meas))
        t += win_settle + win_meas
    tvec, vec = _open_loop(s, "calib_bands", bands, [(0.0, 7)], t, [])
    fband = {}
    for b, t0, t1 in wins:
        fband[b] = _ring_freq(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"], t0, t1)
    s.say("band scan at level 7: " + ", ".join(f"b{b} {f / 1e6:.0f} MHz" for b, f in
                                                  sorted(fband.items())))
    good = {b: f for b, f in fband.items() if math.isfinite(f)}
    if not good:
        raise DesignMiss("the ring did not oscillate in any band at DAC level 7")
    band = min(good, key=lambda b: abs(math.log(good[b] / target)))

    for attempt in range(3):
        lv = [3, 7, 11]
        t = 300e-9
        sched = []
        wins = []
        for L in lv:
            sched.append((0.0 if not sched else t, L))
            wins.append((L, t + 500e-9, t + 500e-9 + 60e-9))
            t += 560e-9
        nodes = tuning_nodes(s)
        tvec, vec = _open_loop(s, f"calib_levels_b{band}", [(0.0, band)], sched, t, nodes)
        fl = []
        volts = []
        for L, t0, t1 in wins:
            fl.append(_ring_freq(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"], t0, t1))
            sel = (tvec >= t0) & (tvec <= t1)
            volts.append({n: float(np.mean(vec[f"v({n})"][sel])) for n in nodes})
        s.say(f"band {band}: " + ", ".join(f"level {L} {f / 1e6:.1f} MHz" for L, f in zip(lv, fl)))
        fl = np.array(fl)
        if not np.all(np.isfinite(fl)) or not np.all(np.diff(fl) > 0):
            raise DesignMiss(f"band {band} does not tune monotonically: {fl / 1e6} MHz")
        coef = np.polyfit(lv, fl, 2)
        roots = np.roots(coef - np.array([0, 0, target]))
        roots = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 <= r.real <= 14]
        level = min(roots, key=lambda r: abs(r - 7)) if roots else (
            -1.0 if target < fl[0] else 15.0)
        if 2.0 <= level <= 12.0:
            break
        # outside the DAC's held range: move one band (lower band number is faster)
        nb = band + 1 if level < 2 else band - 1
        if not 0 <= nb <= 15:
            raise DesignMiss(f"8 x fref = {target / 1e6:.1f} MHz lies outside every band")
        s.say(f"level {level:.2f} is outside 2..12 in band {band}; trying band {nb}")
        band = nb
    else:
        raise DesignMiss("no band holds 8 x fref between DAC levels 2 and 12")
    # interpolate the tuning path's voltages at the preset level
    xs = np.array(lv, dtype=float)
    preset_v = {n: float(np.interp(level, xs, [v[n] for v in volts])) for n in volts[0]}
    cal = {"band": band, "level": float(level), "f_band_level7": {str(k): v for k, v in fband.items()},
           "f_levels": dict(zip(map(str, lv), fl.tolist())), "preset_v": preset_v}
    (s.run_dir / "calibration.json").write_text(json.dumps(cal, indent=1))
    s.say(f"calibrated: band {band}, DAC level {level:.3f}")
    return cal


# ---------------------------------------------------------------------------------------------
# Closed loop

def closed_loop(s: Setup, cal: dict) -> dict:
    from tandemrail import cosim

    vdd = s.vdd
    preset = int(round(cal["level"] * LEVEL_LSB))
    t_ref0 = 2e-9
    t_release = t_ref0 + 1.5 * s.tref      # divider released mid-way between reference edges
    t_stop = t_ref0 + s.n_cycles * s.tref
    body = _bench_supplies(vdd) + _ref_source(vdd, s.fref_mhz * 1e6, t_ref0) + _loads()
    body += _static("mode", "MODE", vdd)
    edge = 100e-12
    rel = f"pwl(0 0 {t_release:.6g} 0 {t_release + edge:.6g} {vdd})"
    body += _static("rstb", "RSTB", rel) + _static("rstn", "RSTN", rel)
    body += _static("ldoen", "LDOEN", vdd) + _static("biasen", "BIASEN", vdd)
    for k in range(4):
        body += _static(f"b{k}", f"B{k}", vdd if (cal["band"] >> k) & 1 else 0.0)
    cos = cosim.build(s.run_dir, preset=preset, k=s.k_step, clk="REFCK", early="EARLY",
                      rst_n="RSTN", vdd="VDDL", vss="0", outs=[f"T{i}" for i in range(14)],
                      vdd_level=vdd, include_cells=False)
    body += cos.lines
    body.append(_mdll_instance())
    ics = [f"v({n})={v:.5f}" for n, v in cal["preset_v"].items()]
    body.append(".ic " + " ".join(ics))
    body += _ring_kick()
    tmax = 1.0 / s.fout / STEPS_PER_RING_CYCLE
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)", "v(xmdll.xro.refp)", "v(xmdll.xro.refn)",
             "v(refck)", "v(early)", "v(out)", "i(vsup)", "v(xmdll.vddr)", "v(xmdll.vctrl)"]
    saves += [x for x in s.extra_saves if x not in saves]
    raw = s.run_dir / "closed_loop.raw"
    control = [f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}", f"write {raw} " + " ".join(saves)]
    deck = s.run_dir / "closed_loop.sp"
    deck.write_text(_deck(s, f"loop bench: closed loop, {s.corner}, fref {s.fref_mhz} MHz",
                          body, control))
    s.say(f"running the closed loop: {s.n_cycles} reference cycles, band {cal['band']}, "
          f"preset {preset} (level {cal['level']:.3f}), step {s.k_step}")
    spice.run(deck, s.run_dir, timeout_s=2400)
    tvec, vec = rawfile.read(raw)
    codes, earlies = cos.read_trace(s.run_dir)
    return {"t": tvec, "v": vec, "codes": codes, "early": earlies, "t_release": t_release}


def figures(s: Setup, res: dict) -> dict:
    t, v = res["t"], res["v"]
    ref_edges = measure.crossings(t, v["v(xmdll.xro.refp)"] - v["v(xmdll.xro.refn)"], 0.0, "rise")
    fb_edges = measure.crossings(t, v["v(xmdll.fbp)"] - v["v(xmdll.fbn)"], 0.0, "rise")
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
    err = []
    for te in ref_edges:
        j = np.argmin(np.abs(fb_edges - te))
        err.append((fb_edges[j] - te) * 1e12)
    trace = {"fref_mhz": s.fref_mhz, "corner": s.corner, "band": None,
             "ref_edges_s": ref_edges.tolist(), "edge_error_ps": err,
             "codes": codes.tolist(), "early": early.tolist(), "sub": sub}
    (s.run_dir / "trace.json").write_text(json.dumps(trace))
    return {"locked": int(locked), "spur_dbc": spur, "power_mw": power, "sub": sub}
