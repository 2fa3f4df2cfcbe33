# tandemrail MDLL: a digital multiplying delay-locked loop for SKY130

Clocking IP at transistor level on the open SKY130 kit (sky130A). A 50-80 MHz reference, multiplied
by N = 8, gives the 400-640 MHz bit clock of a system on chip's 8:1 serialisers; the reference-rate
clock goes on to the core. The IP runs from a 1.8 V rail (5 % either way) shared with noisy logic,
from -40 to 125 C.

The technique is reference realignment: a four-stage pseudo-differential ring carries a
reference/feedback multiplexer, and once every reference cycle the clean reference edge replaces
the ring's own edge, so the ring's accumulated jitter is cut off every eight output cycles. A
sense-amplifier flip-flop bang-bang detector and a digital integral path steer the ring through a
15-level current DAC, a second-order post filter and a replica-biased regulator that supplies the
ring. ("Clock Multiplication Techniques Using Digital MDLLs", Sections II to IV.)

```
 REF -> [refbuf] -> [dcell copy] x 4 --REFP/REFN--> [mux] -> [dcell] x 4 --FBP/FBN--> back to [mux]
          |  REFCK   (banks, ring loads)               ^ SEL/SELB
          |                 [sel] <- DIV <- [div8] <- ring tap        [bank] on every ring node
          |                   ^ MODE                                        ^ B0..B3
          +--> CK [saff: FBP/FBN against REFP/REFN] ; [saff] resample -> EARLY -> logic (REFCK)
 logic (mdll_ctrl) -> T0..T13 -> [idac] -> [lpf] -> VCTRL -> [ldo] -> VDDR (ring supply, replica)
 [bias] -> NBIAS -> idac, ldo          ring tap -> [outbuf] -> OUT (0.3 pF)     DIV -> DIVOUT (core)
```

## Results

Figures from one run of the CI command, `bash .ci/run` (pytest, then `signoff run` on every
configuration in signoff/), on a clean clone of commit b22fb0f on the 8-core development machine,
2026-12-19, 67 minutes of wall time (295 CPU-minutes). `signoff run signoff/mdll.toml` ended SIGNOFF
FAIL on its spec check: of its 13 failed items, range_low, range_high, band_overlap and
lock_typical were not on that run's open list, which had been written before the run from
development runs; the list holds them now, so the same figures give SIGNOFF OPEN (the whole CI was
not run again after that change). Faults: 3 of 3 caught. make stopped there, before
signoff/xro.toml, which ended SIGNOFF OPEN when run alone on the same clone with the present open
list (its rows are open: the ring is not drawn).

Source of each figure: **schematic** (the transistor netlists of circuits/ with junction areas and
estimated wire loads; no block is drawn or extracted yet), **model** (the phase-domain model of
tandemrail/model.py fed by block measurements on the schematic at the same corner: every jitter
figure from it is an estimate), or **RTL** (the logic in Icarus around the model's plant). "Every
corner" means tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C); the range rows also run
each corner at -40 C and 125 C. Every row not met is on the open list signoff/pending, which says
why.

| Specification row | Limit | Figure (worst, where) | Source | Status |
|---|---|---|---|---|
| range_low, range_high, band_overlap (bench osc) | at most 400 MHz, at least 640 MHz, 20 % | f_low / f_high / least overlap: tt -40 C 305.65 / 896.99 MHz / 81.77 %, tt 125 C 289.89 / 833.45 / 150.10, ss 125 C 245.22 / 768.18 / 108.78, ff -40 C 354.04 / 952.67 / 108.06, ff 125 C 339.63 / 897.08 / 177.41; **no figure** at ss -40 C: its first deck's DC operating point did not converge (ngspice fell back on its transient operating point, which the bench refuses) | schematic | unmet (one point of six) |
| lock_typical (tt, 80 MHz) | locked = 1 | 0: early 25, late 7 in the last 32 cycles, mean edge error 3.45 ps (the 32 before 10.54 ps): the code still falling after the acquisition | schematic | unmet |
| lock (every corner, 50 and 80 MHz) | locked = 1 | tt 50 MHz **1** (7.71 ps, early 19 / late 13); tt 80 MHz 0 (above); ss 50 MHz 0 (early 1 / late 31, 18.31 ps: still climbing); ss 80 MHz no figure (the held calibration deck's select pulses covered a neighbouring ring edge twice, mispaired); ff 80 MHz 0 (early 10 / late 22, 5.47 ps: settled, but under 12 early); ff 50 MHz 0 (early 17 / late 15, but the mean edge error 11.52 ps against 10: the cycle-to-cycle ripple of the modulator's steps) | schematic | unmet |
| ref_spur | at most -35 dBc | -57.51 dBc at tt 50 MHz (printed only for a locked run; no figure elsewhere) | schematic | unmet |
| agreement | at most 20 % | 45.45 % (ff 50 MHz), 27.27 % (tt 50); 7.14 % (tt 80), 16.67 % (ss 50), 15.38 % (ff 80); no figure at ss 80 MHz | schematic, model | unmet |
| power (tt, 80 MHz) | at most 12 mW | 6.954 mW | schematic | **met** |
| detector_offset (30 mismatch samples a corner) | at most 5 ps | worst 3.334 ps (ss), 2.165 (tt), 1.794 (ff) | schematic | **met** |
| random_jitter, 10 kHz-40 MHz | at most 12 ps rms | 5.84 ps (ff 50 MHz); 2.69-4.87 elsewhere | model | **met** |
| supply_jitter, 20 mVpp 100 kHz-50 MHz | at most 25 ps pp | 20.22 ps (ff 50 MHz); 8.32-16.65 elsewhere | model | **met** |
| bandwidth | 0.3-0.9 MHz | 0.400 (ss 80) to 0.749 MHz (ff 50) | model | **met** |
| lock_time | at most 30 us | 30.26 us (ss 50 MHz); 18.16-26.34 elsewhere | model | unmet (one point) |
| logic_bench, logic_cases (bench rtl) | 0 failures, at least 5 cases | 0 failures, 22 cases | RTL | **met** |
| flow_* | period 10 ns, derate 5 %, slack >= 0, 0 violations | not measured: bench flow is not built | | unmet |
| random_jitter_stretch (8 ps, tt) | stretch | 4.87 ps (tt 50 MHz) | model | met (gates nothing) |
| supply_jitter_stretch (12 ps) | stretch | 20.22 ps (ff 50 MHz) | model | missed (gates nothing) |
| reg_dropout, reg_psrr, reg_load_step, reg_soft_start | printed | tt / ss / ff: 35.86 / 32.95 / 52.79 mV; 43.15 / 40.94 / 42.51 dB; 23.03 / 33.01 / 17.05 mV; 4.42 / 5.32 / 3.53 us | schematic | printed (docs/regulator.md) |
| xro: ring_fast, ring_slow | 640 / 400 MHz, drawn ring | not measured: the ring is not drawn yet | | unmet |

Planted faults listed in signoff/mdll.toml, each a patch applied to a copy: the band search's
comparison reversed (row logic_bench), one crossing comparator's mirror narrowed (row
detector_offset), the post filter's second capacitor returned to VDD (row supply_jitter). In the run above all three were caught.

Plots: docs/plots/tuning_six_points.png (tuning curves, development runs of bench osc, docs/runs/osc.md),
docs/plots/phase_noise_tt_80MHz.png and phase_noise_tt_50MHz.png (phase noise by source, model),
docs/plots/psrr_corners.png (PSRR of the regulator of commit 7199ea8, before its rework:
the present regulator's figures are in docs/regulator.md), docs/plots/lock_transient_tt_50MHz.png, lock_transient_tt_80MHz.png,
lock_transient_ss_50MHz.png and step_response_*.png (the closed loop on transistors of the CI run
above, the step response against the model). Records of every attempt: docs/runs/; design
failures: docs/failures/; the logic: docs/logic.md; the model: docs/model.md; the regulator's
datasheet section: docs/regulator.md; the datasheet: docs/datasheet.md.

## Two commands

On a fresh machine with the sky130A kit under `$PDK_ROOT`, ngspice, Icarus Verilog and the
`signoff` command (see below):

    make setup typical     # main job: every bench at the typical corner (range at -40 and 125 C,
                           # detector, regulator, model at 80 MHz, logic, closed loop at 640 MHz
                           # out), each printing its figures into build/typical/
    bash .ci/run           # the tests: installs what is used, then `make test` (pytest, then
                           # `signoff run` whole on every configuration in signoff/)

`make test` is the test command that CI runs. The run above took 67 minutes (4044 s) on 8 cores,
over the 30 minutes that CI aims at; its runs, one core each, add up to 295 CPU-minutes (bench loop
170 of simulation wall time, of which the two ff runs at -40 C took 48 and 37 minutes; osc 74), so on two
cores it would take about two and a half hours, over CI's 120 minutes. It was not timed on two
cores (the open list's item ci-time-2-cores).

## Sign-off

The project needs the `signoff` command, the tested sign-off tool installed on the design machines
(`signoff help`). `signoff run signoff/mdll.toml` runs the project's benches at the specification's
corners and holds every figure to the locked limits in signoff/mdll.limits.toml. Its last line is
the verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed
is on the open list signoff/pending, which CI prints; that list holds every row not yet met and
every part of the specification not yet built.

## Layout of the repository

| Path | What |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block: twelve leaves and the parents xro, bbpd, mdll |
| rtl/ | synthesisable SystemVerilog: the controller mdll_ctrl (seq, fcount, bandsearch, gaintrim, udiv, lockdet, regs, acc, dsm2, therm; constants in mdll_pkg) and the digital filter dfilt that the transistor loop runs in d_cosim |
| benches/ | the sign-off benches, one a file: osc, detector, reg, model, rtl, loop (signoff/mdll.toml runs them) |
| benches/blocks/, benches/dev/ | the d_cosim smoke deck that a test runs; the loop's development deck |
| tandemrail/ | Python: deck pieces shared by every bench (deck.py), each bench's decks and figures (osc, detbench, regbench, blockmeas, loopbench, refpath), the phase-domain model (model.py), jitter integration and step response (jitter.py), measurement (measure.py), raw files, d_cosim glue, sizing sweeps, plots |
| tables/ | gm/ID and delay tables, generated by `make tables` (tandemrail/sizing.py) |
| tests/ | pytest cases; tests/rtl_bench/ the logic's cocotb cases; tests/faults/ the planted faults; tests/cases/ the project's own test inputs |
| signoff/ | the sign-off configurations (mdll, xro), the locked limits and the open list |
| docs/ | architecture, datasheet, regulator section, logic, model, plots, run records (runs/), design failures (failures/) |

## Packages

Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb (requirements.txt; `make setup`); gdstk for
the layout script to come. ngspice 45 with the XSPICE code models and d_cosim, Icarus Verilog 13
(d_cosim and cocotb), and the `signoff` command.
