"""The closed-loop bench on transistors (bench loop).

One run at one corner and one reference frequency:

1. Calibration, on the whole mdll netlist (`calibrate`, `refine`): an open-loop deck (MODE = 0)
   holds DAC level 7 while the band steps 15, 10, 5, 0, then steps band 0 to level 11; a line
   through the four periods gives every band's frequency, the nearest band to 8 x fref is taken and
   the relative tuning slope gives a first level. Two dithered rounds follow, with the modulator at
   the preset code and a zero step: realignment off (the free-running frequency) and then on (the
   edge error, which also holds the difference between the reference and feedback paths through
   the multiplexer); each corrects the level, and the last one's tuning-path voltages preset the
   closed loop. (The product's own band search counts DIV in the logic; this bench's calibration is
   the same search made by simulation at this corner.)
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
    k_step: int = 16             # integral step, accumulator counts a decision
    n_cycles: int = 200          # closed-loop length, reference cycles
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
    return "\n".join(parts) + "\n"


def _prepare(s: Setup) -> None:
    s.run_dir.mkdir(parents=True, exist_ok=True)
    (s.run_dir / "kitcells.spice").write_text(spice.std_cells(KIT_CELLS))
    (s.run_dir / "parents.spice").write_text(_parents(s.parents_dir))


def _schedule_pwl(schedule: list[tuple[float, int]], on, vdd: float, edge=50e-12) -> str:
    """PWL of one digital input for a schedule of (start time, code); on(code) says if it is 1."""
    pts = []
    prev = None
    for t, code in schedule:
        v = vdd if on(code) else 0.0
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts.append((t, prev))
            pts.append((t + edge, v))
        prev = v
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _levels_pwl(schedule: list[tuple[float, int]], bit: int, vdd: float) -> str:
    """Thermometer bit `bit` of the DAC: on at every level above it."""
    return _schedule_pwl(schedule, lambda level: level > bit, vdd)


def _bands_pwl(schedule: list[tuple[float, int]], bit: int, vdd: float) -> str:
    """Binary bit `bit` of the band code."""
    return _schedule_pwl(schedule, lambda band: (band >> bit) & 1, vdd)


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
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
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


CAL_BANDS = [15, 10, 5, 0]      # scanned at level 7; the period is near linear in the band code
CAL_LEVELS = (7, 11)            # the tuning slope, taken in the fastest band


def calibrate(s: Setup) -> dict:
    """Band and DAC preset for 8 x fref at this corner.

    One open-loop deck holds level 7 while the band steps 15, 10, 5, 0, then steps band 0 to level
    11. The ring's period is close to linear in the band code (each band adds the same capacitance),
    so a line through the four periods gives every band's frequency at level 7, and the relative
    slope df/f per level (nearly the same in every band: it is set by VDDR) gives the level. The
    band nearest the target at level 7 is taken. A dithered run (`refine`) then corrects the level
    and gives the closed loop's preset voltages."""
    target = s.fout
    settle0, win_settle, win_meas = 400e-9, 25e-9, 50e-9
    t = settle0
    bands, wins = [], []
    for b in CAL_BANDS:
        bands.append((0.0 if not bands else t, b))
        wins.append((b, CAL_LEVELS[0], t + win_settle, t + win_settle + win_meas))
        t += win_settle + win_meas
    levels = [(0.0, CAL_LEVELS[0]), (t, CAL_LEVELS[1])]
    wins.append((CAL_BANDS[-1], CAL_LEVELS[1], t + 500e-9, t + 500e-9 + win_meas))
    t += 500e-9 + win_meas
    nodes = tuning_nodes(s)
    tvec, vec = _open_loop(s, "calib_static", bands, levels, t, nodes)
    f, volts = {}, {}
    for b, lvl, t0, t1 in wins:
        f[(b, lvl)] = _ring_freq(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"], t0, t1)
        sel = (tvec >= t0) & (tvec <= t1)
        volts[(b, lvl)] = {n: float(np.mean(vec[f"v({n})"][sel])) for n in nodes}
    s.say("open loop: " + ", ".join(f"band {b} level {lvl} {x / 1e6:.1f} MHz"
                                   for (b, lvl), x in f.items()))
    fb = np.array([f[(b, CAL_LEVELS[0])] for b in CAL_BANDS])
    if not np.all(np.isfinite(fb)) or not np.isfinite(f[(CAL_BANDS[-1], CAL_LEVELS[1])]):
        raise DesignMiss("the ring did not oscillate in every scanned band at DAC level 7")
    if not np.all(np.diff(fb) > 0):
        raise DesignMiss(f"the bands are not monotonic: {fb / 1e6} MHz")
    period = np.polyfit(CAL_BANDS, 1.0 / fb, 1)
    f_band = {b: 1.0 / np.polyval(period, b) for b in range(16)}
    rel = (f[(CAL_BANDS[-1], CAL_LEVELS[1])] / f[(CAL_BANDS[-1], CAL_LEVELS[0])] - 1.0) / (
        CAL_LEVELS[1] - CAL_LEVELS[0])
    if rel <= 0:
        raise DesignMiss("the ring does not speed up with the DAC level")
    band = min(range(16), key=lambda b: abs(math.log(f_band[b] / target)))
    level = CAL_LEVELS[0] + (target / f_band[band] - 1.0) / rel
    if not 2.0 <= level <= 12.0:
        raise DesignMiss(f"8 x fref = {target / 1e6:.1f} MHz needs DAC level {level:.2f} in the "
                         f"nearest band {band}, outside the held range 2..12")
    cal = {"band": band, "level": float(level), "rel_slope_per_level": rel,
           "f_scan": {f"{b}/{lvl}": x for (b, lvl), x in f.items()},
           "f_band_level7": {str(b): x for b, x in f_band.items()}}
    s.say(f"static calibration: band {band} (predicted {f_band[band] / 1e6:.1f} MHz at level 7), "
          f"{100 * rel:.2f} % a level, DAC level {level:.3f}")
    # first preset of the tuning path: linear in the level through the two measured levels
    v7, v11 = volts[(CAL_BANDS[-1], CAL_LEVELS[0])], volts[(CAL_BANDS[-1], CAL_LEVELS[1])]
    w = (level - CAL_LEVELS[0]) / (CAL_LEVELS[1] - CAL_LEVELS[0])
    cal["preset_v"] = {n: v7[n] + w * (v11[n] - v7[n]) for n in nodes}
    return refine(s, cal, nodes)


# ---------------------------------------------------------------------------------------------
# Closed loop

def _loop_deck(s: Setup, cal: dict, tag: str, mode: int, k_step: int, n_cycles: int,
               save_nodes: list[str], title: str):
    """The whole mdll with the digital filter in d_cosim; MODE = 1 closes the loop, MODE = 0 with
    k_step = 0 holds the modulator at the preset code with the ring free-running."""
    from tandemrail import cosim

    vdd = s.vdd
    preset = int(round(cal["level"] * LEVEL_LSB))
    t_ref0 = 2e-9
    t_release = t_ref0 + 1.5 * s.tref      # divider released mid-way between reference edges
    t_stop = t_ref0 + n_cycles * s.tref
    body = _bench_supplies(vdd) + _ref_source(vdd, s.fref_mhz * 1e6, t_ref0) + _loads()
    body += _static("mode", "MODE", vdd if mode else 0.0)
    edge = 100e-12
    rel = f"pwl(0 0 {t_release:.6g} 0 {t_release + edge:.6g} {vdd})"
    body += _static("rstb", "RSTB", rel) + _static("rstn", "RSTN", rel)
    body += _static("ldoen", "LDOEN", vdd) + _static("biasen", "BIASEN", vdd)
    for k in range(4):
        body += _static(f"b{k}", f"B{k}", vdd if (cal["band"] >> k) & 1 else 0.0)
    cos = cosim.build(s.run_dir, preset=preset, k=k_step, clk="REFCK", early="EARLY",
                      rst_n="RSTN", vdd="VDDL", vss="0", outs=[f"T{i}" for i in range(14)],
                      vdd_level=vdd, include_cells=False, prefix=f"dlf_{tag}")
    body += cos.lines
    body.append(_mdll_instance())
    ics = [f"v({n})={v:.5f}" for n, v in cal["preset_v"].items()]
    if ics:
        body.append(".ic " + " ".join(ics))
    body += _ring_kick()
    tmax = 1.0 / s.fout / STEPS_PER_RING_CYCLE
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)", "v(xmdll.xro.refp)", "v(xmdll.xro.refn)",
             "v(refck)", "v(early)", "v(out)", "i(vsup)", "v(xmdll.vddr)", "v(xmdll.vctrl)"]
    saves += [f"v({n})" for n in save_nodes]
    saves += [x for x in s.extra_saves if x not in saves]
    saves = list(dict.fromkeys(saves))
    raw = s.run_dir / f"{tag}.raw"
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(saves)]
    deck = s.run_dir / f"{tag}.sp"
    deck.write_text(_deck(s, title, body, control))
    s.say(f"running {tag}: {n_cycles} reference cycles, MODE {mode}, band {cal['band']}, "
          f"preset {preset} (level {cal['level']:.3f}), step {k_step}")
    spice.run(deck, s.run_dir, timeout_s=2400)
    tvec, vec = rawfile.read(raw)
    codes, earlies = cos.read_trace(s.run_dir)
    return {"t": tvec, "v": vec, "codes": codes, "early": earlies, "t_release": t_release,
            "t_stop": t_stop}


def refine(s: Setup, cal: dict, nodes: list[str], n_cycles: int = 48) -> dict:
    """Calibration's last steps, with the modulator dithering at the preset code (step 0), so that
    the DAC's switching and the regulator see what they see in the loop.

    Round 0, realignment off (MODE = 0): the free-running frequency; the level is corrected by the
    frequency error over the tuning slope. Round 1, realignment on (MODE = 1), the code still held:
    the ring's feedback edge against the reference edge at the multiplexer inputs, which also holds
    the difference between the reference and feedback paths through the multiplexer; the level is
    corrected to null that edge error. The tuning path's voltages at the end of each round are the
    next run's preset."""
    out = dict(cal)
    out["rounds"] = []
    for r, mode in enumerate((0, 1)):
        res = _loop_deck(s, out, f"calib_dither{r}", mode=mode, k_step=0, n_cycles=n_cycles,
                         save_nodes=nodes,
                         title=f"loop bench: calib_dither{r}, MODE {mode}, {s.corner}")
        t, v = res["t"], res["v"]
        t1 = res["t_stop"]
        t0 = t1 - 16 * s.tref
        sel = (t >= t0) & (t <= t1)
        if mode == 0:
            f = _ring_freq(t, v["v(xmdll.fbp)"], v["v(xmdll.fbn)"], t0, t1)
            if not math.isfinite(f):
                raise LoopBenchError("the ring did not run in the dithered calibration run")
            level = out["level"] + (s.fout / f - 1.0) / out["rel_slope_per_level"]
            out["rounds"].append({"mode": 0, "level": out["level"], "f": f})
            s.say(f"dithered at level {out['level']:.3f}, free-running: {f / 1e6:.2f} MHz; "
                  f"level {level:.3f} next")
        else:
            err = _edge_errors(s, t, v, t0, t1)
            e = float(np.mean(err))
            # a late feedback edge (e > 0) means a slow ring: more level
            level = out["level"] + e / (s.tref * out["rel_slope_per_level"])
            out["rounds"].append({"mode": 1, "level": out["level"], "edge_error_ps": e * 1e12})
            s.say(f"dithered at level {out['level']:.3f}, realigned: feedback - reference edge "
                  f"{e * 1e12:.1f} ps; preset level {level:.3f}")
        if not 2.0 <= level <= 12.0:
            raise DesignMiss(f"8 x fref needs DAC level {level:.2f} in band {out['band']}, "
                             "outside the held range 2..12")
        out["level"] = float(level)
        out["preset_v"] = {n: float(np.mean(v[f"v({n})"][sel])) for n in nodes}
    (s.run_dir / "calibration.json").write_text(json.dumps(out, indent=1))
    return out


def _edge_errors(s: Setup, t, v, t0: float, t1: float) -> np.ndarray:
    """Feedback minus reference edge at the multiplexer inputs, for each reference edge in
    [t0, t1]: each reference edge paired with the nearest feedback edge."""
    ref = measure.crossings(t, v["v(xmdll.xro.refp)"] - v["v(xmdll.xro.refn)"], 0.0, "rise")
    fb = measure.crossings(t, v["v(xmdll.fbp)"] - v["v(xmdll.fbn)"], 0.0, "rise")
    ref = ref[(ref >= t0) & (ref <= t1)]
    if len(ref) < 4 or len(fb) < 4:
        raise LoopBenchError("too few edges to measure the realigned edge error")
    return _paired_errors(ref, fb)


def _paired_errors(ref: np.ndarray, fb: np.ndarray) -> np.ndarray:
    """Each reference edge's nearest feedback edge, minus the reference edge (s)."""
    return np.array([fb[np.argmin(np.abs(fb - te))] - te for te in ref])


def closed_loop(s: Setup, cal: dict) -> dict:
    return _loop_deck(s, cal, "closed_loop", mode=1, k_step=s.k_step, n_cycles=s.n_cycles,
                      save_nodes=[], title=f"loop bench: closed loop, {s.corner}, "
                                           f"fref {s.fref_mhz} MHz")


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
    err = (_paired_errors(ref_edges, fb_edges) * 1e12).tolist()
    trace = {"fref_mhz": s.fref_mhz, "corner": s.corner,
             "ref_edges_s": ref_edges.tolist(), "edge_error_ps": err,
             "codes": codes.tolist(), "early": early.tolist(), "sub": sub}
    (s.run_dir / "trace.json").write_text(json.dumps(trace))
    return {"locked": int(locked), "spur_dbc": spur, "power_mw": power, "sub": sub}
