# The tuning path's device noise sets the jitter and collapses the loop's bandwidth

Run: `signoff sim signoff/mdll.toml model --corner tt --at fref_mhz=80` (bench model, commit
c0d1879 with the modulator-input latency of the next commit; schematic, model estimate), run
folder build/dev/model/runs/tt_80.

Seen: rj_ps = 16.6 (the specification's limit is 12 ps), bw_mhz = 0.0136 (limit 0.3 to 0.9). By
source, 10 kHz to 40 MHz: tuning path devices (bias, idac, lpf, ldo) 16.62 ps, modulator 0.64 ps,
ring 0.32 ps, bang-bang quantisation 0.23 ps, detector 0.005 ps. The .noise of the tuning path at
VDDR (level 6, the ring's equivalent load) reads 7.9 uV/rtHz at 1 kHz, 1.35 uV/rtHz at 100 kHz,
426 nV/rtHz at 1 MHz and 79 nV/rtHz at 10 MHz; with VCTRL from a bench source instead of bias,
idac and lpf (development deck build/dev/model/tune, same corner), 507 nV/rtHz at 1 kHz and
110 nV/rtHz at 1 MHz: below 1 MHz most of VDDR's noise comes through VCTRL, the rest is the
regulator's own. The ring's supply gain is 1.67 GHz/V in band 3, so 426 nV/rtHz is 0.71 kHz/rtHz of
frequency noise. The detector's input jitter, which the bang-bang gain is linearised at, came out
at 33.5 ps rms: the VDDR noise between a few hundred kHz and the post filter's corner (three poles
at 4.4 MHz) moves the ring's period, and realignment does not remove a period error, only the
phase that it accumulates; the detector sees the whole cycle's accumulation. At 33.5 ps the
linearised gain is K_bb = 12 ns^-1 and, with the gain trim's K = 4, the integral loop's bandwidth
is 13.6 kHz; it then cannot take the slow part of the noise off either (one fixed point only: the
iteration from the detector's own 0.55 ps settles at the same 33.5 ps).

Cause: VCTRL is the DAC's whole current (a constant-gm bias copy of about 76 uA plus 0.38 uA a
level) times the lpf's 15 kohm: the bias current's and the mirrors' relative noise, flicker
included, appears on VCTRL scaled by its full 1.14 V, and the post filter passes it up to about
4 MHz; the regulator follows VCTRL and adds its own amplifier's noise.

What-if on the same run's recorded measurement (the model alone, tandemrail.model via
benches/model.py's run_model with the tuning path's VDDR noise power scaled; development script in
the run folder, not a bench): power x 0.1: rj 5.07 ps, detector jitter 10.2 ps, bw 0.046 MHz;
x 0.01: 1.66 ps, 3.36 ps, 0.157 MHz; x 1e-4: 0.73 ps, 1.57 ps, 0.427 MHz. So rj_ps meets 12 ps with
about half the noise power, but the bandwidth row needs the detector's input jitter near 2 ps or
less, a VDDR noise some 30 times lower in amplitude, or a larger integral step from the logic's gain
trim (the bandwidth goes as K / sigma_e; K_MAX = 63 allows at most 16 times K = 4).

Fix (not in the model: the tuning path's blocks and the logic's KTRIM_NUM): the VDDR noise from
about 100 kHz to 5 MHz has to come down: a VCTRL whose DC part does not carry the bias current's
noise at full scale (the DAC's fixed part from a quieter or filtered reference, larger mirror
devices for their flicker), a lower post-filter corner that the loop's latency allows (failure 01),
and the regulator's amplifier noise. The model's part is unchanged: it reports the figures.

Later: with the tuning path redesigned (commit acd30d8: lpf's current-to-voltage resistor an lvt
Vgs multiplier with a 20 pF first pole, a new idac), run 5 of docs/runs/model.md gave rj_ps 6.59
at tt 80 MHz and 3.03 to 11.05 ps over every corner (met), with the detector's input jitter 6.0 to
21.7 ps: the bandwidth is still far below its range (failure note 43).
