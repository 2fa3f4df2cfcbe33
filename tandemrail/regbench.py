"""Bench reg: the regulator's datasheet figures (dropout, PSRR, load step, soft start).

The regulator (circuits/ldo.spice) is simulated in its tuning path as in mdll (tuning_path_lines):
the bias block that feeds NBIAS, VCTRL from the post filter (circuits/lpf.spice) driven by the
current DAC (circuits/idac.spice) at a DAC level through the bench's drivers, VDD from its source
through 1 ohm (tandemrail.deck.supplies) and the fine current DAC (circuits/fdac.spice) on its
feedback node FB, its code F0..F6 held at the fine path's zero (deck.FINE_ZERO). The level is
the one whose VDDR (an operating point of each level, `levels_dc`, with the ring's 640 MHz
equivalent on VDDR) lies nearest the ring's 640 MHz point; the bench prints it with its VCTRL,
VDDR and the ring's frequency there. The PSRR is therefore the tuning path's from the rail to
VDDR (idac's and lpf's own paths from VDD included). `psrr_curve` and `soft_start_run` with
level None keep a bench source on VCTRL: bench model prints that curve of the regulator alone
beside its tuning path's transfer, to tell the parts apart (no figure uses it).

The ring load. The ring draws its current from VDDR in pulses at its own frequency; what the
regulator sees of it at the frequencies of these figures (up to 50 MHz, far below the ring's 400
to 640 MHz) is its mean current I and how that current moves with VDDR, dI/dV = g. Both are
measured here on the ring itself: `ring_iv` runs the multiplexed ring (xro, MODE = 0, with the
detector and the output buffer on its taps and the bench loads, as in mdll) from a bench source
on VDDR stepped through a staircase of voltages, and reads at each step the ring frequency (from
the feedback pair's differential crossings) and the mean current over whole ring cycles. From
that curve `operating_point` takes, at the wanted ring frequency, the VDDR the ring needs, its
mean current and its conductance (the slope of I(V) at that voltage). The regulator is then loaded
with the ring's equivalent (`ring_load_lines`): a resistor 1/g from VDDR to a bench source
V0 = V - I / g, which draws the ring's current at the ring's voltage and has the ring's dI/dV
around it. This leaves out the ring's own capacitance on VDDR (its devices' junctions and the
charge of its switching), which helps the regulator at high frequency: the PSRR printed is a
lower bound in that respect. The staircase runs at one band (STAIR_BAND, where the loop locks
640 MHz at tt); at one VDDR the ring's mean current moves little with the band, since the bank's
capacitance slows the ring about as much as it adds charge a cycle. If the staircase does not
bracket the wanted frequency, the bench fails rather than extrapolate.

For the model bench: `psrr_curve(header, netlist, run_dir, vdd, vctrl, i_load, g_load)` gives the
curve at any operating point, and `ring_equivalent(header, netlist, run_dir, vdd, f_rings)` the
ring's (VDDR, current, dI/dV) at the ring frequencies wanted, from one staircase.

Figures (bench reg prints them; tandemrail.regbench computes them):
  dropout_mv     rail minus VDDR at the rail voltage where VDDR has fallen 10 mV below its value at
                 the corner's rail voltage, ring load at 640 MHz (a DC sweep of the rail)
  psrr_worst_db  the least of -20 log10 |v(VDDR) / v(VDD)| from 100 kHz to 50 MHz (.ac, ring load
                 at 640 MHz; v(VDD) is the rail after its 1 ohm)
  load_step_mv   the largest excursion of VDDR from its settled value after the load steps from
                 the ring's 400 MHz current to its 640 MHz current and back (edges of 1 ns)
  soft_start_us  from EN's rising edge (50 % of the driven input) to VDDR at 90 % of its final value
The soft start's overshoot and the load step's excursion in each direction are printed on lines
that do not look like figures.

For the regulator's recovery (datasheet lines in docs/regulator.md, not figures of this bench):
`settling_time` gives the time after a step from which a waveform stays within a tolerance of its
final value, and `window_mean` takes the ring's per-cycle ripple off VDDR before that is read.
run_all also steps the ring's equivalent by +5 % and back and prints, on a line that is not a
figure, the time for VDDR to come within 0.4 mV (recovery_up_ns, recovery_down_ns).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import deck, loopbench, measure, rawfile, spice

PSRR_F_LO = 100e3
PSRR_F_HI = 50e6
PSRR_POINTS_PER_DECADE = 20
DROPOUT_MV = 10.0
SOFT_START_FRAC = 0.9
# The recovery line: the ring's current stepped up by RECOVERY_STEP at its 640 MHz VDDR and back;
# the time for VDDR to come within RECOVERY_TOL of its final value (docs/regulator.md).
RECOVERY_STEP = 0.05
RECOVERY_TOL = 0.4e-3

# Ring frequencies of the figures: N = 8 times the 80 and 50 MHz ends of the reference.
F_FAST = 640e6
F_SLOW = 400e6
# The staircase of VDDR for the ring's I(V), at one band: band 3, where the loop locks 640 MHz at
# tt (bench loop); both 400 and 640 MHz fall inside its staircase at every corner and both
# temperature ends (docs/failures/33). Each step holds for SETTLE_CYCLES + MEAS_CYCLES ring cycles
# at STAIR_F_MIN (more cycles where the ring is faster).
STAIR_BAND = 3
STAIR_V = (0.7, 0.85, 0.95, 1.05, 1.2, 1.35, 1.5)
STAIR_V_OP = 1.0
STAIR_F_MIN = 300e6
STAIR_F_MAX = 1.3e9
SETTLE_CYCLES = 3
MEAS_CYCLES = 6
STEPS_PER_RING_CYCLE = 50


class RegBenchError(RuntimeError):
    """A figure of bench reg could not be made (a result missing, out of range or garbled)."""


@dataclass
class Setup:
    header: Path            # model header ($SIGNOFF_HEADER, or spice.write_header in development)
    netlist: Path           # leaf blocks ($SIGNOFF_NETLIST)
    run_dir: Path
    corner: str
    vdd: float
    parents_dir: Path | None = None
    log: list = field(default_factory=list)

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number', which signoff reads as figures."""
        line = f"reg: {text}"
        self.log.append(line)
        print(line, flush=True)


# ---------------------------------------------------------------------------------------------
# Measurement functions (known-answer tests in tests/test_reg.py)

def _finite_vector(x, name: str, min_len: int = 2) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < min_len:
        raise RegBenchError(f"{name}: a vector of at least {min_len} values is needed, got shape "
                            f"{a.shape}")
    if not np.all(np.isfinite(a)):
        raise RegBenchError(f"{name}: holds a value that is not finite")
    return a


def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    """A transient's time and one waveform: finite, of one length, time increasing strictly."""
    t = _finite_vector(t, "time")
    v = _finite_vector(v, "waveform", t.size)
    if v.size != t.size:
        raise RegBenchError("time and waveform differ in length")
    if np.any(np.diff(t) <= 0):
        raise RegBenchError("time must increase strictly")
    return t, v


def psrr_db(freq, v_out, v_rail) -> tuple[np.ndarray, np.ndarray]:
    """PSRR in positive dB (rejection) at each frequency: -20 log10 |v_out / v_rail|."""
    f = _finite_vector(freq, "frequency")
    vo = np.asarray(v_out, dtype=complex)
    vr = np.asarray(v_rail, dtype=complex)
    if vo.shape != f.shape or vr.shape != f.shape:
        raise RegBenchError("frequency, output and rail vectors differ in length")
    if not (np.all(np.isfinite(vo)) and np.all(np.isfinite(vr))):
        raise RegBenchError("an AC vector holds a value that is not finite")
    if np.any(np.abs(vr) == 0) or np.any(np.abs(vo) == 0):
        raise RegBenchError("an AC vector is zero: the rail source or the output is not connected")
    return f, -20.0 * np.log10(np.abs(vo) / np.abs(vr))


def psrr_worst(freq, db, f_lo: float = PSRR_F_LO, f_hi: float = PSRR_F_HI) -> tuple[float, float]:
    """The least rejection (dB) between f_lo and f_hi and the frequency where it falls.

    The curve must span [f_lo, f_hi]; between points it is interpolated in log frequency, and
    the band's two ends are included."""
    f = _finite_vector(freq, "frequency")
    d = _finite_vector(db, "PSRR", f.size)
    if d.size != f.size:
        raise RegBenchError("frequency and PSRR vectors differ in length")
    if np.any(np.diff(f) <= 0):
        raise RegBenchError("frequency must increase strictly")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise RegBenchError(f"the curve spans {f[0]:.4g}..{f[-1]:.4g} Hz, not {f_lo:.4g}.."
                            f"{f_hi:.4g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    fx = np.concatenate([[f_lo], f[inside], [f_hi]])
    dx = np.interp(np.log(fx), np.log(f), d)
    k = int(np.argmin(dx))
    return float(dx[k]), float(fx[k])


def operating_point(volts, freqs, amps, f_target: float) -> tuple[float, float, float]:
    """From a ring's staircase (VDDR, frequency, mean current at each step), the VDDR at which the
    ring runs at f_target, its current there and its conductance dI/dV there.

    The frequency must rise with VDDR and bracket f_target; V and I are interpolated linearly
    between the two steps around it, and g is the slope of I(V) between them."""
    v = _finite_vector(volts, "VDDR steps")
    f = _finite_vector(freqs, "frequencies", v.size)
    i = _finite_vector(amps, "currents", v.size)
    if not (f.size == v.size == i.size):
        raise RegBenchError("the staircase's vectors differ in length")
    if np.any(np.diff(v) <= 0):
        raise RegBenchError("the staircase's VDDR must increase step by step")
    if not (f[0] <= f_target <= f[-1]):
        raise RegBenchError(f"the ring runs {f[0] / 1e6:.1f}..{f[-1] / 1e6:.1f} MHz over "
                            f"{v[0]:.2f}..{v[-1]:.2f} V: {f_target / 1e6:.1f} MHz is outside")
    k = int(np.searchsorted(f, f_target))
    k = min(max(k, 1), f.size - 1)
    if np.any(np.diff(f[k - 1:]) <= 0) or f[k - 1] <= 0:
        raise RegBenchError(f"the ring's frequency does not rise with VDDR: {f}")
    x = (f_target - f[k - 1]) / (f[k] - f[k - 1])
    vt = v[k - 1] + x * (v[k] - v[k - 1])
    it = i[k - 1] + x * (i[k] - i[k - 1])
    g = (i[k] - i[k - 1]) / (v[k] - v[k - 1])
    if it <= 0 or g <= 0:
        raise RegBenchError(f"the ring's current {it:.4g} A or its slope {g:.4g} S is not positive")
    return float(vt), float(it), float(g)


def dropout(rail, out, v_set: float, drop_mv: float = DROPOUT_MV) -> float:
    """Dropout (mV): rail minus output where the output has fallen drop_mv below v_set.

    rail, out: a DC sweep (any order of the rail). The output must be within drop_mv of v_set at
    the sweep's highest rail and fall below v_set - drop_mv at its lowest; the crossing nearest
    the highest rail is taken (interpolated)."""
    r = _finite_vector(rail, "rail")
    o = _finite_vector(out, "output", r.size)
    if o.size != r.size:
        raise RegBenchError("rail and output vectors differ in length")
    order = np.argsort(-r)
    r, o = r[order], o[order]
    if np.any(np.diff(r) == 0):
        raise RegBenchError("the rail sweep repeats a value")
    level = v_set - drop_mv * 1e-3
    if o[0] <= level:
        raise RegBenchError(f"the output {o[0]:.4f} V is already {drop_mv:g} mV below its setting "
                            f"{v_set:.4f} V at the highest rail {r[0]:.3f} V")
    below = np.nonzero(o <= level)[0]
    if below.size == 0:
        raise RegBenchError(f"the output never falls {drop_mv:g} mV below {v_set:.4f} V down to "
                            f"a rail of {r[-1]:.3f} V: extend the sweep")
    k = int(below[0])
    x = (o[k - 1] - level) / (o[k - 1] - o[k])
    r_at = r[k - 1] + x * (r[k] - r[k - 1])
    return float((r_at - level) * 1e3)


def excursion(t, v, t_step: float, t_end: float, t_ref: float = 5e-9) -> tuple[float, float]:
    """Largest |v - v_before| (V) in [t_step, t_end] and its sign-carrying value, where v_before
    is the mean of v over the t_ref before t_step."""
    t, v = _waveform(t, v)
    if not (t[0] <= t_step - t_ref and t_end <= t[-1] and t_step < t_end):
        raise RegBenchError(f"the window {t_step - t_ref:.4g}..{t_end:.4g} s is not inside the run "
                            f"{t[0]:.4g}..{t[-1]:.4g} s")
    pre = (t >= t_step - t_ref) & (t < t_step)
    if pre.sum() < 2:
        raise RegBenchError("too few points before the step")
    v0 = float(np.mean(v[pre]))
    post = (t >= t_step) & (t <= t_end)
    dev = v[post] - v0
    k = int(np.argmax(np.abs(dev)))
    return float(abs(dev[k])), float(dev[k])


def window_mean(t, v, span: float, step: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """v averaged over the span before each point of a uniform grid (the ring's supply with its
    per-cycle ripple taken out: span is a whole number of ring cycles or longer).

    Returns (grid, mean of v over [grid - span, grid]) for grid points from t[0] + span to t[-1]
    at `step` (span / 20 unless given); v is integrated by the trapezoid rule on its own
    samples (piecewise linear between them)."""
    t, v = _waveform(t, v)
    step = span / 20 if step is None else step
    if not (span > 0 and step > 0) or t[-1] - t[0] < 2 * span:
        raise RegBenchError(f"a span of {span:.4g} s (step {step:.4g} s) does not fit the run "
                            f"{t[0]:.4g}..{t[-1]:.4g} s")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    grid = np.arange(t[0] + span, t[-1] + step * 1e-6, step)
    grid = grid[grid <= t[-1]]
    return grid, (np.interp(grid, t, q) - np.interp(grid - span, t, q)) / span


def settling_time(t, v, t_step: float, t_end: float, tol: float, t_final: float = 50e-9
                  ) -> tuple[float, float, float]:
    """Time after t_step from which v stays within tol of its final value up to t_end.

    The final value is the mean of v over the last t_final before t_end. Returns (settling time
    s, the largest |v - final| after t_step, final value). A waveform still outside tol within
    the last t_final, or whose mean there differs by more than tol / 2 from its mean over the
    t_final before (still drifting), has not settled and raises."""
    t, v = _waveform(t, v)
    if not (tol > 0 and t_final > 0):
        raise RegBenchError(f"tolerance {tol} and final window {t_final} must be positive")
    if not (t[0] <= t_step < t_end - t_final and t_end <= t[-1]):
        raise RegBenchError(f"the window {t_step:.4g}..{t_end:.4g} s is not inside the run "
                            f"{t[0]:.4g}..{t[-1]:.4g} s")
    tail = (t >= t_end - t_final) & (t <= t_end)
    if tail.sum() < 2:
        raise RegBenchError("too few points in the final window")
    v_fin = float(np.mean(v[tail]))
    before = (t >= t_end - 2 * t_final) & (t < t_end - t_final) & (t >= t_step)
    if before.sum() >= 2 and abs(float(np.mean(v[before])) - v_fin) > tol / 2:
        raise RegBenchError(f"the final value still moves: {float(np.mean(v[before])):.5f} V then "
                            f"{v_fin:.5f} V in the last two windows of {t_final:.3g} s")
    sel = (t >= t_step) & (t <= t_end)
    ts, dev = t[sel], np.abs(v[sel] - v_fin)
    out = np.nonzero(dev > tol)[0]
    if out.size and ts[out[-1]] >= t_end - t_final:
        raise RegBenchError(f"the waveform is still {dev[out[-1]] * 1e3:.3f} mV from its final "
                            f"value at {ts[out[-1]]:.4g} s: it has not settled by {t_end:.4g} s")
    if not out.size:
        return 0.0, float(dev.max()), v_fin
    # the last sample outside tol and the next one inside: interpolate the crossing of tol
    k = int(out[-1])
    x = (dev[k] - tol) / (dev[k] - dev[k + 1])
    t_in = ts[k] + x * (ts[k + 1] - ts[k])
    return float(t_in - t_step), float(dev.max()), v_fin


def time_to_fraction(t, v, t_start: float, v_final: float, frac: float = SOFT_START_FRAC) -> float:
    """Time from t_start to the first crossing of frac * v_final (rising) after t_start."""
    t = _finite_vector(t, "time")
    v = _finite_vector(v, "waveform", t.size)
    if v.size != t.size:
        raise RegBenchError("time and waveform differ in length")
    if not (0 < frac < 1) or v_final <= 0:
        raise RegBenchError(f"fraction {frac} or final value {v_final} out of range")
    level = frac * v_final
    sel = t >= t_start
    if not sel.any():
        raise RegBenchError("the start lies after the run")
    tt, vv = t[sel], v[sel]
    if vv[0] >= level:
        raise RegBenchError(f"the output is already at {vv[0]:.4f} V >= {level:.4f} V at the start")
    up = measure.crossings(tt, vv, level, "rise")
    if up.size == 0:
        raise RegBenchError(f"the output never reaches {level:.4f} V")
    return float(up[0] - t_start)


def ring_staircase(t, vp, vn, i_supply, step_times) -> tuple[np.ndarray, np.ndarray]:
    """Ring frequency and mean supply current in each step of a staircase.

    step_times: (t_measure_start, t_step_end) of every step. Frequency from rising differential
    crossings of vp - vn; the current is averaged between the first and last of those crossings
    (whole ring cycles). i_supply is the current drawn from VDDR (positive). A step with fewer
    than four rising edges (the ring stopped) gives 0 Hz and the step's mean current."""
    t = _finite_vector(t, "time")
    vp = _finite_vector(vp, "vp", t.size)
    vn = _finite_vector(vn, "vn", t.size)
    isup = _finite_vector(i_supply, "supply current", t.size)
    if not (vp.size == vn.size == isup.size == t.size):
        raise RegBenchError("staircase vectors differ in length")
    edges = measure.crossings(t, vp - vn, 0.0, "rise", hysteresis=0.05)
    freqs, amps = [], []
    for t0, t1 in step_times:
        e = edges[(edges >= t0) & (edges <= t1)]
        if e.size < 4:
            freqs.append(0.0)          # the ring does not run at this step
            amps.append(float(np.mean(isup[(t >= t0) & (t <= t1)])))
            continue
        freqs.append((e.size - 1) / (e[-1] - e[0]))
        sel = (t >= e[0]) & (t <= e[-1])
        q = np.trapezoid(isup[sel], t[sel])
        amps.append(q / (t[sel][-1] - t[sel][0]))
    return np.array(freqs), np.array(amps)


# ---------------------------------------------------------------------------------------------
# Decks

def _includes(s: Setup) -> list[Path]:
    return [s.header, s.netlist, s.run_dir / "kitcells.spice", s.run_dir / "parents.spice"]


def prepare(s: Setup) -> None:
    deck.prepare(s.run_dir, s.parents_dir)


# The logic's latches held at the staircase's operating point (tandemrail.loopbench.START_LATCH, with
# xro and outbuf at the deck's top level): at ff 1.89 V -40 C, once sel had its second level
# shifter (d1bdcc5), the ring's operating point at rest did not converge without them (dynamic
# gmin, true gmin and source stepping failed, and ngspice's transient fallback ran the deck past
# bench reg's 30-minute bound in the CI command's run of 6dbb6ff); with them true gmin stepping
# converges, as bench osc's and bench loop's starts do (docs/failures/75, 83).
STAIR_LATCH = tuple((n.replace("xmdll.", "", 1), hi) for n, hi in loopbench.START_LATCH)


def ring_iv(s: Setup, band: int, fref_hz: float, tag: str) -> tuple[np.ndarray, ...]:
    """The ring's staircase: (VDDR steps, frequency, mean current) at one band, realignment off.

    The ring is xro with bbpd on its feedback pair and outbuf on its output taps, wired as in mdll,
    REF toggling at fref_hz through its kit buffer; VDDR comes from a bench source."""
    vdd = s.vdd
    per = [(SETTLE_CYCLES + MEAS_CYCLES) / STAIR_F_MIN] * len(STAIR_V)
    edge = 0.5e-9
    # the operating point is taken at STAIR_V_OP (at -40 C and ff the ring's operating point at
    # 0.7 V took ngspice's gmin and source stepping and five minutes); the first step follows it
    pts, times, t = [(0.0, STAIR_V_OP)], [], 0.0
    for k, v in enumerate(STAIR_V):
        pts.append((t + edge, v))
        t_meas = t + edge + SETTLE_CYCLES / STAIR_F_MIN
        t += per[k]
        times.append((t_meas, t))
        pts.append((t, v))
    pwl = "pwl(" + " ".join(f"{a:.6g} {b:.4g}" for a, b in pts) + ")"
    body = deck.supplies(vdd) + deck.ref_source(vdd, fref_hz) + deck.loads()
    body += [f"vring VDDR 0 {pwl}"]
    body += deck.driven("mode", "MODE", 0.0) + deck.driven("rstb", "RSTB", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", vdd if (band >> k) & 1 else 0.0)
    body += [
        "xro VDD VDDR 0 REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK TAPP TAPN DIVOUT REFCKB RFP RFN xro",
        "xpd VDD 0 REFCK FBP FBN EARLY REFCKB RFP RFN bbpd",
        "xob VDD 0 TAPP OUT TAPN outbuf",
        ".ic v(fbp)=0 v(fbn)=1.0",
    ]
    body += [f".ic v({n})={(vdd if hi else 0.0):.4f}" for n, hi in STAIR_LATCH]
    tmax = 1.0 / STAIR_F_MAX / STEPS_PER_RING_CYCLE
    raw = s.run_dir / f"{tag}.raw"
    saves = ["v(fbp)", "v(fbn)", "i(vring)"]
    stop = deck.stop_time(t)
    control = ["save " + " ".join(saves), f"tran {tmax:.4g} {stop} 0 {tmax:.4g}",
               f"write {raw} " + " ".join(saves)]
    path = s.run_dir / f"{tag}.sp"
    path.write_text(deck.deck(f"reg bench: ring staircase, band {band}, {s.corner}", _includes(s),
                              body, control))
    s.say(f"running {tag}: the ring's current against VDDR, band {band}")
    spice.run(path, s.run_dir, timeout_s=None)
    tt, vec = rawfile.read(raw, saves, t_stop=float(stop))
    f, i = ring_staircase(tt, vec["v(fbp)"], vec["v(fbn)"], -vec["i(vring)"], times)
    return np.array(STAIR_V), f, i


def ring_equivalent(header: Path, netlist: Path, run_dir: Path, vdd: float,
                    f_rings: tuple[float, ...] = (F_FAST,), fref_hz: float = F_FAST / 8
                    ) -> list[tuple[float, float, float]]:
    """The ring's equivalent at each ring frequency: [(VDDR V, mean current A, dI/dV S), ...].

    One staircase transient of the ring (ring_iv, band STAIR_BAND) in run_dir; header, netlist as
    for psrr_curve (the leaves xro and the detector and buffer need), the parents from circuits/."""
    s = Setup(header=Path(header), netlist=Path(netlist), run_dir=Path(run_dir), corner="",
              vdd=vdd)
    prepare(s)
    v, f, i = ring_iv(s, STAIR_BAND, fref_hz, "ring_iv")
    return [operating_point(v, f, i, fr) for fr in f_rings]


def ring_load_lines(v: float, i: float, g: float, v0_value: str | None = None) -> list[str]:
    """The ring's equivalent on VDDR: 1/g to a bench source at V0 = v - i / g (or a PWL)."""
    if i <= 0 or g <= 0:
        raise RegBenchError(f"ring load {i} A, {g} S must be positive")
    v0 = v - i / g
    src = v0_value if v0_value else f"dc {v0:.6g}"
    return [f"vload nload 0 {src}", f"rload VDDR nload {1.0 / g:.6g}"]


N_LEVELS = 15              # the DAC's levels 0..14 (circuits/idac.spice)


def tuning_path_lines(vdd: float, level: int, en: float | str, fine: int = deck.FINE_ZERO
                      ) -> list[str]:
    """The ring's tuning path as in mdll, without the rail's source: bias, idac at a DAC level
    (T0..T13 through the bench's drivers, its dump on a node of its own), lpf (IDAC -> VCTRL),
    ldo (VCTRL -> VDDR) and fdac at `fine` (default 64, the fine path's zero) on the regulator's
    feedback node FB. BIASEN is held high; LDOEN follows `en` (a level or a PWL)."""
    if not 0 <= int(level) < N_LEVELS:
        raise RegBenchError(f"DAC level {level} is outside 0..{N_LEVELS - 1}")
    body = deck.driven("biasen", "BIASEN", vdd) + deck.driven("ldoen", "LDOEN", en)
    for i in range(N_LEVELS - 1):
        body += deck.driven(f"t{i}", f"T{i}", vdd if int(level) > i else 0.0)
    body += deck.fine_inputs(vdd, fine)
    t = " ".join(f"T{i}" for i in range(N_LEVELS - 1))
    return body + ["xbias VDD 0 BIASEN NBIAS bias",
                   f"xidac VDD 0 NBIAS {t} IDAC idac",
                   "xlpf VDD 0 IDAC VCTRL lpf",
                   "xldo VDD 0 NBIAS VCTRL LDOEN VDDR FB ldo",
                   "xfdac VDD 0 NBIAS F0 F1 F2 F3 F4 F5 F6 FB fdac"]


def _ldo_body(vdd: float, vctrl: float | None, en: float | str, load: list[str],
              level: int | None = None) -> list[str]:
    """bias, ldo and fdac as in mdll (fdac on the regulator's FB, its code at the fine path's zero,
    so that its load on FB and its supply path are in every figure). VCTRL: with `level`, from
    the tuning path itself (idac at that DAC level into lpf, tuning_path_lines); with level None,
    from a bench source at `vctrl` (the regulator alone, which bench model prints beside the
    tuning path's transfer to tell the parts apart)."""
    body = deck.supplies(vdd)
    if level is not None:
        return body + tuning_path_lines(vdd, level, en) + load
    body += deck.driven("biasen", "BIASEN", vdd) + deck.driven("ldoen", "LDOEN", en)
    body += deck.fine_inputs(vdd)
    body += [f"vctl VCTRL 0 dc {vctrl:.6g}",
             "xbias VDD 0 BIASEN NBIAS bias",
             "xldo VDD 0 NBIAS VCTRL LDOEN VDDR FB ldo",
             "xfdac VDD 0 NBIAS F0 F1 F2 F3 F4 F5 F6 FB fdac"]
    return body + load


def _run_ldo_deck(s: Setup, tag: str, title: str, body: list[str], analysis: str, names: list[str],
                  klu: bool = True) -> tuple[np.ndarray, dict]:
    """Write, run and read one regulator deck (no XSPICE devices): analysis is the ngspice line;
    a transient's raw file must reach the stop time that the line writes (`tran tstep tstop ...`,
    rawfile.check_stop)."""
    raw = s.run_dir / f"{tag}.raw"
    control = [analysis, f"write {raw} " + " ".join(names)]
    path = s.run_dir / f"{tag}.sp"
    path.write_text(deck.deck(f"reg bench: {title}", [s.header, s.netlist], body, control,
                              klu=klu, xspice=False))
    spice.run(path, s.run_dir, timeout_s=None)
    kind = analysis.split()[0]
    t_stop = None
    if kind == "tran":
        try:
            t_stop = float(analysis.split()[2])
        except (IndexError, ValueError):
            raise RegBenchError(f"{tag}: no stop time in seconds in {analysis!r}") from None
    return rawfile.read_raw(raw, names, kind, t_stop)


def psrr_curve(header: Path, netlist: Path, run_dir: Path, vdd: float, vctrl: float,
               i_load: float, g_load: float, f_lo: float = PSRR_F_LO, f_hi: float = PSRR_F_HI,
               points_per_decade: int = PSRR_POINTS_PER_DECADE, tag: str = "psrr",
               level: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """PSRR of the regulator from the rail VDD to VDDR by .ac: (frequency Hz, rejection dB > 0).

    header: the corner's model header; netlist: the leaf blocks (bias, ldo and fdac are used);
    run_dir: where the deck, log and raw file go. With `level`, VCTRL comes from the tuning path
    (idac at that DAC level into lpf, tuning_path_lines): the transfer is then the tuning path's
    from the rail to VDDR, idac's and lpf's own paths from VDD included. With level None the
    regulator follows a bench source VCTRL = vctrl (the regulator's part alone). The ring's
    equivalent on VDDR draws i_load (A) at VDDR = vctrl with slope g_load (S). The AC source is
    the rail's source before its 1 ohm; the rejection is taken against v(VDD) after it."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    body = _ldo_body(vdd, vctrl, vdd, ring_load_lines(vctrl, i_load, g_load), level)
    body = [ln.replace(f"vsup vsrc 0 dc {vdd}", f"vsup vsrc 0 dc {vdd} ac 1") for ln in body]
    if not any(" ac 1" in ln for ln in body):
        raise RegBenchError("the rail source was not found in the deck")
    s = Setup(header=Path(header), netlist=Path(netlist), run_dir=run_dir, corner="", vdd=vdd)
    f, vec = _run_ldo_deck(s, tag, "PSRR of the regulator, VDD to VDDR", body,
                           f"ac dec {points_per_decade} {f_lo:.6g} {f_hi:.6g}",
                           ["v(vddr)", "v(vdd)"], klu=False)
    return psrr_db(f.real, vec["v(vddr)"], vec["v(vdd)"])


def dropout_sweep(s: Setup, vctrl: float, i_load: float, g_load: float, tag: str = "dropout",
                  level: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """A DC sweep of the rail source from the corner's VDD down to vctrl, ring load at 640 MHz
    (its equivalent about VDDR = vctrl); VCTRL from the tuning path at `level` (or a bench source
    at vctrl when level is None)."""
    body = _ldo_body(s.vdd, vctrl, s.vdd, ring_load_lines(vctrl, i_load, g_load), level)
    _, vec = _run_ldo_deck(s, tag, "dropout, rail swept down", body,
                           f"dc vsup {s.vdd:.4g} {vctrl - 0.05:.4g} -0.005", ["v(vddr)", "v(vdd)"])
    return vec["v(vdd)"], vec["v(vddr)"]


def load_step_run(s: Setup, vctrl: float, i_lo: float, i_hi: float, g_load: float,
                  t_up: float = 2e-6, t_down: float = 4e-6, t_stop: float = 6e-6,
                  edge: float = 1e-9, tag: str = "loadstep", max_step: float = 2e-9,
                  level: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """VDDR while the ring's load steps i_lo -> i_hi at t_up and back at t_down (at VDDR = vctrl,
    conductance g_load all along: the bench source V0 of the equivalent moves); VCTRL from the
    tuning path at `level` (or a bench source at vctrl when level is None)."""
    v0_lo = vctrl - i_lo / g_load
    v0_hi = vctrl - i_hi / g_load
    pwl = (f"pwl(0 {v0_lo:.6g} {t_up:.6g} {v0_lo:.6g} {t_up + edge:.6g} {v0_hi:.6g} "
           f"{t_down:.6g} {v0_hi:.6g} {t_down + edge:.6g} {v0_lo:.6g})")
    body = _ldo_body(s.vdd, vctrl, s.vdd, ring_load_lines(vctrl, i_lo, g_load, pwl), level)
    t, vec = _run_ldo_deck(s, tag, "load step", body,
                           f"tran 0.2n {deck.stop_time(t_stop)} 0 {max_step:.4g}", ["v(vddr)"])
    return t, vec["v(vddr)"]


def soft_start_run(s: Setup, vctrl: float, i_load: float, t_en: float = 1e-6,
                   t_stop: float = 12e-6, tag: str = "softstart", level: int | None = None
                   ) -> tuple[np.ndarray, np.ndarray, float]:
    """VDDR after EN rises at t_en (edge deck.EDGE_S), with a resistor vctrl / i_load on VDDR: it
    draws the ring's current i_load at VDDR = vctrl and, unlike the equivalent of the other
    figures, nothing at 0 V (a ring that is not running draws nothing either). VCTRL from the
    tuning path at `level` (bias on from the start, so the post filter has settled when EN
    rises, as the sequencer starts the regulator after the bias), or from a bench source at
    vctrl when level is None.

    Returns (time, VDDR, the time at which EN's bench source is half-way)."""
    e = deck.EDGE_S
    en = f"pwl(0 0 {t_en:.6g} 0 {t_en + e:.6g} {s.vdd:.4g})"
    body = _ldo_body(s.vdd, vctrl, en, [f"rload VDDR 0 {vctrl / i_load:.6g}"], level)
    t, vec = _run_ldo_deck(s, tag, "soft start", body, f"tran 2n {deck.stop_time(t_stop)} 0 10n", ["v(vddr)"])
    return t, vec["v(vddr)"], t_en + e / 2


def levels_dc(s: Setup, load: list[str], levels=range(N_LEVELS), tag: str = "levels_dc"
              ) -> dict[int, tuple[float, float]]:
    """VCTRL and VDDR of the tuning path (tuning_path_lines) at each DAC level: an operating
    point each, the thermometer inputs moved with alter, `load` on VDDR. Returns level ->
    (VCTRL, VDDR)."""
    levels = [int(x) for x in levels]
    control, files = [], {}
    for lv in levels:
        for i in range(N_LEVELS - 1):
            control.append(f"alter v_t{i} dc = {s.vdd if lv > i else 0.0:.4g}")
        files[lv] = s.run_dir / f"{tag}_{lv}.txt"
        control += ["op", f"wrdata {files[lv]} v(VCTRL) v(VDDR)"]
    body = deck.supplies(s.vdd) + tuning_path_lines(s.vdd, levels[0], s.vdd) + load
    path = s.run_dir / f"{tag}.sp"
    path.write_text(deck.deck("reg bench: the tuning path at each DAC level", [s.header, s.netlist],
                              body, control, klu=True, xspice=False))
    spice.run(path, s.run_dir, timeout_s=None)
    out = {}
    for lv, f in files.items():
        try:
            row = np.loadtxt(f).ravel()
        except (OSError, ValueError) as exc:
            raise RegBenchError(f"{tag}, level {lv}: {exc}") from exc
        if row.size != 4 or not np.all(np.isfinite(row)):
            raise RegBenchError(f"{tag}, level {lv}: garbled operating point {row}")
        out[lv] = (float(row[1]), float(row[3]))
    return out


def nearest_level(vddr_at: dict[int, tuple[float, float]], v_target: float) -> int:
    """The DAC level whose VDDR (the second of each (VCTRL, VDDR) pair) lies nearest v_target;
    of two equally near, the lower. Raises unless VDDR rises with the level."""
    lv = sorted(vddr_at)
    if len(lv) < 2:
        raise RegBenchError("two or more levels are needed")
    v = np.array([vddr_at[k][1] for k in lv])
    if not np.all(np.isfinite(v)) or np.any(np.diff(v) <= 0):
        raise RegBenchError(f"VDDR does not rise with the DAC level: {v}")
    return int(lv[int(np.argmin(np.abs(v - v_target)))])


# ---------------------------------------------------------------------------------------------
# The whole bench

def write_csv(path: Path, f: np.ndarray, db: np.ndarray) -> Path:
    """The PSRR curve as CSV: frequency_hz, psrr_db."""
    lines = ["frequency_hz,psrr_db"] + [f"{a:.6g},{b:.4f}" for a, b in zip(f, db)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_all(s: Setup) -> dict:
    """Every figure of bench reg at one corner; raises on any failed simulation or reading."""
    prepare(s)
    v, f, i = ring_iv(s, STAIR_BAND, F_FAST / 8, "ring_iv")
    for a, b, c in zip(v, f, i):
        s.say(f"ring, band {STAIR_BAND}: VDDR {a:.2f} V, {b / 1e6:.1f} MHz, {c * 1e3:.3f} mA")
    v_hi, i_hi, g_hi = operating_point(v, f, i, F_FAST)
    v_lo, i_lo, g_lo = operating_point(v, f, i, F_SLOW)
    s.say(f"ring at 640 MHz: VDDR {v_hi:.4f} V, {i_hi * 1e3:.3f} mA, dI/dV {g_hi * 1e3:.3f} mS; "
          f"at 400 MHz: VDDR {v_lo:.4f} V, {i_lo * 1e3:.3f} mA, dI/dV {g_lo * 1e3:.3f} mS")
    out: dict = {"v_640": v_hi, "i_640": i_hi, "g_640": g_hi, "v_400": v_lo, "i_400": i_lo}

    # VCTRL from the tuning path (idac into lpf) at the DAC level whose VDDR lies nearest the
    # ring's 640 MHz point, the ring's 640 MHz equivalent on VDDR
    lv_dc = levels_dc(s, ring_load_lines(v_hi, i_hi, g_hi))
    lv = nearest_level(lv_dc, v_hi)
    f_at = float(np.interp(lv_dc[lv][1], v, f))
    s.say("tuning path, VDDR at DAC levels 0..14: " + ", ".join(
        f"{lv_dc[k][1]:.4f}" for k in sorted(lv_dc)) + " V")
    s.say(f"figures at DAC level {lv}: VCTRL {lv_dc[lv][0]:.4f} V, VDDR {lv_dc[lv][1]:.4f} V, "
          f"{(lv_dc[lv][1] - v_hi) * 1e3:+.1f} mV from the ring's 640 MHz point (band "
          f"{STAIR_BAND} at {f_at / 1e6:.1f} MHz there)")
    out.update(level=lv, vctrl_level=lv_dc[lv][0], vddr_level=lv_dc[lv][1], f_level=f_at)

    fr, db = psrr_curve(s.header, s.netlist, s.run_dir, s.vdd, v_hi, i_hi, g_hi, tag="psrr",
                        level=lv)
    out["psrr_f"], out["psrr_db"] = fr, db
    out["psrr_worst_db"], out["psrr_worst_hz"] = psrr_worst(fr, db)
    write_csv(s.run_dir / "psrr.csv", fr, db)

    rail, vddr = dropout_sweep(s, v_hi, i_hi, g_hi, level=lv)
    v_set = float(vddr[0])
    out["vddr_set"] = v_set
    out["dropout_mv"] = dropout(rail, vddr, v_set)

    t, vl = load_step_run(s, v_hi, i_lo, i_hi, g_hi, level=lv)
    up, up_signed = excursion(t, vl, 2e-6, 4e-6)
    down, down_signed = excursion(t, vl, 4e-6, 6e-6)
    out["load_step_up_mv"], out["load_step_down_mv"] = up_signed * 1e3, down_signed * 1e3
    out["load_step_mv"] = max(up, down) * 1e3

    # recovery (a datasheet line, not a figure): the ring's current up by RECOVERY_STEP and back
    t, vr = load_step_run(s, v_hi, i_hi, i_hi * (1 + RECOVERY_STEP), g_hi, t_up=2e-6, t_down=3e-6,
                          t_stop=4e-6, tag="recovery", max_step=0.5e-9, level=lv)
    out["recovery_up_ns"] = settling_time(t, vr, 2e-6, 3e-6, RECOVERY_TOL)[0] * 1e9
    out["recovery_down_ns"] = settling_time(t, vr, 3e-6, 4e-6, RECOVERY_TOL)[0] * 1e9

    t, vs, t_en = soft_start_run(s, v_hi, i_hi, level=lv)
    v_final = float(np.mean(vs[t >= t[-1] - 1e-6]))
    out["soft_start_us"] = time_to_fraction(t, vs, t_en, v_final) * 1e6
    out["soft_start_final_v"] = v_final
    out["soft_start_overshoot_mv"] = float(max(0.0, vs.max() - v_final) * 1e3)
    return out


# ---------------------------------------------------------------------------------------------
# The datasheet's PSRR plot

def read_csv(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """A PSRR curve written by write_csv; raises on a missing, garbled or truncated file."""
    path = Path(path)
    if not path.is_file():
        raise RegBenchError(f"no PSRR curve {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "frequency_hz,psrr_db":
        raise RegBenchError(f"{path}: not a PSRR curve (header {lines[:1]})")
    try:
        rows = [tuple(float(x) for x in ln.split(",")) for ln in lines[1:]]
    except ValueError as exc:
        raise RegBenchError(f"{path}: a value that does not parse: {exc}") from exc
    if len(rows) < 2 or any(len(r) != 2 for r in rows):
        raise RegBenchError(f"{path}: rows of two values are needed")
    f, db = (np.array(c) for c in zip(*rows))
    _finite_vector(f, "frequency")
    _finite_vector(db, "PSRR")
    return f, db


def plot_psrr(curves: dict[str, Path], out_png: Path, title: str) -> Path:
    """One PSRR plot of several curves (label -> CSV), 100 kHz to 50 MHz shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, path in curves.items():
        f, db = read_csv(path)
        ax.semilogx(f, db, lw=1.0, label=label)
    ax.axvspan(PSRR_F_LO, PSRR_F_HI, color="0.92", zorder=0)
    ax.set_xlabel("frequency of the rail ripple (Hz)")
    ax.set_ylabel("PSRR, VDD to VDDR (dB)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    out_png = Path(out_png)
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png)
    plt.close(fig)
    return out_png
