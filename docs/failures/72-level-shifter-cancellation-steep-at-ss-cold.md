# The level shifter's cancellation of its supply dependence is steep at ss -40 C

Runs: build/dev/outbuf/ob.py (the output buffer alone, as in docs/failures/71; run folders
build/dev/outbuf/ls_pW), the committed buffer with both cross-coupled PMOS loads of the DCVS
level shifter at width W (L = 0.15), every other device as committed.

Seen (rise delay's d/dVDD, ps/V; tt 27 / ss -40 / ff 125 C): W 0.42 (committed before): -359 /
-744 / -192; 1.68: -181 / -296 / -113; 2.0: -128 / -100 / -99; 2.1: -106 / +4 / -98; 2.15:
-96 / +71 / -94 (-93 / +59 / -91 with the device's own junction areas, ls_p2.15j); 2.2: -81 /
+151 / -90; 2.5: +36 / +1443 / -77, with the delay at ss -40 C up from 705 ps (2.1) to 826 ps.
With its own junction areas, 1.9 um reads -148 / -183 / -103 (ls_p1.9j; -102 to -183 over all
seven points). At 2.15 um every corner and temperature end is within -99 to +59 ps/V (rise) and -95 to +98 ps/V
(fall).

Cause: the widened load is what the input NMOS (nfet_01v8_lvt, Vgs = VDDR) must pull down against
while it is still on; its current grows with VDD and the NMOS's does not, so that part of the delay
grows with VDD and cancels the chain's, which falls with VDD. At ss -40 C the NMOS has the least
overdrive over the load, so the part that grows with VDD grows fastest there, and past about
2.2 um it dominates steeply.

In the ring the balance sits elsewhere: bench model's direct decks (build/dev/outbuf/inring.py
and the bench model runs of docs/runs/model.md run 13; tt 27 C VDDR 1.143 V band 11, ss 125 C
1.1295 V band 8, ff -40 C 1.150 V band 15, 50 MHz) read 2.15 um as +171 (tt) and +261 ps/V (ss),
1.9 um as +86 / +7 / -109 ps/V and 1.68 um as -127 ps/V (tt): the banked taps at 400 MHz have
slower edges and the operating VDDR is lower, both of which lengthen the pull-down's fight.

What it means: the cancellation depends on the input NMOS's overdrive (VDDR) and on the tap's
edge, both of which move with the band and level; 1.9 um, the width with the least worst case in
the ring at the sign-off points, reads -102 to -183 ps/V in the development deck. No width run
is under 100 ps/V in both decks at every point. Not run: the kit's mismatch on the buffer, and the
ring's other temperature ends (ss -40 C, ff 125 C) in the ring deck.

Fix: 1.9 um committed as the best width run (1.9 to 4 times less supply dependence than 0.42 um at
every point of both decks); a level shifter whose timing edge does not rest on the NMOS-PMOS fight
(or an input stage on a quiet supply) is still needed for under 100 ps/V at every point.
