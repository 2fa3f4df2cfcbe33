"""Edge match of the reference path against the ring's own edge at the multiplexer.

A development deck, not a sign-off bench: the multiplexed ring xro at a static band, on a bench
VDDR (a source through 1 ohm with a bypass like the regulator's, 4 x 61.2 x 61.2 um of
cap_mim_m3_1), MODE = 1, REF through the kit's clkbuf_2 at a rate set from the ring's own
frequency, and xro loaded as in mdll: the detector (bbpd) on FBP/FBN and the reference pair, the
output buffer on the d3 tap into 0.3 pF, DIV into a clkbuf_4.

What it measures, per reference cycle (the functions below take plain edge-time arrays and are
tested in tests/test_refpath.py):

- e: the ring's feedback edge (FBP - FBN rising) minus the reference edge (REFP - REFN rising) at
  the multiplexer inputs;
- d_ref: the multiplexer's output edge (OUTP - OUTN rising, xro nets MP/MN) that follows the
  reference edge, minus that reference edge: the reference path's delay through the multiplexer;
- d_fb: the same for the ring's own edges in the other, free-running, cycles of that reference
  cycle: the feedback path's delay through the multiplexer;
- dt = d_ref - d_fb: where the injected edge leaves the multiplexer against where the ring's own
  edge would have left it, had the two inputs crossed together;
- step: the period that starts on the injected edge less the free-running periods after it
  (`injected_step`): what the injection, or the select line switching back, does to the ring's
  next edges. In lock the detector aligns the two input edges and dt + step is the phase step
  that the output takes once every reference cycle: 20 log10(fout * |dt + step|) dBc is about
  the spur it makes (the lock deck's edge spur measures it directly).

Run sequence of `match_point` (one corner, temperature, VDDR and band): an alignment deck finds the
ring's free-running period and the feedback edge inside the first select pulse (the ring's phase
up to that pulse does not depend on REF); the measuring deck then puts the reference at exactly
1/8 of the ring's rate, its first edge on that feedback edge, and runs N_REF reference cycles,
of which the last N_MEAS are measured. An open loop at 8 x fref = fring has e = dt in steady
state (the realigned ring carries the step into the next cycle), which the figures check.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import deck, measure, rawfile, spice

N_DIV = 8
EDGE_S = 100e-12             # the ideal REF pulse's edges (deck.ref_source)
T_RELEASE = 12e-9            # RSTB release: the ring runs free before it, for its period
N_REF = 10                   # reference cycles in the measuring deck
N_MEAS = 6                   # the last reference cycles measured
STEPS_PER_RING_CYCLE = 200   # time step: picosecond edges need the jitter bench's resolution
FREE_CYCLES = 10             # ring cycles with the divider running before MODE rises


class RefPathError(RuntimeError):
    """Edges missing or out of order: the deck did not run as the measurement needs."""


# ------------------------------------------------------------------------------- measurements

def _edges(x, name: str) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or not np.isfinite(a).all():
        raise RefPathError(f"{name}: a 1-D vector of finite edge times is needed")
    if a.size > 1 and (np.diff(a) <= 0).any():
        raise RefPathError(f"{name}: edge times not strictly increasing")
    return a


def cycle_match(ref, fb, mux, t_ring: float) -> list[dict]:
    """Per reference edge: e, d_ref, d_fb, dt (seconds; see the module docstring).

    ref, fb, mux: rising edge times (s) of the reference pair and the feedback pair at the
    multiplexer inputs and of the multiplexer's output; t_ring: the ring's period (s). For each
    reference edge r but the last: the injected output edge is the first multiplexer edge within
    half a ring period after r; each later multiplexer edge before the next reference edge's
    injected one is a ring edge, and its delay is counted from the last feedback edge before it
    (within half a ring period). A reference edge with no output edge after it, or a cycle with no
    free-running edge, raises RefPathError."""
    ref, fb, mux = _edges(ref, "ref"), _edges(fb, "fb"), _edges(mux, "mux")
    if not (np.isfinite(t_ring) and t_ring > 0):
        raise RefPathError(f"ring period {t_ring!r} must be finite and positive")
    if ref.size < 2 or fb.size < 2 or mux.size < 2:
        raise RefPathError("fewer than two edges on an input")
    half = 0.5 * t_ring
    out = []
    for r, r_next in zip(ref[:-1], ref[1:]):
        after = mux[(mux > r) & (mux < r + half)]
        if after.size == 0:
            raise RefPathError(f"no multiplexer edge within half a ring period after the "
                               f"reference edge at {r * 1e9:.3f} ns")
        m_inj = after[0]
        d_fb = []
        for m in mux[(mux > m_inj + half) & (mux < r_next)]:
            f = fb[(fb < m) & (fb > m - half)]
            if f.size == 0:
                raise RefPathError(f"no feedback edge before the output edge at {m * 1e9:.3f} ns")
            d_fb.append(m - f[-1])
        if not d_fb:
            raise RefPathError(f"no free-running cycle after the reference edge at "
                               f"{r * 1e9:.3f} ns")
        e = fb[np.argmin(np.abs(fb - r))] - r
        d_fb_mean = float(np.mean(d_fb))
        out.append({"t_ref": float(r), "e": float(e), "d_ref": float(m_inj - r),
                    "d_fb": d_fb_mean, "d_fb_spread": float(np.ptp(d_fb)),
                    "dt": float(m_inj - r - d_fb_mean), "n_free": len(d_fb)})
    return out


def period_sequence(mux, ref) -> list[list[float]]:
    """The multiplexer output's periods (s), one list per reference cycle: the periods of the
    output edges from the first edge after each reference edge up to the first after the next.
    Each list starts with the injected period (the one that ends on the injected edge is the
    last of the previous list)."""
    mux, ref = _edges(mux, "mux"), _edges(ref, "ref")
    seqs = []
    for r, r_next in zip(ref[:-1], ref[1:]):
        a = np.searchsorted(mux, r, side="right")
        b = np.searchsorted(mux, r_next, side="right")
        if b >= mux.size or a >= b:
            raise RefPathError(f"no output edges between the reference edges at {r * 1e9:.3f} "
                               f"and {r_next * 1e9:.3f} ns")
        seqs.append([float(x) for x in np.diff(mux[a:b + 1])])
    return seqs


def injected_step(seqs) -> float:
    """The injected cycle's excess (s): in each reference cycle's list of `period_sequence`, the
    period that starts on the injected edge less the mean of the free-running periods after it
    (all but the first and the last, which ends on the next injected edge); the mean over the
    cycles. dt counts where the injected edge leaves the multiplexer; this counts what the
    injection does to the ring's next edges (a select line that switches while the next ring
    edge passes the multiplexer lengthens that period: docs/failures/85). In lock (e = 0) the
    output's phase step once a reference cycle is dt plus this step."""
    steps = []
    for s in seqs:
        s = np.asarray(s, dtype=float)
        if s.ndim != 1 or s.size < 3 or not np.isfinite(s).all():
            raise RefPathError("each reference cycle needs three or more finite periods")
        steps.append(s[0] - s[1:-1].mean())
    if not steps:
        raise RefPathError("no reference cycle")
    return float(np.mean(steps))


def select_timing(t, sel, vdd: float, ref_edges, t_ring: float) -> dict:
    """The select pulse around each reference edge: its rise and fall against the edge, in ring
    periods (mean over the edges). A reference edge with no pulse around it raises."""
    rises = measure.crossings(t, sel, vdd / 2, "rise")
    falls = measure.crossings(t, sel, vdd / 2, "fall")
    r_t, f_t = [], []
    for e in ref_edges:
        r = rises[(rises < e) & (rises > e - t_ring)]
        f = falls[(falls > e) & (falls < e + t_ring)]
        if r.size == 0 or f.size == 0:
            raise RefPathError(f"no select pulse around the reference edge at {e * 1e9:.3f} ns")
        r_t.append((r[-1] - e) / t_ring)
        f_t.append((f[0] - e) / t_ring)
    return {"rise_T": float(np.mean(r_t)), "fall_T": float(np.mean(f_t))}


def spur_estimate_dbc(fout_hz: float, dt_s: float) -> float:
    """20 log10(fout * |dt|): the reference spur of a phase step dt once every reference cycle."""
    if not (fout_hz > 0 and np.isfinite(dt_s)) or dt_s == 0:
        raise RefPathError(f"fout {fout_hz!r} and a nonzero finite step {dt_s!r} are needed")
    return float(20 * np.log10(fout_hz * abs(dt_s)))


def edge_spur_dbc(edges, fref_hz: float, n_div: int = N_DIV) -> float:
    """The reference spur that a periodic timing pattern of the output's rising edges makes.

    edges: rising edge times (s) of the output over whole reference cycles (n_div edges a cycle,
    at least two cycles, the first edge the first of a cycle). Each edge's deviation from a
    uniform grid of period 1 / (n_div fref) (its mean removed) is the timing modulation tau(t);
    the output, a carrier at fout = n_div fref phase-modulated by 2 pi fout tau, has sidebands at
    fout +- fref of |Theta_1| / 2 against the carrier, Theta_1 the phase's component at fref
    (small-angle modulation). Returns 20 log10(pi fout |tau_1|), tau_1 the fref component's peak
    amplitude of tau."""
    e = _edges(edges, "edges")
    if not (np.isfinite(fref_hz) and fref_hz > 0):
        raise RefPathError(f"fref {fref_hz!r} must be finite and positive")
    n_cyc = e.size // n_div
    if n_cyc < 2 or e.size % n_div:
        raise RefPathError(f"{e.size} edges: a whole number (2 or more) of cycles of {n_div} "
                           "is needed")
    k = np.arange(e.size)
    t_out = 1.0 / (n_div * fref_hz)
    tau = e - k * t_out
    tau = tau - tau.mean()
    c1 = 2.0 / e.size * np.sum(tau * np.exp(-2j * np.pi * k / n_div))
    fout = n_div * fref_hz
    return float(20 * np.log10(np.pi * fout * abs(c1)))


def ripple_per_cycle(t, v, ref, t0: float, t1: float) -> dict:
    """A rail's swing over each reference cycle in [t0, t1], and its mean profile.

    Returns {"pp": peak-to-peak of the cycle-averaged profile (V), "pp_max": the largest single
    cycle's peak-to-peak (V), "mean": the mean level (V)}; the profile is v resampled at 200
    points a cycle from each reference edge and averaged over the cycles."""
    t, v = measure._waveform(t, v, "t", "v")
    ref = _edges(ref, "ref")
    r = ref[(ref >= t0) & (ref <= t1)]
    if r.size < 2:
        raise RefPathError("fewer than two reference edges in the ripple window")
    prof, pps = [], []
    for a, b in zip(r[:-1], r[1:]):
        x = np.interp(np.linspace(a, b, 200, endpoint=False), t, v)
        prof.append(x)
        pps.append(float(np.ptp(x)))
    p = np.mean(prof, axis=0)
    return {"pp": float(np.ptp(p)), "pp_max": float(max(pps)), "mean": float(np.mean(p))}


# ----------------------------------------------------------------------------------- the deck

@dataclass
class Point:
    corner: str
    temp: float
    vddr: float
    band: int
    run_dir: Path
    leaves: Path                       # one file holding every leaf block
    parents_dir: Path | None = None    # xro, bbpd, mdll: circuits/ when None
    steps: int = STEPS_PER_RING_CYCLE
    detector_clock: str = "REFCK"      # a diagnostic may hold the detector's clock ("0")
    log: list = field(default_factory=list)

    def __post_init__(self):
        # ngspice runs in the run folder: every path a deck names must be absolute
        self.run_dir = Path(self.run_dir).resolve()
        self.leaves = Path(self.leaves).resolve()
        if self.parents_dir is not None:
            self.parents_dir = Path(self.parents_dir).resolve()

    @property
    def vdd(self) -> float:
        return spice.CORNERS[self.corner]["vdd"]

    def say(self, text: str) -> None:
        line = f"refpath: {text}"
        self.log.append(line)
        print(line, flush=True)


SAVES = ["v(fbp)", "v(fbn)", "v(rfp)", "v(rfn)", "v(xro.mp)", "v(xro.mn)", "v(xro.sel)",
         "v(xro.selb)", "v(vddr)", "i(vddr_src)", "v(out)", "v(ref)", "v(refck)"]


def deck_text(p: Point, header: Path, kit: Path, parents: Path, fref_hz: float, t0_ref: float,
              t_stop: float, tmax: float, mode: int, raw: Path, t_mode: float = 0.0) -> str:
    vdd = p.vdd
    body = deck.supplies(vdd)
    body += [f"vddr_src vddr_s 0 dc {p.vddr}", "rddr vddr_s VDDR 1",
             "xcd VDDR 0 sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2 m=4 mult=4"]
    body += deck.ref_source(vdd, fref_hz, t0_ref)
    if mode and t_mode > 0:
        body += deck.driven("mode", "MODE", f"pwl(0 0 {t_mode:.6g} 0 {t_mode + EDGE_S:.6g} {vdd})")
    else:
        body += deck.driven("mode", "MODE", vdd if mode else 0.0)
    body += deck.driven("rstb", "RSTB", f"pwl(0 0 {T_RELEASE:.6g} 0 "
                                        f"{T_RELEASE + EDGE_S:.6g} {vdd})")
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", vdd if (p.band >> k) & 1 else 0.0)
    body += ["xro VDD VDDR 0 REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK TAPP TAPN DIVOUT REFCKB "
             "RFP RFN xro",
             f"xpd VDD 0 {p.detector_clock} FBP FBN EARLY REFCKB RFP RFN bbpd",
             "xob VDD 0 TAPP OUT TAPN outbuf",
             "cearly EARLY 0 2f"]
    body += deck.loads()
    if not detector_loads_ref(parents.read_text()):
        # the detector leaves its RP/RN unconnected: a stand-in for the load that it is to put on
        # the reference pair, one first flip-flop as on FBP/FBN
        body.append(f"xpd_ref VDD 0 {p.detector_clock} RFP RFN pdr_q pdr_qb saff")
    body.append(f".ic v(fbp)=0 v(fbn)={p.vddr}")
    control = ["option method=trap", "save " + " ".join(SAVES),
               f"tran {tmax:.4g} {deck.stop_time(t_stop)} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(SAVES)]
    return deck.deck(f"refpath development deck, {p.corner} {p.temp} C, VDDR {p.vddr} V, "
                     f"band {p.band}, MODE {mode}", [header, p.leaves, kit, parents], body,
                     control)


def detector_loads_ref(parents_text: str) -> bool:
    """True when bbpd's body connects its RP or RN port to a device or instance."""
    lines = deck.subckt_body(parents_text, "bbpd")
    ports = [x.lower() for x in lines[0].split()[2:]]
    if "rp" not in ports:
        raise RefPathError("bbpd has no RP port")
    for ln in lines[1:]:
        tok = ln.lower().split()
        if tok and not tok[0].startswith(("*", ".")) and ({"rp", "rn"} & set(tok[1:])):
            return True
    return False


def _run(p: Point, tag: str, fref_hz: float, t0_ref: float, t_stop: float, tmax: float,
         mode: int = 1, t_mode: float = 0.0):
    d = p.run_dir
    d.mkdir(parents=True, exist_ok=True)
    header = spice.write_header(d / "header.spice", p.corner, temp=p.temp)
    kit, parents = deck.prepare(d, p.parents_dir)
    raw = d / f"{tag}.raw"
    path = d / f"{tag}.sp"
    path.write_text(deck_text(p, header, kit, parents, fref_hz, t0_ref, t_stop, tmax, mode, raw,
                              t_mode))
    spice.run(path, d, timeout_s=None)
    return rawfile.read(raw, SAVES, t_stop=float(deck.stop_time(t_stop)))


def _diff_edges(t, v, p_name, n_name):
    return measure.crossings(t, v[p_name] - v[n_name], 0.0, "rise")


def ref_delay(t, v, fref_hz: float, t0_ref: float) -> float:
    """Delay from the ideal REF pulse's mid-edge to the reference pair's rising crossing (s)."""
    rr = _diff_edges(t, v, "v(rfp)", "v(rfn)")
    if rr.size < 2:
        raise RefPathError("fewer than two reference edges at the multiplexer input")
    k = np.round((rr - t0_ref - EDGE_S / 2) * fref_hz)
    return float(np.median(rr - (t0_ref + EDGE_S / 2 + k / fref_hz)))


def mode_time(f_guess: float) -> float:
    """MODE's rise in every deck of a point: after T_RELEASE and FREE_CYCLES ring cycles (at the
    guessed, lower-bound frequency) of the divider running, so that the ring's own period is
    measured with the divider and select logic switching as in the realigned decks."""
    return T_RELEASE + FREE_CYCLES / f_guess


def align(p: Point, f_guess: float) -> dict:
    """The alignment deck: the free-running period (divider running, MODE still 0), the reference
    path's delay and the feedback edge inside the first select pulse."""
    fref = f_guess / N_DIV
    t0 = 2e-9
    t_mode = mode_time(f_guess)
    t_stop = t_mode + 3 * N_DIV / f_guess     # the first select pulse comes within two DIV cycles
    t, v = _run(p, "align", fref, t0, t_stop, 1.0 / f_guess / p.steps * 2, 1, t_mode)
    fb = _diff_edges(t, v, "v(fbp)", "v(fbn)")
    sel = measure.crossings(t, v["v(xro.sel)"], p.vdd / 2, "rise")
    sel = sel[sel > t_mode]
    if sel.size == 0:
        raise RefPathError("no select pulse after MODE rose")
    free = fb[(fb > T_RELEASE + 2.0 / f_guess) & (fb < t_mode)]
    if free.size < 4:
        raise RefPathError("fewer than four free-running feedback edges before MODE rose")
    t_ring = float((free[-1] - free[0]) / (free.size - 1))
    f_edge = fb[fb > sel[0]][0]
    return {"t_ring": t_ring, "fb_edge": float(f_edge), "ref_delay": ref_delay(t, v, fref, t0),
            "fref_align": fref, "t_mode": t_mode}


def _measure(p: Point, t, v, t_ring: float, after: float) -> dict:
    ref = _diff_edges(t, v, "v(rfp)", "v(rfn)")
    fb = _diff_edges(t, v, "v(fbp)", "v(fbn)")
    mux = _diff_edges(t, v, "v(xro.mp)", "v(xro.mn)")
    ref = ref[ref > after]
    if ref.size < N_MEAS + 1:
        raise RefPathError(f"{ref.size} reference edges after the first select; "
                           f"{N_MEAS + 1} needed")
    ref = ref[-(N_MEAS + 1):]          # the settled cycles only: the first ones ring in
    cyc = cycle_match(ref, fb, mux, t_ring)
    last = cyc
    seq = period_sequence(mux, ref)
    t_meas0 = last[0]["t_ref"]
    t_ref = float(np.mean(np.diff(ref[-N_MEAS - 1:])))
    rip = ripple_per_cycle(t, v["v(vddr)"], ref, t_meas0, t[-1])
    iddr = -v["i(vddr_src)"]
    w = (t >= t_meas0) & (t <= ref[-1])
    i_mean = float(np.trapezoid(iddr[w], t[w]) / (t[w][-1] - t[w][0]))
    # the fref component of the ring supply's current over the measured cycles
    tk = np.linspace(t_meas0, ref[-1], N_MEAS * 400, endpoint=False)
    spec = np.fft.rfft(np.interp(tk, t, iddr)) * 2 / tk.size
    i_fref = float(abs(spec[N_MEAS]))
    # edge spur of the multiplexer output and of OUT over the measured cycles
    m_edges = mux[(mux >= last[0]["t_ref"]) & (mux < ref[-1])]
    out = measure.crossings(t, v["v(out)"], p.vdd / 2, "rise")
    o0 = out[out > last[0]["t_ref"]][0]
    o_edges = out[(out >= o0) & (out < o0 + (N_MEAS - 1) * t_ref - 0.5 * t_ring)]
    dt = float(np.mean([c["dt"] for c in last]))
    sel = select_timing(t, v["v(xro.sel)"], p.vdd, [c["t_ref"] for c in last], t_ring)
    return {"sel_rise_T": sel["rise_T"], "sel_fall_T": sel["fall_T"], "dt_ps": dt * 1e12,
            "dt_spread_ps": float(np.ptp([c["dt"] for c in last]) * 1e12),
            "step_ps": injected_step(seq) * 1e12,
            "e_ps": float(np.mean([c["e"] for c in last]) * 1e12),
            "e_drift_ps": float((last[-1]["e"] - last[0]["e"]) * 1e12),
            "d_ref_ps": float(np.mean([c["d_ref"] for c in last]) * 1e12),
            "d_fb_ps": float(np.mean([c["d_fb"] for c in last]) * 1e12),
            "periods_ps": [float(x * 1e12) for x in np.mean(seq, axis=0)],
            "vddr_pp_mv": rip["pp"] * 1e3, "vddr_mean": rip["mean"], "iddr_ma": i_mean * 1e3,
            "iddr_fref_ua": i_fref * 1e6,
            "mux_spur_dbc": edge_spur_dbc(m_edges, 1.0 / t_ref),
            "out_spur_dbc": edge_spur_dbc(o_edges, 1.0 / t_ref),
            "cycles": cyc}


def match_point(p: Point, f_guess: float, lock: bool = True) -> dict:
    """One operating point: the alignment deck, the measuring deck at fref = fring / 8 and (lock)
    a third deck with the reference period moved by the measured edge error, so that the feedback
    and reference edges meet at the multiplexer inputs as the detector aligns them in lock."""
    a = align(p, f_guess)
    t_ring = a["t_ring"]
    res = {"corner": p.corner, "temp": p.temp, "vddr": p.vddr, "band": p.band,
           "f_ring_mhz": 1e-6 / t_ring, "ref_delay_ps": a["ref_delay"] * 1e12}
    t_ref = N_DIV * t_ring
    for tag in (("match", "lock") if lock else ("match",)):
        fref = 1.0 / t_ref
        t0 = a["fb_edge"] - a["ref_delay"] - EDGE_S / 2
        t0 -= np.floor((t0 - 1e-9) / t_ref) * t_ref      # first REF edge in 1 ns .. 1 ns + Tref
        t_stop = a["fb_edge"] + (N_REF + 0.6) * t_ref
        t, v = _run(p, tag, fref, t0, t_stop, t_ring / p.steps, 1, a["t_mode"])
        m = _measure(p, t, v, t_ring, a["fb_edge"] - 0.5 * t_ring)
        m["t_ref_ps"] = t_ref * 1e12
        res[tag] = m
        t_ref = t_ref + m["e_ps"] * 1e-12
    (p.run_dir / "result.json").write_text(json.dumps(res, indent=1))
    return res


def summary(name: str, r: dict) -> str:
    lines = [f"refpath: {name}: ring {r['f_ring_mhz']:.1f} MHz, REF pin to REFP "
             f"{r['ref_delay_ps']:.0f} ps"]
    for tag in ("match", "lock"):
        if tag not in r:
            continue
        m = r[tag]
        lines.append(
            f"  {tag}: Tref {m['t_ref_ps']:.1f} ps; SEL {m['sel_rise_T']:+.3f} T / "
            f"{m['sel_fall_T']:+.3f} T; dt {m['dt_ps']:+.1f} ps (spread "
            f"{m['dt_spread_ps']:.1f}), injected-cycle step {m['step_ps']:+.1f} ps, e "
            f"{m['e_ps']:+.1f} ps (drift {m['e_drift_ps']:+.1f}), "
            f"d_ref {m['d_ref_ps']:.1f}, d_fb {m['d_fb_ps']:.1f} ps; periods from the injected "
            f"edge " + " ".join(f"{x:.1f}" for x in m["periods_ps"]) +
            f"; edge spur mux {m['mux_spur_dbc']:.1f} / OUT {m['out_spur_dbc']:.1f} dBc; VDDR "
            f"profile {m['vddr_pp_mv']:.2f} mV pp, I(VDDR) {m['iddr_ma']:.3f} mA, its fref "
            f"component {m['iddr_fref_ua']:.2f} uA")
    return "\n".join(lines)


def leaves_file(run_dir: Path, dev: Path | None) -> Path:
    """One file of every leaf: from the development folder `dev` where it holds the block, else
    from git HEAD (so that another block's unfinished edit does not reach the deck)."""
    parts = []
    for n in spice.LEAVES:
        f = dev / f"{n}.spice" if dev else None
        if f is not None and f.is_file():
            parts.append(f.read_text())
        else:
            parts.append(subprocess.run(["git", "show", f"HEAD:circuits/{n}.spice"],
                                        cwd=spice.ROOT, check=True, capture_output=True,
                                        text=True).stdout)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "leaves.spice"
    out.write_text("\n".join(parts))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="reference path edge match (development deck)")
    ap.add_argument("--dev", type=Path, default=None,
                    help="folder of development copies of leaves and parents (else git HEAD)")
    ap.add_argument("--out", type=Path, default=spice.ROOT / "build/dev/refpath/runs")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--points", default="3:1.17",
                    help="band:VDDR pairs, comma-separated")
    ap.add_argument("--fguess", type=float, default=640e6)
    ap.add_argument("--steps", type=int, default=STEPS_PER_RING_CYCLE)
    ap.add_argument("--no-lock", action="store_true")
    ap.add_argument("--detector-clock", default="REFCK",
                    help="the detector's clock net; 0 holds it (isolates its input-load switching)")
    ap.add_argument("--tag", default="")
    a = ap.parse_args(argv)
    temp = spice.CORNERS[a.corner]["temp"] if a.temp is None else a.temp
    fail = 0
    for item in a.points.split(","):
        band, vddr = item.split(":")
        name = f"{a.tag}{a.corner}_{temp:g}C_b{band}_{vddr}V"
        rd = a.out / name
        pdir = a.dev if a.dev and (a.dev / "xro.spice").is_file() else None
        if pdir is not None:
            for par in spice.PARENTS:
                if not (pdir / f"{par}.spice").is_file():
                    (pdir / f"{par}.spice").write_text(subprocess.run(
                        ["git", "show", f"HEAD:circuits/{par}.spice"], cwd=spice.ROOT,
                        check=True, capture_output=True, text=True).stdout)
        p = Point(a.corner, temp, float(vddr), int(band), rd, leaves_file(rd, a.dev), pdir,
                  a.steps, a.detector_clock)
        try:
            r = match_point(p, a.fguess, not a.no_lock)
        except (spice.SimulationError, rawfile.RawFileError, measure.MeasureError,
                RefPathError) as exc:
            print(f"refpath: {name} failed: {exc}", flush=True)
            fail = 1
            continue
        print(summary(name, r), flush=True)
    return fail


if __name__ == "__main__":
    sys.exit(main())
