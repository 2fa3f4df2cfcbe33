# Runs of the output buffer (outbuf)

The output buffer's own bench (`python3 -m tandemrail.outbufbench`, a development bench, not a
sign-off bench: tandemrail/outbufbench.py says what its deck holds), bench model's direct decks
(`signoff sim signoff/mdll.toml model`, which measures the buffer's delay against VDD in the ring
at each point and adds it to row supply_jitter), and the closed loop's cost with each buffer
(build/obdev/loopcost.py, a development script, below). All on the 8-core development machine
beside 8 to 12 other simulations (load 11 to 13), so CPU seconds are inflated unevenly: the loop's
decks are compared by ngspice's own counts (Newton iterations, accepted and rejected time points).
Every figure is from the schematic (the leaves of circuits/ with junction areas and estimated wire
loads); the model's figures are model estimates fed by it. Run folders (build/...) are not
committed.

## Run 1 (2026-12-21): the buffer of e5f2a36 in its own bench

`python3 -m tandemrail.outbufbench --corner C --temp T --outbuf build/obdev/outbuf_base.spice
--out build/ob/base_CT` (outbuf_base.spice: circuits/outbuf.spice of e5f2a36) at tt 27 C, ss 125
C, ff -40 C, ss -40 C and ff 125 C; 7.5 to 9.9 s of CPU a point. Delays from the tap's
differential crossing to OUT at VDD / 2, slopes from VDD at the corner value -10 and +10 mV; edges
20-80 %; duty at VDD / 2 (the tap's own duty in brackets); current the mean from VDD.

| point, rate | delay rise / fall (ps) | d/dVDD rise / fall (ps/V) | tr / tf (ps) | duty % | I(VDD) mA |
|---|---|---|---|---|---|
| tt 27 C, 640 MHz | 500 / 495 | -126 / -119 | 67 / 48 | 49.72 (50.04) | 0.706 |
| tt 27 C, 400 MHz | 570 / 565 | -88 / -79 | 67 / 48 | 49.80 (50.00) | 0.450 |
| ss 125 C, 640 MHz | 652 / 651 | -87 / -84 | 78 / 61 | 49.99 (50.03) | 0.689 |
| ss 125 C, 400 MHz | 740 / 739 | -41 / -37 | 78 / 61 | 49.98 (50.00) | 0.438 |
| ff -40 C, 640 MHz | 410 / 407 | -109 / -102 | 57 / 36 | 49.83 (50.04) | 0.732 |
| ff -40 C, 400 MHz | 475 / 471 | -87 / -81 | 57 / 36 | 49.86 (50.01) | 0.467 |
| ss -40 C, 640 MHz | 779 / 763 | -86 / -52 | 88 / 51 | 49.10 (50.14) | 0.680 |
| ss -40 C, 400 MHz | 986 / 970 | +99 / +136 | 88 / 51 | 49.36 (50.02) | 0.443 |
| ff 125 C, 640 MHz | 398 / 400 | -100 / -103 | 61 / 49 | 50.18 (50.02) | 0.757 |
| ff 125 C, 400 MHz | 428 / 430 | -95 / -96 | 61 / 49 | 50.10 (50.00) | 0.479 |

At tt 27 C these agree with the header of e5f2a36 (its own deck at 600 MHz: 468 ps, -148 ps/V,
68 / 48 ps, 49.68 %, 0.653 mA).

## Run 2 (2026-12-21): the buffer of 107c9f1 in its own bench

Variants first (development scripts build/obdev/mk.py, mk1.py, mk2.py writing outbuf variants;
build/obdev/quick.sh and sweep.sh running the bench on them; build/obdev/diag.py reading the
inner nodes' crossings): a current-mirror level shifter with one or two inverters after it, the
mirror's ratio and length, an lvt stack in the diode branch, a weak PMOS lifting the mirror's
gate. What each read is in docs/failures/100 and circuits/outbuf.spice's header (1.7 fF of wire
load on lsp and lsn there; the committed 2.0 fF, five terminals a net, moved no slope by more than
1 ps/V). The committed buffer (107c9f1), `python3 -m tandemrail.outbufbench --corner C --temp T
--out build/ob/new_CT`, 7.9 to 9.5 s of CPU a point:

| point, rate | delay rise / fall (ps) | d/dVDD rise / fall (ps/V) | tr / tf (ps) | duty % | I(VDD) mA |
|---|---|---|---|---|---|
| tt 27 C, 640 MHz | 355 / 360 | +3 / -27 | 106 / 73 | 50.36 (50.04) | 0.668 |
| tt 27 C, 400 MHz | 403 / 417 | -1 / -18 | 108 / 74 | 50.54 (50.00) | 0.473 |
| ss 125 C, 640 MHz | 450 / 463 | +21 / -16 | 133 / 93 | 50.91 (50.02) | 0.607 |
| ss 125 C, 400 MHz | 507 / 540 | +20 / +10 | 135 / 94 | 51.31 (50.00) | 0.419 |
| ff -40 C, 640 MHz | 304 / 298 | -6 / -40 | 92 / 61 | 49.63 (50.05) | 0.733 |
| ff -40 C, 400 MHz | 351 / 351 | -12 / -44 | 95 / 63 | 50.03 (50.01) | 0.529 |
| ss -40 C, 640 MHz | 541 / 545 | -33 / -36 | 119 / 77 | 50.33 (50.11) | 0.562 |
| ss -40 C, 400 MHz | 689 / 715 | -42 / -1 | 126 / 81 | 51.02 (50.00) | 0.379 |
| ff 125 C, 640 MHz | 304 / 307 | +37 / -14 | 103 / 79 | 50.17 (50.02) | 0.821 |
| ff 125 C, 400 MHz | 327 / 333 | +35 / -16 | 104 / 80 | 50.22 (50.00) | 0.587 |

Every slope is within 44 ps/V (before: up to 136), the delay 27 to 44 % shorter, the current at
640 MHz 5 % lower to 8 % higher. The edges are slower (92-135 ps against 57-88 ps): the output
inverter is driven by the level shifter itself; held to 150 ps, and duty to 50 +- 2 % (49.63 to
51.31 %). Static current with INB high (IN low), an .op of the buffer with the tap at VDDR and 0
(build/ob/op): 357 uA at tt, 262 uA at ss 125 C, 443 uA at ff -40 C, none with IN high. Not run:
the kit's mismatch on the buffer; the buffer's bench at VDDR other than the 50 MHz operating
points' (1.177 / 1.154 / 1.150 V).

## Run 3 (2026-12-21): bench model with each buffer (the buffer's slope in the ring)

`signoff sim signoff/mdll.toml model --corner C --at fref_mhz=F --out build/mod/CF`, on 107c9f1
(the current-mirror buffer) in the worktree and on e5f2a36 (the buffer before) in a copy of its
files (git archive, build/tree_base). Schematic; model estimates. Its direct decks (bench VDDR
held, VDD at the corner value -10 and +10 mV) give the buffer's rise delay and slope in the ring.

| point | buffer | band, K | buffer delay, slope | reference path | supply_dj_ps (tuning path alone) | rj_ps | bw_mhz | lock_us |
|---|---|---|---|---|---|---|---|---|
| tt 80 MHz | 107c9f1 | 3, 15 | 386.3 ps, +42.8 ps/V | -10.4 ps/V | 5.632 (6.269) | 2.7096 | 0.4586 | 16.062 |
| tt 80 MHz | e5f2a36 | 3, 15 | 538.8 ps, -46.1 ps/V | +6.6 ps/V | 7.0435 (6.266) | 2.6548 | 0.4709 | 16.112 |
| ss 50 MHz | 107c9f1 | 7, 22 | 524.9 ps, +72.0 ps/V | -43.9 ps/V | 8.7357 (9.300) | 4.1741 | 0.4732 | 24.84 |
| ss 50 MHz | e5f2a36 | 7, 22 | 772.4 ps, +290.9 ps/V | -27.3 ps/V | 5.5522 (9.297) | 4.173 | 0.4732 | 24.62 |
| ff 50 MHz | 107c9f1 | not finished: no operating point in ring_bands (run 5) | | | | | | |
| ff 50 MHz | e5f2a36 | 15, 43 | 503.2 ps, +68.7 ps/V | -59.1 ps/V | 12.158 (12.330) | 5.2978 | 0.7209 | 23.88 |

The e5f2a36 rows give the figures of docs/runs/model.md run 22 to the digit at all three points.
Every row of the two finished 107c9f1 points is met (supply_jitter at most 25 ps, random_jitter 12
ps, bandwidth 0.3-0.9 MHz, lock_time 30 us; the stretch rows 8 and 12 ps too). The buffer's slope
in the ring falls from 290.9 to 72.0 ps/V at ss 50 MHz, but supply_dj_ps rises there from 5.55 to
8.74 ps: the tuning path alone gives 9.30 ps pp at 0.545 MHz, and the old buffer's delay, which
grows with VDD, moved OUT against it; the lower slope gives up that cancellation. At tt 80 MHz the
tuning path alone gives 6.27 ps, the old buffer's -46.1 ps/V took it up to 7.04 ps and the new
buffer's +42.8 ps/V down to 5.63 ps. The new buffer also moved the ring's measured load and gain
a little (tt 80 MHz: the ring's dI/dV on VDDR 2.418 against 3.037 mS, rj 2.7096 against 2.6548
ps, bw 0.4586 against 0.4709 MHz), its tap pins' drains swinging differently (lsp by some 1.4 V
against the DCVS's full 1.8 V on both). Wall time of
a point 4 to 9 minutes beside 10 to 12 other simulations.

## Run 4 (2026-12-21): the closed loop's cost with each buffer

build/obdev/loopcost.py (a development script, not committed: loopbench's calib_op, calib_scan
and calib_dc, then a preset from the scan's end with its tuning path moved to the level by
loopbench.move_tuning, then loopbench._loop_deck, MODE 1, mdll_ctrl in d_cosim, band, level and
K of docs/runs/loop.md runs 100 and 105, no reference step): `python3 build/obdev/loopcost.py
--corner C --fref F --band B --level L --k K --cycles N --override outbuf=FILE --out DIR`, models
from tandemrail.spice.write_header, the other leaves from circuits/ of e5f2a36. The buffer of
e5f2a36 first (it also wrote the preset, state.json), then the buffer of 107c9f1 from that same
preset (--state), so the two closed-loop decks differ in the buffer alone. ngspice's statistics
(rusage) of the closed-loop deck:

| point | cycles | buffer | Newton iterations | accepted / rejected time points | a reference cycle | CPU s (load) |
|---|---|---|---|---|---|---|
| tt 80 MHz, band 3, level 5.313, K 15 | 10 | e5f2a36 | 22,105 | 3,712 / 832 | 2,210 iterations, 371 / 83 | 84.2 |
| tt 80 MHz | 10 | 107c9f1 | 19,831 (-10.3 %) | 3,454 / 603 | 1,983, 345 / 60 | 114.8 (a busier machine) |
| ff 50 MHz, band 15, level 7.057, K 49 | 8 | e5f2a36 | 51,780 | 5,100 / 1,102 | 6,472, 638 / 138 | 214.7 |
| ff 50 MHz | 8 | 107c9f1 | 44,034 (-15.0 %) | 4,658 / 816 | 5,504, 582 / 102 | 238.4 (a busier machine) |

The rejected points fall most (-27 % and -26 %). The CPU seconds are not comparable (the machine's
load rose from about 9 to 13 between the runs); the counts are. The preset's decks: tt 80 MHz
calib_op 16.2 s, calib_scan 103.9 s (49,199 iterations), calib_dc 4.8 s; ff 50 MHz 18.5, 264.4
(100,822) and 7.0 s. The loop was not run to lock (8-10 cycles from a preset that skips the band
deck, the slope deck and the held deck): a cost measurement only.

## Run 5 (2026-12-21): the current-mirror buffer at ff -40 C, and back to the buffer before

Bench model at ff 50 MHz on 107c9f1 (`signoff sim signoff/mdll.toml model --corner ff --at
fref_mhz=50 --out build/mod/ff50`) stopped at its 17-minute bound in ring_bands (7.4 CPU-minutes
of ngspice there when seen; the same deck on e5f2a36 finished in 56 s). ring_bands.sp cut to
0.3 ns (build/obdev/rb/rb2.sp) had not finished in 200 s: its operating point failed (dynamic
gmin, true gmin and source stepping; "Transient op started"). Cut to 2 ps (build/obdev/rb/t_*.sp,
the leaves as in that run but the buffer): e5f2a36's buffer converged by true gmin stepping in
10 s; the tried buffer without its 0.8 um PMOS failed too; without the diode (not a working
buffer) it converged by source stepping; with a 0.42 / 4 um NMOS from the mirror's gate to VSS by
source stepping, but that variant's whole bench (a copy of the tree, build/tree_d6) again stayed
in ring_bands for over 5 minutes and was stopped; with the mirror at L = 0.3 (W 8 / 14) by true
gmin stepping, but its own bench reads duty 54.2-57.5 % (build/ob/d1_*). circuits/outbuf.spice
went back to e5f2a36's netlist (docs/failures/100). Not run: bench model at ss 80, tt 50 and ff 80
MHz with the tried buffer; bench osc, ring, reg and loop with it (bench loop's and osc's first
decks hold the buffer's lsn and lsp, bench model's and ring's ring decks do not).
