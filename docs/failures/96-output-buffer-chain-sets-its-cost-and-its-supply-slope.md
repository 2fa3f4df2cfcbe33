# The output buffer's inverter chain sets both its simulation cost and its delay's slope against VDD

Runs: `python3 -m tandemrail.outbufbench --corner C --temp T --outbuf FILE --out build/ob/NAME`
(the buffer's own bench, schematic; models from tandemrail.spice.write_header), 2026-12-21, on the
tree of e5f2a36 with variants of circuits/outbuf.spice written by development scripts in
build/obdev/ (mk.py, mk1.py, mk2.py); docs/runs/outbuf.md runs 1 and 2.

Seen:

- The buffer of e5f2a36 (a DCVS level shifter, a coupled inverter pair with a dummy, and a taper
  of four inverters to 20/40 um) switches nine nodes at every edge of the ring; it read -126 /
  -119 ps/V (rise / fall delay against VDD) at tt 640 MHz, +99 / +136 ps/V at ss -40 C 400 MHz,
  and in the ring 290.9 ps/V at ss 50 MHz (docs/runs/ripple.md): its level shifter's fight
  between a tap-driven NMOS and a VDD-driven PMOS cancels the chain's slope by an amount that
  moves with VDDR, the band and the temperature (failure 72).
- A current-mirror level shifter (no fight: each edge of its output driven by a tap-gated lvt NMOS
  directly or through a PMOS mirror) followed by an inverter 4/8 and the output inverter 20/40
  halved the delay (277 against 500 ps at tt) but read -115 / -88 ps/V at tt and -205 / -172 ps/V
  at ss -40 C: the two inverters' delays fall with VDD (-36 and -69 ps/V at tt, from the inner
  nodes' crossings), and the level shifter, with only a small gate to drive, adds almost nothing
  that grows with VDD (-10 ps/V).
- With the output inverter straight after the level shifter, the edge that MN1 (the tap's NMOS)
  pulls down read +2 ps/V at tt (its swing to the output stage's threshold grows with VDD at a
  current set by VDDR), but the mirror's edge read -92 (tt) to -144 ps/V (ss -40 C 400 MHz): the
  diode's NMOS runs at VDS = VDD - |VGS|, near the edge of saturation, so the mirror's current
  grows with VDD. An lvt stack of two 1 um devices for that NMOS (the same gate area on the tap)
  made the mirror slower and its slope worse (-117 to -162 ps/V); a mirror of 4 : 8 made it
  faster (-116 ps/V at ss -40 C) but put the duty cycle at 43-47 %.

Cause: an inverter's delay falls with VDD, the more so the slower its input edge (the output
inverter from the level shifter: -75 to -116 ps/V of its own); what balances it must be a delay
that grows with VDD at a current that VDD does not set. A CMOS pre-driver leaves no such delay.

Fix: the output inverter alone after the current-mirror level shifter, and a weak PMOS (0.8 um,
gate on the level shifter's output) that lifts the mirror's gate to VDD once the output is low:
it turns the mirror off (no static current with IN high), and at the next edge the diode's NMOS
pulls the mirror's gate down against it, a delay that grows with VDD and that balances the
mirror's edge. Swept at ss -40 C 400 MHz (the steepest point): 0.42 um -80, 0.6 um -50, 0.8 um
-0, 1.0 um +52 ps/V; 0.8 um committed. The buffer's own bench reads -42 to +37 ps/V (rise) and
-44 to +10 ps/V (fall) at the five corner and temperature points, two rates each, with three
nodes switching an edge (two at full swing) instead of nine; its 20-80 % edges are slower (92-135
ps against 57-88 ps), held to 150 ps (circuits/outbuf.spice's header). In the ring: bench model's
direct decks, docs/runs/outbuf.md run 3.
