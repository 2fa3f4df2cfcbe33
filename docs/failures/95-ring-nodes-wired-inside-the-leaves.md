# The drawn ring's leaves: some 55 fF of every ring node in their own channels, risers and gate bars, ring_fast missed at three of six points (fixed: the stages redrawn as abutting tiles, 24 to 36 fF a node, ring_fast met at all six)

Run: the CI command's run of 9f5f376, `signoff run signoff/xro.toml` on the extracted cell of
eb480fa (the second recorded attempt, docs/runs/ring.md): f_fast_mhz 565.87 (tt -40 C), 438.78
(ss -40 C) and 543.07 MHz (ss 125 C) against at least 640, 0.430 to 0.461 of the bare schematic;
its ring nodes carried 65 to 80 fF of extracted wiring each (mean 73.8; 84.8 as the band-0 load
that layout/caps.py now computes) against the schematic's 4.4 to 5 fF estimate. The two
floorplans before (b0a1875, eb480fa, docs/failures/94) had moved the leaves, not redrawn them.

Cause: the leaves. Each leaf (dcell, mux, bank, sel) was a stack of device rows over met1
channels that spanned the whole leaf, every terminal dropped on met2 to its net's track, and met3
risers beside the leaf (VDDR and VSS 1.6 um wide) joined a net's tracks and carried it to the
assembly's met4 channel. A ring node thus ran on three channel tracks in its driver and one in its
load, beside the supply tracks, up a riser beside the supply risers, and along the channel: d1's
cell alone put 24.6 fF on its output and 10.6 fF on its input (each leaf extracted alone). The
band bank (21.8 x 25.2 um) strapped its top plates round the other plates and carried the
generator's bottom-contact strips; the multiplexer's inner nodes fin / fip carried 28 fF each.
Two smaller causes inside the devices' own wiring: a PMOS of shared-diffusion fingers has its
gate contacts alternately at the top and the bottom, and its two met1 bars cost the input node
about 4.5 fF (measured in the new tile by leaving them out); the generator's MIM carries a 1.66
um bottom-contact strip beside its plate (a quarter of the largest plate's met3), which loads the
node in band 0 through the capacitor.

Fix (layout/xro.py, layout/tiles.py of 9e38a91; docs/layout.md): every stage a tile whose halves
mirror about a horizontal line (NMOS turned along it, PMOS outside it), its input a met2 line on
its left edge and its output one on its right edge; the stages abutted in one row, so that a
link is the shared line and no wire of its own (the feedback excepted: 93 um of met3 back to the
multiplexer); each node's bank over or under its tile boundary, the top plates on a met4 riser
straight up from the line, the plates drawn without the bottom strip; the taps (sel's, div8's,
refbuf's dummies) at their nodes and their drains on lanes to the logic; the PMOS gates on one
met1 bar and a poly bar. The ring nodes went to 24.0 to 35.9 fF (mean 73.8 -> 26.9; band-0 load
84.8 -> 29.6; FBP / FBN 35.8 / 35.9 with the feedback wire, the others 24.0 to 24.9), fin / fip to
10.6 fF, the cell from 622.3 x 158.2 to 233.2 x 126.5 um. Bench ring on the extracted cell
(docs/runs/ring.md, '2026-12-21, the third floorplan'): f_fast_mhz 711.68 (ss -40 C) to 1213.23
MHz (ff 125 C), 0.697 to 0.722 of the bare schematic, every point over 640; f_slow_mhz 45.39 to
355.80 MHz, every point under 400.

`signoff run signoff/xro.toml` on that tree, the row taken out of signoff/pending: SIGNOFF PASS.

What it costs: a band-0 run takes about 11 % more CPU than on the floorplan before at the same
load (the faster ring makes more edges in the bench's fixed 107 ns record; 229 to 283 s a run in
that signoff run, inside the earlier runs' 182 to 286 s); the feedback pair now carries some 11 fF more than the reference
pair (REFP / REFN 24.2 fF), which the multiplexer and the detector see as a difference between
their two inputs in MODE = 1; sel's and div8's level-shifter nodes carry their lanes (sel's lsn
39.1 against lsp 27.6 fF). docs/layout.md, 'Not done'.
