* outbuf: CMOS output buffer from the ring tap d3 (IN = d3.OUTP, INB = d3.OUTN) to OUT (0.3 pF),
*   on VDD; OUT follows IN. Two stages switch at ring rate: a current-mirror level shifter and the
*   output inverter (the DCVS level shifter, its coupled pair, dummy and four-inverter taper of
*   before switched nine nodes an edge: docs/failures/96).
* Level shifter (tap pins: one nfet_01v8_lvt W=2 L=0.15 gate each, as before and as refbuf's dummy
*   tap gates, so the ring's and the reference path's nodes keep their loads):
*   MN1 (gate IN) pulls lsn down; MN2 (gate INB) feeds the diode MP3 (W=4), whose gate lsp drives
*   the mirror MP4 (W=7) that pulls lsn up. Both of lsn's edges are set by a tap-driven lvt NMOS
*   (gate at VDDR, not VDD): the current does not come from a VDD-driven gate, so the time to swing
*   lsn grows with VDD and offsets the output inverter's delay, which falls with VDD. MP7 (W=0.8,
*   gate lsn) lifts lsp to VDD once lsn is low, so the mirror is off while MN1 holds lsn low (no
*   static current with IN high) and MN2 must pull lsp down against it at the next edge: that
*   delay grows with VDD (MP7's current does), which balances the mirror edge (OUT's fall).
*   Static current only with INB high, through MN2 and MP3 (.op with IN = 0 and INB at the VDDR
*   of the bench below, build/ob/op): 357 uA at tt (lsp 0.40 V), 262 at ss 125 C, 443 at ff -40 C.
* Sizes (tables/, tandemrail/sizing.py): gmid_nfet_01v8_lvt.csv L = 0.15, VGS = 1.15 V: 199 /
*   150 / 262 uA/um at tt / ss / ff (x 2 um: 400 / 300 / 524 uA at |VDS| = 0.9 V);
*   gmid_pfet_01v8.csv L = 0.15, |VGS| 1.0 / 1.1 V: 19.0 / 30.2 uA/um (tt), so the diode runs at
*   |VGS| near 1.4 V and MN2 near the edge of saturation (lsp 0.40-0.45 V): its VDS, VDD - |VGS|,
*   moves with VDD, so the mirror's current rises with VDD (failure 96). Mirror 4 : 7 puts the
*   two edges' delays within 35 ps (duty 49.6-51.3 %); MP7 at 0.8 um from the sweep below. Output inverter nfet_01v8
*   20 / pfet_01v8 40 um (1:2, delay_inv.csv wp_wn = 2, L = 0.15: FO4 83.2 ps at 1.8 V, 90.3 at
*   1.71 V, 77.4 at 1.89 V; vm 0.872 V at 1.8 V): the 0.3 pF at a fan-out of about 3.
* Sweep (python3 -m tandemrail.outbufbench, below, with 1.7 fF on lsp and lsn): fall-delay slope
*   at ss -40 C 400 MHz, the steepest point, by mirror MP3 : MP4 and MP7: 6 : 6 none -144, 4 : 8
*   none -116, 4 : 6 0.42 um -80, 4 : 6.5 0.6 um -50, 4 : 7 0.8 um -0, 4 : 7 1.0 um +52 ps/V.
*   One inverter (20/40) after a 6 : 6 level shifter without MP7:
*   rise slope +2 / -32 / +36, fall -92 / -124 / -52 ps/V (tt 27, ss -40, ff 125 C); with an
*   inverter 4/8 between: -115 / -205 / -73 and -88 / -172 / -49 (its fast edge into the output
*   stage gives the level shifter too little time that grows with VDD); an lvt stack of 2 x 1 um
*   for MN2: fall -117 / -162 / -55.
* Measured (schematic; python3 -m tandemrail.outbufbench --corner C --temp T, docs/runs/outbuf.md
*   run 2: the tap from two dcells with banks on a bench VDDR of 1.177 / 1.154 / 1.150 V (tt / ss /
*   ff), 150 ps pulse edges through 1.5 kohm, a third dcell on the tap, OUT into 0.3 pF, VDD
*   through 1 ohm at the corner value -10 and +10 mV, 200 steps a 640 MHz cycle; delay from the
*   tap's crossing to OUT at VDD/2; current the mean from VDD, at 640 MHz in band 3):
*   | point    | delay rise / fall | d/dVDD rise / fall, 640 (400) MHz | tr / tf | duty % | mA    |
*   | tt 27 C  | 355 / 360 ps      | +3 / -27 (-1 / -18) ps/V          | 106 / 73 | 50.36 | 0.668 |
*   | ss 125 C | 450 / 463         | +21 / -16 (+20 / +10)             | 133 / 93 | 50.91 | 0.607 |
*   | ff -40 C | 304 / 298         | -6 / -40 (-12 / -44)              | 92 / 61  | 49.63 | 0.733 |
*   | ss -40 C | 541 / 545         | -33 / -36 (-42 / -1)              | 119 / 77 | 50.33 | 0.562 |
*   | ff 125 C | 304 / 307         | +37 / -14 (+35 / -16)             | 103 / 79 | 50.17 | 0.821 |
*   (tr / tf: OUT's 20-80 % edges, ps; duty at 640 MHz, the tap's own 50.02-50.11 %.)
*   Held to: 20-80 % edges at most 150 ps (under a tenth of a 640 MHz period) and duty 50 +- 2 %
*   into 0.3 pF at every corner, for an 8:1 serialiser's 640 MHz bit clock. The buffer of before
*   read -126 / -119 ps/V at tt and +99 / +136 ps/V at ss -40 C 400 MHz in the same bench, with
*   67 / 48 ps edges: the new edges are slower, within the limit held. In the ring: bench model's
*   direct decks, docs/runs/outbuf.md run 3.
* Kit devices only; junction areas ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device;
* wire load cw_<net> = 0.5 fF + 0.3 fF per device terminal on every inner net and output port
* (docs/architecture.md). The nodes lsn (IN's complement) and lsp (low with IN low) are the ones
* that the benches' start state holds (tandemrail/loopbench.py START_LATCH: lsn at VDD, lsp at 0,
* the state with IN low); the buffer itself has no latch.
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
