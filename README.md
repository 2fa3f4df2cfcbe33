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
configuration in signoff/), on a clean clone of commit 33d5e80 on the 8-core development machine,
2026-12-19, 62 minutes: `signoff run signoff/mdll.toml` ended SIGNOFF FAIL on its faults check alone
(every failed spec row was on the open list, so spec was OPEN; two planted faults guard rows that
are not met yet, which signoff cannot judge, and were not on the open list). They are on it now
(mdll:faults:...), so that the same figures give SIGNOFF OPEN; the whole CI was not run again after
that change and the time bounds below. make stopped before signoff/xro.toml, which ends SIGNOFF
OPEN when run alone (its rows are open: the ring is not drawn).

Source of each figure: **schematic** (the transistor netlists of circuits/
with junction areas and estimated wire loads; no block is drawn or extracted yet), **model** (the
phase-domain model of tandemrail/model.py fed by block measurements on the schematic at the same
corner: every jitter figure from it is an estimate), or **RTL** (the logic in Icarus around the
model's plant). "Every corner" means tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C);
the range rows also run each corner at -40 C and 125 C. Every row not met is on the open list
signoff/pending, which says why.

| Specification row | Limit | Figure (worst, where) | Source | Status |
|---|---|---|---|---|
| range_low, range_high, band_overlap (bench osc) | at most 400 MHz, at least 640 MHz, 20 % | tt -40 / tt 125 / ss 125 / ff 125 C: f_low 326.5 / 320.3 / 265.6 / 382.8 MHz, f_high 890.9 / 897.3 / 829.9 / 971.2 MHz, least overlap 58.7 / 87.2 / 58.4 / 98.5 %; **no figure** at ff -40 C (band 0 did not settle after the ring's start) and ss -40 C (the start deck ran past the 25-minute bound of that run) | schematic | unmet (two points of six) |
| lock_typical, lock (bench loop) | locked = 1 | no figure: the calibration's static decks do not settle within 378 ns on the present regulator (tt 80 MHz: 667.8 then 670.3 MHz), so the loop is not closed; ff: the band scan ran past the 45-minute bound of that run; ss 80 MHz stopped on a doubled edge | schematic | unmet |
| ref_spur | at most -35 dBc | no figure (printed only when locked) | schematic | unmet |
| agreement | at most 20 % | no figure on the present blocks | schematic, model | unmet |
| power | at most 12 mW | no figure on the present blocks (3.58-3.93 mW before the detector's redesign, which adds about 4.6 mW) | schematic | unmet |
| detector_offset (30 mismatch samples a corner) | at most 5 ps | 3 of 90 samples outside: worst 7.90 ps (ss), 5.40 (tt), 4.07 (ff); sigma 1.32 / 1.86 / 1.03 ps | schematic | unmet |
| random_jitter, 10 kHz-40 MHz | at most 12 ps rms | 6.96 ps (tt 50 MHz); 2.69-6.76 elsewhere | model | **met** |
| supply_jitter, 20 mVpp 100 kHz-50 MHz | at most 25 ps pp | 29.8 ps (tt 50 MHz); 11.9-23.5 elsewhere | model | unmet |
| bandwidth | 0.3-0.9 MHz | 0.037 (tt 50) to 0.098 MHz (tt 80) | model | unmet |
| lock_time | at most 30 us | 28.3 us (tt 50 MHz); 16.8-28.2 elsewhere | model | **met** |
| logic_bench, logic_cases (bench rtl) | 0 failures, at least 5 cases | 0 failures, at least 5 cases (the CI run met both rows; `signoff sim` of bench rtl printed cases = 20, failures = 0) | RTL | **met** |
| flow_* | period 10 ns, derate 5 %, slack >= 0, 0 violations | not measured: bench flow is not built | | unmet |
| random_jitter_stretch (8 ps, tt) | stretch | 6.96 ps (tt 50 MHz) | model | met (gates nothing) |
| supply_jitter_stretch (12 ps) | stretch | 29.8 ps (tt 50 MHz) | model | missed (gates nothing) |
| reg_dropout, reg_psrr, reg_load_step, reg_soft_start | printed | tt / ss / ff: 54.3 / 45.9 / 86.6 mV; 37.8 / 37.1 / 38.7 dB; 96.6 / 135.8 / 68.9 mV; 4.49 / 5.40 / 3.58 us | schematic | printed (docs/regulator.md) |
| xro: ring_fast, ring_slow | 640 / 400 MHz, drawn ring | not measured: the ring is not drawn yet | | unmet |

Planted faults listed in signoff/mdll.toml, each a patch applied to a copy: the band search's
comparison reversed (row logic_bench), one crossing comparator's mirror a third narrower (row
detector_offset), the post filter's second capacitor returned to VDD (row supply_jitter: 11.9 ps
clean against 142.7 ps patched at tt 80 MHz in a development run). Their outcome in the run
above: the logic fault was caught; the other two could not be judged, because their rows fail
without them (on copies of the tree each moved its row clearly: docs/runs/detector.md, and
11.9 -> 142.7 ps above).

Plots: docs/plots/tuning_six_points.png (tuning curves, development runs of bench osc),
docs/plots/phase_noise_tt_80MHz.png (phase noise by source, model), docs/plots/psrr_corners.png
(regulator PSRR), docs/plots/lock_transient_tt_80MHz.png (the earlier closed loop of commit 4872597,
on blocks since redesigned). Records of every attempt: docs/runs/; design failures:
docs/failures/; the logic: docs/logic.md; the model: docs/model.md; the regulator's datasheet
section: docs/regulator.md; the datasheet: docs/datasheet.md.

## Two commands

On a fresh machine with the sky130A kit under `$PDK_ROOT`, ngspice, Icarus Verilog and the
`signoff` command (see below):

    make setup typical     # main job: every bench at the typical corner (range at -40 and 125 C,
                           # detector, regulator, model at 80 MHz, logic, closed loop at 640 MHz
                           # out), each printing its figures into build/typical/
    bash .ci/run           # the tests: installs what is used, then `make test` (pytest, then
                           # `signoff run` whole on every configuration in signoff/)

`make test` is the test command that CI runs. The run above took 62 minutes (3717 s) on 8 cores,
over the 30 minutes that CI aims at. It was not timed on two cores: its runs, one core each, add
up to about 235 CPU-minutes (bench loop about 120, of which the two ff runs that ran into the
45-minute bound 90; osc 61; faults 23; detector 18; model 8; reg 4), so on two cores it would
take about two hours. The bounds are now osc 20 and loop 25 minutes (both only cut runs that were
stuck), which brings the sum to about 185 CPU-minutes, near 95 minutes on two cores: still too
long for comfort (the open list's item ci-time-2-cores).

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
