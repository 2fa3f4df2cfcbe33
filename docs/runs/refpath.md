# Runs of the reference path (refbuf, the copy stages in xro, mux)

Every run of the reference path's development deck, newest last: date (machine clock), the commit
it ran on (with the working-tree change that it tested), what changed, and the figures. The deck is
`python3 -m tandemrail.refpath --dev FOLDER --corner C --temp T --points BAND:VDDR,...`
(tandemrail/refpath.py): xro at a static band on a bench VDDR (source through 1 ohm, the
regulator's 30 pF of cap_mim_m3_1 as bypass), MODE = 1, REF through a clkbuf_2 at 1/8 of the
ring's own frequency with its first edge on the feedback edge of the first select pulse, the
detector (bbpd as in git HEAD, plus a stand-in first flip-flop on the reference pair while bbpd
leaves RP/RN open), the output buffer into 0.3 pF and DIV into a clkbuf_4; leaves from the
development folder where it holds them, else from git HEAD; schematic with junction areas and
estimated wire loads; models from tandemrail.spice.write_header. Run folders are
build/dev/refpath/runs/<tag><corner>_<temp>C_b<band>_<VDDR>V (not kept in the repository).

Figures (each the mean over the last 6 of 10 reference cycles; see the module's docstring):
- dt: where the injected edge leaves the multiplexer against where the ring's own edge would have
  (d_ref - d_fb, positive: late). In lock this is the phase step once a reference cycle;
  20 log10(fout x dt) is its spur (15 ps at 640 MHz: -40.4 dBc).
- e: feedback minus reference edge at the multiplexer inputs. In these open-loop decks e holds the
  ring's frequency error over 8 cycles as well, so it is no figure of the path.
- edge spur: tandemrail.refpath.edge_spur_dbc of the multiplexer output's (and OUT's) rising
  edges, the fref sideband that their timing pattern makes; meaningful only where e is near 0
  (the "lock" deck of a point, which moves the reference period by e).

The figure of the specification's row (ref_spur, bench loop) was not rerun in this series; its
last value is -28.54 dBc at tt 80 MHz (signoff/pending, commit 94c098e).

## 2026-12-19, commit 7c701be plus the working tree

| # | Change (development folder) | Point | dt | Other figures |
|---|---|---|---|---|
| 1 | none: refbuf, xro, mux as in 7c701be (base, base2) | tt 27 C, band 3, 1.17 V | -26.2 ps (base), -22.8 ps (base2, with the stand-in flip-flop on the reference pair) | ring 635.0 MHz; REFCK 92.5 ps before the REFP - REFN crossing; VDDR current at fref 3.3 uA (0.75 mA in all) |
| 2 | one dcell copy with banks after refbuf (v1) | same | -26.5 ps | the copy did not help: the output floats at the select pulse (docs/failures/20) |
| 3 | two copies, banks on all their nodes and on refbuf's outputs (v2) | same | -7.3 ps | OUTN sags 60 mV before the injected edge |
| 4 | transmission-gate multiplexer (v3) | same | +6.0 ps; lock deck (e -0.1 ps) +5.7 ps | ring 719.9 MHz (+13 %); edge spur -40.9 dBc (mux) / -40.8 dBc (OUT) in the lock deck |
| 5 | three copies (v4) | same | -7.7 ps; lock -8.1 ps | lock edge spur -37.3 dBc |
| 6 | one copy, transmission-gate mux (v5) | same | -13.4 ps | |
| 7 | two copies, no bank on refbuf's outputs (v6, v7: REFCK chain, s7) | same; tt 27 C band 0 0.95 V / band 7 1.17 V / band 15 1.35 V | +2.1 ps; +17.3 / +0.5 / -4.4 ps | the error follows VDDR (docs/failures/21) |
| 8 | VDDR inverters (dcell main-inverter size) between the 1.8 V drivers and the first VDDR stage (dev8); with banks on that stage (dev10); twice their size (dev12); banks on them too (dev11); their NMOS as a VDDR-gated stack (dev14) | tt 27 C band 0 0.95 V / band 15 1.35 V | dev8 -15.2 / -7.7; dev10 -12.3 / -3.3; dev12 -9.5 / -2.5; dev11 -16.3 / -9.7; dev14 -19.2 / - ps | none within a few ps at 0.95 V |
| 9 | four copies after refbuf's stage (dev9); three after the VDDR inverters (dev13) | same | dev9 +6.6 / -4.6; dev13 +6.5 / -4.8 ps | the design taken (dev15 = dev9 with the REFCK chain retimed) |
| 10 | REFCK chain of ten inverters (dev15, cktime runs) | tt 27 C band 3 1.17 V | | REFCK 93 ps before the REFP - REFN crossing, as before the change |
| 11 | period pattern with MODE = 0 (a scratch script on the deck, dev7) | tt 27 C band 3 1.17 V | | ring period 1383.6 to 1389.5 ps in step with REFCK; 1383.0 to 1384.1 ps with the detector's clock held (docs/failures/22) |

## 2026-12-19, commit 0486d40 (circuits/ as committed; development folder dev15 holds the same devices)

Command: `build/dev/refpath/sweep2.sh` (scratch), i.e. `python3 -m tandemrail.refpath --dev
build/dev/refpath/dev15 --corner C --temp T --points ... --fguess 300e6 --steps 120 --no-lock`, and
for the "lock" rows the same without `--no-lock` (a third deck with the reference period moved by e,
so that the two edges meet at the multiplexer inputs as the detector aligns them in lock); "held"
rows with `--detector-clock 0` (the detector's clock held low: its input load then stays fixed,
docs/failures/22). Band 0 ran at 1.1 V at -40 C, where 0.95 V runs the ring near 180 MHz. 120 steps
a ring cycle (the base and v runs above: 200; s7 and dev8 to dev14: 120); the effect of the step
count on this design was not checked. REFCK - REFP is REFCK's rise through VDD/2 minus the reference
pair's crossing. The edge spur of a "match" row holds the open loop's frequency error and is no
figure of the design.

| Corner | Band | VDDR (V) | Ring (MHz) | Deck | dt (ps) | e (ps) | SEL rise / fall (T) | REF pin to REFP (ps) | REFCK - REFP (ps) | I(VDDR) at fref (uA) / mean (mA) | Edge spur mux / OUT (dBc) | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff -40 C | 0 | 1.10 | 794.5 | match | +2.9 | -68.3 | -0.196 / +0.383 | 687 | -175 | 8.9 / 0.668 | -25.4 / -25.6 | f15_ff_-40C_b0_1.1V |
| ff -40 C | 15 | 1.35 | 641.7 | match | -2.5 | -69.3 | -0.237 / +0.324 | 747 | -236 | 15.4 / 1.574 | -27.3 / -27.2 | f15_ff_-40C_b15_1.35V |
| ff 125 C | 0 | 0.95 | 811.3 | match | +1.3 | -99.5 | -0.206 / +0.403 | 693 | -156 | 12.3 / 0.671 | -22.0 / -22.0 | f15_ff_125C_b0_0.95V |
| ff 125 C | 15 | 1.35 | 727.7 | match | +0.3 | -102.6 | -0.267 / +0.331 | 699 | -163 | 33.0 / 1.947 | -22.6 / -22.6 | f15_ff_125C_b15_1.35V |
| ss -40 C | 0 | 1.10 | 352.9 | match | -4.1 | -31.3 | -0.155 / +0.375 | 1348 | -485 | 0.8 / 0.301 | -36.6 / -38.0 | f15_ss_-40C_b0_1.1V |
| ss -40 C | 15 | 1.35 | 327.1 | match | -20.8 | -51.5 | -0.207 / +0.323 | 1287 | -421 | 2.2 / 0.991 | -37.1 / -37.1 | f15_ss_-40C_b15_1.35V |
| ss 125 C | 0 | 0.95 | 487.2 | match | +3.2 | -81.4 | -0.143 / +0.431 | 1092 | -233 | 3.6 / 0.395 | -28.1 / -28.2 | f15_ss_125C_b0_0.95V |
| ss 125 C | 15 | 1.35 | 419.8 | match | -4.2 | -68.4 | -0.218 / +0.335 | 1091 | -232 | 8.4 / 1.337 | -31.2 / -31.2 | f15_ss_125C_b15_1.35V |
| tt -40 C | 0 | 1.10 | 557.0 | match | +1.3 | -38.6 | -0.160 / +0.386 | 919 | -281 | 2.6 / 0.469 | -33.0 / -33.4 | f15_tt_-40C_b0_1.1V |
| tt -40 C | 15 | 1.35 | 470.7 | match | -8.0 | -67.7 | -0.222 / +0.327 | 949 | -307 | 8.2 / 1.279 | -30.6 / -30.6 | f15_tt_-40C_b15_1.35V |
| tt 125 C | 0 | 0.95 | 637.9 | match | +1.7 | -92.3 | -0.171 / +0.421 | 852 | -196 | 7.0 / 0.522 | -24.8 / -24.8 | f15_tt_125C_b0_0.95V |
| tt 125 C | 15 | 1.35 | 560.6 | match | -1.0 | -87.6 | -0.240 / +0.335 | 855 | -199 | 18.0 / 1.629 | -26.3 / -26.3 | f15_tt_125C_b15_1.35V |
| tt 27 C | 15 | 1.35 | 520.5 | match | -3.9 | -95.7 | -0.239 / +0.331 | 888 | -241 | 15.7 / 1.447 | -26.3 / -26.3 | f15_tt_27C_b15_1.35V |
| tt 27 C | 7 | 1.17 | 544.2 | match | -0.6 | -99.5 | -0.219 / +0.358 | 890 | -244 | 10.8 / 0.868 | -25.5 / -25.4 | f15_tt_27C_b7_1.17V |
| tt 27 C | 0 | 0.95 | 431.9 | match | +6.5 | -74.7 | -0.163 / +0.394 | 1131 | -483 | 1.9 / 0.322 | -29.4 / -29.5 | f15b_tt_27C_b0_0.95V |
| ff -40 C | 0 | 1.10 | 794.5 | match | +2.9 | -68.3 | -0.196 / +0.383 | 687 | -175 | 8.9 / 0.668 | -25.4 / -25.6 | L15_ff_-40C_b0_1.1V |
| ff -40 C | 0 | 1.10 | 794.5 | lock | +2.4 | -0.1 | -0.142 / +0.383 | 687 | -175 | 1.0 / 0.672 | -38.2 / -37.7 | L15_ff_-40C_b0_1.1V |
| ss 125 C | 15 | 1.35 | 419.8 | match | -4.2 | -68.4 | -0.218 / +0.335 | 1091 | -232 | 8.4 / 1.337 | -31.2 / -31.2 | L15_ss_125C_b15_1.35V |
| ss 125 C | 15 | 1.35 | 419.8 | lock | -5.5 | -0.9 | -0.190 / +0.334 | 1091 | -232 | 0.4 / 1.341 | -42.9 / -42.4 | L15_ss_125C_b15_1.35V |
| tt 27 C | 3 | 1.17 | 716.1 | match | +0.4 | -80.4 | -0.202 / +0.389 | 747 | -103 | 12.8 / 0.874 | -25.0 / -25.0 | L15_tt_27C_b3_1.17V |
| tt 27 C | 3 | 1.17 | 716.1 | lock | -0.5 | +0.1 | -0.145 / +0.388 | 747 | -103 | 1.7 / 0.881 | -39.1 / -39.2 | L15_tt_27C_b3_1.17V |
| tt 27 C | 3 | 1.17 | 717.5 | match | -0.8 | -85.5 | -0.206 / +0.388 | 746 | -113 | 14.9 / 0.874 | -24.2 / -24.2 | L15held_tt_27C_b3_1.17V |
| tt 27 C | 3 | 1.17 | 717.5 | lock | -1.7 | -0.4 | -0.145 / +0.387 | 746 | -113 | 3.1 / 0.880 | -56.6 / -56.1 | L15held_tt_27C_b3_1.17V |

Findings:
- dt, the reference path's own error, stayed within -8.0 to +6.5 ps at every point with the ring in
  or near the 400-640 MHz range; the one outlier, -20.8 ps, is band 15 at ss -40 C, 1.35 V, a ring
  at 327 MHz, below the range. The error is mostly positive at band 0 and negative at band 15.
- In the lock deck at tt 27 C, band 3 (ring 716 MHz) the output's edge spur was -39.1 dBc with the
  detector as it is and -56.6 dBc with its clock held: the remaining spur is the detector's input
  load switching with REFCK (docs/failures/22), not the reference path. Lock decks at ss 125 C,
  band 15 (420 MHz) and ff -40 C, band 0 (795 MHz), detector as it is: -42.9 and -38.2 dBc.
- The ring supply's current at fref was 0.4 to 3.1 uA in the lock decks (0.7 to 1.3 mA in all) and
  up to 33 uA in the open-loop match decks, where the ring takes a phase step every cycle: into
  the regulator's 100 pF of bypass, 0.06 mV or less at 80 MHz in lock.
- REFCK - REFP moved from -93 ps (tt 27 C, band 3, 1.17 V) to -483 ps (band 0, 0.95 V) and
  -244 ps (band 7, 1.17 V): the copies' delay follows band and VDDR, REFCK's does not
  (docs/failures/23). A detector clocked by REFCK is off by that much away from band 3.

## 2026-12-19, the loop bench on commit 9099b84 plus the working tree

Command: `signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80`, 10:48 to 11:26 (38 min
wall, 2257 s of CPU), with circuits/ldo.spice, tandemrail/regbench.py and other files of other
blocks modified in the working tree at the time (the regulator's work in progress), so the run is
not a clean measure of this change. Run folder build/signoff/mdll.sim.loop/spec/loop/tt_fref_mhz_80.0.

Calibration: band 4 (the transmission-gate multiplexer's faster ring: band 3 before), static level
5.295; dithered rounds at 5.295 (feedback - reference edge -118.1 ps, early 8 of 8) and at 4.581
(+1.3 ps, early 0 of 8); preset 4.589. Closed loop (138 cycles, K 16): the first select pulse met a
phase error of 362 ps; over the last 32 cycles before the step the mean edge error was 40.75 ps (the
32 before 31.56 ps), early 2 and late 30, the integral code rising by one step a cycle: still
slewing, not locked. Figures: locked 0, power_mw 3.932, agree_pct 0; no spur_dbc (not locked).
The loop bench's own runs before this change (docs/runs/loop.md, runs 3 to 5 at b1cf784 and
5137cec) were not locked either, with mean edge errors of 3.8 to 5.2 ps. The cause of the larger
error here was not isolated: the closed loop's start 362 ps off the reference against -99 and
+63 ps in the calibration's rounds, the regulator's files mid-edit, and REFCK's offset against the
reference pair at band 4 (about -130 ps against -93 ps at band 3, docs/failures/23) are all
candidates.

## 2026-12-19, commit a625d17 (circuits/ as committed, with bbpd and saff of 35b7437)

Command: `python3 -m tandemrail.refpath --dev FOLDER --corner C --temp T --points B:V --fguess
300e6 --steps 120`, FOLDER holding every block as committed at a625d17 (the detector compares the
ring pair with the reference pair through two pfet-input comparators, commit de38490 on). About 2
minutes a point without the lock deck, 3.5 with it, on one core beside other simulations.

| Corner | Band | VDDR (V) | Ring (MHz) | Deck | dt (ps) | e (ps) | SEL rise / fall (T) | REF pin to REFP (ps) | REFCK - REFP (ps) | I(VDDR) at fref (uA) / mean (mA) | Edge spur mux / OUT (dBc) | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff -40 C | 0 | 1.10 | 781.7 | match | +1.5 | -64.8 | -0.192 / +0.381 | 690 | -184 | 10.3 / 0.668 | -25.9 / -26.0 | headL_ff_-40C_b0_1.1V |
| ff -40 C | 0 | 1.10 | 781.7 | lock | +1.0 | -0.3 | -0.141 / +0.380 | 690 | -184 | 2.9 / 0.672 | -53.6 / -53.4 | headL_ff_-40C_b0_1.1V |
| ss 125 C | 15 | 1.35 | 418.3 | match | -5.1 | -63.8 | -0.217 / +0.334 | 1093 | -241 | 9.1 / 1.338 | -31.7 / -31.8 | headL_ss_125C_b15_1.35V |
| ss 125 C | 15 | 1.35 | 418.3 | lock | -6.3 | -1.0 | -0.190 / +0.333 | 1093 | -241 | 1.3 / 1.342 | -53.1 / -51.0 | headL_ss_125C_b15_1.35V |
| tt 27 C | 3 | 1.17 | 707.9 | match | -0.5 | -87.7 | -0.207 / +0.386 | 751 | -111 | 15.3 / 0.874 | -24.1 / -24.1 | headL_tt_27C_b3_1.17V |
| tt 27 C | 3 | 1.17 | 707.9 | lock | -1.3 | -0.4 | -0.145 / +0.386 | 751 | -111 | 3.4 / 0.881 | -59.1 / -57.4 | headL_tt_27C_b3_1.17V |
| tt 27 C | 3 | 1.17 | 707.9 | match | -0.5 | -87.7 | -0.207 / +0.386 | 751 | -111 | 15.3 / 0.874 | -24.1 / -24.1 | head_tt_27C_b3_1.17V |

Findings: with this detector the ring's periods no longer follow REFCK (1401.3 to 1402.6 ps at
tt 27 C, band 3), and the lock decks' edge spur is -59.1 / -57.4 dBc (multiplexer output / OUT) at
tt 27 C, band 3, 708 MHz; -53.1 / -51.0 dBc at ss 125 C, band 15, 418 MHz; -53.6 / -53.4 dBc at
ff -40 C, band 0, 782 MHz: the reference path's own dt (-6.3 to +1.0 ps there) now sets the spur,
as 20 log10(fout x dt) predicts (-51.6 dBc for 6.3 ps at 418 MHz). The specification's row
(ref_spur, bench loop) has not been run on this state.

## 2026-12-20, the select window against the ring's next edge (ea3c6fa before, cfcdf2a after)

Command: `python3 -m tandemrail.refpath [--dev FOLDER] --out build/dev/runs/h_sel/ver --tag T_ --corner C
--temp T --points B:V --fguess 300e6 --steps 120`; "before": the leaves of git HEAD with sel, mux
and xro of ea3c6fa (development folder build/dev/runs/h_sel/dev/base), "after": git HEAD cfcdf2a (sel
on the mux outputs, docs/failures/85). Run folders build/dev/runs/h_sel/ver/{base,new}_<point>. The
bands and VDDRs: those of bench loop's calibrations at tt 27 C, ss 125 C and ff -40 C (640 MHz: the
80 MHz runs' bands; 400 MHz: the 50 MHz runs'), and at the other temperature ends a VDDR in the
regulator's range there with the band that gives about 640 and 400 MHz (a development deck that
steps the band at that VDDR, build/dev/runs/h_sel/fs). The lock deck's figures (the reference period
set so that the feedback edge meets the reference edge at the mux inputs, as the detector aligns
them in lock); SEL rise / fall against the reference edge.

New figure: the step, the period that starts on the injected edge less the free-running periods
(`refpath.injected_step`, printed as "injected-cycle step"; earlier rows did not print it).
dt counts where the injected edge leaves the mux; the step counts what the injection does to the
ring's next edges. Before, at ss 125 C and ss -40 C, 640 MHz, the window closed after the ring's
falling edge reached the mux at +T/2 and the step was +85 to +89 ps with dt near 0: the edge spur
-24.8 and -26.3 dBc, as bench loop's -25.22 dBc at ss 80 MHz.

Columns: replaced edge = the ring's own edge that the reference replaces (the one the detector
compares) against the free-running edges, each timed from the mux output edge one period before it
(positive: late); in lock the output's phase step once a reference cycle is about dt + step +
replaced edge. Schematic; one sample (no mismatch).

| Corner | Band | VDDR (V) | Ring (MHz) | SEL rise / fall (T) before | after | dt (ps) before / after | step (ps) before / after | replaced edge (ps) before / after | edge spur mux / OUT (dBc) before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 4 | 1.250 | 645.2 | -0.154 / +0.418 | -0.196 / +0.283 | -3.4 / -1.9 | +4.8 / -3.3 | +0.5 / -2.8 | -54.2 / -55.2 | -45.7 / -45.0 |
| tt -40 C | 12 | 1.250 | 407.0 | -0.182 / +0.361 | -0.245 / +0.240 | -7.4 / -6.5 | +2.4 / -2.3 | +2.8 / +1.7 | -54.4 / -53.3 | -49.1 / -48.4 |
| tt 27 C | 3 | 1.140 | 635.4 | -0.145 / +0.427 | -0.202 / +0.283 | +0.4 / +1.4 | +2.9 / -3.8 | -0.2 / -2.7 | -53.9 / -54.7 | -50.7 / -50.4 |
| tt 27 C | 11 | 1.145 | 398.1 | -0.179 / +0.367 | -0.253 / +0.238 | -2.3 / -1.4 | +0.2 / -2.5 | +2.0 / +3.2 | -65.4 / -63.0 | -60.7 / -59.3 |
| tt 125 C | 2 | 1.030 | 636.4 | -0.136 / +0.448 | -0.201 / +0.285 | +0.9 / +1.3 | +7.1 / -2.4 | -0.3 / -0.6 | -46.2 / -46.7 | -58.8 / -59.0 |
| tt 125 C | 9 | 1.020 | 400.9 | -0.172 / +0.385 | -0.252 / +0.241 | +0.6 / +1.1 | -1.6 / -0.8 | +1.1 / +3.8 | -65.3 / -62.5 | -57.2 / -57.0 |
| ss -40 C | 4 | 1.370 | 636.8 | -0.150 / +0.449 | -0.144 / +0.319 | -11.1 / -7.7 | +85.3 / -0.5 | +0.6 / +0.2 | -26.3 / -26.5 | -45.9 / -45.0 |
| ss -40 C | 11 | 1.370 | 406.9 | -0.178 / +0.380 | -0.201 / +0.279 | -16.9 / -14.6 | +11.8 / +4.2 | +2.5 / -3.6 | -47.2 / -49.6 | -43.2 / -43.3 |
| ss 125 C | 0 | 1.100 | 689.6 | -0.121 / +0.493 | -0.140 / +0.329 | +0.4 / +2.6 | +116.6 / -4.2 | +0.6 / +0.3 | -21.7 / -21.7 | -53.4 / -59.9 |
| ss 125 C | 1 | 1.110 | 644.0 | -0.128 / +0.476 | -0.152 / +0.321 | -0.2 / +1.5 | +88.8 / -4.3 | +0.5 / +0.3 | -24.8 / -24.8 | -54.4 / -61.5 |
| ss 125 C | 8 | 1.133 | 401.0 | -0.169 / +0.393 | -0.220 / +0.271 | -1.9 / -0.5 | +2.3 / -1.1 | +0.5 / -2.2 | -69.1 / -65.3 | -55.8 / -55.6 |
| ff -40 C | 5 | 1.155 | 638.0 | -0.164 / +0.387 | -0.246 / +0.240 | +0.7 / +1.3 | -1.8 / -4.4 | +0.9 / -0.4 | -65.2 / -62.8 | -51.3 / -49.9 |
| ff -40 C | 15 | 1.155 | 396.9 | -0.192 / +0.340 | -0.292 / +0.205 | -1.7 / -1.1 | +0.5 / +1.9 | +1.7 / +12.6 | -64.8 / -60.8 | -46.9 / -48.7 |
| ff 125 C | 6 | 1.030 | 643.2 | -0.164 / +0.401 | -0.246 / +0.245 | +0.6 / +0.9 | -1.7 / -0.5 | +0.5 / +2.5 | -61.5 / -58.3 | -55.5 / -55.0 |
| ff 125 C | 15 | 0.985 | 392.5 | -0.193 / +0.354 | -0.289 / +0.210 | +0.6 / +0.8 | -1.2 / +5.1 | +1.3 / +12.7 | -67.7 / -64.1 | -43.8 / -43.2 |

Findings:
- Before, at ss 125 C (644, 690 MHz) and ss -40 C (637 MHz), the step was +85 to +117 ps and the
  edge spur -21.7 to -26.3 dBc: SEL fell at +0.45 to +0.49 T and SELB later still, after the ring's
  falling edge had reached the mux (docs/failures/85). Elsewhere the old design's step was -1.8 to
  +11.8 ps (tt 125 C 636 MHz +7.1 ps, -46.2 dBc). Its SEL rise is given; its SELB fell after it (at
  ss 125 C 644 MHz -0.03 T), so the window was whole only from then on.
- After: the step -4.4 to +5.1 ps and dt -14.6 to +2.6 ps at every point, the edge spur -43.2 to
  -61.5 dBc (multiplexer output), 8 dB or more inside the row's -35 dBc. SEL (the later of the two
  lines at the opening) rises -0.14 to -0.29 T before the reference edge; SELB (the later at the
  closing) is back +0.22 to +0.37 T after it.
- Left: dt at ss -40 C (-7.7, -14.6 ps) is the reference pair's, as before (-11.1, -16.9 ps): it
  crosses 85-112 mV above the feedback pair there. At ff, band 15 (393-397 MHz) the replaced edge
  comes 12.6-12.7 ps late: the window's opening (SELB 214 ps after the mux output's crossing, SEL
  46 ps later, ff -40 C) falls on d1's switching on that crossing (d1's delay 263 ps there; in a
  rerun with d1 saved, build/dev/runs/h_sel/rp/v6_ff_-40C_b15_1.155V, that half's mux-to-d1 delay was
  258.6 ps against 250.7 ps, d1-to-FB 735.4 against 730.1 ps). Where
  the old design was clean (400 MHz, and tt and ff at 640 MHz) the new one's spur is 3 to 24 dB
  higher. The step of about -4 ps at 640 MHz comes with the reference path alone driving the mux at
  the edge: at ss 125 C, 631 MHz (development runs build/dev/runs/h_sel/rp/v6_* and base_*) the
  reference pair crossed 43 mV below the feedback pair, the mux output's injected edge crossed
  25 mV above its free edges (6 mV in the old design, whose feedback gates were still half on at
  the edge), and d1 answered it 3.9 ps early.
