# Copy stages pass the reference stage's skew on instead of washing it out

Run: xro development deck, tandemrail/refpath.py (schematic, VDDR from a source through 1 ohm with
a 30 pF bypass, MODE = 1, REF at 1/8 of the ring's rate, transmission-gate multiplexer); runs v5,
v6, v4, s7, dev8 to dev13 in build/dev/refpath/runs/. dt is where the injected edge leaves the
multiplexer against where the ring's own edge would have (positive: late).

Seen: the reference enters the ring's domain through a stage driven at 1.8 V (refbuf), whose
falling half (an NMOS with a 1.8 V gate) is faster than a ring stage's and whose rising half is not.
Exact dcell copies after it, each loaded as a ring stage, were meant to give the multiplexer the
ring's own edge. At tt 27 C, VDDR 1.17 V, band 3: one copy dt -13.4 ps, two copies +2.1 ps, three
-7.7 ps. The error alternates in sign and shrinks by only about 0.6 a copy: the two halves' skew is
a weakly damped mode of the pseudo-differential stage (the same mode that the ring's duty cycle
relaxes by). And the 1.8 V stage's skew error moves with VDDR: with two copies dt was +17.3 ps at
band 0, VDDR 0.95 V and -4.4 ps at band 15, 1.35 V (run s7); with four copies +6.6 / -4.6 ps.

Tried: a pair of VDDR inverters sized as dcell's main inverters between the 1.8 V drivers and the
first VDDR stage, so that the stage that sets the pair's skew sees gate swings of 0..VDDR as a ring
stage does (band 0 at 0.95 V / band 15 at 1.35 V: -15.2 / -7.7 ps; with banks on its outputs
-12.3 / -3.3 ps; twice the size -9.5 / -2.5 ps; their NMOS as a VDDR-gated stack -19.2 ps at
0.95 V). None kept the error within a few ps at 0.95 V.

Fix (partial): four copies after the 1.8 V stage (+6.6 / -4.6 ps at the same two points, run
dev9), which is circuits/xro.spice as committed; its figures over the corners and both
temperature ends are in docs/runs/refpath.md. Open: a first stage whose skew follows the ring's at
every VDDR, so that fewer copies (and a shorter delay from REF, which REFCK has to follow) would do.
