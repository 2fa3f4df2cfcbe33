# Runs of the simulator's own settings (time step control, device bypass)

What ngspice's settings would save on the benches' decks, and what they move. Every deck here is
the whole mdll of bench osc at tt 1.8 V 27 C (schematic, models from tandemrail.spice.write_header,
KLU, one thread, method trap, `set xtrtol=7` as tandemrail.deck writes it), on the development
machine with five to eight other simulations beside it. None of these settings is in the benches:
each moved a figure by more than the bench reads it to, for less than half of the CPU.

## 2026-12-20

| # | Tree | Deck | Setting | CPU and time points | What it moved |
|---|---|---|---|---|---|
| 1 | e41c8e6 | bench osc's start deck cut to 40 ns (from the start's known state, level 2, band 0), `rusage all` | as the benches run (A) | 46.4 s of user CPU, of which 27.6 s in the transient (21.4 s device load); 867 accepted and 322 rejected time points, 5,628 Newton iterations; the other 19 s read the models and the netlist | - |
| 2 | e41c8e6 | as 1 | `option bypass=1` (a device whose terminal voltages moved less than the tolerances keeps its last evaluation) | 41.6 s; 899 accepted, 331 rejected, 5,802 iterations; device load 2.9 ms an iteration against 3.8 ms | see run 6 |
| 3 | e41c8e6 | as 1 | `option reltol=2e-3` | 36.6 s; 557 accepted, 123 rejected, 3,765 iterations | see run 7 |
| 4 | e41c8e6 | as 1 | `option method=gear` | 60.6 s; 1,507 accepted, 661 rejected, 9,063 iterations | costs more: not pursued |
| 5 | e41c8e6 | as 1 | `option trtol=14` | 36.7 s; 568 accepted, 134 rejected, 3,849 iterations | see run 8 |
| 6 | e41c8e6 + deck.py writing `option bypass=1` in every deck | `python3 benches/osc.py --corner tt --temp 27 --leaves circuits --run build/dev/runs/osc_byp_tt27` beside the A run `build/dev/runs/osc_base_tt27` | bypass | the decks' CPU 9 to 23 % less (start 132 against 171 s, level 2's deck 208 against 237 s) | level 2: VDDR 1.1131 V against 1.1118 V in band 15 (+1.3 mV), band 15 308.7 against 307.3 MHz (+0.46 %), band 0 746.0 against 744.9 MHz; the regulator's settled point moves by about a millivolt: stopped in level 7 |
| 7 | e41c8e6 + `option bypass=1 reltol=2e-3` | as 6 (build/dev/runs/osc_bypr_tt27) | bypass and reltol 2e-3 | start decks 96 and 104 s against 171 and 166 s | the start's 40 ns windows at 733.96 / 735.65 MHz where the A run's read 744-750 MHz at the same time (-1.3 %): stopped |
| 8 | e41c8e6 + `set xtrtol=14`, `option bypass=1 trtol=14` | as 6 (build/dev/runs/osc_byptr_tt27) | bypass and trtol 14 | - | level 2 band 0 settled at 739.87 MHz against 744.89 MHz (-0.67 %), VCTRL 1.1086 V against 1.1072 V (the post filter's DC node 1.4 mV off): stopped |

Reading: the ring's readings are settled to 0.1 % (a start or settle deck) and 0.5 % (a band's
segment), and the regulator's point to about 0.1 mV; every setting that saved CPU moved one of
them by more (a millivolt of VDDR is some 0.1 to 0.5 % of frequency). The benches keep ngspice's
default tolerances; their CPU is cut by simulating less (fewer and shorter decks), not coarser.

## 2026-12-20, the loop's time step

Pieces of bench loop's decks, run by hand from the run folders of docs/runs/loop.md run 96 (ff,
50 MHz: its calib_band_15 deck cut to 60 ns, band 15 at level 7, MODE 0; its closed_loop deck cut to
120 ns, 6 reference cycles from the release) and run 65 (tt, 80 MHz: its closed_loop deck cut to
100 ns), each with `rusage` (schematic, the decks as the bench wrote them but for the stop time and
the one setting named). Runs 9 and 13's first line had the machine to themselves; the others ran
beside 8 to 11 simulations, where one Newton iteration took 9.7 ms of CPU against 5.2 ms on the idle
machine (the same deck): CPU time is compared here by Newton iterations, not seconds.

| # | Deck | Setting | Newton iterations, accepted / rejected time points | Reading |
|---|---|---|---|---|
| 9 | run 96's calib_band_15, 60 ns | as the bench runs it: step bound 71.4 ps (35 steps a 400 MHz cycle) | 15,421; 1,502 / 485 (7.8 iterations a point); 103.6 s of CPU, 23 s of it reading the netlist and expanding its subcircuits and parameters; a 30 ns piece with `rusage all`: 34.3 s in the transient, 27.4 s of it the device load (3.5 ms an iteration), 3.9 s factoring, 1.1 s solving | the device evaluations are four fifths of the transient |
| 10 | as 9 | itl4=40; vntol=1e-5; abstol=1e-10; chgtol=1e-13; rshunt=1e12; gmin=1e-15 (one at a time) | 15,421; 15,114; 14,520; 15,334 (1,185 / 174); 15,890; 14,885 | none saves more than 6 % of the iterations, and each is a tolerance: not pursued |
| 11 | as 9, diagnostic only: idac, lpf, fdac and bias replaced by ideal VCTRL and NBIAS | - | 15,242; 1,500 / 484 | the tuning path's blocks are not what costs the iterations: the ring at 71 ps steps is |
| 12 | as 9 | step bound 50, 35 and 25 ps | 13,516 (1,618 / 318); 10,530 (1,934 / 209; 4.9 a point); 11,910 (2,560 / 149) | at 35 ps the ring's edges converge in fewer iterations: 32 % fewer than at 71 ps |
| 13 | run 96's closed_loop, 120 ns | 71.4 ps (as run); 35 ps | 30,277 (3,018 / 991), 158.4 s of transient on the idle machine; 21,240 (3,911 / 409) | 30 % fewer iterations at 35 ps |
| 14 | run 65's closed_loop, 100 ns (tt 80 MHz) | 44.6 ps (as run: 35 steps a 640 MHz cycle); 35 ps; 30 ps | 16,542 (2,879 / 587; 4.8 a point); 17,763 (3,346 / 432); 18,537 (3,708 / 286) | at 640 MHz a finer step costs more (+7 %, +12 %) |

Reading: the iterations a time point grow with the step past some 40 ps whatever the ring's
period, so steps of a fixed fraction of a 400 MHz ring's cycle (71 ps) cost more than finer ones.
Bench loop now bounds the step of its realigned and settle decks at 35 steps a cycle of 640 MHz
(44.6 ps) at both references (loopbench.F_LOOP_STEP): at 80 MHz nothing changes; at 50 MHz the step
is finer (more accurate, not coarser), and runs 12 and 13 put the saving between 12 and 30 % of the
iterations. Bench osc's decks already run at 40 ps (tandemrail/osc.py STEPS_PER_CYCLE, F_STEP). The
A/B of the 50 MHz figures is the CI command's run of this tree against the development runs of the
same circuits at 71.4 ps (docs/runs/loop.md).

## 2026-12-21, the realigned decks' step from a preset, at both references

Short decks of bench loop's realigned deck from a calibration's preset, two step bounds each:
`python3 benches/dev/step_study.py RUN --cycles N --steps 35,45` (run 15 on 67a3483's script,
run 17 with its --procs 1 of the next commit, the decks one after another): loopbench._loop_deck with MODE 1, the modulator dithering at the
preset code and K held at 0 (so that both decks follow one trajectory), the calibration's preset
voltages and release, signoff's .spiceinit; schematic, with the run's header and leaf netlist as
signoff wrote them. 35 steps a 640 MHz cycle is 44.6 ps (the bench's step since ba0c3e3), 45 steps
34.7 ps. Edges: every rising feedback edge at the multiplexer inputs after the release, paired by
index with the 44.6 ps deck's, and each reference cycle's edge error (the select pulse's covered
feedback edge against the reference edge). The machine carried 8 to 14 other simulations.

| # | Deck | Step | CPU; Newton iterations; accepted / rejected points | Edges against 44.6 ps |
|---|---|---|---|---|
| 15 | tt 80 MHz, the calibration of docs/runs/loop.md run 106 (band 3, level 5.388, release 23.875 ns), 16 reference cycles (202 ns; build/step_tt80) | 44.6 ps | 181 s; 35,928; 5,958 / 1,377 | - |
| 16 | as 15 | 34.7 ps | 187 s (+3 %); 37,199 (+3.5 %); 6,783 / 910 | feedback edges up to 29.75 ps apart (9.58 ps rms over 114); each cycle's edge error 12 to 15 ps earlier from the fourth cycle on (15.90 ps rms over 14 cycles, 32.90 at most): the finer step runs the ring 0.11 % faster |
| 17 | ff 50 MHz, the calibration of docs/runs/loop.md run 107 (band 15, level 7.002, release 37.000 ns), 8 reference cycles (162 ns; build/step_ff50) | 44.6 ps | 165 s; 52,719; 5,130 / 1,107 | - |
| 18 | as 17 | 34.7 ps | 163 s (-1 %); 44,911 (-14.8 %); 5,625 / 761 | feedback edges up to 24.20 ps apart (10.83 ps rms over 49); each cycle's edge error 9 to 28 ps earlier (15.34 ps rms over 6 cycles): 0.06 % faster |

Reading: at 50 MHz the finer step takes 14.8 % fewer Newton iterations (fewer rejected points, as
the 17.7 % of ../shared known.md) but no less CPU (each point's iterations cost more, and it takes
10 % more points); at 80 MHz it costs 3 % more. At both references it moves the ring's edges by
12 to 15 ps a reference cycle, five to ten times the numerical floor of 1 to 3 ps: the ring's
frequency under trap integration still depends on the step at 44.6 ps (docs/failures/11), so the
two steps do not agree within the floor and neither is cheaper by more than 3 %. Bench loop keeps
44.6 ps (loopbench.F_LOOP_STEP, Setup.steps_loop 35) in every realigned and settle deck at both
references: its calibration and its closed loop share the step, so the step's own speed-up of
the ring is taken up by the calibrated level. Not run: a coarser bound (run 54 of
docs/runs/loop.md found that at 80 MHz the truncation error, not the bound, sets the step there).
