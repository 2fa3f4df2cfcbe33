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

TABLE_F15

Findings:
- dt, the reference path's own error, stayed within -8.0 to +6.5 ps at every point with the ring in
  or near the 400-640 MHz range; the one outlier, -20.8 ps, is band 15 at ss -40 C, 1.35 V, a ring
  at 327 MHz, below the range. The error is positive at band 0 and negative at band 15.
- In the lock deck at tt 27 C, band 3 (ring 716 MHz) the output's edge spur was -39.1 dBc with the
  detector as it is and -56.6 dBc with its clock held: the remaining spur is the detector's input
  load switching with REFCK (docs/failures/22), not the reference path.
- The ring supply's current at fref stayed at 1.7 to 16 uA (0.4 to 1.6 mA in all): into the
  regulator's 100 pF of bypass, 0.3 mV or less at 80 MHz.
- REFCK - REFP moved from -93 ps (tt 27 C, band 3, 1.17 V) to -483 ps (band 0, 0.95 V) and
  -244 ps (band 7, 1.17 V): the copies' delay follows band and VDDR, REFCK's does not
  (docs/failures/23). A detector clocked by REFCK is off by that much away from band 3.
