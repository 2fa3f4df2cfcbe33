* outbuf: CMOS output buffer from the ring tap d3 (IN = d3.OUTP, INB = d3.OUTN) to OUT (0.3 pF),
*   on VDD; OUT follows IN.
* Topology: DCVS level shifter (below); a1 = not lsn, c1 = not lsp (0.84/1.68 um) with a
*   cross-coupled inverter pair (0.84/1.68 um) between a1 and c1: the level shifter's outputs
*   each have one fast and one slow edge, but by symmetry their differential crossing is the
*   same for both edges; the coupled pair makes a1's crossing follow it, which removed the
*   8-10 % duty error of a plain inverter chain (simulated in the ring, tt 1.2 V: 40 % duty
*   without the pair, 50.2 % with it). c1 carries a dummy inverter equal to a1's load.
*   Tapered chain a1 -> 0.84/1.68 -> 2.4/4.8 -> 7/14 -> 20/40 um (NMOS/PMOS, L = 0.15), a
*   fan-out of about 3 a stage into 0.3 pF.
* Input stage (each tap pin loads the ring with one NMOS gate): DCVS level shifter, NMOS
*   nfet_01v8_lvt W=2 L=0.15 on each tap phase, cross-coupled pfet_01v8 W=0.42 L=0.15 loads. The
*   ring swings 0..VDDR (0.95-1.35 V), so a VDD inverter's threshold is never used: an lvt NMOS at
*   Vgs = VDDR overpowers the minimum PMOS (about 5:1 at 1.0 V, tt) and each output falls fast
*   (about 60 ps in the ring at 1.2 V, tt) and rises slowly through the PMOS (130-260 ps).
*   W = 2 um keeps the tap pin near 5 fF (see the tap-load line of divsel.py --taps).
* divsel.py (cited in this header): the block-development script benches/blocks/divsel.py, removed when
*   tandemrail/refpath.py took over its ring deck (git history holds it); its figures are of
*   the tristate multiplexer that circuits/mux.spice had then.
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
* Measured (divsel.py, in the ring, OUT into 0.3 pF): tt OUT -0.03..1.85 V,
*   rise (20-80 %) 67 ps, fall 48 ps, duty 50.2-50.3 %, 0.70 mA scaled to 640 MHz (0.665 mA at
*   610 MHz); ss 1.71 V: 78 / 61 ps, duty 50.7-51.3 %, 0.67 mA at 640 MHz; ff 1.89 V: 57 / 36 ps,
*   duty 50.1-50.2 %, 0.72 mA at 640 MHz. Of the 0.70 mA, C V f of the 0.3 pF load alone is
*   0.35 mA. The current is scaled from 427-753 MHz runs (proportional to f), not run at 640 MHz.
.subckt outbuf VDD VSS IN OUT INB
XMNL1 lsn IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 lsp INB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 lsn lsp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 lsp lsn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
