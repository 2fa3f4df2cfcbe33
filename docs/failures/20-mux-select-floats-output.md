# The select pulse left the multiplexer's output floating before the injected edge

Run: xro development deck, tandemrail/refpath.py (schematic, tt 27 C, VDDR 1.17 V from a source
through 1 ohm with a 30 pF bypass, band 3, MODE = 1, REF at 1/8 of the ring's rate), with the
reference pair already shaped like the feedback pair (two dcell copies before the multiplexer);
runs v2 (tristate multiplexer) and v3 (transmission-gate multiplexer) in build/dev/refpath/runs/.

Seen: with the tristate multiplexer (data device at the rail, select device at the output) the
injected edge left the multiplexer 7.3 ps before the ring's own edge would have (d_ref 200.0 ps
against d_fb 207.3 ps), although REFP/REFN and FBP/FBN crossed at the same levels within a few
ps. The multiplexer output OUTN sagged by about 60 mV (1.121 V to 1.059 V) from 150 ps before the
injected edge, where before a ring edge it rose steadily to 1.19 V.

Cause: SEL rose 262 ps and SELB fell 178 ps before the reference edge. In between, both paths'
NMOS select devices were on and both PMOS select devices off: the output had no pull-up and
shared its charge with the reference path's inner node between the two NMOS, which had sat at 0 V
since REFP's last high phase half a reference period earlier. The feedback path's inner node is at
the output's level before every ring edge; the reference path's never is.

Fix: a multiplexer of an always-driven inverter and a transmission gate on each path
(circuits/mux.spice): an opening gate joins two driven nodes at the same level, the output never
floats and no inner node keeps a stale level. Run v3: with the same reference pair the injected
edge then came 6.0 ps late rather than 7.3 ps early, the remainder being the reference pair's own
shape (docs/failures/21); the ring ran 13 % faster (720 against 635 MHz).
