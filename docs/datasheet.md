# tandemrail MDLL clock multiplier: datasheet

SKY130 (sky130A), 1.8 V rail (5 % either way), -40 to 125 C; 50-80 MHz reference, N = 8, 400-640 MHz
bit clock into 0.3 pF; reference-rate clock DIVOUT to the core. Architecture: docs/architecture.md.

Every figure names its source and the run that made it. **Schematic**: the transistor netlists of
circuits/ with junction areas and the estimated wire loads of docs/architecture.md. **Model**: the
phase-domain model (tandemrail/model.py, docs/model.md) fed by block measurements on the schematic
at the same corner; its jitter figures are estimates (ngspice's devices are silent in transient).
**RTL**: the logic in Icarus. Nothing here comes from an extracted layout: the ring is not drawn yet.

"The CI run" below is `bash .ci/run` on a clean clone of commit 33d5e80 (2026-12-19, 8 cores);
the specification table with every row's status is the README's (Results), from the same run.

## Tuning range (bench osc, schematic, the CI run)

Every band 0..15 at DAC levels 2, 7 and 12, realignment off, through bias, idac, lpf, ldo and xro as
in the loop. Corner = process and supply of tt (1.8 V), ss (1.71 V), ff (1.89 V).

| Point | Slowest band at level 2 | Fastest band at level 12 | Least overlap of adjacent bands |
|---|---|---|---|
| tt, -40 C | 326.5 MHz | 890.9 MHz | 58.7 % |
| tt, 125 C | 320.3 MHz | 897.3 MHz | 87.2 % |
| ss, 125 C | 265.6 MHz | 829.9 MHz | 58.4 % |
| ff, 125 C | 382.8 MHz | 971.2 MHz | 98.5 % |
| ss, -40 C | no figure: the start deck ran past the bench's 25-minute bound | | |
| ff, -40 C | no figure: band 0 at level 2 did not settle after the ring's start | | |

Development runs of the same bench (docs/runs/osc.md) gave at tt 27 C 322 / 904 MHz / 69 % and at
ss -40 C 254 / 809 MHz / 29 % on the circuits of commit 005a617; the tuning curves of those runs
are docs/plots/tuning_six_points.png. VCTRL is about two gate voltages of an nfet_01v8_lvt
(circuits/lpf.spice), so it falls about 0.9 mV/K and follows process as the ring needs; the DAC
step is 4.9-7.9 mV a level, about 1.2-1.9 % of frequency.

## Detector (bench detector, schematic, the CI run)

The first flip-flop compares the ring pair with the reference pair at the multiplexer input
(circuits/saff.spice); band 7, VDDR 1.2 V; 30 mismatch samples a corner, untrimmed.

| Corner | Offset, magnitude, least to most | Sigma | Samples above 5 ps |
|---|---|---|---|
| tt | 0.07-5.40 ps | 1.32 ps | 1 of 30 |
| ss | 0.12-7.90 ps | 1.86 ps | 2 of 30 |
| ff | 0.04-4.07 ps | 1.03 ps | 0 of 30 |

Without mismatch the threshold is +0.10 / -1.11 / +0.24 ps (tt / ss / ff, docs/runs/detector.md).
The detector draws about 4.6 mW at tt (its crossing comparators' static current).

## Regulator

The regulator's own section (dropout, PSRR curve, load step, soft start at every corner and both
temperature ends) is docs/regulator.md. The CI run's bench reg, schematic:

| Corner | Dropout | Least PSRR, 100 kHz-50 MHz | Load step 400 <-> 640 MHz ring | Soft start, EN to 90 % |
|---|---|---|---|---|
| tt 27 C | 54.3 mV | 37.8 dB | 96.6 mV | 4.49 us |
| ss 125 C | 45.9 mV | 37.1 dB | 135.8 mV | 5.40 us |
| ff -40 C | 86.6 mV | 38.7 dB | 68.9 mV | 3.58 us |

## Jitter, bandwidth and lock time (bench model: model estimates, the CI run)

| Corner, fref | Random jitter, 10 kHz-40 MHz | Supply-induced jitter, 20 mVpp | Tracking bandwidth | Lock from reset |
|---|---|---|---|---|
| tt, 80 MHz | 2.87 ps rms | 11.9 ps pp | 0.098 MHz | 16.8 us |
| tt, 50 MHz | 6.96 ps rms | 29.8 ps pp | 0.037 MHz | 28.3 us |
| ss, 80 MHz | 2.69 ps rms | 12.4 ps pp | 0.091 MHz | 19.1 us |
| ss, 50 MHz | 4.93 ps rms | 22.4 ps pp | 0.047 MHz | 28.2 us |
| ff, 80 MHz | 3.14 ps rms | 12.6 ps pp | 0.087 MHz | 19.0 us |
| ff, 50 MHz | 6.76 ps rms | 23.5 ps pp | 0.042 MHz | 25.2 us |

Phase noise by source at tt 80 MHz: docs/plots/phase_noise_tt_80MHz.png (a development run of the
model, docs/runs/model.md). The tuning path's device noise is the largest source; the realigned
ring contributes 0.3-0.5 ps.

## Logic (bench rtl, RTL around the model's plant)

The CI run met both of the logic's rows; `signoff sim signoff/mdll.toml rtl` printed 20 cases and
0 failures: lock at 50, 65 and 80 MHz from reset, references out of range raising
cal_fail, a reference step with loss of lock, the registers, a reset test with every output known.
States, timing and the register map: docs/logic.md.

## Closed loop on transistors (bench loop)

Not locked at any corner on the present blocks: in the CI run the calibration's static decks did
not settle within 378 ns (the regulator recovers from a change of the ring's current over about
0.6 us, docs/failures/14), so the loop was not closed; power, spur and the model agreement have no
figure there. On the blocks of commit 9255eda (before the regulator and reference-path
redesigns), a development run at tt 80 MHz came within reach of the locked row (22 early, 10 late,
mean edge error 2.93 ps, the code still slewing), 3.586 mW, agreement 7.14 % (docs/runs/loop.md);
docs/plots/lock_transient_tt_80MHz.png is the closed loop of commit 4872597, on blocks since
redesigned.

## Not in this datasheet yet

The closed loop's lock, spur, power and step response on the present blocks; the 200-sample
mismatch run and the finer ripple sweep (make targets not written); the drawn ring's extracted
figures. Each is on the open list, signoff/pending.
