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
          |                   ^ MODE, mux outputs (the window)              ^ B0..B3
          +--> CK [saff: FBP/FBN against REFP/REFN] ; [saff] resample -> EARLY -> logic (REFCK)
 logic (mdll_ctrl) -> T0..T13 -> [idac] -> [lpf] -> VCTRL -> [ldo] -> VDDR (ring supply, replica)
 logic (mdll_ctrl) -> F0..F6 -> [fdac] -> the ldo's feedback node FB (the fine path)
 [bias] -> NBIAS -> idac, ldo, fdac    ring tap -> [outbuf] -> OUT (0.3 pF)     DIV -> DIVOUT (core)
```

## Results

**The present design**: the idac's dump on a node of its own, the fine path (fdac, rtl/fine.sv),
mdll_ctrl itself in the transistor loop (its gain trim, accumulator and lock detector pipelined in
96e9fcf with every edge of the loop unchanged), and sel's window timed from the multiplexer's
outputs (d1bdcc5, docs/failures/87). The ring xro is drawn (layout/xro.py as 9e38a91,
docs/layout.md, docs/plots/xro_layout.png: 233.2 x 126.5 um, 24.0 to 35.9 fF of wiring a ring
node), clean in DRC and LVS, and meets both of its rows on its extraction (bench ring); the system
rows still simulate its schematic (signoff/pending, system-on-extracted-ring). Three kinds of run
stand behind its figures:

- **The CI command's run of 76aed7b** (`bash .ci/run` on a clean clone beside ../shared, an empty
  HOME, 2026-12-21 from 10:58, on the 8-core development machine). That tree still listed bench
  flow in signoff/mdll.toml, and there the flow stopped after 2 s: the flow's own make took the
  jobserver of `make test`'s -j (mended in d29d6bc; the flow now runs outside CI). pytest passed
  (593 tests) and signoff/xro.toml ended **SIGNOFF PASS**; every figure below marked 76aed7b is
  that run's. It took 57.8 minutes of wall time and 358.6 CPU-minutes (user and system): signoff's
  spec check 2654 s and its faults 688 s for signoff/mdll.toml (faults 3 of 3 caught; its verdict
  SIGNOFF FAIL, on the flow's four met rows alone, which that tree no longer held open), 2157 s for
  signoff/xro.toml beside it.
- **The CI command's run of 9f5f376** (2026-12-21 from 03:02, complete: pytest 513 passed, `signoff
  lock` PASS, signoff/mdll.toml and signoff/xro.toml **SIGNOFF OPEN**, 135.1 minutes of wall time,
  652 CPU-minutes), the run before these changes: the PSRR plot (bench reg, whose figures 76aed7b
  gave again to the digit) and the detector fault's bisected offsets.
- **Runs outside CI**: bench loop, 58 to 177 minutes of simulator CPU a run, and bench flow, some
  40 minutes on 4 cores, are listed in long/loop.toml and long/flow.toml (`make loop`, `make
  flow`), not in signoff/mdll.toml; in the CI command's run signoff finds no bench for their rows
  and fails them on their open entries (signoff/pending). Their figures are development runs:
  docs/runs/loop.md runs 100-105 (below) and docs/logic.md, 'The OpenROAD flow (bench flow)'.

The closed loop on transistors (schematic), development runs on the select window of d1bdcc5
(runs 100-104; run 105 also with the realigned and settle decks' step of 44.6 ps at 50 MHz,
ba0c3e3; at the other 50 MHz points the step was still 71.4 ps); agree_pct from the model at the calibration's open-loop gain and the DC table at the
lock level (3827c81, `python3 -m tandemrail.agree RUN_FOLDER` on each run's folder):

| point | band, level, K | locked (early / late of the last 32, mean edge error, the 32 before) | spur_dbc | power_mw | agree_pct (0.9 / 1.1 x gain) | CPU | run |
|---|---|---|---|---|---|---|---|
| tt 80 MHz | 3, 5.313, 15 | 1 (18 / 14, 1.69 ps, 2.32 ps) | -45.24 | 7.228 | 0.00 (0.00 / 0.00) | 67.4 min | 100 |
| tt 50 MHz | 11, 6.020, 31 | 1 (16 / 16, 3.64 ps, 4.08 ps) | -53.13 | 6.421 | 0.00 (0.00 / 0.00) | 89.8 min | 103 |
| ss 80 MHz | 1, 5.148, 9 | 1 (16 / 16, 1.75 ps, 1.86 ps) | -49.92 | 6.049 | 0.00 (0.00 / 0.00) | 58.6 min | 101 |
| ss 50 MHz | 8, 8.112, 30 | 1 (17 / 15, 2.81 ps, 3.00 ps) | -44.53 | 5.374 | 0.00 (0.00 / 0.00) | 70.7 min | 102 |
| ff 80 MHz | 5, 6.720, 20 | 1 (17 / 15, 2.23 ps, 2.86 ps) | -46.80 | 8.875 | 7.14 (7.14 / 7.14) | 125.8 min | 104 |
| ff 50 MHz | 15, 7.057, 49 | 1 (15 / 17, 6.56 ps, 5.90 ps) | -45.93 | 8.013 | 16.67 (33.33 / 28.57) | 176.7 min | 105 |

Every loop row of the limits file is met at every point in these runs (lock_typical and power
hold tt 80 MHz: 7.228 mW against 12). The spur at ss 80 MHz, -25.22 dBc on the select window of
before (run 92), is -49.92 dBc; the new window's opening kicks the mux output (at tt 80 MHz the
cycle after each injection ends 10.6 ps early), which costs 24 dB of spur at tt 80 MHz (-68.90
before, run 65), 5 to 11 dB at ss 50, ff 80 and ff 50 MHz, nothing at tt 50 MHz, and 0.17 to 0.31
mW; every point stays 9.5 dB or more inside -35 dBc (signoff/pending, design-select-window-late).
At tt and ss, both references, the 0.1 % step is still being taken up at K a cycle 30 cycles after
it, by the model and the transistors alike, so agree_pct reads 0.00 there; at ff 80 MHz the code
turns at cycle 25 (7.14 %); at ff 50 MHz it turns inside the 30 cycles and reads 16.67 % (the
bench of ae51199 printed 33.33 % with the model at the calibration's slope), 28.57-33.33 % at 0.9
and 1.1 times the gain: a fragile pass, the model leaving out the realigned period's own
sensitivity to VDDR (docs/failures/88). Lock transients (edge error and integral code a reference cycle, the lock
window shaded, the step marked) and step responses (transistors against the model):
docs/plots/lock_transient_<corner>_<fref>MHz.png and step_response_<corner>_<fref>MHz.png from
these runs (`python3 -m tandemrail.agree RUN_FOLDER OUT/trace.json`, then `python3 -m
tandemrail.plots OUT docs/plots`).

What the CI command's runs measured (schematic unless named; "every corner" is tt 1.8 V 27 C, ss
1.71 V 125 C, ff 1.89 V -40 C, and the range rows run each corner at -40 C and 125 C):

| Specification row | Limit | Figure | Source, run | Status |
|---|---|---|---|---|
| range_low, range_high, band_overlap (bench osc) | at most 400 MHz, at least 640 MHz, 20 % | f_low / f_high / least overlap: tt -40 C 307.99 / 910.48 MHz / 87.24 %, tt 125 C 294.13 / 847.63 / 148.76, ss -40 C 262.94 / 855.76 / 54.71, ss 125 C 247.93 / 779.38 / 102.82, ff -40 C 358.05 / 963.48 / 105.09, ff 125 C 345.91 / 915.03 / 176.14 | schematic, 76aed7b | **met** |
| detector_offset (30 mismatch samples a corner, band 7, VDDR at the tuning path's DC level of DAC level 7) | at most 5 ps | worst 2.295 ps (tt), 3.388 (ss), 1.892 (ff); mean -0.085 / +0.279 / -0.320 ps, sigma 1.028 / 1.521 / 0.766 ps | schematic, 76aed7b | **met** |
| random_jitter, 10 kHz-40 MHz | at most 12 ps rms | 5.30 ps (ff 50 MHz); 2.48-4.48 elsewhere | model, 76aed7b | **met** |
| supply_jitter, 20 mVpp 100 kHz-50 MHz | at most 25 ps pp | 12.16 ps (ff 50 MHz); 5.32-9.88 elsewhere; at 20 points a decade 12.158 ps (`make ripple`, docs/runs/ripple.md) | model, 76aed7b | **met** |
| bandwidth | 0.3-0.9 MHz | 0.357 (ss 80) to 0.721 MHz (ff 50) | model, 76aed7b | **met** |
| lock_time | at most 30 us | 24.62 us (ss 50 MHz); 15.18-24.06 elsewhere | model, 76aed7b | **met** |
| logic_bench, logic_cases (bench rtl) | 0 failures, at least 5 cases | 0 failures, 29 cases | RTL, 76aed7b | **met** |
| lock_typical, lock, ref_spur, agreement, power | as the limits file | no CI figure: bench loop runs outside CI (long/loop.toml); met at every point in the development runs above | schematic, development runs | open |
| flow_period, flow_derate, flow_hold_slack, flow_route_violations | 10 ns, 5 %, 0 ns, 0 | 10 ns, 5 %, +0.1257 ns, 0 (0 DRC, 0 antenna nets) in bench flow's development run of 346b3c4; no CI figure (long/flow.toml) | the routed logic, development run | open (met outside CI) |
| flow_setup_slack | at least 0 ns | -9.5525 ns: rtl/fine.sv's fine code, a 23 x 9 multiply with its add and clamp in one 10 ns cycle (docs/logic.md); every other path meets | the routed logic, development run | open: missed |
| random_jitter_stretch (8 ps, tt) | stretch | 4.48 ps (tt 50 MHz) | model, 76aed7b | met (gates nothing) |
| supply_jitter_stretch (12 ps) | stretch | 12.16 ps (ff 50 MHz), 1 point of 6 over 12 | model, 76aed7b | missed (gates nothing) |
| reg_dropout, reg_psrr, reg_load_step, reg_soft_start (VCTRL from idac and lpf, the tuning path's) | printed | tt / ss / ff: 261.96 / 256.98 / 315.12 mV (the tuning path's dropout: idac's headroom), 38.19 / 36.14 / 38.82 dB, 23.011 / 33.541 / 16.986 mV, 4.683 / 5.729 / 3.700 us | schematic, 76aed7b | printed (docs/regulator.md) |
| xro ring_fast (band 0, 1.35 V; bench ring, signoff/xro.toml) | at least 640 MHz | 913.21 (tt -40 C), 1036.54 (tt 125 C), 711.68 (ss -40 C), 859.22 (ss 125 C), 1117.06 (ff -40 C), 1213.23 MHz (ff 125 C): 0.697-0.722 of the bare schematic | extracted layout, 76aed7b | **met** |
| xro ring_slow (band 15, 1.0 V) | at most 400 MHz | 94.84 (tt -40 C), 262.70 (tt 125 C), 45.39 (ss -40 C), 186.06 (ss 125 C), 173.07 (ff -40 C), 355.80 MHz (ff 125 C) | extracted layout, 76aed7b | **met** |

Source of each figure: **extracted layout** (the drawn ring xro, layout/xro.py, Magic's
capacitance-only extraction: rows ring_fast and ring_slow only), **schematic** (the transistor
netlists of circuits/ with junction areas and estimated wire loads; the system rows still simulate
the ring's schematic), **model** (the phase-domain model of
tandemrail/model.py fed by block measurements on the schematic at the same corner: every jitter
figure from it is an estimate), or **RTL** (the logic in Icarus around the model's plant). Every
row not met, and every part not built, is on the open list signoff/pending, which says why.

Planted faults listed in signoff/mdll.toml, each a patch applied to a copy: the band search's
comparison reversed (row logic_bench), one crossing comparator's mirror narrowed (row
detector_offset), the post filter's second capacitor returned to VDD (row supply_jitter). In the
CI command's run of 76aed7b all three were caught (688 s): logic_bench 6 failures, supply_jitter
68.25 to 192.49 ps (ff 50 MHz the worst, all six points over 25 ps), detector_offset 7.944 to
8.995 ps at all 90 samples, each a lower bound (bench detector searches within 8 ps of equal
crossings and beyond prints the outermost step's skew, never under 7 ps; the fault's true offset
was 12.3 to 32.2 ps in the bisection of 9f5f376's run). In signoff/xro.toml the layout fault
(FBP's via into the multiplexer left out) was caught by the lvs check in the same run.

Other plots: docs/plots/tuning_six_points.png (tuning curves, development runs of bench osc,
docs/runs/osc.md), docs/plots/phase_noise_tt_80MHz.png and phase_noise_tt_50MHz.png (phase noise
by source, model), docs/plots/psrr_tuning_path.png (PSRR of the tuning path with the
regulator, bench reg at tt, ss and ff, schematic, the CI command's run of 9f5f376). Records of every attempt:
docs/runs/; design failures: docs/failures/; the logic: docs/logic.md; the model: docs/model.md;
the regulator's datasheet section: docs/regulator.md; the datasheet: docs/datasheet.md.

## Two commands

On a fresh machine with the sky130A kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Magic and the
`signoff` command (see below; .ci/run installs KLayout and netgen where they are missing):

    make setup typical     # main job: every bench at the typical corner (range at -40 and 125 C,
                           # detector, regulator, model at 80 MHz, logic, closed loop at 640 MHz
                           # out), each printing its figures into build/typical/
    bash .ci/run           # the tests: installs what is used, then `make test` (pytest, then
                           # `signoff run` whole on every configuration in signoff/, side by side)

The long runs that CI cannot hold are make targets whose results are recorded in docs/runs/: `make
loop` (the closed loop on transistors at its six points, long/loop.toml; loop.md), `make ripple`
(the supply-ripple sweep at 20 points a decade; ripple.md) and `make mismatch` (the detector's
offset over 200 samples a corner; mismatch.md).

`make test` is the test command that CI runs. CI time. The CI command's run of 76aed7b took 57.8
minutes of wall time and 358.6 CPU-minutes (user and system) on the 8-core development machine:
pytest 80 s (593 passed), signoff/mdll.toml's spec check 44.2 minutes (bench osc 1505 to 2503 s
a point, its three levels side by side; detector up to 76 s a sample; model 297 to 570 s a point;
reg 258 to 451 s) and its faults 11.5 minutes, with signoff/xro.toml (36 minutes) beside them.
Two cores would need some 180 minutes for it, over CI's 120 (not run there; signoff/pending,
ci-time-2-cores). The tree after it differs for CI only in that bench flow is no longer listed in
signoff/mdll.toml (it failed after 2 s in that run, so it cost nothing there) and in bench bounds;
no CI run of the present tree was made. The run of 9f5f376 before these changes took 135.1 minutes
and 652 CPU-minutes, and a CI of that tree did not finish inside 120 minutes. Bench loop (58 to
177 CPU-minutes a run) and bench flow (some 40 minutes on 4 cores, which signoff would start last)
run outside CI: `make loop`, `make flow`.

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
| benches/ | the sign-off benches, one a file: osc, detector, reg, model, rtl (signoff/mdll.toml runs them), loop (long/loop.toml, `make loop`: outside CI) and ring (signoff/xro.toml: the drawn ring on its extracted netlist); ripple.py and mismatch.py, the long runs' summaries (`make ripple`, `make mismatch`) |
| long/ | loop.toml: signoff/mdll.toml plus bench loop, for `signoff sim` of the closed loop outside CI (a run takes 1 to 3 hours of simulator CPU) |
| layout/ | the drawn ring: layout/xro.py (one gdstk script, devices from Magic's sky130 generators; `make layout` writes build/gds/xro.gds, never committed), the LVS schematic's generator, the hand checks and the layout's plot |
| benches/blocks/, benches/dev/ | the d_cosim smoke deck that a test runs; the loop's development deck |
| tandemrail/ | Python: deck pieces shared by every bench (deck.py), each bench's decks and figures (osc, detbench, regbench, blockmeas, loopbench, refpath), the phase-domain model (model.py), jitter integration and step response (jitter.py), measurement (measure.py), raw files, d_cosim glue, sizing sweeps, plots |
| tables/ | gm/ID and delay tables, generated by `make tables` (tandemrail/sizing.py) |
| tests/ | pytest cases; tests/rtl_bench/ the logic's cocotb cases; tests/faults/ the planted faults; tests/cases/ the project's own test inputs |
| signoff/ | the sign-off configurations (mdll, xro), the locked limits and the open list |
| docs/ | architecture, datasheet, regulator section, logic, model, layout, plots, run records (runs/), design failures (failures/) |

## Packages

Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb (requirements.txt; `make setup`); gdstk for
the layout script. Magic (the kit's device generators, DRC, extraction), netgen and KLayout (the kit's DRC deck) for the drawn ring. ngspice 45 with the XSPICE code models and d_cosim, Icarus Verilog 13
(d_cosim and cocotb), and the `signoff` command.
