# Runs of the divider and select logic in the ring (div8, sel)

Every run, newest last: date (machine clock), the commit it ran on (with the working-tree change
that it tested), the command, what changed, the figures. The script is
build/dev/divsel/ringcheck.py (a development script in the run folder, not kept in the
repository). It uses tandemrail/refpath.py's deck: xro from circuits/ at a static band on a bench
VDDR (a source through 1 ohm, 4 x 61.2 um of MIM bypass), the detector, the output buffer into
0.3 pF and DIV into a clkbuf_4, MODE = 1 from t = 0, RSTB released at 12 ns (both through
tandemrail.deck.driven), and REF through a clkbuf_2 at a period of (8 + o) ring periods, the ring
period taken from refpath's alignment deck. Once REF has caught the ring, each reference edge
comes o ring periods after the ring's own edge: o = -0.06 is early (it shortens d1's low half),
o = +0.2 is late (the ring waits inside the pulse). The deck runs 205 ring cycles after the
release at 50 steps a cycle. Leaves come from the development folder named, else from git HEAD.
Schematic with junction areas and estimated wire loads; models from
tandemrail.spice.write_header.

Checks, from the release on: every DIV period holds 8 FBP rising edges; every SEL high interval
holds exactly one; consecutive SEL rises are 8 FBP edges apart, the first pulse included; the
first SEL pulse comes within 16 ring edges of the release. SEL rise / fall: each pulse's edges
against the FBP rising edge inside it, in ring periods, as the least and greatest over the run.
The greatest fall includes the first pulses, in which the ring waits for the reference edge
while REF catches it. I(VDD): the mean VDD current of the whole deck after the release (sel,
div8, refbuf, the detector and the output buffer together).

## 2026-12-19, base (git HEAD 21d142b, circuits as committed)

`python3 ringcheck.py --tag base --only ss:125 --which 0 --offsets=-0.2` (points as run):
- ss 125 C, band 0, VDDR 0.95 V, 481.5 MHz, o = -0.2: SEL rise -0.105 T, fall +0.311 T. Every
  SEL interval held 8 ring edges. The first DIV period held 7, because the release counts at
  once (docs/failures/67).
- ss 125 C, band 0, VDDR 1.17 V, 828 MHz, o = -0.2: SEL intervals 1, 1, 1, 5, 8 ring edges,
  over and over. This is the fault of bench loop's calib_held deck at ss 80 MHz
  (docs/failures/66). DIV still divided by 8.
- ss 125 C, band 0, VDDR 1.4 V: the ring ran at 1.14 GHz, above the range, and the alignment deck
  saw no select pulse.
- bench loop's calib_held deck at ss 80 MHz, first 110 ns rerun with the internal nodes saved
  (build/dev/divsel/r1b): see docs/failures/66 for the nodes.

## 2026-12-19, vA (sel resized, div8 of 21d142b)

sel: lsn's pull-up 0.6 -> 0.84 um, enb's series pull-up 5 + 5 -> 2.5 + 2.5 um, twb inverter
0.42/0.84 -> 0.84/1.26 um, twbn inverter 0.42/0.84 -> 0.84/1.68 um.
`python3 ringcheck.py --dev vA --tag vA --only ss:125 --which 0 --offsets=-0.2`: ss 125 C,
band 0, 1.17 V, 824 MHz: SEL rise -0.076 .. -0.072 T, fall +0.479 .. +0.482 T. Every interval
held 8 ring edges except the first (7), which the release caused (docs/failures/67). DIV rose
0.18 T (0.22 ns) before the rising d1 edge on which sel samples it.

## 2026-12-19, vB (vA's sel; div8 with the synchronous release)

div8: rst = not RSTB and an nfet that discharges f1y during ck1-high phases in reset.
`python3 ringcheck.py --dev vB --tag vB --which 0`, `... --points <list>` (run folders
build/dev/divsel/runs/vB/<corner>_<temp>C_b<band>_<VDDR>V):

| point | ring (MHz) | o (T) | SEL rise (T) | SEL fall (T) | first DIV / SEL (ring edges after release) | I(VDD) (mA) | result |
|---|---|---|---|---|---|---|---|
| ff_-40C_b0_1.1V | 786.1 | +0.20 | -0.142 .. -0.141 | +0.239 .. +0.664 | 0 / 1 | 3.549 | pass |
| ff_-40C_b0_1.1V | 786.1 | -0.06 | -0.142 .. -0.140 | +0.239 .. +0.402 | 0 / 1 | 3.557 | pass |
| ff_-40C_b15_1.35V | 626.1 | -0.06 | -0.192 .. -0.191 | +0.113 .. +0.319 | 1 / 2 | 2.937 | pass |
| ff_125C_b0_0.95V | 766.8 | +0.20 | -0.131 .. -0.130 | +0.268 .. +0.706 | 0 / 1 | 3.243 | pass |
| ff_125C_b0_0.95V | 766.8 | -0.06 | -0.131 .. -0.130 | +0.267 .. +0.444 | 0 / 1 | 3.250 | pass |
| ss_-40C_b0_1.1V | 348.8 | +0.20 | -0.143 .. -0.142 | +0.623 .. +3.673 | 0 / 1 | 1.740 | pass |
| ss_-40C_b0_1.1V | 348.8 | -0.06 | -0.143 .. -0.141 | +0.360 .. +3.412 | 0 / 1 | 1.747 | pass |
| ss_-40C_b0_1.25V | 663.6 | +0.20 | -0.129 .. -0.128 | +0.450 .. +0.636 | 1 / 2 | 1.976 | pass |
| ss_-40C_b0_1.25V | 663.6 | -0.06 | -0.130 .. -0.092 | +0.019 .. +4.318 | 1 / 2 | 1.991 | FAIL: SEL intervals of [1, 6, 7, 8] ring edges (first at 15.09 ns); SEL pulses holding [0, 1] FBP edges |
| ss_-40C_b0_1.4V | 1018.8 | +0.20 | - | - | - / - | 2.087 | FAIL: only 41 SEL and 17 DIV rises |
| ss_-40C_b0_1.4V | 1018.8 | -0.06 | - | - | - / - | 2.176 | FAIL: only 41 SEL and 18 DIV rises |
| ss_125C_b0_1.17V | 823.9 | +0.20 | -0.077 .. -0.071 | +0.480 .. +0.639 | 2 / 2 | 2.606 | pass |
| ss_125C_b0_1.17V | 823.9 | -0.06 | -0.076 .. -0.070 | +0.479 .. +0.481 | 2 / 2 | 2.630 | pass |
| ss_125C_b15_1.35V | 418.5 | +0.20 | -0.190 .. -0.188 | +0.579 .. +2.854 | 0 / 1 | 2.023 | pass |
| ss_125C_b15_1.35V | 418.5 | -0.06 | -0.190 .. -0.189 | +0.314 .. +2.594 | 0 / 1 | 2.009 | pass |
| tt_-40C_b0_1.2V | 775.1 | +0.20 | -0.131 .. -0.129 | +0.304 .. +0.670 | 0 / 1 | 2.615 | pass |
| tt_-40C_b0_1.2V | 775.1 | -0.06 | -0.130 .. -0.129 | +0.303 .. +0.409 | 0 / 1 | 2.629 | pass |
| tt_-40C_b0_1.3V | 1060.2 | +0.20 | -0.114 .. -0.109 | +0.633 .. +4.651 | 2 / 2 | 3.107 | pass |
| tt_-40C_b0_1.3V | 1060.2 | -0.06 | -0.125 .. -0.110 | +0.453 .. +4.454 | 2 / 2 | 2.774 | FAIL: SEL intervals of [1, 5, 8] ring edges (first at 32.72 ns) |
| tt_-40C_b15_1.1V | 210.3 | -0.06 | -0.193 .. -0.191 | +0.276 .. +4.070 | 1 / 2 | 2.159 | pass |
| tt_125C_b0_1.02V | 726.0 | +0.20 | -0.121 .. -0.120 | +0.316 .. +0.700 | 1 / 2 | 2.499 | pass |
| tt_125C_b0_1.02V | 726.0 | -0.06 | -0.122 .. -0.120 | +0.316 .. +0.439 | 1 / 2 | 2.542 | pass |
| tt_125C_b0_1.1V | 899.6 | +0.20 | -0.120 .. -0.118 | +0.388 .. +0.691 | 1 / 2 | 3.343 | pass |
| tt_125C_b0_1.1V | 899.6 | -0.06 | -0.119 .. -0.118 | +0.388 .. +0.390 | 1 / 2 | 3.399 | pass |
| tt_27C_b0_1.12V | 799.4 | +0.20 | -0.128 .. -0.127 | +0.326 .. +0.678 | 1 / 2 | 2.943 | pass |
| tt_27C_b0_1.12V | 799.4 | -0.06 | -0.128 .. -0.127 | +0.326 .. +0.419 | 1 / 2 | 3.006 | pass |
| tt_27C_b0_1.2V | 967.1 | +0.20 | -0.124 .. -0.122 | +0.411 .. +0.663 | 1 / 2 | 3.173 | pass |
| tt_27C_b0_1.2V | 967.1 | -0.06 | -0.124 .. -0.121 | +0.411 .. +0.413 | 1 / 2 | 3.200 | pass |
| tt_27C_b15_0.95V | 166.8 | +0.20 | -0.192 .. -0.187 | +0.092 .. +0.547 | 1 / 2 | 2.253 | pass |
| tt_27C_b15_0.95V | 166.8 | -0.06 | -0.192 .. -0.187 | +0.091 .. +0.284 | 1 / 2 | 2.302 | pass |

The rows above 800 MHz (tt 27 C at 967 MHz, tt 125 C at 900 MHz, tt -40 C at 1060 MHz, ss -40 C
at 1019 MHz) lie beyond the range; the sel header already names about 1.1 GHz as the limit. The
band 15 rows at 0.95 and 1.1 V (167 and 210 MHz) lie below it. The row that fails in the range is
ss -40 C, band 0, 1.25 V, 664 MHz, REF 0.06 T early: REF never caught the ring, each reference
edge came before SEL rose, d1's low half fell to 0.4 ns, and ff2's master stopped at 0.97 V
(docs/failures/68). So vB was not copied into circuits/.

Tap pins (build/dev/divsel/taps.py: the charge of a 0 -> 1.2 V step in 100 ps on the true pin,
the complement falling at the same time, over 1.2 V; tt 27 C, the block alone): div8 3.05 fF
before and after, sel 3.05 fF before and after (input devices unchanged).

## 2026-12-19, vC (vB with the flip-flops' masters resized; committed as circuits/sel.spice and circuits/div8.spice)

sel: the masters' transmission gates of ff1 and ff2 0.42 -> 0.84 um, ff1na's nfet 0.42 -> 0.84
um, ff2na's inverter 0.42/0.42 -> 0.84/0.84 um, q1's inverter 0.42/0.42 -> 0.64/1.26 um
(docs/failures/68). div8 as vB. Other leaves from git HEAD at the time of the run (36c155e: saff
and outbuf changed since the vB runs, so the ring runs 3-5 % slower at the same band and VDDR).
`python3 ringcheck.py --dev vC --tag vC --points <list>`, run folders
build/dev/divsel/runs/vC/*:

| point | ring (MHz) | o (T) | SEL rise (T) | SEL fall (T) | first DIV / SEL (ring edges after release) | I(VDD) (mA) | result |
|---|---|---|---|---|---|---|---|
| ff_-40C_b0_1.1V | 745.9 | +0.20 | -0.140 .. -0.139 | +0.222 .. +0.656 | 1 / 2 | 3.169 | pass |
| ff_-40C_b0_1.1V | 745.9 | -0.06 | -0.141 .. -0.139 | +0.222 .. +0.397 | 1 / 2 | 3.183 | pass |
| ff_125C_b0_0.95V | 766.9 | +0.20 | -0.131 .. -0.130 | +0.268 .. +0.706 | 0 / 1 | 3.246 | pass |
| ff_125C_b0_0.95V | 766.9 | -0.06 | -0.132 .. -0.130 | +0.268 .. +0.444 | 0 / 1 | 3.255 | pass |
| ss_-40C_b0_1.1V | 335.7 | +0.20 | -0.139 .. -0.137 | +0.615 .. +3.625 | 1 / 2 | 1.605 | pass |
| ss_-40C_b0_1.1V | 335.7 | -0.06 | -0.138 .. -0.136 | +0.351 .. +3.363 | 1 / 2 | 1.612 | pass |
| ss_-40C_b0_1.25V | 663.8 | -0.06 | -0.131 .. -0.127 | +0.360 .. +0.379 | 1 / 2 | 2.011 | pass |
| ss_125C_b0_1.17V | 792.9 | +0.20 | -0.121 .. -0.118 | +0.440 .. +0.642 | 1 / 1 | 2.067 | pass |
| ss_125C_b0_1.17V | 792.9 | -0.06 | -0.119 .. -0.118 | +0.440 .. +0.441 | 1 / 1 | 2.108 | pass |
| ss_125C_b15_1.35V | 412.6 | +0.20 | -0.190 .. -0.189 | +0.576 .. +2.833 | 1 / 2 | 1.530 | pass |
| ss_125C_b15_1.35V | 412.6 | -0.06 | -0.190 .. -0.189 | +0.310 .. +2.573 | 1 / 2 | 1.527 | pass |
| tt_-40C_b0_1.2V | 774.8 | +0.20 | -0.131 .. -0.129 | +0.303 .. +0.674 | 0 / 1 | 2.615 | pass |
| tt_-40C_b0_1.2V | 774.8 | -0.06 | -0.131 .. -0.129 | +0.303 .. +0.412 | 0 / 1 | 2.634 | pass |
| tt_125C_b0_1.02V | 726.1 | +0.20 | -0.122 .. -0.121 | +0.316 .. +0.699 | 1 / 2 | 2.501 | pass |
| tt_125C_b0_1.02V | 726.1 | -0.06 | -0.123 .. -0.121 | +0.315 .. +0.439 | 1 / 2 | 2.545 | pass |
| tt_27C_b0_1.12V | 762.1 | +0.20 | -0.127 .. -0.126 | +0.305 .. +0.687 | 0 / 1 | 2.477 | pass |
| tt_27C_b0_1.12V | 762.1 | -0.06 | -0.127 .. -0.125 | +0.305 .. +0.426 | 0 / 1 | 2.513 | pass |

Every point passed: tt 27 C, and tt, ss and ff at -40 C and 125 C, the fast end (band 0, ring
664-793 MHz at ss, 726-775 MHz at tt, 746-767 MHz at ff) and the slow end at ss (336 MHz at
-40 C, 413 MHz at 125 C). The ring's range at tt and ff below 700 MHz was not run with vC (vB
ran tt 27 C at 167 MHz and tt -40 C at 210 MHz, both passing). SEL's rise led the FBP edge by
0.118-0.190 T. Its fall in the settled pulses (o = -0.06, least value) came +0.22 T (ff -40 C)
to +0.44 T (ss 125 C) after it.
Against vB at the same band and VDDR: ss 125 C, 1.17 V, rise -0.119 T (vB -0.076 T at 824 MHz),
fall +0.440 T (vB +0.479 T). I(VDD) (the deck's whole VDD) 2.11 mA (vB 2.63 mA). The ring ran at
793 MHz instead of 824 MHz, because the other leaves changed at HEAD between the runs, so these
are not like for like. Before (git HEAD 21d142b), the same deck at 828 MHz failed.
Tap pins, build/dev/divsel/taps.py (the same measurement as above) on vC: div8 3.05 fF, sel
3.05 fF, the same as before.

## 2026-12-19, bench loop's failing deck with vC

Bench loop's calib_held deck at ss 125 C, 80 MHz (run folder
build/dev/loop2/ss80/spec/loop/ss_fref_mhz_80.0), its first 110 ns, with that run's cells and
only div8 and sel replaced by the committed ones (build/dev/divsel/r2). SEL rose at 27.02,
39.57, 52.09, 64.60, 77.10, 89.59 and 102.09 ns, once every reference cycle (12.5 ns), each pulse
0.80-0.87 ns long. DIV rose 1.49-1.50 ns before each SEL rise. In the same 110 ns with the old
sel (build/dev/divsel/r1), SEL rose at 89.62, 91.14, 92.82, 94.49 and 96.16 ns. The whole
476 ns deck and the closed loop have not been rerun.

## 2026-12-20, commit cfcdf2a (the select window on the mux outputs, docs/failures/85)

Script: build/dev/runs/h_sel/dev/ringcheck.py (development script in the run folder, not kept in the
repository), the same deck and checks as ringcheck.py above: refpath's deck, xro with the leaves
of cfcdf2a (development copy build/dev/runs/h_sel/dev/v6, the same devices and nets), MODE = 1 from
t = 0, RSTB released at 12 ns, REF every (8 + o) ring periods from a first edge at 20.3 ns, the
ring period from refpath's alignment deck, 110 ring cycles at 60 steps a cycle. o = -0.3 puts the
reference edge before SEL's rise: the multiplexer passes the reference's level at SEL's rise, the
shortest d1-low half that the flip-flops meet (docs/failures/68); the reference is not captured
there ("captured 0"), by design. Run folders build/dev/runs/h_sel/rc/fin_* and v6_*.

| point | ring (MHz) | o (T) | SEL rise (T) | SEL fall (T), least | captured (last 5 pulses) | result |
|---|---|---|---|---|---|---|
| ss_-40C_b0_1.25V | 665.7 | -0.06 | -0.117 .. -0.115 | +0.232 | 5 of 5 | pass |
| ss_-40C_b0_1.25V | 665.7 | +0.20 | -0.117 .. -0.115 | +0.497 | 5 of 5 | pass |
| ss_-40C_b0_1.25V | 665.7 | -0.30 | -0.116 .. -0.115 | +0.203 | 0 of 5 | pass |
| ss_125C_b0_1.10V | 691.1 | -0.06 | -0.141 .. -0.140 | +0.222 | 5 of 5 | pass |
| ss_125C_b0_1.10V | 691.1 | +0.20 | -0.141 .. -0.140 | +0.481 | 5 of 5 | pass |
| ss_125C_b0_1.10V | 691.1 | -0.30 | -0.140 .. -0.139 | +0.209 | 0 of 5 | pass |
| ff_-40C_b0_1.085V | 702.8 | -0.06 | -0.217 .. -0.215 | +0.185 | 5 of 5 | pass |
| ff_-40C_b0_1.085V | 702.8 | +0.20 | -0.217 .. -0.215 | +0.444 | 5 of 5 | pass |
| ff_-40C_b0_1.085V | 702.8 | -0.30 | -0.223 .. -0.213 | +0.033 | 0 of 5 | pass |

Pass: every SEL interval held 8 FBP rising edges and every pulse one, from the first pulse on (13
or 14 pulses a run). SEL against the FBP edge inside the pulse: with o = -0.06 the reference
edge comes 0.06 T before it, so the window stayed open 0.22-0.29 T after the reference edge;
with o = +0.2 the ring waits for the reference inside the pulse. MODE = 0 (the ring's frequency
sweep at ff -40 C band 0, 233 to 1016 MHz, build/dev/runs/h_sel/fs/ff_-40C_b0): SEL at most 22 mV,
SELB at least 1.80 V. A development copy with the same flip-flops and smaller output gates
(v5) passed the same three offsets at ss -40 C 666 MHz and ss 125 C 690 MHz.
