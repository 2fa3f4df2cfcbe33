# Layout of the multiplexed ring xro

The drawn cell `xro` (circuits/xro.spice with refbuf, mux, four dcell, eighteen bank, sel and div8:
344 transistors, drawn as 706 fingers, and 72 MIM capacitors) is made by one script,
`layout/xro.py`, run by `make layout`: build/gds/xro.gds (never committed), each leaf also as a cell
of its own in build/layout/LEAF.gds, and the LVS schematic build/lvs/xro.spice
(`layout/lvs_schematic.py`: circuits/ with the estimated wire loads, the Ccw_ and cw_ lines,
dropped; the benches still simulate circuits/ with them). signoff/xro.toml lists the cell with
`layout = "build/gds/{cell}.gds"` and that schematic; `make signoff` runs `make layout` first.

![xro layout](plots/xro_layout.png)

The picture: `python3 layout/plot.py` (`make layout-plot`) from build/gds/xro.gds; its title names
the commit of layout/xro.py it was drawn from.

## Scheme
- Devices: Magic's sky130 device procedures (`sky130::<device>_draw`, batch Magic, into cells of
  the script's own names, build/layout/devices/), each with its guard ring, of the schematic's
  W and L. The parallel 1 um PMOS fingers (m = N) of dcell, mux and refbuf's VDDR stage are
  devices of nf = 7, 8, 4 or 2 fingers that share their diffusion (two devices per m = 14 or 16,
  one a row; Magic extracts each finger as a W = 1 device, as the schematic has them, with less
  junction area than the schematic's ad/as); every other transistor is nf = 1, a device with m = N
  being N of them side by side. In a shared-diffusion device the gate contacts alternate top and
  bottom (L < 0.26 um): a met1 bar joins each side's contacts and both bars meet on a met2 line
  just outside the ring, on the outer side of its half. MIM capacitors from
  `sky130::sky130_fd_pr__cap_mim_m3_1_draw` with the schematic's W and L.
- Leaves: rows of devices, given by hand in `ROWS` (sel and div8: PMOS and NMOS in the
  schematic's order, one row pair for sel, two for div8, NMOS above PMOS and right to left, so
  that the level shifters' tap gates sit by the risers and next to the channel). Devices of one
  size share their guard rings, so every device has its substrate (or well) tie all round; the
  rings of a row are strapped on met1 along its bottom and taken to its body net. Under each row
  a channel: every terminal drops on met2 to its net's met1 track. Met3 risers beside the rows join a net's tracks over the channels and
  carry the ports, the ring's taps nearest the rows, in an order (`RISER_ORDER`) that keeps a
  ring node's riser from running beside one of opposite phase: in dcell VDDR runs between an
  input's riser and that of the output it drives (INP / OUTN, INN / OUTP), sel's four taps
  stand as the in-phase pairs D1P, MP and MN, D1N with a 2 um gap between the pairs; and in a
  channel the met1 tracks of two nets in opposite phase (`ANTIPHASE`: in dcell INP / OUTN,
  INN / OUTP, OUTP / OUTN; in mux each input, its inverter's node and the output it drives, and
  the two halves' outputs) never take neighbouring lanes over a common span, another net or an
  empty lane between them. dcell, mux and refbuf are centred on their mirror line: the OUTP half mirrors the OUTN half device for device (diffusion, poly and li1
  mirror exactly), the cross-coupled pair in the middle, a net goes to a riser on the side of its
  terminals, a net of both halves (VDDR, VSS, SEL, SELB) to risers on both sides, and the two
  nets of a mirrored pair share one track where their spans allow. bank (21.8 x 25.2 um): the
  four switches in a row, the four MIM plates in two rows above, each bottom plate taken straight
  down on met3 to its switch's track, the top plates strapped on met4 to X.
- Assembly: two rows of leaf cells facing one met4 channel, the upper row mirrored in y; each
  loop folded over both rows so that every link spans about one stage group (a stage between
  the banks of its two outputs) and none runs back along a row. Upper row, left to right:
  refbuf, rc2, rc3, rc4, mux, d1, d2, div8. Lower row: rc1 (under refbuf and rc2), sel (its
  four ring taps under the mux / d1 edge), d4 and d3 (d3 under d2). The ring: mux -> d1 -> d2
  along the upper row, down to d3, left to d4 and back up to the mux; the reference path:
  refbuf -> rc1 (below) -> rc2 (above) -> rc3 -> rc4 -> mux. Along each link the two stages
  are mirrored in x against each other (`~` in UPPER / LOWER: rc2, d1, d3 and refbuf), so that
  a stage's OUTP riser faces the next stage's INP riser on the same side and the P and N nodes
  of the link span about the same length (sel's and div8's taps and the banks aside); a bank left of its stage is mirrored so that its X riser
  faces the stage. Met4 track lengths (risers' outer centres): MP / MN 82 / 109 um, D1P / D1N
  110 / 124, D2P / D2N 59 / 92 (div8's tap), OUTP / OUTN 76 / 93, FBP / FBN 149 / 160 (d4
  right of sel), R1P / R1N 13 / 47, RAP / RAN 257 / 206 (rc3 to refbuf's tap gates). In the
  channel: VDDR, VSS and VDD on 2.4 um met4 straps fed by the 1.6 um met3 risers of every leaf;
  the logic's and the divider's lines at 0.8 um pitch; the twenty ring and reference nodes at
  2.4 um pitch nearest the upper row. Round the whole cell, 2 um outside its leaves, a p+
  substrate ring (tap, li1, met1) tied to the VSS strap at both ends of the channel. Port labels
  (met4, texttype 5 over a 16 pin shape on the strap) in the schematic's port order.

## Checks (this tree, 2026-12-21)
| what | command | result |
|---|---|---|
| each leaf: dcell, bank, mux, refbuf, sel, div8 | `python3 layout/check.py build/layout/LEAF.gds LEAF RUN` | Magic drc(full) 0, KLayout deck (feol, beol, offgrid) 0, netgen match against its own subcircuit of build/lvs/xro.spice |
| the cell | `python3 layout/check.py build/gds/xro.gds xro RUN` | Magic 0, KLayout 0, netgen match (706 transistor fingers and 72 MIMs, 416 devices after parallel merging, 194 nets) |
| tests | `python3 -m pytest -q tests` | 482 passed |
| sign-off | `signoff run signoff/xro.toml` (on 7e5be60 and in the CI command's run of 9f5f376) | drc, lvs, pex, faults PASS; spec OPEN: ring_slow met, ring_fast missed at tt -40 C, ss -40 C and ss 125 C (docs/runs/ring.md) |

Area: 622.3 x 158.2 um = 9.84e4 um2 (signoff's figure xro.area_um2; 600.2 x 152.4 um = 9.14e4
um2 before the loops were folded, docs/failures/94).

The layout fault `tests/faults/layout_feedback_via_missing.patch` leaves out the via3 that joins
the feedback wire FBP to the multiplexer's FBP riser; the lvs check catches it (a [[fault]] in
signoff/xro.toml).

## Wiring capacitance of the ring's nodes (extracted)
`signoff extract signoff/xro.toml` on this tree's layout/xro.py (Magic, capacitance only,
coupling included; build/extracted/xro.spice), each node's summed capacitance to every other net
(to the substrate, the supplies and the other signals), fF; in brackets the floorplan before
(40af8ca, one row for the ring and one for the reference path; docs/failures/94):

| node | P | N | node | P | N |
|---|---|---|---|---|---|
| MP / MN (mux) | 71.0 (76.6) | 80.0 (86.9) | R0P / R0N (refbuf) | 54.4 (60.2) | 54.7 (56.2) |
| D1P / D1N | 79.5 (88.6) | 77.5 (94.6) | R1P / R1N | 56.8 (67.5) | 63.3 (66.6) |
| D2P / D2N | 65.5 (71.5) | 70.5 (79.8) | R2P / R2N | 63.6 (86.4) | 60.7 (83.3) |
| OUTP / OUTN | 66.8 (70.7) | 69.3 (65.3) | RAP / RAN | 90.3 (117.3) | 85.5 (111.9) |
| FBP / FBN | 78.7 (81.5) | 79.0 (80.6) | REFP / REFN | 69.9 (91.6) | 66.6 (90.5) |

The ring's ten nodes: mean 73.8 fF (79.6 before), 65 to 80 fF; the reference path's: mean 66.6
fF (81.2). The schematic's estimated wire load was 4.4 to 5 fF a ring node (circuits/dcell.spice,
mux.spice). What the ring feels is larger where a node couples to a ring node of another phase
(the ring's stages 36 degrees apart, MP and D1N, an inverter's input and output, 216): weighing
each coupling to another ring node by 2 sin(dphi / 2) (two for a node in opposite phase, zero in
phase), the ten nodes carry a mean of 81.4 fF (95.9 before; 88.5 with the folded floorplan and
the leaves' earlier riser order, where MP-D1N coupled 10.7 fF and D1P-D1N 8.3 fF, now 4.1 and
2.9; 83.7 with the riser order and the earlier track packing). The floorplan sets only the channel's share: of D1P's 89 fF before, about 23 fF were in
d1's own cell (its output's drains, stubs and tracks, and the fingers' own S/D-to-well and
S/D-to-source coupling), 11 fF in d2's input, 12 fF in the bank's X and 9 fF in sel's tap (each
leaf extracted alone), some 55 fF that no placement of these leaves removes; a met4 um of track
costs about 0.1 fF with its met3 risers. The halves still differ by up to 13 % (MN 80.0 against
MP 71.0 fF: sel's SEL / SELB and the mux's own tracks).

## A first look at the drawn ring's frequency (development deck, not a bench)
A development deck outside the repository (ngspice 45, the kit's `.lib ... sky130.lib.spice tt`,
27 C, num_threads = 1, KLU, `tran 5p 32n uic`): xro alone, VDD 1.8 V and VDDR 1.35 V from ideal
sources, REF = 0, MODE = 0, RSTB = 1.8 V, band 0 (B0..B3 = 0), no output buffer or detector
on its outputs, started with FBP = VDDR, FBN = 0, OUTP = 0, OUTN = VDDR and sel's flip-flops
and outputs in their MODE = 0 state (q1 = q2 = 0, SEL = 0, SELB = 1.8 V; with every node from
0 V sel's SEL came up at 1.8 V in the extracted netlist and held the ring on the idle reference
path). Frequency over FBP's rising edges 6 to 16:

| netlist | f (MHz) | CPU |
|---|---|---|
| schematic: circuits/ with the estimated wire loads | 1325.2 | 75 s |
| extracted: build/extracted/xro.spice from layout/xro.py of c6fb22f (`signoff extract signoff/xro.toml`) | 573.8 | 167 s |
| extracted, from layout/xro.py of 40af8ca (each stage between its banks) | 580.7 | about 160 s |
| extracted, the loops folded over both rows, the leaves' earlier riser order (1c4d711) | 614.4 | 150 s |
| extracted, folded, riser order against opposite phases (1f5cdad) | 635.0 | 146 s |
| extracted, from this tree's layout/xro.py (and the tracks of opposite phases apart) | 643.9 | 159 s |

The drawn ring runs at 0.49 of its schematic frequency (0.43 to 0.44 before the loops were
folded), under the 0.45 to 0.8 of
../shared/known.md, and under ring_fast's 640 MHz (at 1.35 V, band 0, but there at ss and ff
and with the bench's loads) already at tt without loads. Fitted to f ~ 1 / (C_dev + C_wire)
with the 5 fF estimate against some 80 fF drawn, the nodes' own device load is some 52 fF; to
keep 900 MHz here a node could carry about 30 fF of wiring. The extracted layouts' own pair
(phase-weighted means 95.9 and 81.4 fF, 580.7 and 643.9 MHz) fits f ~ 1 / (C_dev + C_wire) with
C_dev some 52 fF as well: the weighted wiring would have to come to about 44 fF for 900 MHz.
Bench ring is to measure the rows.
This tree's figure: `make layout`, `signoff extract signoff/xro.toml`, then the deck above on
a copy of build/extracted/xro.spice, `ngspice -b DECK` (2026-12-21, 159 s of CPU). At tt without loads the ring now
passes 640 MHz; ring_fast is judged at ss and ff, at -40 and 125 C, with the bench's loads.

## Not done
- About 30 fF a ring node needs the leaves redrawn: the stages abutted and driving the next
  stage and their banks on li1 / met1 / met2, without each leaf's met1 channels under every
  row and met3 risers beside it (some 55 fF of a node in the leaves now).
- FBP / FBN run 149 / 160 um (d4 sits right of sel) and RAP / RAN 257 / 206 um (refbuf's tap
  gates at the upper row's left end).
- The channel's met4 tracks of a differential pair run 2.4 um apart, in lanes packed by span
  alone (no rule for phases there).
- No simulation of the extracted netlist here: bench ring (signoff/xro.toml) measures the drawn
  ring.
