* sel: select logic ("Clock Multiplication Techniques Using Digital MDLLs", Section II, Fig. 3),
*   on VDD, timed by the ring tap d1 (CKTAP = d1.OUTP, CKTAPB = d1.OUTN, as xro wires it).
* Timing: with FBP rising at t = 0 (the edge to be replaced), d1.OUTN rises at about -T/4 and
*   d1.OUTP at about +T/4 (measured in the ring, divsel.py: d1.OUTP rises
*   0.21-0.25 T after FBP; the mux stage is slower than a dcell, so d1 leads FBP by about a
*   quarter period rather than 3/10). SEL is d1.OUTN-high of the selected cycle, so its edges sit
*   at -T/4 + d and +T/4 + d, d being sel's own delay: with this tap the best SEL is the fastest
*   one, and the topology below puts only one gate between the level shifter and SEL's rise and
*   two before its fall.
* Topology: DCVS level shifter (below): lsp = CKTAP level, lsn = CKTAPB level, each with a fast
*   fall (input NMOS) and a slow rise (cross-coupled PMOS); only the fast falls time SEL.
*   SEL = nor(lsp, enb) (PMOS 8 + 8 um in series, NMOS 4 um each, sized for the tristate mux's
*     select gates, about 38 um of gate a line; the transmission-gate mux of circuits/mux.spice
*     puts 16 um on each line and the gate was not resized): rises with the fast fall of lsp
*     (CKTAPB rising).
*   enb (0 = this cycle is selected), one complex gate: pull-down (lsn | h) . q1 . q2b (NMOS
*     1.0 um on lsn, 2.0 um otherwise), pull-up q1 | q2b (PMOS 0.84 um) and lsn . h in series
*     (PMOS 2.5 + 2.5 um, see "Sizes against a shortened half" below): enb rises as soon as lsn
*     falls (CKTAP rising), and SEL falls one gate later.
*   h = twb (= not lsn, CKTAP level, 0.84/1.26 um) delayed by four inverters (0.42/0.84 um):
*     high around the rising CKTAPB edge, so that lsn's slow rise after it cannot cut enb's
*     pull-down; low around the rising CKTAP edge, so that lsn's fast fall cuts it and opens the
*     pull-up. lsn is kept lightly loaded and its DCVS pull-up is 0.84 um (lsp's 0.42 um), because
*     h can fall only after lsn has risen, and must fall before the next rising CKTAP: with six
*     inverters and a heavier lsn, SEL fell after FBP at ss, VDDR 1.1 V, 622 MHz (0.54 T).
*     Needs T/2 > about h's delay + 160 ps: at 1.1 GHz (tt, VDDR 1.35, band 0, far above the
*     400-640 MHz range) SEL still pulsed once per DIV cycle but the pulse did not bracket one
*     FBP rising edge, so MODE = 1 is for the locking range only.
*   ff1, ff2: static master-slave flip-flops (transmission gates, clocked keepers), clocked by twb
*     and twbn (= not twb, 0.84/1.68 um) (CKTAP rising): q1 = DIV.MODE, q2 = q1 one ring period later; they move just after the rising
*     CKTAP edge, when lsn low and h low hold enb high whatever q1 and q2 do. One SEL pulse per
*     DIV cycle: the first d1.OUTN-high half-cycle after q1 has risen.
*   SELB = nand(tw, en), tw = not lsp, en = not enb: one gate behind SEL on both edges
*     (70-120 ps in the ring); while SEL and SELB overlap, FBP and REFP agree, so the mux paths
*     never drive opposite levels.
*   MODE = 0 holds q1 low, so enb = 1, SEL = 0, SELB = 1 (free-running ring); MODE acts one ring
*   period after it changes (DIV and MODE are sampled together).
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
* Measured (divsel.py, real ring from circuits/ on an ideal VDDR, REFP/REFN tied
*   to FBP/FBN so the ring runs undisturbed; SEL edges against the FBP rising edge inside the
*   pulse, T = ring period; bands 0000/0000/0100/1000 at VDDR 1.0/1.1/1.2/1.35 V):
*   tt 427 / 626 / 610 / 653 MHz: rise -0.131 / -0.121 / -0.137 / -0.142 T,
*     fall +0.378 / +0.391 / +0.379 / +0.377 T;
*   ss 477 / 622 / 555 / 551 MHz: rise -0.104 / -0.094 / -0.120 / -0.129 T,
*     fall +0.407 / +0.431 / +0.398 / +0.391 T;
*   ff 351 / 608 / 658 / 752 MHz: rise -0.146 / -0.139 / -0.151 / -0.155 T,
*     fall +0.361 / +0.367 / +0.359 / +0.358 T.
*   One pulse per DIV cycle in every run; FBP low at every SEL rise and high at every SEL fall;
*   SELB's fall 67-116 ps after SEL's rise. MODE = 0: SEL below 15 mV (tt, 1.2 V).
*   0.09-0.18 mA from VDD. Tap pin 3.05 fF (tt, --taps).
*   With a real reference (--inject --df 2000, tt 1.2 V; the reference came about 500 ps after
*   the ring's own edge): in each of five pulses FBP = REFP at the SEL rise and at the SEL fall,
*   the ring waited inside the pulse for the reference edge and the mux output made one falling
*   edge; SEL fell 581 ps (0.37 T) after the reference edge.
* Measured with the transmission-gate multiplexer (tandemrail/refpath.py, xro from circuits/ at
*   commit 0486d40, VDDR from a source through 1 ohm, MODE = 1, REF at 1/8 of the ring's rate,
*   SEL edges against the reference edge at the multiplexer input, T = ring period; run folders
*   build/dev/refpath/runs/f15*): tt 27 C band 7 1.17 V -0.219 / +0.358 T, band 15 1.35 V
*   -0.239 / +0.331 T; tt -40 C band 0 1.1 V -0.160 / +0.386 T, band 15 1.35 V -0.222 / +0.327 T;
*   tt 125 C band 0 0.95 V -0.171 / +0.421 T; ss 125 C band 0 0.95 V -0.143 / +0.431 T, band 15
*   1.35 V -0.218 / +0.335 T; ff -40 C band 0 1.1 V -0.196 / +0.383 T, band 15 1.35 V -0.237 /
*   +0.324 T (rings of 420 to 795 MHz). A select pulse bracketed every reference edge in every
*   run (the deck's measurement fails otherwise). The rest of docs/runs/refpath.md gives the
*   remaining corners.
* Sizes against a shortened half (docs/failures/66): a reference edge that comes before the
*   ring's own edge shortens d1's low half, and in that half lsn must rise (the slow edge of the
*   level shifter), then twb must fall, and then ff1's and ff2's masters must capture before the
*   next rising CKTAP. With lsn's pull-up at 0.6 um, 5 + 5 um of enb pull-up and a 0.42/0.84 um
*   twb inverter, bench loop's calib_held deck at ss 125 C, 80 MHz (ring 638 MHz, REF 0.18 ns
*   early) left twb low for 0.30 ns, and ff2 lost its capture: SEL pulsed on every ring edge. The
*   sizes now: lsn's pull-up 0.84 um (ss 125 C: gmid_pfet_01v8_ss.csv L = 0.15, |VGS| = 1.7 V,
*   124.1 uA/um, so 104 uA, against gmid_nfet_01v8_lvt_ss.csv 96.9 uA/um at VGS = 1.0 V, so 194 uA
*   for the 2 um input: 1.9:1, which still flips at VDDR 0.95 V at ss 125 C and 1.1 V at ss -40 C
*   in the runs below); enb's series pull-up 2.5 + 2.5 um (half the gate on lsn; SEL falls
*   +0.48 T after the FBP edge at ss 125 C, 824 MHz); twb inverter 0.84/1.26 um and twbn inverter
*   0.84/1.68 um, which drive the flip-flops' eight clock gates. The masters' input gates of
*   ff1 and ff2 0.84 um (were 0.42), ff1na's nfet 0.84 um, ff2na's inverter 0.84/0.84 um, q1's
*   inverter 0.64/1.26 um (was 0.42/0.42), so that a master charges and flips within a quarter
*   period: with the masters at 0.42 um, at ss -40 C, 664 MHz, a reference edge that came before
*   SEL rose left d1's low half at 0.4 ns, ff2's master node stopped at 0.97 V, and SEL pulsed on
*   three edges in a row (docs/failures/68). Input devices unchanged: each tap pin stays 3.05 fF
*   (build/dev/divsel/taps.py, tt 27 C, the block alone, before and after; development script).
*   Runs (build/dev/divsel/ringcheck.py, development script: tandemrail/refpath.py's deck, xro from
*   circuits/ with these leaves, VDDR from a source through 1 ohm, MODE = 1 from t = 0, RSTB
*   released at 12 ns through tandemrail.deck.driven, REF every 8 - 0.06 and 8 + 0.2 ring periods,
*   205 ring cycles, 50 steps a cycle; run folders build/dev/divsel/runs/vB/*): see
*   docs/runs/divsel.md. Every SEL interval held 8 FBP rising edges and every pulse held one,
*   from the first pulse after the release on, at every point run in the range (tt 27 C, -40 C,
*   125 C; ss and ff at -40 C and 125 C; 336 to 793 MHz).
.subckt sel VDD VSS DIV CKTAP MODE SEL SELB CKTAPB
XMNL1 lsn CKTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 lsp CKTAPB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 lsn lsp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 lsp lsn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 tw lsp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 tw lsp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 twb lsn VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN8 twb lsn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP9 twbn twb VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN10 twbn twb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP11 d1b DIV VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP12 d1b MODE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN13 d1b DIV g0_s0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN14 g0_s0 MODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP15 d1 d1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN16 d1 d1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN17 ff1a twbn d1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP18 ff1a twb d1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP19 ff1na ff1a VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN20 ff1na ff1a VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP21 ff1fa ff1na VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN22 ff1fa ff1na VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN23 ff1a twb ff1fa VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP24 ff1a twbn ff1fa VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN25 q1b twb ff1na VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP26 q1b twbn ff1na VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP27 q1 q1b VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN28 q1 q1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP29 ff1fb q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN30 ff1fb q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN31 q1b twbn ff1fb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP32 q1b twb ff1fb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN33 ff2a twbn q1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP34 ff2a twb q1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP35 ff2na ff2a VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN36 ff2na ff2a VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP37 ff2fa ff2na VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN38 ff2fa ff2na VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN39 ff2a twb ff2fa VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP40 ff2a twbn ff2fa VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN41 q2b twb ff2na VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP42 q2b twbn ff2na VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP43 q2 q2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN44 q2 q2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP45 ff2fb q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN46 ff2fb q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN47 q2b twbn ff2fb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP48 q2b twb ff2fb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP49 hd0 twb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN50 hd0 twb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP51 hd1 hd0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN52 hd1 hd0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP53 hd2 hd1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN54 hd2 hd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP55 h hd2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN56 h hd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN57 enb lsn es1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN58 enb h es1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN59 es1 q1 es2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN60 es2 q2b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP61 enb q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP62 enb q2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP63 ep1 h VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP64 enb lsn ep1 VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP65 sp1 enb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP66 SEL lsp sp1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN67 SEL lsp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN68 SEL enb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP69 en enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN70 en enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP71 SELB tw VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP72 SELB en VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN73 SELB tw gb_s0 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN74 gb_s0 en VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* estimated wire loads: 0.5 fF + 0.3 fF per device terminal on the net
cw_SEL SEL VSS 1.40f
cw_SELB SELB VSS 1.40f
cw_d1 d1 VSS 1.70f
cw_d1b d1b VSS 2.00f
cw_en en VSS 1.70f
cw_enb enb VSS 3.20f
cw_ep1 ep1 VSS 1.10f
cw_es1 es1 VSS 1.40f
cw_es2 es2 VSS 1.10f
cw_ff1a ff1a VSS 2.30f
cw_ff1fa ff1fa VSS 1.70f
cw_ff1fb ff1fb VSS 1.70f
cw_ff1na ff1na VSS 2.30f
cw_ff2a ff2a VSS 2.30f
cw_ff2fa ff2fa VSS 1.70f
cw_ff2fb ff2fb VSS 1.70f
cw_ff2na ff2na VSS 2.30f
cw_g0_s0 g0_s0 VSS 1.10f
cw_gb_s0 gb_s0 VSS 1.10f
cw_h h VSS 1.70f
cw_hd0 hd0 VSS 1.70f
cw_hd1 hd1 VSS 1.70f
cw_hd2 hd2 VSS 1.70f
cw_lsn lsn VSS 2.60f
cw_lsp lsp VSS 2.60f
cw_q1 q1 VSS 2.90f
cw_q1b q1b VSS 2.30f
cw_q2 q2 VSS 1.70f
cw_q2b q2b VSS 2.90f
cw_sp1 sp1 VSS 1.10f
cw_tw tw VSS 1.70f
cw_twb twb VSS 4.70f
cw_twbn twbn VSS 3.50f
.ends sel
