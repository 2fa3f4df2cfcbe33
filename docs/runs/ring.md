# Runs of bench ring (the drawn ring xro, free-running, VDDR held)

Rows (the locked signoff/xro.limits.toml): ring_fast, f_fast_mhz (band 0 at VDDR 1.35 V) at least
640 MHz, and ring_slow, f_slow_mhz (band 15 at VDDR 1.0 V) at most 400 MHz, each at -40 and 125 C
at every corner, on the **extracted layout** of xro. The first sections are the schematic's
figures, from before xro was drawn; the last three the drawn cell's, one a floorplan: b0a1875
and eb480fa missed ring_fast at five and three of six points, the third floorplan (9e38a91,
'2026-12-21, the third floorplan') meets both rows at every point.

Bench: benches/ring.py. One deck a point (from 3ef8bd9 a rate deck or two first, below): xro alone, MODE = 0, RSTB high, the band held, VDDR from a
bench source through 1 ohm, VDD and the kit cells' rail from the corner's supply through 1 ohm, REF
at 50 MHz from an ideal pulse through sky130_fd_sc_hd__clkbuf_2; xro loaded as circuits/mdll.spice
connects it: outbuf on the d3 tap (TAPP/TAPN) into 0.3 pF, bbpd (two saff) on FBP/FBN, the reference
pair RFP/RFN and REFCK/REFCKB, DIV into a clkbuf_4. The ring starts from a differential kick (.ic on
the ports FBP/FBN) at a DC operating point that must converge. The frequency is
tandemrail.measure.settled_frequency on the rising crossings of FBP - FBN: windows of 8 periods (one
divider cycle) agreeing within 0.1 %, at least 3 windows (24 periods) settled; the halves must run
in antiphase (differential swing at least 0.6 of VDDR both ways). Time step and length:
through e5f2a36, 50 steps a period of 1.8 GHz (band 0) or 0.5 GHz (band 15) and a record of 64 periods of 600 / 250 MHz, run again over 64 periods of its own rate when the
ring ran slower than that; from 3ef8bd9 the ring's rate first (a rate deck of 10 periods at a
guess of 0.9 GHz or 200 MHz, run again at the rate its edges gave while it shows fewer than 4
periods after the kick's edge), then the record sized from that rate alone: 64 periods at 0.9 of
it (71 of the ring's own), 50 steps a period at 1.6 of it (80 a period of the ring's own) (the last
section, '2026-12-21, the record sized from the ring's own rate').

## Commands and sources

Development runs, `python3 benches/ring.py --corner C --temp T --point fast|slow [--bare] --run
DIR`, from a snapshot of the named commit (its tree unpacked by git archive, so that no later
edit reached a run): models from tandemrail.spice.write_header at that corner and temperature with
.param vddr, signoff's simulator settings (.spiceinit: num_threads=1, ng_nomodcheck, norefvalue,
numdgt=10, ngbehavior=hsa); xro and its children (refbuf, mux, dcell, bank, sel, div8) from
circuits/; the loads (bbpd, saff, outbuf) from circuits/ with their own wire loads in every run.
Source "schematic with wire loads": the children as committed, with their estimated wire-load
capacitors (the Ccw_* lines of refbuf, mux, dcell and bank and the cw_* lines of sel and div8, 102
in all, which stand in for the layout's wires). Source "bare schematic": --bare, those 102 lines
dropped: the netlist that the layout's LVS compares against. CPU: simulator CPU seconds of the
run's decks (one ngspice process, one thread), two of these runs at a time on the 8-core
development machine beside other simulations. Run folders (DIR, under the development
machine's run area, not committed) are named in the table.

`signoff sim signoff/xro.toml ring` does not run the bench on the schematic: [library] schematic
is circuits/xro.spice, a parent that holds instances only, and signoff refuses it before the bench
starts ("the schematic of xro has no .subckt refbuf, which xro uses"). The bench under signoff
(its $SIGNOFF_* mode) was run with `signoff sim` on a scratch copy of the configuration whose
schematic is xro.spice with its six children's files joined (section below).

## 2026-12-21, commit aef039f: every point, schematic with wire loads and bare

| Point | f_fast_mhz, wire loads | CPU | f_fast_mhz, bare | CPU | f_slow_mhz, wire loads | CPU | f_slow_mhz, bare | CPU |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 1145.77 | 128 s | 1306.81 | 143 s | 107.35 | 108 s | 110.43 | 131 s |
| tt 125 C | 1276.34 | 127 s | 1437.30 | 128 s | 294.16 | 89 s | 302.18 | 112 s |
| ss -40 C | 892.47 | 138 s | 1020.68 | 154 s | 50.81 | 352 s | 52.12 | 392 s |
| ss 125 C | 1058.77 | 123 s | 1194.62 | 141 s | 205.52 | 104 s | 210.58 | 126 s |
| ff -40 C | 1402.58 | 160 s | 1595.68 | 176 s | 198.70 | 201 s | 205.01 | 221 s |
| ff 125 C | 1494.22 | 146 s | 1679.78 | 157 s | 403.45 | 140 s | 415.59 | 152 s |

Every run:

| # | Commit | Command | Corner | Source | Figure (MHz) | Reading | CPU |
|---|---|---|---|---|---|---|---|
| 1 | aef039f | `python3 benches/ring.py --corner tt --temp -40 --point fast --run wl_tt_-40_fast` | tt -40 C | schematic with wire loads | f_fast_mhz = 1145.77 | 112 periods from 8.9 ns; VDDR 1.3488 V, I(VDDR) 1.219 mA, swing 1.06 | 128 s |
| 2 | aef039f | `python3 benches/ring.py --corner tt --temp -40 --point slow --run wl_tt_-40_slow` | tt -40 C | schematic with wire loads | f_slow_mhz = 107.35 | 24 periods from 28.3 ns; VDDR 0.9997 V, I(VDDR) 0.277 mA, swing 1.02 | 108 s |
| 3 | aef039f | `python3 benches/ring.py --corner tt --temp 125 --point fast --run wl_tt_125_fast` | tt 125 C | schematic with wire loads | f_fast_mhz = 1276.34 | 112 periods from 18.2 ns; VDDR 1.3485 V, I(VDDR) 1.524 mA, swing 1.05 | 127 s |
| 4 | aef039f | `python3 benches/ring.py --corner tt --temp 125 --point slow --run wl_tt_125_slow` | tt 125 C | schematic with wire loads | f_slow_mhz = 294.16 | 64 periods from 37.6 ns; VDDR 0.9993 V, I(VDDR) 0.650 mA, swing 1.02 | 89 s |
| 5 | aef039f | `python3 benches/ring.py --corner ss --temp -40 --point fast --run wl_ss_-40_fast` | ss -40 C | schematic with wire loads | f_fast_mhz = 892.47 | 88 periods from 8.0 ns; VDDR 1.3490 V, I(VDDR) 0.962 mA, swing 1.06 | 138 s |
| 6 | aef039f | `python3 benches/ring.py --corner ss --temp -40 --point slow --run wl_ss_-40_slow` | ss -40 C | schematic with wire loads | f_slow_mhz = 50.81 | 64 periods from 138.5 ns; VDDR 0.9998 V, I(VDDR) 0.195 mA, swing 1.02 | 352 s (87 + 265) |
| 7 | aef039f | `python3 benches/ring.py --corner ss --temp 125 --point fast --run wl_ss_125_fast` | ss 125 C | schematic with wire loads | f_fast_mhz = 1058.77 | 104 periods from 7.7 ns; VDDR 1.3487 V, I(VDDR) 1.261 mA, swing 1.06 | 123 s |
| 8 | aef039f | `python3 benches/ring.py --corner ss --temp 125 --point slow --run wl_ss_125_slow` | ss 125 C | schematic with wire loads | f_slow_mhz = 205.52 | 48 periods from 19.7 ns; VDDR 0.9995 V, I(VDDR) 0.525 mA, swing 1.02 | 104 s |
| 9 | aef039f | `python3 benches/ring.py --corner ff --temp -40 --point fast --run wl_ff_-40_fast` | ff -40 C | schematic with wire loads | f_fast_mhz = 1402.58 | 136 periods from 9.4 ns; VDDR 1.3485 V, I(VDDR) 1.485 mA, swing 1.07 | 160 s |
| 10 | aef039f | `python3 benches/ring.py --corner ff --temp -40 --point slow --run wl_ff_-40_slow` | ff -40 C | schematic with wire loads | f_slow_mhz = 198.70 | 40 periods from 50.5 ns; VDDR 0.9996 V, I(VDDR) 0.399 mA, swing 1.03 | 201 s |
| 11 | aef039f | `python3 benches/ring.py --corner ff --temp 125 --point fast --run wl_ff_125_fast` | ff 125 C | schematic with wire loads | f_fast_mhz = 1494.22 | 144 periods from 10.1 ns; VDDR 1.3482 V, I(VDDR) 1.798 mA, swing 1.05 | 146 s |
| 12 | aef039f | `python3 benches/ring.py --corner ff --temp 125 --point slow --run wl_ff_125_slow` | ff 125 C | schematic with wire loads | f_slow_mhz = 403.45 | 96 periods from 17.5 ns; VDDR 0.9992 V, I(VDDR) 0.792 mA, swing 1.02 | 140 s |
| 13 | aef039f | `python3 benches/ring.py --corner tt --temp -40 --point fast --bare --run bare_tt_-40_fast` | tt -40 C | bare schematic (--bare) | f_fast_mhz = 1306.81 | 128 periods from 8.6 ns; VDDR 1.3488 V, I(VDDR) 1.218 mA, swing 1.07 | 143 s |
| 14 | aef039f | `python3 benches/ring.py --corner tt --temp -40 --point slow --bare --run bare_tt_-40_slow` | tt -40 C | bare schematic (--bare) | f_slow_mhz = 110.43 | 24 periods from 36.6 ns; VDDR 0.9997 V, I(VDDR) 0.274 mA, swing 1.02 | 131 s |
| 15 | aef039f | `python3 benches/ring.py --corner tt --temp 125 --point fast --bare --run bare_tt_125_fast` | tt 125 C | bare schematic (--bare) | f_fast_mhz = 1437.30 | 120 periods from 23.1 ns; VDDR 1.3485 V, I(VDDR) 1.519 mA, swing 1.06 | 128 s |
| 16 | aef039f | `python3 benches/ring.py --corner tt --temp 125 --point slow --bare --run bare_tt_125_slow` | tt 125 C | bare schematic (--bare) | f_slow_mhz = 302.18 | 72 periods from 16.7 ns; VDDR 0.9994 V, I(VDDR) 0.647 mA, swing 1.02 | 112 s |
| 17 | aef039f | `python3 benches/ring.py --corner ss --temp -40 --point fast --bare --run bare_ss_-40_fast` | ss -40 C | bare schematic (--bare) | f_fast_mhz = 1020.68 | 96 periods from 11.9 ns; VDDR 1.3490 V, I(VDDR) 0.962 mA, swing 1.07 | 154 s |
| 18 | aef039f | `python3 benches/ring.py --corner ss --temp -40 --point slow --bare --run bare_ss_-40_slow` | ss -40 C | bare schematic (--bare) | f_slow_mhz = 52.12 | 64 periods from 134.9 ns; VDDR 0.9998 V, I(VDDR) 0.192 mA, swing 1.02 | 392 s (71 + 321) |
| 19 | aef039f | `python3 benches/ring.py --corner ss --temp 125 --point fast --bare --run bare_ss_125_fast` | ss 125 C | bare schematic (--bare) | f_fast_mhz = 1194.62 | 104 periods from 19.5 ns; VDDR 1.3487 V, I(VDDR) 1.261 mA, swing 1.06 | 141 s |
| 20 | aef039f | `python3 benches/ring.py --corner ss --temp 125 --point slow --bare --run bare_ss_125_slow` | ss 125 C | bare schematic (--bare) | f_slow_mhz = 210.58 | 48 periods from 24.0 ns; VDDR 0.9995 V, I(VDDR) 0.521 mA, swing 1.02 | 126 s |
| 21 | aef039f | `python3 benches/ring.py --corner ff --temp -40 --point fast --bare --run bare_ff_-40_fast` | ff -40 C | bare schematic (--bare) | f_fast_mhz = 1595.68 | 152 periods from 11.4 ns; VDDR 1.3485 V, I(VDDR) 1.484 mA, swing 1.07 | 176 s |
| 22 | aef039f | `python3 benches/ring.py --corner ff --temp -40 --point slow --bare --run bare_ff_-40_slow` | ff -40 C | bare schematic (--bare) | f_slow_mhz = 205.01 | 48 periods from 18.6 ns; VDDR 0.9996 V, I(VDDR) 0.396 mA, swing 1.03 | 221 s |
| 23 | aef039f | `python3 benches/ring.py --corner ff --temp 125 --point fast --bare --run bare_ff_125_fast` | ff 125 C | bare schematic (--bare) | f_fast_mhz = 1679.78 | 152 periods from 15.6 ns; VDDR 1.3482 V, I(VDDR) 1.792 mA, swing 1.06 | 157 s |
| 24 | aef039f | `python3 benches/ring.py --corner ff --temp 125 --point slow --bare --run bare_ff_125_slow` | ff 125 C | bare schematic (--bare) | f_slow_mhz = 415.59 | 96 periods from 24.2 ns; VDDR 0.9992 V, I(VDDR) 0.789 mA, swing 1.02 | 152 s |

With the wire loads, f_fast_mhz is 892.47 (ss -40 C) to 1494.22 MHz (ff 125 C) and f_slow_mhz
50.81 (ss -40 C) to 403.45 MHz (ff 125 C); the bare schematic runs 12.4 to 14.4 % faster in band 0
and 2.5 to 3.2 % faster in band 15 (where the bank's capacitors outweigh the wires). Against the
rows (which judge the extracted layout, not these figures): ring_fast holds with the least margin at
ss -40 C, where the extracted ring must keep at least 0.63 of the bare schematic's 1020.68 MHz to
reach 640 (an extracted ring runs at 0.45 to 0.8 of its bare schematic: docs/architecture.md);
ring_slow is missed by the schematic at ff 125 C, by 0.9 % with the wire loads (403.45 MHz) and
3.9 % bare (415.59 MHz): the extracted ring meets it there only at 0.96 of the bare schematic's
frequency or less. The halves ran in antiphase from the kick at every point (swing 1.02 to 1.08 of
VDDR); the ring draws 0.19 to 1.80 mA from VDDR.

Against bench osc (the whole mdll through the regulator, MODE = 0, the CI command's run of 6dbb6ff,
schematic with wire loads; its run folders' curves.json give the VDDR of each reading): where the
regulator's VDDR lies at this bench's point the two agree, band 15 at tt 125 C 294.13 MHz at level 2
(VDDR 0.9995 V) against 294.16 MHz here at 1.0 V, and band 0 at ss -40 C 858.68 MHz at level 12
(1.3353 V) against 892.47 MHz here at 1.35 V (15 mV higher: 2.3 MHz/mV, about the band-0 slope that
the two benches give together at tt -40 C, 913.26 MHz at 1.2545 V in osc and 1145.77 MHz at 1.35 V
here, 2.4 MHz/mV); elsewhere osc's f_low_mhz and f_high_mhz are other points, the regulator's VDDR
at levels 2 and 12 lying at 0.94 to 1.28 V and 1.03 to 1.34 V (for example band 15 at ss -40 C
263.02 MHz at 1.2775 V against 50.81 MHz here at 1.0 V, and at ff 125 C 345.80 MHz at 0.9395 V
against 403.45 MHz here at 1.0 V).

## 2026-12-21, commit 6c80560: the first campaign

The same 24 runs on the bench's first commit (run folders c1), which stepped band 0 for 1.5 GHz and
ran a record that had not settled again over twice the length estimate's periods: every band-15
figure as above within 0.01 MHz, but ss -40 C band 15 (51 MHz against the 250 MHz estimate) took 566
s (69 + 497, a 2.8 us second record) with the wire loads and 411 s bare; band 0 read 0.02 to 0.14 %
(0.21 to 2.26 MHz) lower at the coarser step (ff 125 C bare 1677.52 against 1679.78 MHz, 45 steps a
period), in 70 to 127 s a run. aef039f takes 64 periods of the ring's own rate (352 s at ss -40 C)
and 50 steps a period up to 1.8 GHz.

## 2026-12-21, the bench under signoff (`signoff sim`, schematic with wire loads)

Tree aef039f (benches/ring.py and circuits/ as committed there), configuration a scratch copy of
signoff/xro.toml outside the tree whose [library] schematic is circuits/xro.spice with refbuf,
mux, dcell, bank, sel and div8 joined after it (the same files, wire loads kept), and this bench's
[[bench]] entry: `signoff sim CONFIG ring --corner ff --at temp=125 --at vddr=1.0` and `... --corner
ss --at temp=-40 --at vddr=1.35`. The bench read signoff's $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_VDD and $SIGNOFF_VDDR and printed its point's figure only: f_slow_mhz = 403.45 (82 s of
simulator CPU; signoff: "row ring_slow, missed on the schematic: 403.45 MHz (at most 400)") and
f_fast_mhz = 892.47 (99 s; "met on the schematic: 892.47 MHz (at least 640)"), the development
runs' figures to the last digit (runs 12 and 5 above). With both temp and vddr given on the command
line each row was asked at the other's VDDR too, where the bench prints no figure of its own ("not
measured"), as it should: no row defines f_fast_mhz at 1.0 V or f_slow_mhz at 1.35 V.

## 2026-12-21, `signoff run signoff/xro.toml` while xro has no layout

On the tree that adds this page (aef039f, with signoff/pending's rows as they stand there): drc,
lvs, pex and lef N/A (no cell has a layout), lock PASS, and spec 1 of 5 items passed, its four
others: ring_fast and ring_slow "xro has no layout yet; not measured", and the schematic items
ring_fast/schematic and ring_slow/schematic "6 of 6 runs gave no value: ... the schematic of xro has
no .subckt refbuf, which xro uses" (signoff judges a row's schematic until the layout exists, and
refuses [library] schematic = circuits/xro.spice, which holds xro's instances only). On 6c80560 (the
same configuration, signoff/pending with the rows ring_fast and ring_slow only) the run ended
SIGNOFF FAIL (exit 1: the two schematic items failed with no pending row); with the schematic items
listed too (xro:spec:ring_fast/schematic, xro:spec:ring_slow/ schematic) it ends SIGNOFF OPEN (exit
0), every failed item open, no simulation run, in seconds. Once the layout is listed the schematic
items end, their two rows must go, and the rows ring_fast and ring_slow are judged on the extracted
netlist (12 runs of this bench: 30.3 CPU-minutes on the schematic with wire loads, 33.9 bare, in the
runs above).

## 2026-12-21, `signoff run signoff/xro.toml` on the drawn cell (extracted, capacitance only)

Tree b0a1875 (layout/xro.py's first floorplan: two rows about one shared met4 channel, 600.23 x
152.35 um; `make layout`, then `signoff run signoff/xro.toml`; 23.3 minutes of wall time and 70.4
CPU-minutes with two other workers' simulations on the 8 cores): drc, lvs, pex, lock and faults
PASS; bench ring on signoff's extracted netlist (build/signoff/xro/netlists/xro.spice):

| point | f_fast_mhz (band 0, 1.35 V) | against the bare schematic | f_slow_mhz (band 15, 1.0 V) | CPU (fast / slow) |
|---|---|---|---|---|
| tt -40 C | 509.25 | 0.390 | 70.40 | 282 / 537 s (recorded again at its own rate) |
| tt 125 C | 597.98 | 0.416 | 198.06 | 259 / 212 s |
| ss -40 C | 393.89 | 0.386 | 34.35 | 255 / 912 s (2 decks) |
| ss 125 C | 492.74 | 0.412 | 142.89 | 250 / 191 s |
| ff -40 C | 628.01 | 0.394 | 125.87 | 286 / 260 s |
| ff 125 C | 703.62 | 0.419 | 262.70 | 264 / 222 s |

ring_fast is missed at five of six points (least 393.89 MHz at ss -40 C against at least 640);
ring_slow is met at all six (at most 262.70 MHz against 400). The extracted ring runs at 0.39 to
0.42 of the bare schematic in band 0 and at 0.61 to 0.68 in band 15 (where the banks' capacitors
dominate the nodes): the floorplan's 56 to 117 fF of wiring a ring node (docs/layout.md) is what
costs the speed. The run ended SIGNOFF FAIL only because three rows of signoff/pending
(ring_slow, ring_fast/schematic, ring_slow/schematic) had nothing failing under them; they were
removed, and ring_fast stays open with these figures.

## 2026-12-21, the refolded floorplan (eb480fa), extracted

`signoff run signoff/xro.toml` on 7e5be60 (layout/xro.py as eb480fa: the loops folded over the
two rows, 622.30 x 158.20 um; the benches' files as 9f5f376, which the CI command ran), 18.4
minutes of wall time, 65.1 CPU-minutes, the CI command's faults running beside it: drc, lvs, pex,
lock and faults PASS, SIGNOFF OPEN (ring_fast open).

| point | f_fast_mhz (band 0, 1.35 V) | against the bare schematic | f_slow_mhz (band 15, 1.0 V) | against the bare schematic | CPU (fast / slow) |
|---|---|---|---|---|---|
| tt -40 C | 565.87 | 0.433 | 74.97 | 0.679 | 276 / 707 s (2 decks) |
| tt 125 C | 658.18 | 0.458 | 209.91 | 0.695 | 258 / 206 s |
| ss -40 C | 438.78 | 0.430 | 36.55 | 0.701 | 252 / 737 s (2 decks) |
| ss 125 C | 543.07 | 0.455 | 151.22 | 0.718 | 248 / 169 s |
| ff -40 C | 695.10 | 0.436 | 134.47 | 0.656 | 286 / 226 s |
| ff 125 C | 774.01 | 0.461 | 279.23 | 0.672 | 263 / 210 s |

ring_fast is met at tt 125 C, ff -40 C and ff 125 C and missed at tt -40 C, ss -40 C and ss 125
C (least 438.78 MHz against at least 640); ring_slow is met at every point (at most 279.23 MHz
against 400). Against the first floorplan (b0a1875, above) band 0 runs 1.10 to 1.11 times faster.
To meet ring_fast at ss -40 C the drawn ring must keep 0.63 of the bare schematic where it keeps
0.43: about 55 fF of each ring node's 54 to 90 fF of wiring lies inside the leaves
(docs/layout.md), which is where the next attempt goes.

The CI command's run of 9f5f376 (`bash .ci/run` on a clean clone, signoff/xro.toml from 04:59 to
05:17, 17.3 minutes of wall time) printed the same twelve figures to the last digit: SIGNOFF OPEN,
ring_fast "438.78 MHz (at least 640) at ss temp=-40 vddr=1.35; 6 values from 438.78 to 774.01, 3
outside", the layout fault caught by lvs.

## 2026-12-21, the third floorplan (9e38a91), extracted

Tree 9e38a91 (layout/xro.py with layout/tiles.py: every stage a tile with its halves mirrored
about a horizontal line, the stages abutted in one row, each node's bank over and under its tile
boundary, the taps at their nodes, sel, div8 and refbuf's front end in a logic row under a met4
channel; 233.2 x 126.5 um; docs/layout.md, docs/failures/95). `make layout`, then one command a
point, three at a time, the development machine loaded by other workers' simulations besides
(load average 10 to 13 on its 8 cores):

    signoff sim signoff/xro.toml ring --corner C --at temp=T --at vddr=V -j 1 --out RUN

(C tt, ss, ff; T -40, 125; V 1.35 for f_fast_mhz, 1.0 for f_slow_mhz; RUN the run folder
C_T_fast or C_T_slow of the development machine's run area, not committed). signoff extracted
the cell itself (capacitance only; build/signoff netlist of 2372 capacitors and 778 devices,
the floorplan before 2331 and 778). Wiring capacitance of the ring's nodes in that netlist
(`python3 layout/caps.py`, docs/layout.md): total 24.0 to 35.9 fF, mean 26.9 (73.8 for eb480fa);
band-0 load 26.8 to 39.1, mean 29.6 (84.8); FBP / FBN 35.8 / 35.9 fF total, the others 24.0 to
24.9.

| point | f_fast_mhz (band 0, 1.35 V) | against the bare schematic | f_slow_mhz (band 15, 1.0 V) | against the bare schematic | CPU (fast / slow) |
|---|---|---|---|---|---|
| tt -40 C | 913.21 | 0.699 | 94.84 | 0.859 | 302 / 689 s (2 decks) |
| tt 125 C | 1036.54 | 0.721 | 262.70 | 0.869 | 267 / 212 s |
| ss -40 C | 711.68 | 0.697 | 45.39 | 0.871 | 296 / 852 s (2 decks) |
| ss 125 C | 859.22 | 0.719 | 186.06 | 0.884 | 261 / 194 s |
| ff -40 C | 1117.06 | 0.700 | 173.07 | 0.844 | 321 / 245 s |
| ff 125 C | 1213.23 | 0.722 | 355.80 | 0.856 | 272 / 250 s |

Every run (reading: the settled span, the ring's VDDR, I(VDDR), the differential swing):

| point | figure (MHz) | reading | CPU |
|---|---|---|---|
| tt -40 C, 1.35 V | f_fast_mhz = 913.21 | 88 periods from 10.0 ns; 1.3488 V, 1.232 mA, 1.06 | 302 s |
| tt -40 C, 1.0 V | f_slow_mhz = 94.84 | 64 periods from 74.3 ns (recorded again at its own rate); 0.9997 V, 0.287 mA, 1.02 | 689 s (2 decks) |
| tt 125 C, 1.35 V | f_fast_mhz = 1036.54 | 96 periods from 13.7 ns; 1.3485 V, 1.534 mA, 1.05 | 267 s |
| tt 125 C, 1.0 V | f_slow_mhz = 262.70 | 56 periods from 42.1 ns; 0.9993 V, 0.665 mA, 1.02 | 212 s |
| ss -40 C, 1.35 V | f_fast_mhz = 711.68 | 40 periods from 49.4 ns; 1.3490 V, 0.975 mA, 1.05 | 296 s |
| ss -40 C, 1.0 V | f_slow_mhz = 45.39 | 64 periods from 208.9 ns (recorded again at its own rate); 0.9998 V, 0.205 mA, 1.02 | 852 s (2 decks) |
| ss 125 C, 1.35 V | f_fast_mhz = 859.22 | 72 periods from 22.3 ns; 1.3487 V, 1.275 mA, 1.05 | 261 s |
| ss 125 C, 1.0 V | f_slow_mhz = 186.06 | 40 periods from 37.9 ns; 0.9995 V, 0.537 mA, 1.02 | 194 s |
| ff -40 C, 1.35 V | f_fast_mhz = 1117.06 | 104 periods from 13.5 ns; 1.3485 V, 1.498 mA, 1.06 | 321 s |
| ff -40 C, 1.0 V | f_slow_mhz = 173.07 | 40 periods from 23.4 ns; 0.9996 V, 0.410 mA, 1.03 | 245 s |
| ff 125 C, 1.35 V | f_fast_mhz = 1213.23 | 120 periods from 7.5 ns; 1.3482 V, 1.815 mA, 1.04 | 272 s |
| ff 125 C, 1.0 V | f_slow_mhz = 355.80 | 80 periods from 31.1 ns; 0.9992 V, 0.808 mA, 1.02 | 250 s |

ring_fast is met at every point (least 711.68 MHz at ss -40 C, 11 % over 640); ring_slow is met
at every point (at most 355.80 MHz at ff 125 C, 11 % under 400). The drawn ring runs at 0.697
to 0.722 of the bare schematic in band 0 (0.430 to 0.461 for eb480fa, 0.386 to 0.419 for
b0a1875) and 0.844 to 0.884 in band 15 (0.656 to 0.718): band 0 1.57 to 1.62 times and band 15
1.23 to 1.29 times as fast as eb480fa's. The halves ran in antiphase from the kick at every point
(swing 1.02 to 1.06 of VDDR). CPU: 4161 s (69.4 CPU-minutes) for the twelve runs: the fast
points 261 to 321 s, the cold band-15 points 689 and 852 s, the warm ones 194 to 250 s, with the
machine loaded as above. Side by side at one time (load average 5 to 6), the same command at ff
-40 C band 0 on both floorplans' extracted cells (eb480fa's from a snapshot of 6a37c64):
eb480fa 695.10 MHz (the CI figure to the digit) in 256 s, 9783 accepted time points, 35166
iterations; 9e38a91 1117.06 MHz in 285 s, 9844 points, 39581 iterations. The record is the same
107 ns (64 periods at the bench's 600 MHz length estimate), in which the faster ring now makes
119 periods where it made 74, and its 1.6 times as many edges cost 13 % more iterations: a
band-0 run costs some 11 % more CPU with the netlist no larger (2372 capacitors against 2331).
A band-0 length estimate that followed the drawn ring (benches/ring.py POINTS, 600 MHz; the
least band-0 figure is now 711.68 MHz) would shorten those records: 91 ns at 700 MHz, 14 % (not
run).

`signoff run signoff/xro.toml -j 3` on this tree (9e38a91 with the xro:spec:ring_fast row taken
out of signoff/pending; load average about 9): lock, drc, lvs, pex, spec and faults PASS,
SIGNOFF PASS xro; spec 1414 s, the same twelve figures to the last digit (ring_fast worst 711.68
MHz at ss -40 C, ring_slow worst 355.80 MHz at ff 125 C); the runs' CPU 3765 s (62.8 minutes):
band 0 229 to 283 s (tt -40 C 283, ss -40 C 249, ff -40 C 277), band 15 181 to 267 s and the cold
points 596 s (tt -40 C) and 746 s (ss -40 C), inside the earlier runs' 182 to 286 s and 912 s.
The ss -40 C band-0 record settled only from 49.4 ns (12.0 ns in the earlier
working tree, 7.5 to 42 ns at the other points): its eight-period windows spread over 711.11 to
712.35 MHz (0.17 %), about the bench's 0.1 % tolerance, window to window and not drifting.

## 2026-12-21, the record sized from the ring's own rate (3ef8bd9), extracted

The bench of e5f2a36 stepped every point for the fastest ring (50 steps a period of 1.8 GHz at band
0, of 0.5 GHz at band 15) and ran a record of 64 periods of a fixed estimate (600 / 250 MHz): the
cold band-15 points (tt and ss -40 C, 95 and 45 MHz) ran a first record of 256 ns at 40 ps that
held 11 to 24 periods and did not settle, then a second one at their own rate, and every band-0
point ran 76 to 130 of its periods at 74 to 126 steps each. 3ef8bd9 measures the ring's rate
first (a rate deck of 10 periods at a guess of 0.9 GHz or 200 MHz from the kick, run again over
7.5 periods of the rate its edges gave while it shows fewer than 4 periods after the kick's edge)
and sizes the record from that rate alone: 64 periods at 0.9 of it (71 of the ring's own periods),
50 steps a period at 1.6 of it (80 of the ring's own). The windows (8 periods, 0.1 %, at least 3),
MIN_CYCLES (20), the settling time before the record, the retries, the corners, levels and rows are as before.

Commands, on 3ef8bd9 (`make layout` first; signoff extracts the cell itself, capacitance only),
one point each, at most two at a time on the 8-core development machine with 7 to 13 other jobs
on it (load average 10 to 14): `signoff sim signoff/xro.toml ring --corner C --at temp=T --at
vddr=V -j 1 --out build/ring2/C_T_V` (C tt, ss, ff; T -40, 125; V 1.35 for f_fast_mhz, 1.0 for
f_slow_mhz; each command also reports the other row as not measured and exits 1, as above). Source:
**extracted layout** (layout/xro.py as 9e38a91, 233.2 x 126.5 um). CPU: the bench's simulator CPU
(the sum of its decks' own rusage, its last progress line), and in brackets user + system of the
whole command (/usr/bin/time: signoff's extraction, Python and ngspice).

| point | figure (MHz) | the CI record (9e38a91) | change | reading | decks (simulated / step: CPU, accepted / rejected points, Newton iterations) | CPU (command) |
|---|---|---|---|---|---|---|
| tt -40 C, 1.35 V | f_fast_mhz = 912.80 | 913.21 | -0.045 % | 64 periods from 7.8 ns; 1.3488 V, 1.231 mA, 1.06 | rate 11 ns / 22.2 ps: 24 s, 536 / 24, 2,508; record 78 ns / 13.7 ps: 143 s, 5,830 / 136, 23,577 | 167 s (174 s) |
| tt -40 C, 1.0 V | f_slow_mhz = 94.86 | 94.84 | +0.021 % | 64 periods from 74.2 ns; 0.9997 V, 0.287 mA, 1.03 | rate 50 ns / 100 ps: 32 s, 621 / 90, 3,550; rate 100 ns / 212 ps: 64 s, 979 / 361, 8,168; record 750 ns / 132 ps: 294 s, 7,931 / 1,740, 52,857 | 390 s (398 s) |
| tt 125 C, 1.35 V | f_fast_mhz = 1036.12 | 1036.54 | -0.041 % | 64 periods from 6.9 ns; 1.3485 V, 1.534 mA, 1.05 | rate 11 ns / 22.2 ps: 16 s, 536 / 22, 2,272; record 69 ns / 12.1 ps: 76 s, 5,741 / 0, 21,474 | 93 s (100 s) |
| tt 125 C, 1.0 V | f_slow_mhz = 262.62 | 262.70 | -0.030 % | 64 periods from 26.8 ns; 0.9993 V, 0.660 mA, 1.02 | rate 50 ns / 100 ps: 16 s, 687 / 168, 3,804; record 272 ns / 47.7 ps: 97 s, 6,280 / 431, 27,049 | 112 s (118 s) |
| ss -40 C, 1.35 V | f_fast_mhz = 711.13 | 711.68 | -0.077 % | 56 periods from 21.3 ns; 1.3490 V, 0.973 mA, 1.05 | rate 11 ns / 22.2 ps: 17 s, 530 / 21, 2,354; record 100 ns / 17.6 ps: 156 s, 5,862 / 136, 23,806 | 173 s (181 s) |
| ss -40 C, 1.0 V | f_slow_mhz = 45.39 | 45.39 | 0.000 % | 64 periods from 142.8 ns; 0.9998 V, 0.205 mA, 1.02 | rate 50 ns / 100 ps: 12 s, 562 / 32, 2,403; rate 241 ns / 644 ps: 48 s, 1,661 / 615, 12,379; record 1567 ns / 275 ps: 390 s, 11,085 / 3,559, 78,856 | 449 s (456 s) |
| ss 125 C, 1.35 V | f_fast_mhz = 858.57 | 859.22 | -0.076 % | 64 periods from 8.4 ns; 1.3487 V, 1.271 mA, 1.05 | rate 11 ns / 22.2 ps: 18 s, 531 / 14, 2,180; record 83 ns / 14.6 ps: 116 s, 5,752 / 0, 21,640 | 133 s (142 s) |
| ss 125 C, 1.0 V | f_slow_mhz = 185.94 | 186.06 | -0.064 % | 64 periods from 37.9 ns; 0.9995 V, 0.535 mA, 1.02 | rate 50 ns / 100 ps: 13 s, 640 / 103, 3,215; record 383 ns / 67.3 ps: 162 s, 6,453 / 528, 28,599 | 175 s (182 s) |
| ff -40 C, 1.35 V | f_fast_mhz = 1116.77 | 1117.06 | -0.026 % | 64 periods from 6.4 ns; 1.3485 V, 1.502 mA, 1.06 | rate 11 ns / 22.2 ps: 18 s, 560 / 54, 2,773; record 64 ns / 11.2 ps: 84 s, 5,828 / 112, 23,424 | 102 s (109 s) |
| ff -40 C, 1.0 V | f_slow_mhz = 172.99 | 173.07 | -0.046 % | 64 periods from 40.7 ns; 0.9996 V, 0.408 mA, 1.03 | rate 50 ns / 100 ps: 51 s, 817 / 222, 8,292; record 411 ns / 72.3 ps: 310 s, 7,638 / 1,275, 62,768 | 360 s (368 s) |
| ff 125 C, 1.35 V | f_fast_mhz = 1213.14 | 1213.23 | -0.007 % | 64 periods from 5.9 ns; 1.3482 V, 1.811 mA, 1.04 | rate 11 ns / 22.2 ps: 13 s, 537 / 25, 2,323; record 59 ns / 10.4 ps: 95 s, 5,744 / 0, 21,101 | 108 s (114 s) |
| ff 125 C, 1.0 V | f_slow_mhz = 355.92 | 355.80 | +0.034 % | 64 periods from 19.8 ns; 0.9992 V, 0.805 mA, 1.02 | rate 50 ns / 100 ps: 24 s, 771 / 248, 4,627; record 201 ns / 35.3 ps: 104 s, 6,202 / 483, 26,221 | 128 s (135 s) |

Figures: all twelve within -0.077 to +0.034 % of the CI record (band 0 -0.007 to -0.077 %, band 15
-0.064 to +0.034 %), inside the bench's own 0.1 % window agreement; ss -40 C band 15 reads the
record's 45.39 MHz again (80 steps a period against its retry's 62.5). Both rows are met as
before (ring_fast least 711.13 MHz, at least 640; ring_slow most 355.92 MHz, at most 400); the
halves ran in antiphase at every point (swing 1.02 to 1.06 of VDDR).

The step's bias: trap reads a ring slower at a coarser step, about 9 / N^2 of its frequency at N
steps a period. At 62.5 steps (5d149a4, run folder build/ring1_tt, the same command at tt -40 and
125 C: 1.25 of the rate) band 0 read 911.98 and 1035.33 MHz (-0.135 and -0.117 % against the
record's 99 and 87 steps a period) and tt 125 C band 15 262.44 MHz (-0.099 %, against 95 steps);
the CI record took 62 to 144 steps a period (its cold retries 62.5), so 3ef8bd9 takes 80, which
puts each point within about 0.09 % of it.

CPU: 2390 s (39.8 CPU-minutes) of simulator CPU for the twelve points (2477 s for the commands),
against 4161 s (69.4) in the record's twelve runs and 3765 s (62.8) in its `signoff run -j 3`,
both on a machine about as loaded. Per point: band 0 93 to 173 s (the record 261 to 321 s), the
cold band-15 points 390 s (tt -40 C, 689 s) and 449 s (ss -40 C, 852 s), tt and ff 125 C band 15
112 and 128 s (212 and 250 s). What load does not move, the counts: a band-0 record now holds
5,741 to 5,862 accepted points where the old 107 ns record at 11.1 ps held at least 9,630 (the
bound alone), plus a rate deck of 530 to 560. One point costs more than before, ff -40 C band 15
(360 s against 245 s), and ss 125 C band 15 about as much (175 against 194 s): their rings (173
and 186 MHz) the old 256 ns record held for 44 and 48 periods (40 measured), the new one for 71
(64 measured); a band-15 period at ff -40 C costs some 880 Newton iterations, the VDD-side loads'
edges (known traps: 6 to 10 iterations an edge there). tt 125 C band 15, run alone on the old
bench (e5f2a36, build/ring0, 106 s: 6,910 accepted and 428 rejected points, 28,520 iterations,
262.70 MHz, the record's figure) against the new (112 s, 30,853 iterations with its rate deck):
even. The gain is the band-0 points (a step from their own rate, 80 steps a period where 74 to
126 were taken) and the cold band-15 points (no first record that cannot settle).

Not run: the bare schematic and the schematic with wire loads (the rows judge the extracted
layout; the development form of the bench is unchanged but for the sizing); `signoff run
signoff/xro.toml` whole on this tree; a record of 64 of the ring's own periods rather than 71
(LENGTH_MARGIN 1.0: the rate decks read the ring 0.00 to 0.53 % under its figure, ss -40 C band
15 45.39 against 45.39 MHz, ff 125 C band 15 354.04 against 355.92), which would save some 10 %
more; a first band-15 guess under 200 MHz, or 3 periods after the kick's edge instead of 4, would
spare tt -40 C its second rate deck (64 s).
