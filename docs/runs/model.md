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
| 6 | aa55bc3 (tt 80: 029b1c1, tt 50: 2c1e6d6) with the working tree's circuits/ldo.spice, sel.spice and xro.spice of the blocks under design | the coarse band scan on the ring's core and the chosen band with its neighbours on the ring with its taps (6e45db6 and the two commits after it) | rj 2.40, dj 9.09, bw 0.1289, lock 17.35 | rj 6.37, dj 26.14, bw 0.0410, lock 28.30 | rj 2.79, dj 13.42, bw 0.0864, lock 19.86 | rj 4.83, dj 21.65, bw 0.0481, lock 30.18 | rj 3.33, dj 13.39, bw 0.0774, lock 17.11 | rj 6.44, dj 21.44, bw 0.0355, lock 25.74 |
| 7 | 9099b84, a clean clone (the committed tree alone, as CI runs it; `--out` in the clone) | none: run 6's bench on the committed blocks | rj 2.40, dj 9.09, bw 0.1289, lock 17.35 | rj 6.37, dj 26.14, bw 0.0410, lock 28.30 | rj 2.79, dj 13.42, bw 0.0864, lock 19.86 | rj 4.75, dj 21.44, bw 0.0487, lock 30.34 | rj 3.23, dj 12.87, bw 0.0798, lock 16.95 | rj 6.22, dj 20.44, bw 0.0370, lock 25.66 |

Units: rj ps rms, dj ps peak-to-peak, bw MHz, lock us. Time per run: 79 to 99 s of CPU on one core
(budget 4 minutes), almost all of it ngspice (ring scan 40 to 70 s, ISF 25 s); run 4: 77 to
100 s a run, 53 s where the band search fails (ff 80); run 5: 84 to 132 s (xro with its matched
reference path is larger); run 6 (the coarse scan on the ring's core): 75 to 93 s; run 7: 89 to
112 s (build/dev/model/runs7).

What the runs say (runs 6 and 7, the model as committed; run 7 is the committed tree alone; the
earlier runs are kept as they ran):
- random_jitter: met at every corner and both rates: 2.40 ps (tt 80) to 6.44 ps (ff 50, run 6;
  6.37 ps at tt 50 in run 7); the
  stretch row (8 ps at tt) too. The tuning path's devices still give most of it (tt 80: 2.33 ps,
  ff 50: 5.01 ps), then the modulator through the post filter (0.48 ps at tt 80, 4.02 ps at ff 50),
  the realigned ring 0.34 to 0.53 ps, the detector and its quantisation under 0.3 ps. Runs 1 to 4 missed the row on the earlier tuning path
  (docs/failures/40).
- supply_jitter: met at five points (9.09 to 21.65 ps), missed at tt 50 MHz by 1.1 ps (26.14 ps,
  the worst at 1.27 MHz, where the tuning path rejects 30.7 dB); the stretch row (12 ps) is met
  at tt 80 only. Runs 1 to 4 missed it everywhere on the earlier regulator (docs/failures/41).
- bandwidth: unmet at every point, 0.036 to 0.129 MHz against 0.3 to 0.9 MHz: the gain trim's
  K = 4 or 5 (KTRIM_NUM = 80) against a detector jitter of 4.8 to 12.7 ps (docs/failures/43).
  A what-if on run 6's records (the model alone with the logic's KTRIM_NUM changed,
  build/dev/model/whatif_run6.txt) gives 0.24 to 0.97 MHz at KTRIM_NUM = 420 and 0.29 to
  1.11 MHz at 480: the jitter at 50 MHz is about twice that at 80 MHz, so one KTRIM_NUM does not
  hold both rates inside the 3 times window, and the larger K raises supply_dj_ps at tt 50 to
  31.5 ps.
- lock_time: met at five points (17.0 to 28.3 us), missed at ss 50 MHz by 0.18 us (30.18 us; 30.34
  us in run 7): at
  50 MHz the logic's fixed sequence takes 21.2 us (1060 cycles) and the acquisition 355 to 449
  cycles on the plant with the measured noise.
- No row is called out of reach: bandwidth, supply_jitter at tt 50 and lock_time at ss 50 wait for
  the logic's gain trim and sequence and the tuning path, which the model reports on; the model's
  own parts are not the limit.
