# The drawn ring's nodes: 56 to 117 fF of wiring each, the ring at 0.44 of its schematic frequency (fixed in part: the loops folded, 54 to 90 fF, 643.9 MHz; docs/layout.md)

Run: layout/xro.py of 40af8ca (`make layout`, `signoff extract signoff/xro.toml`: Magic,
capacitance only, coupling included), each node's summed capacitance to every other net, fF:

| node | P | N | node | P | N |
|---|---|---|---|---|---|
| MP / MN (mux) | 76.6 | 86.9 | R0P / R0N (refbuf) | 60.2 | 56.2 |
| D1P / D1N | 88.6 | 94.6 | R1P / R1N | 67.5 | 66.6 |
| D2P / D2N | 71.5 | 79.8 | R2P / R2N | 86.4 | 83.3 |
| OUTP / OUTN | 70.7 | 65.3 | RAP / RAN | 117.3 | 111.9 |
| FBP / FBN | 81.5 | 80.6 | REFP / REFN | 91.6 | 90.5 |

against the schematic's estimate of 4.4 to 5 fF a ring node (circuits/dcell.spice, mux.spice).
The development deck of docs/layout.md (tt 27 C, VDDR 1.35 V, band 0, no loads) ran that
extracted ring at 580.7 MHz against the schematic's 1325.2 MHz (0.44), under the 640 MHz of
ring_fast. Area 600.2 x 152.4 um.

Cause: the floorplan. The ring (mux, d1, d4, d2, d3) stood in one row and the reference path
(rc3, rc4, rc2, rc1, refbuf) with sel and div8 in the other, so that every link reached its
next stage along the shared met4 channel: the met4 track of a node ran 60 to 210 um (D1P 191 um:
sel's tap under the mux, d1, then past d4 into d2; RAP 373 um: rc3 to rc4 and on to refbuf's tap
gates at the far end), and since every stage had its two outputs' risers on fixed sides (OUTP
right, INP left), the P and N nodes of one link spanned different lengths (MP 64 um, MN 136 um).
Of D1P's 89 fF some 34 fF were the channel (each met4 um about 0.1 fF with the met3 risers),
the rest the leaves: 23 fF in d1's own cell, 11 fF in d2's input, 12 fF in the bank's X, 9 fF
in sel's tap (each leaf extracted alone).

Fix (the floorplan of docs/layout.md): each loop folded over both rows, every link about one
stage group long, the stages of a link mirrored in x against each other so that the P and N
nodes of a link span about the same length, sel's taps under the mux / d1 edge, refbuf at the
start of its path; and in the leaves a riser order that keeps a ring node's riser from running
beside one of opposite phase (VDDR between dcell's INP and OUTN risers, sel's taps as the
in-phase pairs D1P, MP and MN, D1N) and a track packing that keeps two nets of opposite phase
off neighbouring lanes in dcell's and mux's channels: before them MP coupled 10.7 fF to D1N,
the input and output of d1's inverter, whose coupling the ring feels twice. The ring nodes
went to 65 to 80 fF (mean 79.6 -> 73.8 fF; weighted by phase 95.9 -> 81.4 fF), the reference
path's to 54 to 90 fF (mean 81.2 -> 66.6 fF), and the development deck's ring from 580.7 to
643.9 MHz (614.4 with the floorplan alone, 635.0 with the riser order), 622.3 x 158.2 um. The leaves' own share (some 55 fF of D1P) is untouched
by a floorplan: the aim of about 30 fF a node needs leaves whose stages abut and drive the next
stage and bank on the lower metals, without each leaf's met1 channels and met3 risers.
