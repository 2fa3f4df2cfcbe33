"""Phase-domain model of the realigned MDLL ("Clock Multiplication Techniques Using Digital MDLLs",
Sections III, IV and VI), and the cycle-by-cycle plant that the logic's bench closes its loops
around.

Part 1 (this section): the time-domain plant, one reference cycle a step.

    DcoTable      the ring frequency for every band (0..15) and DAC level (0..14)
    default_dco   a table fitted to schematic figures at tt (see its docstring for the runs)
    Plant         the DAC level through the tuning path's pole, the ring's phase over n_div ring
                  cycles, realignment (beta = 1) and the bang-bang detector with seeded Gaussian
                  jitter; one call a reference cycle returns the detector's decision (1: early)

The plant is a model, not a simulation of transistors: its jitter is a parameter (an estimate,
normally the model's own rj estimate), and its tuning curve is a table from the oscillator bench or
the default below.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

N_BANDS = 16
N_LEVELS = 15


class ModelError(ValueError):
    """An input the model cannot use (a table of the wrong shape, a level off the DAC's range)."""


# ------------------------------------------------------------------------------ tuning table

@dataclass
class DcoTable:
    """Ring frequency in Hz, shape (16, 15): band 0..15 (0 fastest) x DAC level 0..14."""
    f_hz: np.ndarray

    def __post_init__(self):
        f = np.asarray(self.f_hz, dtype=float)
        if f.shape != (N_BANDS, N_LEVELS):
            raise ModelError(f"a DCO table is {N_BANDS} x {N_LEVELS} (band x level), "
                             f"not {f.shape}")
        if not np.isfinite(f).all() or (f <= 0).any():
            raise ModelError("a DCO table holds positive finite frequencies only")
        self.f_hz = f


# Figures that the default table is fitted to (transistors, schematic, tt 1.8 V 27 C):
#  - bench loop's calibration in the CI command's run of commit 4872597 (docs/datasheet.md): band 3
#    at 658.37 MHz (level 7) and 620.50 MHz (level 3); the same run locked band 11 at 400 MHz;
#  - benches/blocks/ring.py at VDDR 1.15 V: band 0 768 MHz, band 15 315 MHz (docs/datasheet.md).
# The bank adds capacitance linearly in the band code, so a band's frequency is f0 / (1 + a b);
# band 3 at level 7 = 658.37 MHz and band 11 = 400 MHz give a = 0.1066, f0 = 868.9 MHz (band 15 at
# 334 MHz, band steps 9.6 % at band 0 to 4.1 % at band 15). The level step is geometric,
# (658.37 / 620.50)^(1/4) = 1.0149 a level (1.49 %).
_F3_L7 = 658.37e6
_F3_L3 = 620.50e6
_F11_L7 = 400.0e6
_LEVEL_RATIO = (_F3_L7 / _F3_L3) ** 0.25


def default_dco() -> DcoTable:
    """The tuning table fitted to the schematic figures at tt named above (a model input, not a
    measurement at another corner)."""
    ratio = _F3_L7 / _F11_L7                   # (1 + 11 a) / (1 + 3 a)
    a = (ratio - 1.0) / (11.0 - 3.0 * ratio)
    f0 = _F3_L7 * (1.0 + 3.0 * a)
    bands = np.arange(N_BANDS)[:, None]
    levels = np.arange(N_LEVELS)[None, :]
    return DcoTable(f0 / (1.0 + a * bands) * _LEVEL_RATIO ** (levels - 7))


# ------------------------------------------------------------------------------------ plant

class Plant:
    """The analog side of the loop, one reference cycle a call.

    Each `reference_cycle(band, level, mode)`:
      1. the DAC level (the modulator's output, 0..14, held over the cycle) drives the tuning
         path, modelled as one pole at tuning_pole_hz (lpf and regulator together): the ring sees
         the mean of the filtered level over the cycle;
      2. the ring runs n_div cycles at ring_hz(band, filtered level); its edge lands at
         t_ring = n_div / f_ring after the cycle's start;
      3. with mode = 1 the reference edge replaced the ring's edge at the cycle's start (beta = 1,
         "Clock Multiplication Techniques Using Digital MDLLs", Section III: the error of the last
         cycle is erased), so the phase error is e = t_ring - T_ref alone; with mode = 0 the ring
         runs free and the error accumulates, e = e_prev + t_ring - T_ref, wrapped into one ring
         period;
      4. the bang-bang detector decides early (1: the ring's edge came first, e + n < 0) with a
         Gaussian timing noise n of jitter_ps rms from a generator seeded once by `seed`.

    The attribute fref_hz may be changed between calls (a reference step). `error_s` is the last
    cycle's phase error (s, positive: the ring late), `f_ring_hz` the ring frequency of that cycle.
    """

    def __init__(self, fref_hz: float, dco: DcoTable | None = None, n_div: int = 8,
                 beta: float = 1.0, jitter_ps: float = 1.0, seed: int = 1,
                 tuning_pole_hz: float = 2e6):
        if not fref_hz > 0:
            raise ModelError(f"fref_hz must be positive, not {fref_hz}")
        if n_div < 1:
            raise ModelError(f"n_div must be at least 1, not {n_div}")
        if not 0.0 <= beta <= 1.0:
            raise ModelError(f"beta is a fraction 0..1, not {beta}")
        if jitter_ps < 0 or tuning_pole_hz <= 0:
            raise ModelError("jitter_ps must be >= 0 and tuning_pole_hz > 0")
        self.fref_hz = float(fref_hz)
        self.dco = dco if dco is not None else default_dco()
        self.n_div = int(n_div)
        self.beta = float(beta)
        self.jitter_s = jitter_ps * 1e-12
        self.tuning_pole_hz = float(tuning_pole_hz)
        self._rng = np.random.default_rng(seed)
        self._level_state: float | None = None      # the tuning path's filtered level
        self.error_s = 0.0
        self.f_ring_hz = float("nan")
        self.cycles = 0

    def ring_hz(self, band: float, level: float) -> float:
        """Ring frequency of a band at a (possibly fractional) DAC level, linear in level between
        the table's points; band must be a whole number 0..15, level within 0..14."""
        b = int(band)
        if b != band or not 0 <= b < N_BANDS:
            raise ModelError(f"band {band} is not one of 0..{N_BANDS - 1}")
        if not 0.0 <= level <= N_LEVELS - 1:
            raise ModelError(f"DAC level {level} is outside 0..{N_LEVELS - 1}")
        return float(np.interp(level, np.arange(N_LEVELS), self.dco.f_hz[b]))

    def _tuning_path(self, level: float, t_ref: float) -> float:
        """Advance the tuning pole by one reference cycle; return the mean filtered level over it."""
        if self._level_state is None:
            self._level_state = float(level)      # the loop starts settled at its first level
        x0 = self._level_state
        wt = 2.0 * math.pi * self.tuning_pole_hz * t_ref
        a = math.exp(-wt)
        self._level_state = level + (x0 - level) * a
        return level + (x0 - level) * (1.0 - a) / wt

    def reference_cycle(self, band: int, level: float, mode: int) -> int:
        """One reference cycle; returns the detector's decision: 1 early (ring edge first), 0 late."""
        if mode not in (0, 1):
            raise ModelError(f"mode is 0 or 1, not {mode}")
        if not 0.0 <= level <= N_LEVELS - 1:
            raise ModelError(f"DAC level {level} is outside 0..{N_LEVELS - 1}")
        t_ref = 1.0 / self.fref_hz
        lvl = self._tuning_path(float(level), t_ref)
        f = self.ring_hz(band, lvl)
        t_ring = self.n_div / f
        # beta = 1: the realigned edge keeps none of the last cycle's error (beta = 0: all of it)
        keep = 1.0 - self.beta if mode == 1 else 1.0
        e = keep * self.error_s + t_ring - t_ref
        if mode == 0:
            period = 1.0 / f
            e = (e + period / 2.0) % period - period / 2.0
        self.error_s = e
        self.f_ring_hz = f
        self.cycles += 1
        noise = self._rng.normal(0.0, self.jitter_s) if self.jitter_s > 0 else 0.0
        return 1 if e + noise < 0.0 else 0
