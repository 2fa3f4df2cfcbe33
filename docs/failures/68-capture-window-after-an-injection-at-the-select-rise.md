# Cold slow corner: the flip-flops miss their capture when the reference edge comes before SEL rises

Runs: build/dev/divsel/ringcheck.py (see docs/failures/66), development copies of sel and div8
in build/dev/divsel/vB, ss 1.71 V -40 C, band 0, VDDR 1.25 V, ring 663.6 MHz (T = 1.507 ns),
REF every 8 - 0.06 ring periods. Run folder build/dev/divsel/runs/vB/ss_-40C_b0_1.25V (o-0.06, and
dbg: its first 45 ns with sel's nodes saved).

Seen: REF never caught the ring. Each reference edge came 0.2-0.9 ns before SEL rose (for
example REF at 26.81 ns, SEL at 27.70 ns), so the multiplexer passed a reference pair that was
already high the moment SEL rose. That shortened d1's low half to about 0.4 ns (0.27 T), against
0.75 ns in a free cycle. In that half, lsn rose by 15.26 ns and twb was below VDD/2 from 15.26 to
15.50 ns (0.24 ns). ff2's inverter output ff2na fell to 0.44 V, but the master closed while it was
still moving, and the keeper took it back up to 1.7 V. q2 stayed low, and SEL pulsed on three
ring edges in a row in every DIV cycle (intervals of 1, 1, 6 or 7 ring edges). Two pulses held
no FBP edge. With the sizes of git HEAD, the same fault came at ss 125 C, 828 MHz
(docs/failures/66). The sizes of vB moved it to ss -40 C, 664 MHz, inside the range.

Cause: sel's flip-flops capture in d1's low half, which is the half that an injected edge
shortens. The earliest injection is SEL's own rise, about 0.13 T ahead of the ring's edge at ss,
plus the multiplexer's switch-over. What is left of the half has to hold lsn's slow rise, twb's
fall and a transmission-gate master's capture, and at ss -40 C it does not.

Fix (circuits/sel.spice, development copy build/dev/divsel/vC): make the masters charge faster
and flip at a lower level. The masters' transmission gates of ff1 and ff2 go from 0.42 to 0.84 um,
ff1na's nfet from 0.42 to 0.84 um, ff2na's inverter from 0.42/0.42 to 0.84/0.84 um, and q1's
inverter (which drives ff2's master) from 0.42/0.42 to 0.64/1.26 um. At the same point (run
vC, ss -40 C, 663.8 MHz, REF 0.06 T early) every SEL interval held 8 ring edges and every pulse
held one FBP edge (SEL rise -0.131 .. -0.127 T, fall +0.360 .. +0.379 T). The other points are in
docs/runs/divsel.md. The capture still sits in the half that an injection shortens. The margin
left at the earliest injection was not measured as a time, only as pass or fail at each point.
