# tandemrail MDLL clock multiplier: datasheet

SKY130 (sky130A), 1.8 V rail (5 % either way), -40 to 125 C; 50-80 MHz reference, N = 8, 400-640 MHz
bit clock into 0.3 pF; reference-rate clock DIVOUT to the core. Architecture: docs/architecture.md.

Every figure names its source and the run that made it. **Schematic**: the transistor netlists of
circuits/ with junction areas and the estimated wire loads of docs/architecture.md. **Model**: the
phase-domain model (tandemrail/model.py, docs/model.md) fed by block measurements on the schematic
at the same corner; its jitter figures are estimates (ngspice's devices are silent in transient).
**RTL**: the logic in Icarus. **Extracted layout**: the drawn ring xro (layout/xro.py), Magic's
capacitance-only extraction; only the section "Drawn ring" comes from it (the other benches still
simulate the schematic, with estimated wire loads where the layout now has its own).

"The CI run" below is `bash .ci/run` on a clean clone of commit ef1a163 (2026-12-21, the 8-core
development machine, nothing else running; README, 'Results'), unless a section names another run.
Its figures for bench osc, detector and reg equal those of the CI command's run of 76aed7b, which
some sections below still cite, to the digit.

## Tuning range (bench osc, schematic)

Every band 0..15 at DAC levels 2, 7 and 12, realignment off, through bias, idac, lpf, ldo and xro as
in the loop. Corner = process and supply of tt (1.8 V), ss (1.71 V), ff (1.89 V). Figures: the CI
command's run of 76aed7b (the development runs of docs/runs/osc.md runs 50-62 gave the same to
the digit).

| Point | Slowest band at level 2 | Fastest band at level 12 | Least overlap of adjacent bands |
|---|---|---|---|
| tt, -40 C | 307.99 MHz | 910.48 MHz | 87.24 % |
| tt, 125 C | 294.13 MHz | 847.63 MHz | 148.76 % |
| ss, -40 C | 262.94 MHz | 855.76 MHz | 54.71 % |
| ss, 125 C | 247.93 MHz | 779.38 MHz | 102.82 % |
| ff, -40 C | 358.05 MHz | 963.48 MHz | 105.09 % |
| ff, 125 C | 345.91 MHz | 915.03 MHz | 176.14 % |

Every point meets all three rows; the least margins are f_low at ff -40 C (358.05 MHz against at most
400, 10 %) and the overlap at ss -40 C (54.71 % against 20). Level 12 reads 0.13 to 0.34 % lower
than the bench of before (one chain of decks) gave: the band bank's nodes behind open switches
float and keep the history of the decks before (docs/runs/osc.md; signoff/pending,
design-bank-floating-plates). The bench starts the ring from its
symmetric operating point found from a known state of the logic's latches (docs/failures/75). The
tuning curves of the development runs of docs/runs/osc.md are docs/plots/tuning_six_points.png.
VCTRL is about two gate voltages of an nfet_01v8_lvt
(circuits/lpf.spice), so it falls with temperature and follows process as the ring needs; the DAC
step is about 5.7-9.0 mV a level, 1.0-1.75 % of frequency in the loop's calibrations.

## Detector (bench detector, schematic, the CI command's run of 76aed7b)

The first flip-flop compares the ring pair with the reference pair at the multiplexer input
through two tail-fed crossing comparators (circuits/saff.spice); band 7, VDDR at the tuning path's
DC level of DAC level 7 (1.11 to 1.17 V over the corners, held by a bench source); 30 mismatch
samples a corner, untrimmed; the threshold bracketed to 0.25 ps.

| Corner | Offset, magnitude, worst of 30 | Mean and sigma of the signed threshold | Samples above 5 ps |
|---|---|---|---|
| tt | 2.295 ps | -0.085 ps, 1.028 ps | 0 of 30 |
| ss | 3.388 ps | +0.279 ps, 1.521 ps | 0 of 30 |
| ff | 1.892 ps | -0.320 ps, 0.766 ps | 0 of 30 |

Without mismatch the threshold stays within 2 ps of its band-7, 1.2 V value at 1.2 and 1.35 V
except at ss -40 C band 15 (3.1 to 4.2 ps off); at VDDR 1.0 V it moves by up to 4.72 ps; the tails
run in triode at -40 C; kickback on a static pair 0.87 / 1.01 mV at tt (development runs,
docs/runs/detector.md). bbpd draws about 1.24 mA (2.2 mW) at tt.

## Regulator

The regulator's own section (dropout, PSRR curve, load step, soft start, recovery at every corner
and both temperature ends) is docs/regulator.md. Bench reg, schematic, the CI run: the regulator
with its VCTRL from the tuning path (idac at the DAC level nearest the ring's 640 MHz point, lpf,
fdac at the fine path's zero), its load the ring's stand-in; so the dropout is the tuning path's
(idac's cells run out of headroom first), and the PSRR the rail's path through idac, lpf and the
regulator together:

| Corner | Dropout | Least PSRR, 100 kHz-50 MHz | Load step 400 <-> 640 MHz ring | Soft start, EN to 90 % |
|---|---|---|---|---|
| tt 27 C | 261.96 mV | 38.19 dB | 23.011 mV | 4.683 us |
| ss 125 C | 256.98 mV | 36.14 dB | 33.541 mV | 5.729 us |
| ff -40 C | 315.12 mV | 38.82 dB | 16.986 mV | 3.700 us |

The regulator alone (VCTRL from a bench source, `signoff sim signoff/mdll.toml reg` on a4a9693):
dropout 38.66 / 34.38 / 55.78 mV, least PSRR 42.96 / 40.69 / 42.69 dB at tt / ss / ff.

![PSRR of the tuning path, tt, ss and ff (bench reg, schematic, the CI command's run of 9f5f376)](plots/psrr_tuning_path.png)

## Jitter, bandwidth and lock time (bench model: model estimates, the CI run)

| Corner, fref | Random jitter, 10 kHz-40 MHz | Supply-induced jitter, 20 mVpp | Tracking bandwidth | Lock from reset |
|---|---|---|---|---|
| tt, 80 MHz | 2.36 ps rms | 7.10 ps pp | 0.483 MHz | 15.78 us |
| tt, 50 MHz | 4.06 ps rms | 11.30 ps pp | 0.644 MHz | 24.06 us |
| ss, 80 MHz | 2.21 ps rms | 5.32 ps pp | 0.361 MHz | 16.16 us |
| ss, 50 MHz | 3.78 ps rms | 5.58 ps pp | 0.509 MHz | 25.24 us |
| ff, 80 MHz | 2.60 ps rms | 9.50 ps pp | 0.582 MHz | 15.18 us |
| ff, 50 MHz | 4.79 ps rms | 12.48 ps pp | 0.740 MHz | 23.90 us |

The random jitter uses the realigned transfer in its discrete form over the eight edges of a
reference cycle (docs/model.md section 1; 10 to 12 % under equation (1)'s limit form,
docs/failures/105); the fine code one edge later and the fields 2 / 1 / 144 below 65 MHz
(docs/logic.md 'Fine path') moved the bandwidth and the supply figure at 50 MHz.

Lock time counts from reset release: bias 32 reference cycles, the regulator's soft start 512
(6.4 us at 80 MHz, 1.2 times the regulator's 5.32 us at ss), the band search (32-cycle windows),
the gain trim with its preset through the tuning path's measured shape, 16 blanked cycles after
the accumulator's load, then acquisition and the lock detector's window (docs/logic.md; at ss 50
MHz 24.62 us, 1231 reference cycles).

The supply figure holds the tuning path's transfer with its phase and the output buffer's and the
reference path's delay slopes (docs/model.md, section 4). Phase noise by source:
docs/plots/phase_noise_tt_80MHz.png and phase_noise_tt_50MHz.png (bench model of the CI run).

At 20 ripple frequencies a decade (`make ripple` on a clean clone of 5ce7cf2, docs/runs/ripple.md;
the same model from each point's measured inputs, on the logic before the fine code moved; not
run again) the worst is 12.158 ps pp at ff 50 MHz, 2.24
MHz, and no point reads more than 0.034 ps above the table's 8-a-decade sweep:

![Supply ripple against its frequency, six points (model, schematic transfers)](plots/supply_ripple.png)

## Logic (bench rtl, RTL around the model's plant)

The CI run met both of the logic's rows: 34 cases, 0 failures: lock at 50, 65 and 80 MHz from reset,
references out of range raising cal_fail, a reference step with loss of lock, the registers, the
gain trim's rule at both rates, a reset test with every output known. States, timing and the
register map: docs/logic.md.

## Closed loop on transistors (bench loop, schematic, the CI run)

Calibration by simulation at the corner (band scan from a known operating point beside the tuning
path's DC table, then the band and slope decks side by side, the gain trim's K, an alignment deck),
the acquisition sized from the phase-domain model over 29 seeded starts, then the closed loop with
mdll_ctrl itself in d_cosim (start-up bypass, 16 blanked cycles, acquisition gear, accumulator,
modulator, fine path, lock watch), 2 + acquisition + 64 + 30 + 2 reference cycles with a 0.1 %
reference step after the lock window (docs/runs/loop.md runs 115-120). Agreement: the model from
the run's own state at the calibration's open-loop gain and the DC table at the lock level, its
tuning path fitted with the ring's own stand-in (docs/model.md section 8).

| Corner, fref | Run | Locked | Last 32 cycles: early / late, mean edge error (32 before) | Spur at fout +- fref | Power | Agreement (0.9 / 1.1 x gain) |
|---|---|---|---|---|---|---|
| tt, 80 MHz | 115 | 1 | 20 / 12, 1.71 ps (2.46 ps) | -45.45 dBc | 7.220 mW | 0.00 % |
| tt, 50 MHz | 118 | **0** | the select check stopped the run (docs/failures/106) | - | - | - |
| ss, 80 MHz | 116 | 1 | 17 / 15, 1.81 ps (1.73 ps) | -47.31 dBc | 6.052 mW | 0.00 % |
| ss, 50 MHz | 117 | 1 | 18 / 14, 2.91 ps (3.55 ps) | -49.81 dBc | 5.370 mW | 0.00 % |
| ff, 80 MHz | 119 | 1 | 15 / 17, 2.02 ps (1.90 ps) | -46.44 dBc | 8.883 mW | **27.78 %** (27.78 / 27.78) |
| ff, 50 MHz | 120 | stopped at the bench's 80-minute bound | - | - | - | - |

The development runs 100-105 of docs/runs/loop.md (the bench of before, with its held deck, on the
logic before its fixes) locked at all six points; run 107 of this bench (before the logic's
changes) locked at ff 50 MHz: 16 / 16, 5.73 ps, -45.37 dBc, 8.013 mW, 12.50 %.

Power counts the 1.8 V rail over the lock window; the row power holds tt 80 MHz (limit 12 mW).
On the select window of before (runs 62-65, 91-96) the spur at ss 80 MHz missed at -25.22 dBc
(the window closed after the ring's next edge, docs/failures/87); the window of d1bdcc5 put every
point at -44.53 dBc or better in runs 100-105, at the cost of 5 to 24 dB at tt 80, ss 50 and ff 80 MHz (the
window's opening kicks the mux output: at tt 80 MHz the cycle after each injection ends 10.6 ps
early) and 0.17 to 0.31 mW. Plots: docs/plots/lock_transient_*.png and step_response_*.png
of the CI run at tt 80, ss 80, ss 50 and ff 80 MHz (runs 115, 116, 117, 119).

## Fine path (fdac and rtl/fine.sv)

The logic drives a 7-bit fine current DAC (circuits/fdac.spice) with the modulator's input less a
two-section model of the slow path (docs/logic.md "Fine path"); its current is sunk from the
regulator's feedback node, so it reaches VDDR in some 20-30 ns where the DAC level takes 150-290 ns.
Development decks of fdac with the regulator and bench reg's ring equivalent at 640 MHz
(schematic; build/dev/fdac, not committed), at tt 27 C and at tt, ss, ff each at -40 C and 125 C:

| Point | VDDR a code step | -3 dB, a current into FB (fdac in) | 63 -> 64 carry, LSB ns | fdac's VDD current |
|---|---|---|---|---|
| tt 27 C | 14.99 uV | 9.50 MHz | +1.5 | 6.95 uA |
| tt -40 C | 12.08 uV | 9.67 MHz | +18.0 | 5.69 uA |
| tt 125 C | 19.57 uV | 8.67 MHz | -5.1 | 9.00 uA |
| ss -40 C | 11.41 uV | 8.14 MHz | +77.7 | 4.76 uA |
| ss 125 C | 18.45 uV | 7.33 MHz | +37.2 | 7.34 uA |
| ff -40 C | 12.99 uV | 11.92 MHz | -7.0 | 7.11 uA |
| ff 125 C | 21.15 uV | 10.78 MHz | -24.7 | 12.65 uA |

Monotonic at every point (nominal devices; no mismatch run). The step a code follows the slow
path's mV a level over temperature (the fine path's match rho 0.98-1.12 at tt, ss and ff 80 MHz
in bench model's block measurements, docs/runs/model.md run 19). With fdac the regulator's least
PSRR is 0.2-0.4 dB lower and its dropout 1.5-2.5 mV larger (bench reg, docs/regulator.md). The
register FINE is programmed for the reference: 3 / 3 / 120 (reset) from 65 MHz, 2 / 2 / 144 below.

## Drawn ring (bench ring, extracted layout)

xro drawn by layout/xro.py as 9e38a91 (233.2 x 126.5 um; every stage a tile with its halves
mirrored, the stages abutted in one row so that a stage's output line is the next one's input;
24.0 to 35.9 fF of extracted wiring a ring node; Magic drc(full) 0, the kit's KLayout deck 0, LVS
match; docs/layout.md), alone on its capacitance-only extraction with the MDLL's loads (outbuf,
bbpd, the DIV buffer), MODE = 0, VDDR held by a bench source. Rows ring_fast (band 0, 1.35 V, at
least 640 MHz) and ring_slow (band 15, 1.0 V, at most 400 MHz); the ratio is the extracted
frequency over the bare schematic's (circuits/ without the estimated wire loads,
docs/runs/ring.md). Figures: the CI command's run of 76aed7b (signoff/xro.toml SIGNOFF PASS), the
same to the digit as `signoff run signoff/xro.toml` of 9e38a91.

| Point | Band 0, 1.35 V | Ratio | Band 15, 1.0 V | Ratio |
|---|---|---|---|---|
| tt, -40 C | 913.21 MHz | 0.699 | 94.84 MHz | 0.859 |
| tt, 125 C | 1036.54 MHz | 0.721 | 262.70 MHz | 0.869 |
| ss, -40 C | 711.68 MHz | 0.697 | 45.39 MHz | 0.871 |
| ss, 125 C | 859.22 MHz | 0.719 | 186.06 MHz | 0.884 |
| ff, -40 C | 1117.06 MHz | 0.700 | 173.07 MHz | 0.844 |
| ff, 125 C | 1213.23 MHz | 0.722 | 355.80 MHz | 0.856 |

Both rows are met at every point: band 0 is 11 % over 640 MHz at ss -40 C, band 15 11 % under 400
MHz at ff 125 C. The drawn cell fails in the system: div8 does not divide by 8 at the top of the
range and sel makes no select pulse, so the loop does not lock on it; with the tuning path's VDDR,
band 0 at level 12 stays under 640 MHz at ss 125 C. The floorplan before (eb480fa, 54 to 90 fF of
wiring a node) read 0.430 to 0.461 of the bare schematic in band 0 and missed ring_fast at three
points (docs/failures/94, 95). The multiplexer's two inputs are not yet drawn alike (FBP / FBN
about 11 fF over REFP / REFN; signoff/pending, layout-xro). The system rows above (range, detector,
jitter, loop) are still the schematic's: the extracted ring is not yet put back into benches osc,
detector, model and loop.

## Not in this datasheet yet

The 200-sample mismatch run (`make mismatch`, not yet recorded); the system rows on the extracted
ring. Each is on the open list, signoff/pending.
