# Layout of the multiplexed ring xro

The drawn cell `xro` (circuits/xro.spice with refbuf, mux, four dcell, eighteen bank, sel and div8:
344 transistors, drawn as 706 fingers, and 72 MIM capacitors) is made by one script,
`layout/xro.py` with its helpers `layout/tiles.py` (the stage tiles and the bank) and
`layout/geom.py` (layers, Magic's device generator, the drawer), run by `make layout`:
build/gds/xro.gds (never committed), each leaf also as a cell of its own in build/layout/LEAF.gds
(with LEAF.spice, the schematic of what that leaf cell holds, where it differs from circuits/),
and the LVS schematic build/lvs/xro.spice (`layout/lvs_schematic.py`: circuits/ with the
estimated wire loads, the Ccw_ and cw_ lines, dropped; the benches still simulate circuits/ with
them). signoff/xro.toml lists the cell with `layout = "build/gds/{cell}.gds"` and that schematic;
`make signoff` runs `make layout` first. `python3 layout/caps.py` reads an extracted netlist and
prints every ring node's wiring capacitance (the tables below).

![xro layout](plots/xro_layout.png)

The picture: `python3 layout/plot.py` (`make layout-plot`) from build/gds/xro.gds; its title names
the commit of layout/xro.py it was drawn from.

## Scheme (layout/xro.py of 9e38a91, the third floorplan; docs/failures/95)
- Devices: Magic's sky130 device procedures (`sky130::<device>_draw`, batch Magic, into cells of
  the script's own names, build/layout/devices/), each with its guard ring, of the schematic's W
  and L. The parallel 1 um PMOS fingers (m = N) of dcell, mux and refbuf's VDDR stage are one
  device of nf = N fingers that share their diffusion (Magic extracts each finger as a W = 1
  device, as the schematic has them, with less junction area than the schematic's ad/as); every
  other transistor is nf = 1. A PMOS of nf > 1 is redrawn from the generator's cell with its top
  gate contacts left out and a poly bar under the diffusion joining every finger to the bottom
  contacts, so that its gate is collected on one met1 bar (two bars, the top one by the VDDR
  strap, cost the input node some 4.5 fF). MIM capacitors are drawn by tiles.mim as the
  generator draws their top (via3 pattern, met4 plate) with a bottom plate 0.2 um round the capm
  and a via2 tab under it (no bottom contact strip beside the plate), of the schematic's W and L.
- Stage tiles (tiles.dcell_tile, tiles.mux_tile): half A above a horizontal mirror line, half B
  its mirror image, so that diffusion, poly and li1 (and all metal but the cross wiring) of the
  OUTP half mirror the OUTN half exactly. A half is an NMOS row next to the line (the devices
  turned so that their poly runs along the row, W = 6 um across 7.3 um, the drain strip up, the
  source strip strapped down to the VSS ring line that both halves share on the mirror line) and
  a PMOS row outside it (drains on a met2 track over the diffusion, sources on a second one, taken
  up a met3 jumper to the VDDR strap on the ring's outer line). A delay stage (16.0 x 10.3 um):
  the main inverter on the left, the cross device on the right; the input line (met2) on the
  tile's left edge joins the main devices' gate bar and head, the output line on its right edge
  the drains; the cross wiring takes each half's output line to a jog by the mirror line and on
  met3 through it to the other half's cross gates (half B's fed 0.9 um right of half A's, the
  only metal that does not mirror). The multiplexer (39.8 x 10.3 um), left to right: the
  reference inverter (REFP -> rin) from the left edge, FBP's input line, the feedback inverter
  (-> fin), the feedback gate, the select lines SEL and SELB (met4 through both halves, down to
  sel), the reference gate (rin reaches it on a met3 jumper), the cross pair and the output line.
- The ring row: the tiles abutted in one row, so that a stage's output line is the next stage's
  input line and no link of the ring has a wire of its own but the feedback: refbuf's VDDR stage
  (the delay stage's tile with refbuf's devices, of the same sizes), rc1, rc2, rc3, rc4, mux, d1,
  d2, d3, d4, alternate stages mirrored in y so that each half of the row is one inverter chain
  (half A: C, R0P, R1N, R2P, RAN, REFP, MN, D1P, D2N, OUTP, FBP; half B their complements): the
  P and N nodes of every link are mirror images. FBP / FBN run back from d4's output line to the
  multiplexer's FBP / FBN input lines on met3 just outside the tiles (5.6 um from the mirror line,
  93 um). The row is 183.8 um long.
- The bank (tiles.bank_cell) of each node sits over (half A) or under (half B) the tile boundary
  where the node is: its four switches turned and side by side on one ring line (rings shared),
  with the node's tap beside them where it has one, and above them the capacitors, C3, C1, C2 in
  a row and C0 over C1, 1.6 um apart (1.9 um over each other: the 1.34 um between a capm and
  another plate's met3), each bottom plate taken down to its switch's drain on met2, the top
  plates on a met4 strap that the node's riser (met4, straight up from its line) feeds. B0..B3
  (met1) and the switches' VSS run along the row between the tiles and the switch rows.
- Taps at their nodes: sel's level-shifter inputs (WTAP / WTAPB on MP / MN, CKTAP / CKTAPB on
  D1P / D1N), div8's (CK / CKB on D2P / D2N) and refbuf's dummy tap gates (on R0P / R0N, on their
  own, and on RAP / RAN) are drawn in the switch rows at their nodes; the drains of sel's and
  div8's (their level shifters' nodes) run on met4 lanes down through the row into the channel,
  half A's across the tile right of its node.
- The logic row under the ring row: refbuf's VDD front end (its input inverter, the T / C
  branches, the REFCK and REFCKB chains), sel and div8, each drawn by the rows router of
  layout/xro.py (`Leaf`: rows of devices given in `ROWS` or in the schematic's order, a met1
  channel under each row, met3 risers beside it) without the taps. Between the rows a met4
  channel: VDDR, VDD and VSS on 2.4 um straps, the other nets on 0.4 um tracks at 0.8 um pitch;
  the ring row reaches it by VDDR and VSS trunks (met3) at both of its ends, B0..B3 at its left
  end, and the met4 lanes (refbuf's T and C up to its VDDR stage's input lines, SEL / SELB, the
  taps' drains). Round the whole cell, 2 um outside it, a p+ substrate ring (tap, li1, met1)
  tied to the VSS strap at both ends of the channel. Port labels: FBP / FBN, OUTP / OUTN and
  REFP / REFN on their nodes' met4 risers, the others on their channel tracks, in the
  schematic's port order.

## Checks (this tree, 2026-12-21)
| what | command | result |
|---|---|---|
| the stage tile, the multiplexer, one bank | `python3 layout/check.py build/layout/LEAF.gds LEAF RUN` | Magic drc(full) 0, KLayout deck (feol, beol, offgrid) 0, netgen match against its own subcircuit of build/lvs/xro.spice |
| sel, div8, refbuf's front end (as drawn, without the taps) | `python3 layout/check.py build/layout/LEAF.gds LEAF RUN --schematic build/layout/LEAF.spice` | Magic 0, KLayout 0, netgen match |
| the cell | `python3 layout/check.py build/gds/xro.gds xro RUN` | Magic 0, KLayout 0, netgen match (416 devices after parallel merging, 194 nets) |
| tests | `python3 -m pytest -q tests` | 514 passed |
| sign-off | `signoff run signoff/xro.toml --only drc,lvs,pex` and `--only faults` (9e38a91) | drc, lvs, pex, faults PASS |

Area: 233.2 x 126.5 um = 2.95e4 um2 (signoff's figure xro.area_um2; 622.3 x 158.2 um = 9.84e4
um2 for the floorplan before, eb480fa).

The layout fault `tests/faults/layout_feedback_via_missing.patch` leaves out the via2 that joins
the feedback wire FBP to the multiplexer's FBP input line; the lvs check catches it (a [[fault]]
in signoff/xro.toml).

## Wiring capacitance of the ring's nodes (extracted)
`signoff extract signoff/xro.toml` (Magic, capacitance only, coupling included;
build/extracted/xro.spice), then `python3 layout/caps.py`: each node's summed capacitance to every
other net (total); weighted by phase (a coupling to another node of the running ring counts
2 sin(dphi / 2): two in opposite phase, none in phase; to any other net one); and the band-0
load, the weighted sum without the couplings to the node's own bank plates (each in parallel with
its capacitor) but with what each plate carries to everything else, through its capacitor in
series (in band 0 the switches are off and the plates follow the node). fF, this tree (9e38a91)
and, in brackets, eb480fa (the refolded two-row floorplan, docs/failures/94):

| node | total | weighted | band 0 | node | total | weighted | band 0 |
|---|---|---|---|---|---|---|---|
| MP | 24.9 (71.0) | 27.0 (75.7) | 26.8 (79.1) | MN | 24.9 (79.9) | 27.1 (85.6) | 26.8 (89.0) |
| D1P | 24.6 (79.5) | 27.7 (88.1) | 27.4 (91.5) | D1N | 24.8 (77.5) | 27.7 (84.6) | 27.6 (88.0) |
| D2P | 24.9 (65.5) | 27.8 (73.5) | 27.7 (76.9) | D2N | 24.5 (70.5) | 27.6 (79.4) | 27.4 (82.8) |
| OUTP | 24.0 (66.8) | 27.2 (74.4) | 27.0 (77.8) | OUTN | 24.2 (69.2) | 27.3 (75.2) | 27.3 (78.6) |
| FBP | 35.8 (78.7) | 39.4 (89.1) | 39.0 (92.4) | FBN | 35.9 (79.0) | 39.5 (88.1) | 39.1 (91.5) |
| fin (mux) | 10.6 (28.3) | 11.0 (28.1) | 11.0 (28.1) | fip (mux) | 10.6 (27.2) | 11.0 (27.4) | 11.0 (27.4) |

The ring's ten nodes: total mean 26.9 fF (73.8), weighted 29.8 (81.4), band-0 load 29.6 (84.8);
the reference path's ten (R0 to REFP): total mean 22.6 fF (66.6), 16.9 to 24.4. The schematic's
estimated wire load was 4.4 to 5 fF a ring node (circuits/dcell.spice, mux.spice). The P and N
node of a pair differ by 0.0 to 0.4 fF (the cross wiring, the taps' lanes). What a typical node (D1P) still
carries, weighted: some 8.6 fF to VDDR and 6.2 fF to VSS (d1's output: the PMOS fingers' own
drain-to-source strips, some 3 fF, the drain track over the well, the NMOS drain bus; d2's
input: the gate bar, the poly bar and contacts over the well), 3.0 fF to D1N (the cross wiring,
weighted twice), 3.2 fF to D2N and MN (its inverters' own input-output coupling), and 5.5 fF
through its bank's plates (the MIM bottom plates over the substrate and the switches' drains).
FBP / FBN carry 11 to 12 fF more than the others: the feedback wire's 93 um of met3 over the
substrate and beside the VDDR strap and B0..B3.

## Frequency of the drawn ring
Bench ring on the extracted cell of 9e38a91 (docs/runs/ring.md, '2026-12-21, the third
floorplan'): f_fast_mhz (band 0, VDDR 1.35 V) 711.68 MHz (ss -40 C) to 1213.23 MHz (ff 125 C),
0.697 to 0.722 of the bare schematic, every point over ring_fast's 640 MHz; f_slow_mhz (band 15,
1.0 V) 45.39 to 355.80 MHz, every point under ring_slow's 400 MHz; `signoff run
signoff/xro.toml` SIGNOFF PASS. Earlier floorplans, the same page: b0a1875 (two rows about one
met4 channel) 393.89 to 703.62 MHz in band 0, eb480fa (the loops folded over both rows) 438.78
to 774.01 MHz.

## Not done
- FBP / FBN carry the feedback wire (some 11 fF each), REFP / REFN none: the multiplexer's two
  input pairs and the detector's two pairs (RP / RN against FBP / FBN) no longer carry the same
  wiring (24.2 against 35.8 fF), which moves the injected edge and the detector's static offset
  in MODE = 1; no bench here measures it. A shorter feedback wire needs the multiplexer's
  feedback inverter at its right end or the ring folded.
- In the multiplexer rin runs 13.6 fF against fin's 10.6 fF (its jumper over the feedback
  inverter), so the reference path's inverter drives some 3 fF more than the feedback path's.
- The taps' drains of half A cross the row on their lanes: sel's lsn 39.1 fF against lsp 27.6
  fF, div8's lsp 25.3 against lsn 21.4 fF (sel's WTAP pair 47.9 / 50.7 fF); refbuf's T and C
  30.2 / 30.1 fF. On the extraction these wires stop the select path: the level shifters do not
  reach VDD in a half period, div8 miscounts at the top of the range, and sel's window never opens.
- VDDR reaches the ring row's straps at its two ends only (met1 straps 0.3 um wide along the
  tiles, 184 um); no supply drop is extracted (capacitance only).
