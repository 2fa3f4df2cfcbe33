* outbuf: CMOS output buffer from the ring tap d3 (IN = d3.OUTP, INB = d3.OUTN) to OUT (0.3 pF),
*   on VDD; OUT follows IN.
* Topology: DCVS level shifter (below); a1 = not lsn, c1 = not lsp (0.84/1.68 um) with a
*   cross-coupled inverter pair (0.84/1.68 um) between a1 and c1: the level shifter's outputs
*   each have one fast and one slow edge, but by symmetry their differential crossing is the
*   same for both edges; the coupled pair makes a1's crossing follow it, which removed the
*   8-10 % duty error of a plain inverter chain (in the ring, tt 1.2 V: 40 % duty without the
*   pair, 50.2 % with it). c1 carries a dummy inverter equal to a1's load.
*   Tapered chain a1 -> 0.84/1.68 -> 2.4/4.8 -> 7/14 -> 20/40 um (NMOS/PMOS, L = 0.15), a
*   fan-out of about 3 a stage into 0.3 pF.
* Input stage (each tap pin loads the ring with one NMOS gate): DCVS level shifter, NMOS
*   nfet_01v8_lvt W=2 L=0.15 on each tap phase, cross-coupled pfet_01v8 W=1.9 L=0.15 loads. The
*   ring swings 0..VDDR (0.95-1.35 V), so a VDD inverter's threshold is never used: the lvt NMOS at
*   Vgs = VDDR pulls its side down against the PMOS load that is still on, and the output that
*   rises does so through the other PMOS. W = 2 um keeps the tap pin near 5 fF.
* Why the loads are W = 1.9 um: the buffer's delay rides VDD (docs/failures/64). The slow rise
*   through the load gets faster as VDD rises (its current goes as (VDD - |Vtp|)^a), while the
*   pull-down works against the load that is still on, whose current grows with VDD: a stronger
*   load trades the first for the second, and the balance moves with the tap's edge (VDDR, band).
*   d(rise delay)/dVDD in ps/V by load width, development deck (below) at tt 27 / ss -40 /
*   ff 125 C: 0.42 -359 / -744 / -192; 1.68 -181 / -296 / -113; 2.0 -128 / -100 / -99; 2.2 -81 /
*   +151 / -90; 2.5 +36 / +1443 / -77. In the ring (build/dev/outbuf/inring.py, bench model's direct
*   decks, 50 MHz: tt 27 C 1.143 V band 11 / ss 125 C 1.1295 V band 8 / ff -40 C 1.150 V band 15):
*   1.9 +86 / +7 / -109, 2.15 +171 / +261 (tt, ss). 1.9 um has the least worst case of the widths
*   run in the ring; no width is under 100 ps/V in both decks at every point; stronger loads turn
*   steeply positive at ss -40 C (docs/failures/72); an AC-coupled input stage was dropped
*   (docs/failures/71); a current-mirror level shifter with the output inverter alone cut the
*   slope to -44 .. +37 ps/V (its own bench) but left bench model's ring deck at ff -40 C
*   without an operating point (docs/failures/100, docs/runs/outbuf.md).
* Table rows (tables/, tandemrail/sizing.py): inverters NMOS:PMOS 1:2, delay_inv.csv nfet_01v8
*   L = 0.15 wp_wn = 2: FO4 tpd 83.2 ps at 1.8 V (tphl 81.1, tplh 85.2 ps, vm 0.872 V);
*   delay_inv_ss.csv 107.0 ps at 1.71 V; delay_inv_ff.csv 67.3 ps at 1.89 V (wp_wn = 3: 83.9 ps at
*   tt, no faster). Level shifter (W = 2 um table, |VDS| = 0.9 V): gmid_nfet_01v8_lvt.csv L = 0.15,
*   VGS = 1.0 V, x 2 um, against gmid_pfet_01v8.csv L = 0.15, |VGS| = 1.8 V, x 1.9 um: 261 / 275 uA
*   at tt, 194 / 263 uA at ss, 357 / 277 uA at ff. The pull-down does not overpower a load held
*   fully on; it flips because the load's drain starts near VDD (little |VDS|) while the other
*   side is released at once, so the width is set by the transient sweep above, not by these rows.
* Measured (development deck build/dev/outbuf/ob.py, schematic: the buffer alone after two dcells
*   of the ring on an ideal VDDR, 1.177 / 1.154 / 1.150 V at tt / ss / ff, driven by a 600 MHz
*   differential pulse with 150 ps edges; OUT into 0.3 pF; VDD from its source through 1 ohm at the
*   corner value -10 mV and +10 mV; 200 steps a cycle, trap; run folder build/dev/outbuf/ls_p1.9j).
*   Delay is the tap's crossing to OUT at VDD/2; current is VDD's at 600 MHz:
*   | point     | rise delay, d/dVDD | fall delay, d/dVDD | OUT 20-80 % rise/fall | duty %  | I(VDD) mA |
*   | tt 27 C   | 468 ps, -148 ps/V  | 462 ps, -140 ps/V  | 68 / 48 ps            | 49.68   | 0.653     |
*   | tt -40 C  | 486 ps, -161       | 477 ps, -142       | 70 / 44 ps            | 49.41   | 0.647     |
*   | tt 125 C  | 464 ps, -130       | 465 ps, -129       | 67 / 54 ps            | 50.07   | 0.667     |
*   | ss 125 C  | 602 ps, -123       | 602 ps, -118       | 79 / 62 ps            | 49.96   | 0.637     |
*   | ss -40 C  | 682 ps, -183       | 665 ps, -146       | 89 / 52 ps            | 48.99   | 0.620     |
*   | ff -40 C  | 385 ps, -121       | 381 ps, -113       | 57 / 36 ps            | 49.77   | 0.677     |
*   | ff 125 C  | 383 ps, -103       | 386 ps, -107       | 61 / 50 ps            | 50.15   | 0.706     |
*   Of the current, C V f of the 0.3 pF load alone is about half. In the ring at the six sign-off
*   points (bench model's direct decks, docs/model.md section 4): docs/runs/model.md run 13b,
*   d/dVDD +22 (tt 50), +93 (ss 50), -35 (ff 50), -84 (tt 80), -17 (ss 80), -130 ps/V (ff 80),
*   each to about +-35 ps/V.
* Kit devices only; junction areas ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device;
* wire load cw_<net> = 0.5 fF + 0.3 fF per device terminal on every inner net and output port
* (docs/architecture.md).
.subckt outbuf VDD VSS IN OUT INB
XMNL1 lsn IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 lsp INB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 lsn lsp VDD VDD sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMP4 lsp lsn VDD VDD sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMP5 a1 lsn VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN6 a1 lsn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 c1 lsp VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN8 c1 lsp VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP9 c1 a1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN10 c1 a1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP11 a1 c1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN12 a1 c1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP13 dmy c1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN14 dmy c1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP15 b2 a1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN16 b2 a1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP17 b3 b2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN18 b3 b2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMP19 b4 b3 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMN20 b4 b3 VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMP21 OUT b4 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN22 OUT b4 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* estimated wire loads: 0.5 fF + 0.3 fF per device terminal on the net
cw_OUT OUT VSS 1.10f
cw_a1 a1 VSS 2.90f
cw_b2 b2 VSS 1.70f
cw_b3 b3 VSS 1.70f
cw_b4 b4 VSS 1.70f
cw_c1 c1 VSS 2.90f
cw_dmy dmy VSS 1.10f
cw_lsn lsn VSS 2.00f
cw_lsp lsp VSS 2.00f
.ends outbuf
