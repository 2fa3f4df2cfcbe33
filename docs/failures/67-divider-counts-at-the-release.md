# The divider's first count comes at RSTB's release, not on a ring edge

Runs: build/dev/divsel/ringcheck.py (see docs/failures/66), run folders
build/dev/divsel/runs/base and runs/vA (sel resized, div8 of git HEAD 21d142b), ss 1.71 V 125 C.

Seen: DIV rose 0.83 ns after RSTB's release at 12 ns (12.83 ns) wherever the ring stood. Between
that edge and the next there were 7 ring edges, and 8 after that. In run vA (band 0, VDDR
1.17 V, 824 MHz) the first SEL pulse came at 14.58 ns and the second 7 ring edges later, at
23.17 ns. The first DIV edge lay 0.57 ns after a ring edge, and every later one 0.07 ns after a
ring edge, so sel sampled the first one a cycle later than the others.

Cause: in reset every stage holds qb high through its pfet, and its pull-down stack (ck, f_y,
RSTB) is open only at RSTB. In stage 1, when ck1 is high at the release, f1y is still high from
its precharge, so qb1 falls as soon as RSTB rises. Stages 2 and 3 follow in a ripple, and DIV
rises at a time that depends on where the release fell in the ring's cycle.

Fix (circuits/div8.spice; development copies vB and vC): rst = not RSTB (0.42/0.84 um), and an nfet (0.64 um) from f1y to the
stack node under the ck1 nfet, gated by rst. In reset f1y is discharged during each ck1-high
phase (no fight with its precharge, which is off then), so stage 1 cannot evaluate at the
release. It takes its first count on the next rising ck1. In run vB the first DIV rise came on
the first or second ring edge after the release, and every SEL interval from the first on held 8
ring edges at every point run (docs/runs/divsel.md).
