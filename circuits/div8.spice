* div8: TSPC divide-by-8 clocked by the ring tap d2 (CK = d2.OUTP, CKB = d2.OUTN), on VDD.
* Topology: DCVS level shifter (below); ck1 = not lsn rises with the fast fall of lsn when CK rises
*   (a dummy inverter of the same size loads lsp); three ripple divide-by-2 stages, each a
*   9-transistor TSPC flip-flop (Yuan-Svensson: p-latch, precharged n-stage, n-latch) whose output
*   qb is fed back to its D; each stage's qb drives the next stage's clock through an inverter;
*   DIV = not qb3 through three inverters (0.42/0.84, 0.84/1.68, 1.68/3.36 um), so DIV is static and
*   can drive sel, the core's clkbuf_4 and the logic's counter (tens of fF).
*   Ripple (not synchronous) because only the count and DIV's duty matter: sel retimes DIV to the
*   ring, so DIV's delay from CK (LS + 3 stages + buffer) does not set any edge of SEL.
* Reset: RSTB low (active low, asynchronous) opens each stage's output pull-down stack (series
*   NMOS) and pulls qb high (PMOS 0.42), so DIV is held low and the stages hold still. In reset,
*   rst = not RSTB (0.42/0.84 um) also discharges f1y through an NMOS (0.64 um) onto the node
*   under the ck1 pull-down, during each ck1-high phase (when f1y's precharge is off, so nothing
*   fights). Stage 1 then cannot evaluate at the release itself (docs/failures/67: a release in a
*   ck1-high phase cut the first select interval to 7 ring edges); the first count is taken on
*   the first rising ck1 after the release, and the first DIV
*   edge comes on the first or second ring edge.
* Sizes: first TSPC stage NMOS 1.0 / PMOS 1.5 um (it runs at the ring rate), later stages
*   0.64 / 0.84 um, clock inverter 0.84 / 1.68 um, L = 0.15 everywhere.
* Simulated (block-development, ideal differential VDDR-swing clock through VDDR inverters):
*   divides by 8 at 300 MHz and 1.2 GHz at tt, ss and ff with VDDR 0.95 V, and at 1.6 GHz (ss,
*   VDDR 1.35) / 2.5 GHz (ff, VDDR 1.35); fails at 1.6 GHz with VDDR 0.95 at ss. In the ring
*   (divsel.py) it divides by 8 at every run corner and VDDR; DIV duty 50-51 %.
* Input stage (each tap pin loads the ring with one NMOS gate): DCVS level shifter, NMOS
*   nfet_01v8_lvt W=2 L=0.15 on each tap phase, cross-coupled pfet_01v8 W=0.42 L=0.15 loads. The
*   ring swings 0..VDDR (0.95-1.35 V), so a VDD inverter's threshold is never used: an lvt NMOS at
*   Vgs = VDDR overpowers the minimum PMOS (about 5:1 at 1.0 V, tt) and each output falls fast
*   (about 60 ps in the ring at 1.2 V, tt) and rises slowly through the PMOS (130-260 ps).
*   W = 2 um keeps the tap pin near 5 fF (see the tap-load line of divsel.py --taps).
* divsel.py: the removed block-development script benches/blocks/divsel.py (git history holds it);
*   its figures are of the tristate multiplexer of that time (docs/failures/20).
* Kit devices only; junction areas ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device;
* wire load cw_<net> = 0.5 fF + 0.3 fF per device terminal on every inner net and output port
* (docs/architecture.md). Sizes come from block-development runs (divsel.py and
* scratch sweeps in the divsel run folder). Table rows (tables/, tandemrail/sizing.py):
*   Inverters (NMOS:PMOS 1:2): delay_inv.csv nfet_01v8 L = 0.15 wp_wn = 2: FO4 tpd 83.2 ps at
*   1.8 V (tphl 81.1, tplh 85.2 ps, vm 0.872 V); delay_inv_ss.csv 107.0 ps at 1.71 V;
*   delay_inv_ff.csv 67.3 ps at 1.89 V. wp_wn = 3 gives 83.9 ps (tt, 1.8 V): 2 is as fast and smaller.
*   Level shifter (W = 2 um table, |VDS| = 0.9 V): gmid_nfet_01v8_lvt.csv L = 0.15, VGS = 1.0 V:
*   130.5 uA/um (x 2 um = 261 uA) against gmid_pfet_01v8.csv L = 0.15, |VGS| = 1.8 V: 144.7 uA/um
*   (x 0.42 um = 60.8 uA): 4.3:1 at tt (the "about 5:1" above); ss 193.8 / 58.2 uA (3.3:1),
*   ff 356.9 / 61.2 uA (5.8:1).
* Measured (block-development, divsel.py, real ring from circuits/ on an ideal
*   VDDR, bands 0000/0100/1000 at VDDR 1.0/1.2/1.35 V): 8 FBP rising edges in every DIV cycle at
*   tt, ss and ff, 351-753 MHz, VDDR 1.0-1.35 V; DIV duty 50.2-50.6 %; 0.05-0.09 mA from VDD. Tap pin load 3.05 fF
*   (charge of a 0 -> 1.2 V step on CK with CKB falling, tt, --taps).
* Measured with the present ring (build/dev/divsel/ringcheck.py, development script: xro from
*   circuits/ on a bench VDDR through 1 ohm, MODE = 1, REF injected every 8 - 0.06 and 8 + 0.2
*   ring periods, RSTB released at 12 ns, 205 ring cycles; run folders
*   build/dev/divsel/runs/vB/* and vC/*, docs/runs/divsel.md): DIV rose every 8 FBP rising edges
*   at every point run: tt 27 C, and tt, ss and ff at -40 C and 125 C. That is 167 to 1060 MHz in
*   the vB runs, and 336 to 793 MHz with the committed sel (vC). DIV's rise came 0.18 T (0.22 ns)
*   before the rising d1 edge that sel samples it on at ss 125 C, 824 MHz, and 0.43 T at
*   481 MHz (run vA, the count path as now). The ripple's delay (about 0.9 ns at ss 125 C) sets
*   that setup margin; it would close near 1.0 GHz at ss 125 C (an estimate, not a run).
.subckt div8 VDD VSS CK RSTB DIV CKB
XMNL1 lsn CK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 lsp CKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 lsn lsp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 lsp lsn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 ck1 lsn VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN6 ck1 lsn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 dmy lsp VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN8 dmy lsp VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP9 f1n1 qb1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP10 f1x ck1 f1n1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN11 f1x qb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 f1y ck1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN13 f1y f1x f1n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN14 f1n2 ck1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP15 qb1 f1y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN16 qb1 ck1 f1n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN17 f1n3 f1y f1n4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN18 f1n4 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR1 f1y rst f1n2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPR2 rst RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR3 rst RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP19 qb1 RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP20 ck2 qb1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN21 ck2 qb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP22 f2n1 qb2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP23 f2x ck2 f2n1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN24 f2x qb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP25 f2y ck2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN26 f2y f2x f2n2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN27 f2n2 ck2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP28 qb2 f2y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN29 qb2 ck2 f2n3 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN30 f2n3 f2y f2n4 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN31 f2n4 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP32 qb2 RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP33 ck3 qb2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN34 ck3 qb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP35 f3n1 qb3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP36 f3x ck3 f3n1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN37 f3x qb3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP38 f3y ck3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN39 f3y f3x f3n2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN40 f3n2 ck3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP41 qb3 f3y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN42 qb3 ck3 f3n3 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN43 f3n3 f3y f3n4 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN44 f3n4 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP45 qb3 RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP46 o1 qb3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN47 o1 qb3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP48 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN49 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP50 DIV o2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMN51 DIV o2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* estimated wire loads: 0.5 fF + 0.3 fF per device terminal on the net
cw_DIV DIV VSS 1.10f
cw_ck1 ck1 VSS 2.30f
cw_ck2 ck2 VSS 2.30f
cw_ck3 ck3 VSS 2.30f
cw_dmy dmy VSS 1.10f
cw_f1n1 f1n1 VSS 1.10f
cw_f1n2 f1n2 VSS 1.40f
cw_f1n3 f1n3 VSS 1.10f
cw_f1n4 f1n4 VSS 1.10f
cw_f1x f1x VSS 1.40f
cw_f1y f1y VSS 2.00f
cw_f2n1 f2n1 VSS 1.10f
cw_f2n2 f2n2 VSS 1.10f
cw_f2n3 f2n3 VSS 1.10f
cw_f2n4 f2n4 VSS 1.10f
cw_f2x f2x VSS 1.40f
cw_f2y f2y VSS 1.70f
cw_f3n1 f3n1 VSS 1.10f
cw_f3n2 f3n2 VSS 1.10f
cw_f3n3 f3n3 VSS 1.10f
cw_f3n4 f3n4 VSS 1.10f
cw_f3x f3x VSS 1.40f
cw_f3y f3y VSS 1.70f
cw_lsn lsn VSS 2.00f
cw_lsp lsp VSS 2.00f
cw_o1 o1 VSS 1.70f
cw_o2 o2 VSS 1.70f
cw_qb1 qb1 VSS 2.60f
cw_qb2 qb2 VSS 2.60f
cw_qb3 qb3 VSS 2.60f
cw_rst rst VSS 1.40f
.ends div8
