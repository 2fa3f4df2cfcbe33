# Runs of bench model (phase-domain model fed by this corner's block benches)

Rows random_jitter (rj_ps at most 12 ps), supply_jitter (supply_dj_ps at most 25 ps), bandwidth
(bw_mhz 0.3 to 0.9 MHz) and lock_time (lock_us at most 30 us), at fref 50 and 80 MHz at tt, ss and
ff. Every figure is a **model estimate** fed by block simulations of the schematic (the netlists of
circuits/ with junction areas and estimated wire loads); none comes from an extracted layout.
Command of every run: `signoff sim signoff/mdll.toml model --corner C --at fref_mhz=F` (one core of
the development machine, other runs beside it); run folders build/dev/model/runs1 (runs 3) and
build/dev/model/runs (run 4), each with the bench's log (command.log) and its record
(model_result.json).

## 2026-12-19

| # | Commit | Change | tt 80 | tt 50 | ss 80 | ss 50 | ff 80 | ff 50 |
|---|---|---|---|---|---|---|---|---|
| 1 | dfcc1f0 | first bench: detector noise from the flip-flop's .noise at its balanced point, referred to its input | rj 16.63, dj 83.71, bw 0.0106, lock 14.61 | | | | | |
| 2 | dfcc1f0 + working tree | detector noise from its input pair's gm (the .noise at the metastable point referred the latch's own noise through the static gain: 26 ps); the detector's input jitter iterated from below | rj 16.53, dj 83.87, bw 0.0136, lock 14.64 | | | | | |
| 3 | c0d1879 (ss and ff runs with the working-tree change of b4432f2 to the lock time's noise) | the product controller's latency (modulator input registered), scan windows for the slow ring at ff | rj 16.64, dj 84.36, bw 0.0136, lock 14.68 | rj 27.69, dj 138.25, bw 0.0083, lock 32.86 | rj 5.17, dj 147.23, bw 0.0471, lock 15.48 | fails: gain trim in band 15, counts 139 and 145 against 128 (the ring too fast for 400 MHz) | fails: the band search finds no band for 640 MHz (band 0 runs 355 to 493 MHz over levels 2 to 12) | rj 66.31, dj 315.87, bw 0.0039, lock 57.16 |

| 4 | b4432f2 | the acquisition's plant sees the measured noise as a coloured series (the ring-side sources' one-cycle accumulation and the detector's own) instead of white jitter at sigma_e | rj 16.64, dj 84.36, bw 0.0136, lock 15.60 | rj 27.69, dj 138.25, bw 0.0083, lock 32.56 | rj 5.17, dj 147.23, bw 0.0471, lock 15.80 | fails as in run 3 | fails as in run 3 | rj 66.31, dj 315.87, bw 0.0039, lock 40.88 |

| 5 | 4b63b75 to 005a617 (the tree moved during the batch: tt and ss on the tuning path of acd30d8 with the regulator of the working tree before 15a6689, ff on 7bbb429 and 005a617 with the new regulator and xro's matched reference path) | the tuning path redesigned (lpf's resistor an lvt Vgs multiplier with a 20 pF first pole, new idac); the ring core chosen by its nets (6e45db6) | rj 6.59, dj 48.22, bw 0.0416, lock 16.94 | rj 11.05, dj 66.10, bw 0.0203, lock 27.94 | rj 5.95, dj 28.17, bw 0.0395, lock 17.58 | rj 4.77, dj 22.85, bw 0.0511, lock 26.56 | rj 3.03, dj 11.88, bw 0.0914, lock 16.18 | rj 6.40, dj 21.70, bw 0.0355, lock 25.38 |
Units: rj ps rms, dj ps peak-to-peak, bw MHz, lock us. Time per run: 79 to 99 s of CPU on one core
(budget 4 minutes), almost all of it ngspice (ring scan 40 to 70 s, ISF 25 s); run 4: 77 to
100 s a run, 53 s where the band search fails (ff 80); run 5: 84 to 132 s (xro with its matched
reference path is larger).

What the runs say (run 4, the model as committed):
- random_jitter: met only at ss 80 MHz (5.17 ps). Everywhere the tuning path's device noise at VDDR
  dominates (tt 80: 16.62 of 16.64 ps; tt 50: 27.52; ff 50: 64.93; ss 80: 5.16), far above the
  ring (0.24 to 1.16 ps), the modulator (0.08 to 13.41 ps) and the detector (under 0.03 ps):
  docs/failures/40. At 50 MHz the ring accumulates 8 cycles of a slower ring between
  realignments, so the same VDDR noise costs more.
- bandwidth: unmet everywhere (3.9 to 47 kHz against 0.3 to 0.9 MHz). The bang-bang gain is
  linearised at the detector's input jitter, 10.3 ps (ss 80) to 137 ps (ff 50), which the same
  VDDR noise sets; with the gain trim's K (2 to 13) the loop is 10 to 100 times too slow. A
  detector jitter near 1 ps would put tt 80 near 0.5 MHz.
- supply_jitter: unmet everywhere (84 to 316 ps against 25 ps): the tuning path's supply
  rejection is 17 dB at its worst at tt and 5.6 dB at ss (the regulator alone 19.2 and 17.6 dB):
  docs/failures/41.
- lock_time: met at tt 80 and ss 80 (15.6, 15.8 us), unmet at tt 50 (32.6 us) and ff 50
  (40.9 us). At 50 MHz the logic's fixed sequence alone (bias, soft start, band search, gain trim:
  1060 cycles, 1140 at ff with five band windows) takes 21.2 us (22.8 us); the acquisition of the
  plant with the measured noise adds 568 cycles, 11.4 us, at tt (the loop slowed by the same noise,
  K = 4) and 904 cycles, 18.1 us, at ff (K = 2).
- ss 50 and ff 80 cannot calibrate at all (the ring's range at those corners, open item
  design-vctrl-corners): the bench fails there with the logic's own reason, as a check that
  cannot run must.

None of these rows is out of reach: each waits for the tuning path (bias, idac, lpf, ldo), whose
noise and supply rejection the model reports; the model's own parts are not the limit (the ring's
realigned jitter is 0.2 to 1.2 ps).
