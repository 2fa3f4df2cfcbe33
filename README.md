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

## Results: the CI command's run of ef1a163

`bash .ci/run` on a clean clone of ef1a163 beside a copy of ../shared, with an empty HOME, on the
8-core development machine with nothing else running (2026-12-21, from 19:33). The commits after
it change documents, plots, signoff/pending, Makefile comments and benches' bounds (`minutes`) only. Every row of the limits file is
in that run, the closed loop's and the flow's too. Source of each figure: **extracted layout** (the
drawn ring xro, Magic's capacitance-only extraction: bench ring's rows only), **schematic** (the
transistor netlists of circuits/ with junction areas and estimated wire loads; the system benches
still simulate the ring's schematic, signoff/pending system-on-extracted-ring; on the drawn cell
the select path fails and the loop does not lock), **model** (the phase-domain model of
tandemrail/model.py fed by this run's block measurements on the schematic at the same corner: every
jitter figure from it is an estimate) or **RTL** / **routed logic**. "Every corner" is tt 1.8 V 27
C, ss 1.71 V 125 C, ff 1.89 V -40 C; the range rows run each corner at -40 C and 125 C.

| Specification row | Limit | Figure in the CI command's run of ef1a163 | Source | Status |
|---|---|---|---|---|
| lock_typical (tt 80 MHz) | locked | 1: early 20 / late 12 of the last 32, mean edge error 1.71 ps (the 32 before 2.46 ps) | schematic | met on the schematic; fails on the drawn cell |
| lock (six points) | locked | tt 80, ss 80, ss 50, ff 80 MHz locked (ss 80: 17 / 15, 1.81 ps; ss 50: 18 / 14, 2.91 ps; ff 80: 15 / 17, 2.02 ps); **tt 50 MHz 0**: the run started 1186 ps from the reference edge, outside sel's window, and a double select pulse stopped it (docs/failures/106); **ff 50 MHz** stopped in its closed loop by the bench's 80-minute bound (calibrated: band 15, level 7.001, K 49; a closed loop of 178 cycles; development run 107 of the bench before the logic's changes locked there, 16 / 16, 5.73 ps) | schematic | open |
| ref_spur | at most -35 dBc | -45.45 (tt 80), -47.31 (ss 80), -49.81 (ss 50), -46.44 dBc (ff 80); none at tt 50 and ff 50 MHz (not locked / not finished) | schematic | open |
| agreement | at most 20 % | 0.00 (tt 80, ss 80, ss 50); **27.78 % at ff 80 MHz** (the model's code slews two cycles past the run's turn at cycle 27, then re-acquires at its 32nd equal decision); none at tt 50 and ff 50 MHz | model against schematic | open |
| power (tt 80 MHz) | at most 12 mW | 7.220 mW | schematic | **met** |
| range_low, range_high, band_overlap (bench osc) | at most 400 MHz, at least 640 MHz, 20 % | f_low / f_high / least overlap: tt -40 C 307.99 / 910.48 MHz / 87.24 %, tt 125 C 294.13 / 847.63 / 148.76, ss -40 C 262.94 / 855.76 / 54.71, ss 125 C 247.93 / 779.38 / 102.82, ff -40 C 358.05 / 963.48 / 105.09, ff 125 C 345.91 / 915.03 / 176.14 | schematic | range_low, band_overlap **met**; range_high met on the schematic; fails on the drawn cell |
| detector_offset (30 mismatch samples a corner, band 7) | at most 5 ps | worst 2.295 (tt), 3.388 (ss), 1.892 ps (ff) | schematic | **met** |
| random_jitter, 10 kHz-40 MHz | at most 12 ps rms | 4.7862 ps (ff 50 MHz); 2.2071-4.0559 elsewhere (the realigned transfer in its discrete form, docs/failures/105) | model | **met** |
| supply_jitter, 20 mVpp 100 kHz-50 MHz | at most 25 ps pp | 12.4846 ps (ff 50 MHz); 5.3170-11.2972 elsewhere | model | **met** |
| bandwidth | 0.3-0.9 MHz | 0.3606 (ss 80) to 0.7404 MHz (ff 50) | model | **met** |
| lock_time | at most 30 us | 25.24 us (ss 50 MHz); 15.175-24.06 elsewhere | model | **met** |
| logic_bench, logic_cases (bench rtl) | 0 failures, at least 25 cases | 0 failures, 34 cases | RTL | **met** |
| flow_period, flow_derate, flow_setup_slack, flow_hold_slack, flow_route_violations | 10 ns, 5 %, 0 ns, 0 ns, 0 | 10 ns, 5 %, **-0.3612 ns** (the fine path's sections, docs/logic.md), +0.1354 ns, 0 (0 DRC errors, 0 antenna nets); 83.2 minutes of wall time and 108.6 CPU-minutes on 4 cores | routed logic | period, derate, hold, route **met**; setup open |
| random_jitter_stretch (8 ps) | stretch | 4.7862 ps (ff 50 MHz) | model | met (gates nothing) |
| supply_jitter_stretch (12 ps) | stretch | 12.4846 ps (ff 50 MHz), 1 point of 6 over 12 | model | missed (gates nothing) |
| reg_dropout, reg_psrr, reg_load_step, reg_soft_start | printed | tt / ss / ff: 261.96 / 256.98 / 315.12 mV, 38.19 / 36.14 / 38.82 dB, 23.011 / 33.541 / 16.986 mV, 4.683 / 5.729 / 3.700 us | schematic | printed (docs/regulator.md) |
| xro ring_fast (band 0, 1.35 V; signoff/xro.toml) | at least 640 MHz | 912.80 (tt -40 C), 1036.12 (tt 125 C), 711.13 (ss -40 C), 858.57 (ss 125 C), 1116.77 (ff -40 C), 1213.14 MHz (ff 125 C) | extracted layout | **met** |
| xro ring_slow (band 15, 1.0 V) | at most 400 MHz | 94.86, 262.62, 45.39, 185.94, 172.99, 355.92 MHz (same order) | extracted layout | **met** |

signoff/xro.toml ended **SIGNOFF PASS** (drc, lvs, pex, spec, lock and the layout fault).
signoff/mdll.toml ended **SIGNOFF OPEN** (spec 16 of 20 rows passed; lock, ref_spur, agreement and flow_setup_slack failed, each under its open entry in signoff/pending). Planted faults, each a patch applied to a copy: the band search's comparison reversed (logic_bench: 6 failures), one crossing comparator's mirror narrowed (detector_offset: 7.944 to 8.995 ps at all 90 samples, each a lower bound of the search), the post filter's second capacitor returned to VDD (supply_jitter: 70.146 to 199.28 ps at all six points): 3 of 3 caught in 221 s; in signoff/xro.toml the layout fault (the via2 of FBP into the multiplexer left out) was caught by lvs.
Every row not met, and every part not built, is on the open list signoff/pending, which says why.

Lock transients (edge error and integral code a reference cycle, the lock window shaded, the step
marked) and step responses (transistors against the model) of that run:
docs/plots/lock_transient_<corner>_<fref>MHz.png and step_response_<corner>_<fref>MHz.png for tt
80, ss 80, ss 50 and ff 80 MHz (`python3 -m tandemrail.agree RUN_FOLDER OUT/trace.json`, then
`python3 -m tandemrail.plots OUT docs/plots`); the tuning curves, docs/plots/tuning_six_points.png
(bench osc), and the phase noise by source at tt 80 and 50 MHz, docs/plots/phase_noise_tt_*.png
(model), are that run's too. docs/plots/psrr_tuning_path.png is bench reg's of the CI command's run
of 9f5f376 (its figures equal this run's). Records of every attempt: docs/runs/; design failures:
docs/failures/; the logic: docs/logic.md; the model: docs/model.md; the regulator's datasheet
section: docs/regulator.md; the datasheet: docs/datasheet.md; CI's time: docs/ci.md.

## Two commands

On a fresh machine with the sky130A kit under `$PDK_ROOT`, the OpenROAD flow scripts under
`$FLOW_HOME` (with openroad and yosys), ngspice, Icarus Verilog, Magic and the `signoff` command
(see below; .ci/run installs KLayout and netgen where they are missing), in a clone that has the
shared folder (the specification's locked limits, which `signoff lock` compares) beside it as
../shared:

    make setup typical     # main job: every bench at the typical corner (range at -40 and 125 C,
                           # detector, regulator, model at 80 MHz, logic, closed loop at 640 MHz
                           # out, the logic through the flow), each printing its figures into
                           # build/typical/; some 3 hours of CPU one bench after another (the
                           # loop's tt 80 MHz run some 38 CPU-minutes, the flow 109 on 4 cores)
    bash .ci/run           # the tests: installs what is used, then `make test` (pytest, then
                           # `signoff run` whole on every configuration in signoff/, side by side),
                           # then each bench's CPU, their sum and the wall time

The runs longer than CI are make targets whose results are recorded in docs/runs/: `make ripple`
(the supply-ripple sweep at 20 points a decade; ripple.md) and `make mismatch` (the detector's
offset over 200 samples a corner; not yet run: signoff/pending make-mismatch). `make loop` and
`make flow` run the CI command's benches loop and flow alone.

### CI time

`make test` is the test command that CI runs; docs/ci.md says in what order and at what priority.
The CI command's run of ef1a163 took **88.2 minutes** of wall time on the 8-core machine (pytest
69 s, 657 passed; signoff/mdll.toml 5217 s: its spec check 4995 s, its faults 221 s;
signoff/xro.toml 2653 s beside it) and **554.6 CPU-minutes** in the benches that recorded their CPU
(.ci/run's last lines), plus the loop's ff 50 MHz point that its bound stopped after 80 minutes
of wall time at some 0.8 of a core, about 65 CPU-minutes more:

| Bench (runs) | CPU-minutes | Longest run, wall minutes |
|---|---|---|
| mdll spec loop (5 of 6 recorded) | 230.7 | 70.7 (ff 80 MHz) |
| mdll spec flow (1) | 108.6 | 83.2 |
| mdll spec osc (6) | 108.3 | 41.1 (tt -40 C) |
| xro spec ring (12) | 46.0 | 27.9 (ss -40 C band 15) |
| mdll spec detector (90) | 15.5 | 0.7 |
| mdll spec model (6) | 15.1 | 5.7 |
| mdll faults: lpf_c2_to_rail (6), detector mirror (90), band search (1) | 10.0, 9.4, 0.4 | 2.2, 0.2, 0.4 |
| mdll spec reg (3) | 9.3 | 4.7 |
| mdll spec rtl (1) | 1.1 | 3.2 |
| sum (221 runs) | 554.6 | |

That is over the budget of 420 CPU-minutes and 60 minutes of wall time on this machine
(signoff/pending ci-budget): the flow (83 minutes of wall time at niceness 4, detailed routing
44.5 minutes of it) and the loop's ff points set the wall time. A machine 1.7 times slower would
need some 150 minutes, and two cores some 310: CI on either does not fit yet.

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
| benches/ | the sign-off benches, one a file: loop, flow, osc, detector, reg, model, rtl (signoff/mdll.toml runs them) and ring (signoff/xro.toml: the drawn ring on its extracted netlist); ripple.py and mismatch.py, the long runs' summaries (`make ripple`, `make mismatch`) |
| flow/ | bench flow's configuration of the stock OpenROAD flow (config.mk) and its constraints (constraint.sdc) |
| layout/ | the drawn ring: layout/xro.py (one gdstk script, devices from Magic's sky130 generators; `make layout` writes build/gds/xro.gds, never committed), the LVS schematic's generator, the hand checks and the layout's plot |
| benches/blocks/, benches/dev/ | the d_cosim smoke deck that a test runs; the loop's development deck |
| tandemrail/ | Python: deck pieces shared by every bench (deck.py), each bench's decks and figures (osc, detbench, regbench, blockmeas, loopbench, acqstudy, refpath, flowreport), each bench's CPU record (benchcpu.py), the phase-domain model (model.py), jitter integration and step response (jitter.py), measurement (measure.py), raw files, d_cosim glue, sizing sweeps, plots |
| tables/ | gm/ID and delay tables, generated by `make tables` (tandemrail/sizing.py) |
| tests/ | pytest cases; tests/rtl_bench/ the logic's cocotb cases; tests/faults/ the planted faults; tests/cases/ the project's own test inputs |
| signoff/ | the sign-off configurations (mdll, xro), the locked limits and the open list |
| docs/ | architecture, datasheet, regulator section, logic, model, layout, CI's time (ci.md), plots, run records (runs/), design failures (failures/) |

## Packages

Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb (requirements.txt; `make setup`); gdstk for
the layout script. Magic (the kit's device generators, DRC, extraction), netgen and KLayout (the kit's DRC deck) for the drawn ring. ngspice 45 with the XSPICE code models and d_cosim, Icarus Verilog 13
(d_cosim and cocotb), OpenROAD and Yosys with the stock OpenROAD flow scripts under $FLOW_HOME
(bench flow), and the `signoff` command.
