# The output buffer's inverter chain sets both its simulation cost and its delay's slope against VDD; the current-mirror buffer that fixed both left the ring deck at ff -40 C without an operating point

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

Tried (107c9f1): the output inverter alone after the current-mirror level shifter, and a weak PMOS (0.8 um,
gate on the level shifter's output) that lifts the mirror's gate to VDD once the output is low:
it turns the mirror off (no static current with IN high), and at the next edge the diode's NMOS
pulls the mirror's gate down against it, a delay that grows with VDD and that balances the
mirror's edge. Swept at ss -40 C 400 MHz (the steepest point): 0.42 um -80, 0.6 um -50, 0.8 um
-0, 1.0 um +52 ps/V; 0.8 um taken. The buffer's own bench reads -42 to +37 ps/V (rise) and
-44 to +10 ps/V (fall) at the five corner and temperature points, two rates each, with three
nodes switching an edge (two at full swing) instead of nine; its 20-80 % edges are slower (92-135
ps against 57-88 ps), held to 150 ps (circuits/outbuf.spice's header). In the ring (bench model, docs/runs/outbuf.md run 3): +42.8 ps/V at tt 80 MHz and
+72.0 ps/V at ss 50 MHz (290.9 before), and the closed loop's deck took 10 % (tt 80 MHz) and 15 %
(ff 50 MHz) fewer Newton iterations (run 4).

Second failure: at ff 1.89 V -40 C, bench model did not finish within its 17-minute bound
(`signoff sim signoff/mdll.toml model --corner ff --at fref_mhz=50` of 107c9f1): its deck
ring_bands (the ring with its taps, the detector and the output buffer, .ic only on FBP / FBN)
found no operating point (dynamic gmin, true gmin and source stepping failed; ngspice's transient
operating point then ran on), where the same deck with the buffer of e5f2a36 converged by true
gmin stepping and finished in 56 s. A copy of that deck cut to 2 ps (build/obdev/rb) converged
with a 0.42 / 4 um NMOS from the mirror's gate to VSS (source stepping) or with the mirror at
L = 0.3 (true gmin stepping), but the first variant's whole bench again stalled in ring_bands,
and the second puts the duty cycle at 54-57 %. The benches that start the whole mdll hold the
buffer's lsn and lsp (tandemrail/loopbench.py START_LATCH); bench model's ring decks do not.

Cause (of the second): not found. The ring deck's operating point at ff -40 C is fragile with
either buffer (dynamic gmin stepping fails with both); the diode-connected mirror, with its
static current and its positive feedback through the 0.8 um PMOS, tips it.

Fix: circuits/outbuf.spice back to the buffer of e5f2a36. The tried netlist, for the next
attempt (which needs an operating point at ff -40 C in every ring deck, e.g. a level shifter
whose every node is set by one input state with no diode, or the benches' ring decks holding the
buffer's nodes as bench loop's start does):

```
.subckt outbuf VDD VSS IN OUT INB
XMN1 lsn IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 lsp INB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 lsp lsp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 lsn lsp VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMP5 OUT lsn VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN6 OUT lsn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP7 lsp lsn VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
cw_lsp lsp VSS 2.00f
cw_lsn lsn VSS 2.00f
cw_OUT OUT VSS 1.10f
.ends outbuf
```

A lower slope is not a lower supply_jitter everywhere: at ss 50 MHz the buffer of e5f2a36
(+290.9 ps/V) moved OUT against the tuning path's own effect (9.30 ps pp alone, 5.55 ps with the
direct paths), and the tried buffer (+72.0 ps/V) gave 8.74 ps (run 3).
