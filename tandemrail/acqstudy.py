"""The closed loop's acquisition, sized by the phase-domain model (bench loop's acq_cycles).

Bench loop starts its closed loop from the calibrated band, DAC preset and K, with the tuning
path preset at the preset's level and the phase error that the divider's release leaves (the row
lock's start). What it must wait for before its 64-cycle lock window is the acquisition of two
errors: the preset's level error (the lock level minus the preset, which the calibration's
interpolation between two settled open-loop decks leaves: the held decks that once corrected it
moved it by 0.052 to 0.117 level at the six points, docs/runs/loop.md runs 100-105) and the
first realignment's phase error (within half a ring period: the release puts the first select
pulse on the ring edge nearest the reference edge).

`study` runs the model's own loop over seeded starts: tandemrail.model.LoopLogic (rtl/mdll_ctrl's
S_ACQ and S_TRACK bit for bit: blanking, gear, registered step, modulator, fine path) around a
tandemrail.model.SupplyPlant of this corner's measured tuning path (the slow and fine paths of
loopbench.tuning_fit, in levels a level and a code) at this corner's ring gain (Hz a level), with
the detector's timing noise JITTER_PS (seeded a start), realigned (beta = 1), with the plant started settled at the preset's level and the
lock level LEVEL_ERR_MAX or less away, and the first cycle's edge moved by a phase error within
half a ring period: STARTS starts drawn from a fixed seed, plus the four corners of that box and
the centre. For each start the first edge from which the limits file's lock rule (tandemrail.
model.lock_at: 12 early and 12 late of the last 32, mean |edge error| under 10 ps and within 3 ps
of the 32 before) holds at HOLD consecutive edges is the start's `settled` edge; the
cycles the bench must give before its lock window are that edge less the window's 64. The
bench's acquisition is the worst start's, times MARGIN, plus the logic's entry edges
(ENTRY_EDGES: the start-up bypass's entry and load before LoopLogic's first edge).

The model leaves out what the transistors add (the first realignment's kick on VDDR, the
detector's offset and noise, the modulator's ripple on the edge): MARGIN covers them, and the
bench's own lock figure still judges the transistors' window as the row defines it. It also takes
every phase error within half a ring period as captured by the first realignment, which the
transistors need not do: at tt 50 MHz in the CI command's run of ef1a163 a start 1186 ps from the
reference edge (of a 2.50 ns period) fell outside sel's window (docs/failures/106).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from tandemrail import model as m

LEVEL_ERR_MAX = 0.15    # level: the preset's error studied, 1.28 x the largest that the held
                        # decks once measured (0.117 level, ss 80 MHz, docs/runs/loop.md run 101)
STARTS = 24             # seeded starts a point, besides the box's four corners and its centre
SEED = 20261221         # the starts' fixed seed
MARGIN = 1.25           # the worst start's cycles times this
ENTRY_EDGES = 2         # the bypass's entry and load edges before LoopLogic's first edge
WINDOW = 2 * m.LOCK_LAST  # the bench's lock window: the 32 judged and the 32 before them
HOLD = 16               # the lock rule must hold at this many consecutive edges: with the
                        # detector's noise a locked model's rule lapses now and then for a few
                        # edges (as a transistor run's may), which is not acquisition
RECORD = 600            # cycles a start is run (a start that has not settled by then fails)
JITTER_PS = 2.0         # the detector's timing noise, rms, seeded a start: the transistor run's
                        # edge has a numerical floor of 1 to 3 ps (../shared known.md), and a
                        # noiseless bang-bang model sits in slow limit cycles (runs of 20 or more
                        # equal decisions on a 1 ps error) that no transistor run shows


class StudyError(ValueError):
    """The study's inputs are out of range, or a start never settles in the record."""


@dataclass
class Point:
    """One point's loop: the logic's setting and the measured plant (all in DAC levels)."""
    fref_hz: float
    k: int                          # the integral step K (accumulator counts a decision)
    preset: int                     # the accumulator's preset (18-bit code)
    hz_per_level: float             # the ring's gain at the lock level, Hz a DAC level
    slow: m.TransferFit             # DAC level -> effective level (DC 1)
    fine_fit: m.TransferFit | None  # fine code - 64 -> effective level (None: no fine path)
    fine: tuple | None              # the fine path's register fields (s1, s2, gain); None: off
    pkg: dict
    n_div: int = 8

    @property
    def t_ring(self) -> float:
        return 1.0 / (self.n_div * self.fref_hz)


def settled_edge(errors_s, decisions, hold: int = HOLD) -> int | None:
    """The least edge count n (n >= 64) such that tandemrail.model.lock_at holds at every end from
    n to n + hold - 1 (a noiseless bang-bang loop's limit cycle wanders, so the rule lapses now
    and then long after the acquisition: the first run of `hold` ends in lock is where the
    acquisition is over); None where the record has no such run. Raises StudyError on unequal or
    empty records, a non-finite error or a decision other than 0 / 1, or hold under 1."""
    e = np.asarray(errors_s, dtype=float)
    d = np.asarray(decisions)
    if e.size == 0 or e.size != d.size or not np.isfinite(e).all() or not np.isin(d, (0, 1)).all():
        raise StudyError("the record's edge errors and decisions are empty, unequal in number, "
                         "not finite or not 0/1")
    if hold < 1:
        raise StudyError(f"hold must be 1 or more, not {hold}")
    run = 0
    for n in range(WINDOW, e.size + 1):
        run = run + 1 if m.lock_at(e, d, n) else 0
        if run == hold:
            return n - hold + 1
    return None


def run_start(p: Point, level_err: float, phase_s: float, n: int = RECORD,
              jitter_ps: float = JITTER_PS, seed: int = SEED) -> dict:
    """One start: the plant settled at the preset's level, the lock level `level_err` above it (a
    positive error: the ring slow at the preset), the first cycle's edge `phase_s` late. Returns
    {"settled" (edge count, or None), "acq" (cycles before the lock window, or None), "error_s",
    "early", "code"}."""
    preset_level = p.preset / m.LEVEL_CODES
    plant = m.SupplyPlant(p.fref_hz, p.hz_per_level, preset_level + level_err, p.slow, None,
                          p.fine_fit, n_div=p.n_div, jitter_ps=jitter_ps, seed=seed,
                          level0=preset_level, first_error_s=phase_s)
    fp = m.FinePath(*p.fine, x0=p.preset >> 4) if p.fine is not None else None
    logic = m.LoopLogic(p.preset, p.k, p.pkg, fp)
    rec = m.run_loop(plant, logic, n)
    if logic.clamped:
        raise StudyError(f"the model's accumulator reached its clamp from a start "
                         f"{level_err:+.3f} level, {phase_s * 1e12:+.0f} ps")
    st = settled_edge(rec["error_s"], rec["early"])
    return {"settled": st, "acq": None if st is None else max(st - WINDOW, 0),
            "error_s": rec["error_s"], "early": rec["early"], "code": rec["code"]}


def starts(t_ring: float, n: int = STARTS, seed: int = SEED,
           level_max: float = LEVEL_ERR_MAX) -> list[tuple[float, float]]:
    """The (level error, phase error s) of the study: the box's centre and four corners (the
    phase at 0.999 of half a ring period, the release's extreme), then n drawn uniformly in the
    box from `seed`."""
    half = 0.5 * t_ring * 0.999
    out = [(0.0, 0.0)] + [(a * level_max, b * half) for a in (-1, 1) for b in (-1, 1)]
    rng = np.random.default_rng(seed)
    for _ in range(n):
        out.append((float(rng.uniform(-level_max, level_max)), float(rng.uniform(-half, half))))
    return out


def size(acq_worst: int, margin: float = MARGIN, entry: int = ENTRY_EDGES) -> int:
    """The bench's acquisition cycles from the worst start's: ceil(worst x margin) + entry."""
    if acq_worst < 0 or margin < 1.0:
        raise StudyError(f"worst start {acq_worst} cycles or margin {margin} out of range")
    return int(math.ceil(acq_worst * margin - 1e-9)) + entry


def study(p: Point, n: int = STARTS, seed: int = SEED, level_max: float = LEVEL_ERR_MAX) -> dict:
    """The study at one point: every start of `starts` run (`run_start`); returns {"acq_cycles"
    (`size` of the worst), "worst" (its start and cycles), "per_start" [(level, phase_ps, acq)],
    "margin", "entry", "level_max", "starts", "seed"}. Raises StudyError where a start does not
    settle within RECORD cycles."""
    if not (p.fref_hz > 0 and p.hz_per_level > 0 and p.k >= 1):
        raise StudyError("fref, the ring's gain and K must be positive")
    rows = []
    for i, (lv, ph) in enumerate(starts(p.t_ring, n, seed, level_max)):
        r = run_start(p, lv, ph, seed=seed + 1 + i)
        if r["acq"] is None:
            raise StudyError(f"the model did not settle within {RECORD} cycles from a start "
                             f"{lv:+.3f} level, {ph * 1e12:+.0f} ps")
        rows.append((lv, ph * 1e12, int(r["acq"])))
    worst = max(rows, key=lambda r: r[2])
    return {"acq_cycles": size(worst[2]), "worst": {"level_err": worst[0], "phase_ps": worst[1],
                                                    "acq": worst[2]},
            "per_start": rows, "margin": MARGIN, "entry": ENTRY_EDGES, "level_max": level_max,
            "starts": len(rows), "seed": seed,
            "median_acq": float(np.median([r[2] for r in rows]))}


def point_from_fit(fref_hz: float, k: int, preset: int, fit: dict, fine: dict, pkg: dict,
                   hz_per_level: float) -> Point:
    """A Point from loopbench.tuning_fit's record (the slow and fine fits as agree's records),
    the fine register (loopbench.fine_register) and the ring's Hz a level at the lock level."""
    from tandemrail import agree
    return Point(fref_hz=fref_hz, k=int(k), preset=int(preset), hz_per_level=float(hz_per_level),
                 slow=agree.fit_from_record(fit["slow"]),
                 fine_fit=agree.fit_from_record(fit["fine"]) if fit.get("fine") else None,
                 fine=(int(fine["s1"]), int(fine["s2"]), int(fine["gain"]))
                 if int(fine.get("en", 1)) else None, pkg=pkg)
