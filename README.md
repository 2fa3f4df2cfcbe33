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
ring. ("Clock Multiplication Techniques Using Digital MDLLs", Sections II to IV.) The post filter
and the regulator's reference filter take 150-290 ns to carry a DAC step to the ring; a fast fine
path beside them, a 7-bit fine current DAC (fdac) into the regulator's feedback node driven by the
integral code less a model of the slow path's response, carries the transient in some 25 ns, so
that the integral loop sees a nearly delay-free tuning path while the modulator's shaped error
still goes through the slow filter.

```
 REF -> [refbuf] -> [dcell copy] x 4 --REFP/REFN--> [mux] -> [dcell] x 4 --FBP/FBN--> back to [mux]
          |  REFCK   (banks, ring loads)               ^ SEL/SELB
          |                 [sel] <- DIV <- [div8] <- ring tap        [bank] on every ring node
          |                   ^ MODE                                        ^ B0..B3
          +--> CK [saff: FBP/FBN against REFP/REFN] ; [saff] resample -> EARLY -> logic (REFCK)
 logic (mdll_ctrl) -> T0..T13 -> [idac] -> [lpf] -> VCTRL -> [ldo] -> VDDR (ring supply, replica)
 logic (mdll_ctrl) -> F0..F6 -> [fdac] -> the ldo's feedback node FB (the fine path)
 [bias] -> NBIAS -> idac, ldo, fdac    ring tap -> [outbuf] -> OUT (0.3 pF)     DIV -> DIVOUT (core)
```

## Results

**The present design** (the idac's dump on a node of its own, the fine path fdac with rtl/fine.sv,
mdll_ctrl itself in the transistor loop, re-acquisition from the present code on a run of equal
decisions, bench osc with its tuning path preset from a DC table). The CI command's run on a clean clone of commit
d510f8d (2026-12-20, from 14:55, the 8-core development machine carrying 8 to 16 other
simulations) ended **SIGNOFF FAIL** on errors, not on a missed row: every bench loop run stopped at
its first deck on an import that bench osc's rework had removed (mended in 151f1be, with a test),
and bench osc's three -40 C points passed their 70-minute bound under that load (their development
and `signoff sim` runs of the same bench take 19 to 33 minutes of CPU). signoff reports a run that
gave no value as an error, which the open list does not cover, so the CI command cannot pass until
every loop run ends inside its bound: today a loop run takes 45 to 130 minutes of CPU
(signoff/pending, ci-time-2-cores).

The closed loop on transistors locked at all six points in development runs of this
design (`signoff sim` of a copy of signoff/mdll.toml whose loop bound is 200 minutes, on the 8-core
development machine with 8 to 16 simulations on it; docs/runs/loop.md runs 62-65 and 91-95; the logic
of all but runs 63 and 65 recalibrated on a run of 32 equal decisions, which the present logic does not,
and acts the same up to the reference step):

| point | band, level, K | locked (early / late of the last 32, mean edge error, the 32 before) | spur_dbc | power_mw | CPU | run |
|---|---|---|---|---|---|---|
| tt 80 MHz | 3, 5.413, 15 | 1 (16 / 16, 1.73 ps, 1.87 ps) | -63.31 | 6.925 | 61.0 min | 91 |
| tt 80 MHz | 3, 5.356, 15 | 1 (14 / 18, 1.65 ps, 1.61 ps) | -66.35 | 6.934 | 51.7 min | 62 |
| tt 80 MHz | 3, 5.357, 15 | 1 (20 / 12, 1.46 ps, 1.44 ps) | -57.69 | 6.924 | 56.3 min | 64 |
| tt 80 MHz | 3, 5.355, 15 | 1 (19 / 13, 1.59 ps, 2.45 ps) | -68.90 | 6.926 | 59.0 min | 65 |
| tt 50 MHz | 11, 5.985, 31 | 1 (17 / 15, 3.40 ps, 3.79 ps) | -52.70 | 6.235 | 65.3 min | 94 |
| ss 80 MHz | 1, 5.619, 9 | 1 (16 / 16, 2.66 ps, 3.05 ps) | **-25.22** | 5.791 | 45.2 min | 92 |
| ss 50 MHz | 8, 8.176, 30 | 1 (16 / 16, 2.96 ps, 3.95 ps) | -55.30 | 5.206 | 53.6 min | 93 |
| ff 80 MHz | 5, 6.640, 20 | 1 (18 / 14, 1.71 ps, 1.84 ps) | -51.74 | 8.565 | 99.3 min | 95 |
| ff 50 MHz | 15, 7.038, 49 | 1 (16 / 16, 6.11 ps, 7.22 ps) | -56.46 | 7.818 | 129.7 min | 63 |

The rows lock_typical, lock, ref_spur, power and agreement stay open (signoff/pending): these are
development runs, not the CI command's (a loop run does not end inside the bench's 45-minute
bound); and at ss 80 MHz the spur misses its -35 dBc (at ss 125 C the select window closes after
the ring's next edge and the period after each injection is 92 ps long, docs/failures/87; a
staged change gave -49.59 dBc, docs/runs/loop.md run 97). The agreement figure of the present
bench (the model started from the run's own state, tandemrail/agree.py) read 0.00 % at tt 80 MHz (run 65)
and 22.22 % at ff 50 MHz (run 63), the two locked runs of the present logic (the limit 20 %; at ff
50 MHz 30.00 and 25.00 % at 0.9 and 1.1 times the ring's gain); applied afterwards to run 91's trace it read 0.00 % (docs/model.md
section 8).

What the CI command's run of d510f8d measured:

| Specification row | Limit | Figure (the CI command's run of d510f8d unless named) | Source | Status |
|---|---|---|---|---|
| range_low, range_high, band_overlap | at most 400 MHz, at least 640 MHz, 20 % | tt 125 C 294.44 / 848.15 MHz / 148.96 %, ss 125 C 248.36 / 779.56 / 103.69, ff 125 C 346.29 / 916.26 / 174.89; the -40 C points ran past the bound in that run; `signoff sim` of the same bench: ff -40 C 358.80 / 965.72 / 105.49 (docs/runs/osc.md run 44); development runs tt -40 C 309.09 / 911.56 / 88.27 (run 42), ss -40 C 260.57 / 845.58 / 56.86 (run 45) | schematic | met where measured; no CI figure at -40 C |
| detector_offset (30 mismatch samples a corner) | at most 5 ps | worst 2.165 ps (tt), 3.334 (ss), 1.794 (ff) | schematic | **met** |
| random_jitter, supply_jitter, bandwidth, lock_time | 12 ps, 25 ps, 0.3-0.9 MHz, 30 us | rj 2.49-5.37 ps (ff 50 MHz the worst), supply_dj 4.98-14.46 ps (ff 50), bw 0.356 (ss 80) to 0.705 MHz (ff 50), lock 15.03-24.62 us (ss 50) | model | **met** |
| logic_bench, logic_cases | 0 failures, at least 5 cases | 0 failures, 29 cases | RTL | **met** |
| reg_* (printed) | | tt / ss / ff: dropout 38.38 / 34.28 / 55.97 mV, least PSRR 42.96 / 40.70 / 42.70 dB, load step 22.89 / 32.81 / 16.94 mV, soft start 4.415 / 5.317 / 3.523 us | schematic | printed |
| lock_typical, lock, ref_spur, agreement, power | as the limits file | the CI run's loop runs stopped at once (above); development runs in the table above | schematic | open |
| supply_jitter_stretch (12 ps) | stretch | 14.46 ps (ff 50 MHz), 2 points of 6 over 12 | model | missed (gates nothing) |
| flow_*, xro ring_fast / ring_slow | | bench flow and the drawn ring are not built | | open |

In that run the three planted faults were caught (faults 3 of 3, 1660 s); `signoff run
signoff/xro.toml` did not run (make stops at the first configuration that does not end PASS or
OPEN).


**The earlier design** (the dump into VDDR, no fine path, rtl/dfilt in the loop): figures from one
run of the CI command on a clean clone of commit 3fb847b on the 8-core development machine,
2026-12-19, 66.7 minutes of wall time (335 CPU-minutes of user time). `signoff run
signoff/mdll.toml` ended SIGNOFF OPEN: its spec check failed 9 of 20 items, each on the open list
of then; faults: 3 of 3 caught. `signoff run signoff/xro.toml` ended SIGNOFF OPEN (the ring is not
drawn). Its power figure came from an unlocked run, which the bench no longer prints.

Source of each figure: **schematic** (the transistor netlists of circuits/ with junction areas and
estimated wire loads; no block is drawn or extracted yet), **model** (the phase-domain model of
tandemrail/model.py fed by block measurements on the schematic at the same corner: every jitter
figure from it is an estimate), or **RTL** (the logic in Icarus around the model's plant). "Every
corner" means tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C); the range rows also run
each corner at -40 C and 125 C. Every row not met is on the open list signoff/pending, which says
why.

| Specification row | Limit | Figure (worst, where) | Source | Status |
|---|---|---|---|---|
| range_low, range_high, band_overlap (bench osc) | at most 400 MHz, at least 640 MHz, 20 % | f_low / f_high / least overlap: tt -40 C 305.65 / 901.80 MHz / 97.55 %, tt 125 C 289.90 / 833.55 / 155.83, ss -40 C 261.72 / 846.21 / 50.76, ss 125 C 245.12 / 765.63 / 103.55, ff -40 C 354.11 / 952.59 / 106.77, ff 125 C 339.73 / 897.26 / 179.89 | schematic | **met** |
| lock_typical (tt, 80 MHz) | locked = 1 | 0: early 5, late 27 in the last 32 cycles, mean edge error 5.56 ps (the 32 before 3.70 ps): the code still slewing at K after the gear's overshoot | schematic | unmet |
| lock (every corner, 50 and 80 MHz) | locked = 1 | **1** at tt 50 MHz (6.06 ps, early 13 / late 19) and ff 80 MHz (3.77 ps, early 13 / late 19); 0 at tt 80 MHz (above), ss 50 MHz (early 22 / late 10, 7.83 ps, the 32 before 17.50 ps: the gear at 4K ringing with the tuning path), ss 80 MHz (early 31 / late 1, 7.25 ps: K = 12 still bringing back the overshoot) and ff 50 MHz (early 17 / late 15 but 10.65 ps against 10: the modulator's level steps reach the edge) | schematic | unmet (four points of six) |
| ref_spur | at most -35 dBc | -58.89 dBc (tt 50 MHz), -47.28 dBc (ff 80 MHz); printed only for a locked run, no figure at the four others | schematic | unmet |
| agreement | at most 20 % | 27.27 % (tt 50 MHz), 23.08 % (ss 80); 7.14 % (tt 80), 16.67 % (ss 50), 15.38 % (ff 80), 18.18 % (ff 50) | schematic, model | unmet (two points) |
| power (tt, 80 MHz) | at most 12 mW | 6.960 mW | schematic | **met** |
| detector_offset (30 mismatch samples a corner) | at most 5 ps | worst 3.334 ps (ss), 2.165 (tt), 1.794 (ff) | schematic | **met** |
| random_jitter, 10 kHz-40 MHz | at most 12 ps rms | 5.81 ps (ff 50 MHz); 2.68-4.94 elsewhere | model | **met** |
| supply_jitter, 20 mVpp 100 kHz-50 MHz | at most 25 ps pp | 19.13 ps (tt 50 MHz); 7.71-18.38 elsewhere | model | **met** |
| bandwidth | 0.3-0.9 MHz | 0.402 (ss 80) to 0.756 MHz (ff 50) | model | **met** |
| lock_time | at most 30 us | 25.80 us (ss 50 MHz); 15.96-24.12 elsewhere (soft-start wait 512 cycles, band window 32, the trim's shaped preset, 16 blanked cycles of acquisition) | model | **met** |
| logic_bench, logic_cases (bench rtl) | 0 failures, at least 5 cases | 0 failures, 22 cases | RTL | **met** |
| flow_* | period 10 ns, derate 5 %, slack >= 0, 0 violations | not measured: bench flow is not built | | unmet |
| random_jitter_stretch (8 ps, tt) | stretch | 4.94 ps (tt 50 MHz) | model | met (gates nothing) |
| supply_jitter_stretch (12 ps) | stretch | 19.13 ps (tt 50 MHz), 3 points of 6 over 12 | model | missed (gates nothing) |
| reg_dropout, reg_psrr, reg_load_step, reg_soft_start | printed | tt / ss / ff: 35.86 / 32.95 / 52.79 mV; 43.15 / 40.94 / 42.51 dB; 23.03 / 33.01 / 17.05 mV; 4.42 / 5.32 / 3.53 us | schematic | printed (docs/regulator.md) |
| xro: ring_fast, ring_slow | 640 / 400 MHz, drawn ring | not measured: the ring is not drawn yet | | unmet |

Planted faults listed in signoff/mdll.toml, each a patch applied to a copy: the band search's
comparison reversed (row logic_bench), one crossing comparator's mirror narrowed (row
detector_offset), the post filter's second capacitor returned to VDD (row supply_jitter). In the run above all three were caught (425 s).

Plots: docs/plots/tuning_six_points.png (tuning curves, development runs of bench osc, docs/runs/osc.md),
docs/plots/phase_noise_tt_80MHz.png and phase_noise_tt_50MHz.png (phase noise by source, model),
docs/plots/psrr_corners.png (PSRR of the regulator of commit 7199ea8, before its rework:
the present regulator's figures are in docs/regulator.md), docs/plots/lock_transient_tt_80MHz.png,
lock_transient_tt_50MHz.png, lock_transient_ss_80MHz.png and lock_transient_ss_50MHz.png (the
present design's closed loop on transistors in the development runs 91, 94, 92 and 93 of
docs/runs/loop.md: edge error and integral code a reference cycle, the lock window shaded; no
step-response plot of the present bench's agreement exists yet). Records of every attempt:
docs/runs/; design failures: docs/failures/; the logic: docs/logic.md; the model: docs/model.md;
the regulator's datasheet section: docs/regulator.md; the datasheet: docs/datasheet.md.

## Two commands

On a fresh machine with the sky130A kit under `$PDK_ROOT`, ngspice, Icarus Verilog and the
`signoff` command (see below):

    make setup typical     # main job: every bench at the typical corner (range at -40 and 125 C,
                           # detector, regulator, model at 80 MHz, logic, closed loop at 640 MHz
                           # out), each printing its figures into build/typical/
    bash .ci/run           # the tests: installs what is used, then `make test` (pytest, then
                           # `signoff run` whole on every configuration in signoff/)

`make test` is the test command that CI runs. CI time: the earlier design's run took 66.7 minutes
(4003 s) on 8 cores and 335 CPU-minutes of user time. The present design holds some 600
CPU-minutes: a bench loop run 45 to 130 minutes of simulator CPU (docs/runs/loop.md runs 62-64, 91-95),
a bench osc point 19 to 33 (docs/runs/osc.md runs 40-49), bench model 2 to 5 a point, bench
detector some 15 s a sample. On 8 cores that is over 75 minutes at the least, and on two cores
some 300 minutes, against CI's 120; the CI command's run of d510f8d took 108.6 minutes of wall time (320 CPU-minutes of user time) on
a machine shared with 8 to 16 other simulations and stopped its loop runs at once, so it is no
timing of the whole configuration. No two-core run was made (signoff/pending, ci-time-2-cores).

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
| circuits/ | one hand-written SPICE subcircuit a block: thirteen leaves (fdac the fine path's) and the parents xro, bbpd, mdll |
| rtl/ | synthesisable SystemVerilog: the controller mdll_ctrl (seq, fcount, bandsearch, gaintrim, udiv, lockdet, regs, acc, dsm2, therm, fine; constants in mdll_pkg), which the transistor loop runs in d_cosim (under the bench's top tandemrail/sv/ctrl_start.sv) |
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
