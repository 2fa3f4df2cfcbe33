# tandemrail MDLL clock multiplier: datasheet

SKY130 (sky130A), 1.8 V rail (5 % either way), -40 to 125 C; 50-80 MHz reference, N = 8, 400-640 MHz
bit clock into 0.3 pF; reference-rate clock DIVOUT to the core. Architecture: docs/architecture.md.

Every figure names its source and the run that made it. **Schematic**: the transistor netlists of
circuits/ with junction areas and the estimated wire loads of docs/architecture.md. **Model**: the
phase-domain model (tandemrail/model.py, docs/model.md) fed by block measurements on the schematic
at the same corner; its jitter figures are estimates (ngspice's devices are silent in transient).
**RTL**: the logic in Icarus. Nothing here comes from an extracted layout: the ring is not drawn yet.

"The CI run" below is `bash .ci/run` on a clean clone of commit b22fb0f (2026-12-19, 8 cores);
the specification table with every row's status is the README's (Results), from the same run.

## Tuning range (bench osc, schematic, the CI run)

Every band 0..15 at DAC levels 2, 7 and 12, realignment off, through bias, idac, lpf, ldo and xro as
in the loop. Corner = process and supply of tt (1.8 V), ss (1.71 V), ff (1.89 V).

| Point | Slowest band at level 2 | Fastest band at level 12 | Least overlap of adjacent bands |
|---|---|---|---|
| tt, -40 C | 305.65 MHz | 896.99 MHz | 81.77 % |
| tt, 125 C | 289.89 MHz | 833.45 MHz | 150.10 % |
| ss, 125 C | 245.22 MHz | 768.18 MHz | 108.78 % |
| ss, -40 C | no figure: the first deck's DC operating point did not converge | | |
| ff, -40 C | 354.04 MHz | 952.67 MHz | 108.06 % |
| ff, 125 C | 339.63 MHz | 897.08 MHz | 177.41 % |

Development runs of the same bench on the blocks of 58e7cad (docs/runs/osc.md) gave ss -40 C
265.13 / 879.90 MHz / 53.80 %; the tuning curves of those runs are
docs/plots/tuning_six_points.png. VCTRL is about two gate voltages of an nfet_01v8_lvt
(circuits/lpf.spice), so it falls with temperature and follows process as the ring needs; the DAC
step is about 5.7-9.0 mV a level, 1.0-1.75 % of frequency in the loop's calibrations.

## Detector (bench detector, schematic, the CI run)

The first flip-flop compares the ring pair with the reference pair at the multiplexer input
through two tail-fed crossing comparators (circuits/saff.spice); band 7, VDDR 1.2 V; 30 mismatch
samples a corner, untrimmed.

| Corner | Offset, magnitude, worst of 30 | Samples above 5 ps |
|---|---|---|
| tt | 2.165 ps | 0 of 30 |
| ss | 3.334 ps | 0 of 30 |
| ff | 1.794 ps | 0 of 30 |

Without mismatch the threshold stays within 2 ps of its band-7, 1.2 V value at 1.2 and 1.35 V
except at ss -40 C band 15 (3.1 to 4.2 ps off); at VDDR 1.0 V it moves by up to 4.72 ps; the tails
run in triode at -40 C; kickback on a static pair 0.87 / 1.01 mV at tt (development runs,
docs/runs/detector.md). bbpd draws about 1.24 mA (2.2 mW) at tt.

## Regulator

The regulator's own section (dropout, PSRR curve, load step, soft start, recovery at every corner
and both temperature ends) is docs/regulator.md. The CI run's bench reg, schematic:

| Corner | Dropout | Least PSRR, 100 kHz-50 MHz | Load step 400 <-> 640 MHz ring | Soft start, EN to 90 % |
|---|---|---|---|---|
| tt 27 C | 35.86 mV | 43.15 dB | 23.03 mV | 4.42 us |
| ss 125 C | 32.95 mV | 40.94 dB | 33.01 mV | 5.32 us |
| ff -40 C | 52.79 mV | 42.51 dB | 17.05 mV | 3.53 us |

## Jitter, bandwidth and lock time (bench model: model estimates, the CI run)

| Corner, fref | Random jitter, 10 kHz-40 MHz | Supply-induced jitter, 20 mVpp | Tracking bandwidth | Lock from reset |
|---|---|---|---|---|
| tt, 80 MHz | 2.86 ps rms | 10.23 ps pp | 0.533 MHz | 19.50 us |
| tt, 50 MHz | 4.87 ps rms | 16.65 ps pp | 0.719 MHz | 26.34 us |
| ss, 80 MHz | 2.69 ps rms | 8.32 ps pp | 0.400 MHz | 22.48 us |
| ss, 50 MHz | 4.50 ps rms | 14.49 ps pp | 0.568 MHz | 30.26 us |
| ff, 80 MHz | 3.07 ps rms | 12.69 ps pp | 0.631 MHz | 18.16 us |
| ff, 50 MHz | 5.84 ps rms | 20.22 ps pp | 0.749 MHz | 25.54 us |

The supply figure holds the tuning path's transfer with its phase and the output buffer's and the
reference path's delay slopes (docs/model.md, section 4). Phase noise by source:
docs/plots/phase_noise_tt_80MHz.png and phase_noise_tt_50MHz.png (development runs of the model,
docs/runs/model.md run 12, on an earlier tree).

## Logic (bench rtl, RTL around the model's plant)

The CI run met both of the logic's rows: 22 cases, 0 failures: lock at 50, 65 and 80 MHz from reset,
references out of range raising cal_fail, a reference step with loss of lock, the registers, the
gain trim's rule at both rates, a reset test with every output known. States, timing and the
register map: docs/logic.md.

## Closed loop on transistors (bench loop, schematic, the CI run)

Calibration by simulation at the corner (band scan, settle decks continuing the running ring, the
gain trim's K, a realigned deck with the step held at zero), then the closed loop with the loop
datapath of mdll_ctrl (acquisition gear, accumulator, modulator) in d_cosim, 154 reference cycles
with a 0.1 % reference step after the lock window.

| Corner, fref | Locked | Last 32 cycles: early / late, mean edge error (32 before) | Spur at fout +- fref | Power | Agreement with the model |
|---|---|---|---|---|---|
| tt, 80 MHz | 0 | 25 / 7, 3.45 ps (10.54 ps) | (not locked) | 6.954 mW | 7.14 % |
| tt, 50 MHz | 1 | 19 / 13, 7.71 ps (8.70 ps) | -57.51 dBc | 6.279 mW | 27.27 % |
| ss, 50 MHz | 0 | 1 / 31, 18.31 ps (19.74 ps) | (not locked) | 5.111 mW | 16.67 % |
| ss, 80 MHz | no figure | the held calibration deck was mispaired twice | | | |
| ff, 80 MHz | 0 | 10 / 22, 5.47 ps (5.77 ps) | (not locked) | 8.611 mW | 15.38 % |
| ff, 50 MHz | 0 | 17 / 15, 11.52 ps (11.36 ps) | (not locked) | 7.881 mW | 45.45 % |

Plots: docs/plots/lock_transient_tt_50MHz.png, lock_transient_tt_80MHz.png, lock_transient_ss_50MHz.png
and step_response_*.png (this run). At tt 50 MHz the code still drifts by about 0.01 level over
the judged window; at ff 50 MHz the decisions balance but the cycle-to-cycle edge error from the modulator's steps keeps the mean above 10 ps; at ff 80 MHz the run settled with 10 early of 32; at tt 80 and ss 50 MHz the acquisition had not finished: the realignment's
first phase step moves VDDR for some 300 ns, the gear drops to K within it, and K then takes tens
of cycles to bring the code back (docs/runs/loop.md).

## Not in this datasheet yet

The 200-sample mismatch run and the finer ripple sweep (make targets not written); the drawn ring's
extracted figures. Each is on the open list, signoff/pending.
