* sel: select logic ("Clock Multiplication Techniques Using Digital MDLLs", Section II, Fig. 3), on
*   VDD. Two ring taps (xro): WTAP/WTAPB = the mux outputs MP/MN time the select window, CKTAP/
*   CKTAPB = d1's outputs D1P/D1N clock the flip-flops that pick the cycle. Ports: the blocks
*   page's order, CKTAPB, WTAP and WTAPB added at the end.
* Timing (FBP rising at t = 0 at the mux input, T = ring period): MN rises at -0.38 T, MP at
*   +0.115 T (the mux's delay, after the injected edge). SEL must be high and SELB low before the
*   reference edge, and both back before FBP falls at +T/2, the next edge that the mux passes:
*   there REFP is still high, so a reference path still on holds the mux output against FBP.
*   Timed from d1 the window closed after +T/2 at ss (docs/failures/87); the mux tap is one stage
*   earlier than d1, and each output gate takes the fast fall of its level shifter:
*   SEL = not(o + twa.hb): rises 3 gates after wlsp falls (MN rising: tw, o, SEL); falls 2 gates
*     after wlsn falls (MP rising: twa, SEL).
*   SELB = not(tw.en.z): falls 2 gates after wlsp (tw, SELB); rises 3 after wlsn (twa, z, SELB).
*   o = nand(tw, en) opens the selected cycle only; z = nand(twa, hb) and the twa.hb pull-down
*   close it; hb = not h. h (twb through four inverters, d1-timed) is high around MN's rise, so
*   that the slow rise of wlsn after it does not close the window, and low around MP's rise.
* Level shifters (DCVS, lvt NMOS W=2 L=0.15 on each tap phase, cross-coupled PMOS): only the fast
*   falls (input NMOS) time anything; the slow rises (PMOS) must finish within a half period.
*   d1's (lsn, lsp) drives only twb (flip-flop clock, h) and its latch; the window's (wlsn, wlsp),
*   0.42 um PMOS each, drives one inverter a side (tw, twa 2/4 um), so that its load is the same
*   in every cycle and its slow rise ends within the half period (docs/failures/87).
*   Each tap pin stays one 2 um lvt gate; the mux outputs lost their dummy gates to it.
* Flip-flops ff1, ff2 (static master-slave, transmission gates, clocked keepers, clocked by twb /
*   twbn, CKTAP rising): q1 = DIV.MODE, q2 = q1 one ring period later; enb = nand(q1, q2b) is 0 in
*   the one selected cycle a DIV cycle, en = not enb. They change just after the rising CKTAP edge,
*   when twa.hb (wlsn low, h low) holds SEL low and z holds SELB high whatever q1 and q2 do; their
*   sizes are those of docs/failures/66 and 68 (masters 0.84 um, q1's inverter 0.64/1.26 um),
*   lsn now lighter (its window loads moved to wlsn). MODE = 0 holds q1 low: en = 0, o = 1,
*   SEL = 0, SELB = 1 (free-running ring); MODE acts one ring period after it changes.
* Output sizes: SEL's pull-up o (14 um) over hb (14 um) | twa (6 um): o next to SEL, so that the
*   inner node waits at VDD; twa's 6 um holds SEL once h has fallen. Pull-down twa-hb 8 + 8 um
*   (the closing), o 2 um (holds SEL low). SELB: pull-up z 10 um (the closing), tw and en 1 um
*   (hold); pull-down tw-en-z 6 um each, tw next to SELB. o 4 + 4 um NMOS, 2 um PMOS; z 4 + 4 /
*   2 um; hb 2/4 um; h's last inverter 0.84/1.68 um. SEL and SELB each drive the transmission-gate
*   mux's 16 um of gate (circuits/mux.spice). Inverters NMOS:PMOS 1:2: delay_inv.csv nfet_01v8
*   L = 0.15 wp_wn = 2: FO4 83.2 ps at 1.8 V; delay_inv_ss.csv 107.0 ps at 1.71 V (the gates of
*   the windows' paths run about 70-100 ps each at ss 125 C). Level shifter row: gmid_nfet_01v8_lvt
*   .csv L = 0.15, VGS = 1.0 V 130.5 uA/um (x 2 um) against gmid_pfet_01v8.csv |VGS| = 1.8 V
*   144.7 uA/um (x 0.42 um): 4.3:1 at tt, 3.3:1 at ss, 5.8:1 at ff.
* Measured (tandemrail/refpath.py, xro of commit cfcdf2a, bench VDDR through 1 ohm, MODE = 1, lock
*   deck; run folders build/dev/runs/h_sel/ver/new_*, docs/runs/refpath.md): SEL up (the later line)
*   -0.14 to -0.29 T before the reference edge, SELB up (the later line) +0.22 to +0.37 T after it,
*   SELB 41-79 ps ahead of SEL at the opening and 34-66 ps behind it at the closing; at 636-645 MHz
*   SEL -0.144 (ss -40 C) to -0.247 T (ff 125 C), SELB up +0.266 (ff) to +0.361 T (ss); at
*   ss 125 C 690 MHz -0.141 / +0.369 T. The period after each injection -4.4 to +5.1 ps longer
*   than the free-running one; dt +2.6 to -14.6 ps (ss -40 C: the
*   reference pair's crossing level, as before). Select stress (docs/runs/divsel.md: REF 0.06 T
*   early, 0.2 T late, 0.3 T early, ss -40 C 666 MHz, ss 125 C 691 MHz, ff -40 C 703 MHz): one
*   pulse every 8 ring edges holding one FBP edge, in every run. MODE = 0: SEL at most 22 mV.
*   Left: at ff, band 15 (393-397 MHz), the opening (SELB 214 ps after the mux output's crossing)
*   falls on d1's transition (263 ps): the replaced ring edge, which the detector compares, comes
*   12.6-12.7 ps late, edge spur -44 to -47 dBc (docs/failures/87).
*   Not measured: sel's own VDD current, the tap pin's capacitance, mismatch.
* Kit devices only; nf = 1; ad = as = 0.29 W, pd = ps = 2 (W + 0.29); wire load cw_<net> = 0.5 fF +
*   0.3 fF per device terminal on every inner net and output port (docs/architecture.md).
.subckt sel VDD VSS DIV CKTAP MODE SEL SELB CKTAPB WTAP WTAPB
* level shifter on d1 (CKTAP/CKTAPB): the flip-flops' clock and h
XMN1 lsn CKTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 lsp CKTAPB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 lsn lsp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 lsp lsn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level shifter on the mux outputs (WTAP/WTAPB): the select window
XMN5 wlsn WTAP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 wlsp WTAPB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 wlsn wlsp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 wlsp wlsn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clock inverters twb = not lsn, twbn = not twb
XMP9 twb lsn VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN10 twb lsn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP11 twbn twb VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN12 twbn twb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* d1 = DIV . MODE
XMP13 d1b DIV VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP14 d1b MODE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN15 d1b DIV g0_s0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN16 g0_s0 MODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP17 d1 d1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN18 d1 d1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ff1: q1 = d1 at the rising CKTAP edge
XMN19 ff1a twbn d1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP20 ff1a twb d1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP21 ff1na ff1a VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN22 ff1na ff1a VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP23 ff1fa ff1na VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN24 ff1fa ff1na VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN25 ff1a twb ff1fa VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP26 ff1a twbn ff1fa VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN27 q1b twb ff1na VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP28 q1b twbn ff1na VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP29 q1 q1b VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN30 q1 q1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP31 ff1fb q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN32 ff1fb q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN33 q1b twbn ff1fb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP34 q1b twb ff1fb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ff2: q2 = q1 one ring period later
XMN35 ff2a twbn q1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP36 ff2a twb q1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP37 ff2na ff2a VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN38 ff2na ff2a VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP39 ff2fa ff2na VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN40 ff2fa ff2na VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN41 ff2a twb ff2fa VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP42 ff2a twbn ff2fa VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN43 q2b twb ff2na VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP44 q2b twbn ff2na VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP45 q2 q2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN46 q2 q2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP47 ff2fb q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN48 ff2fb q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN49 q2b twbn ff2fb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP50 q2b twb ff2fb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* h = twb through four inverters, hb = not h
XMP51 hd0 twb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN52 hd0 twb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP53 hd1 hd0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN54 hd1 hd0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP55 hd2 hd1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN56 hd2 hd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP57 h hd2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN58 h hd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP59 hb h VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN60 hb h VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enb = nand(q1, q2b) (0 in the selected cycle), en = not enb
XMP61 enb q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP62 enb q2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN63 enb q1 es2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN64 es2 q2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP65 en enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN66 en enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tw = not wlsp, twa = not wlsn
XMP67 tw wlsp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN68 tw wlsp VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP69 twa wlsn VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN70 twa wlsn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* o = nand(tw, en), z = nand(twa, hb)
XMP71 o tw VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP72 o en VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN73 o tw os1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN74 os1 en VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP75 z twa VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP76 z hb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN77 z twa zs1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN78 zs1 hb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* SEL = not(o + twa . hb)
XMP79 sp1 hb VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMP80 sp1 twa VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP81 SEL o sp1 VDD sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMN82 SEL o VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN83 SEL twa sn1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN84 sn1 hb VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* SELB = not(tw . en . z)
XMP85 SELB tw VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP86 SELB en VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP87 SELB z VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN88 SELB tw bn1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN89 bn1 en bn2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN90 bn2 z VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* estimated wire loads: 0.5 fF + 0.3 fF per device terminal on the net
cw_SEL SEL VSS 1.40f
cw_SELB SELB VSS 1.70f
cw_bn1 bn1 VSS 1.10f
cw_bn2 bn2 VSS 1.10f
cw_d1 d1 VSS 1.70f
cw_d1b d1b VSS 2.00f
cw_en en VSS 2.30f
cw_enb enb VSS 2.00f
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
cw_h h VSS 1.70f
cw_hb hb VSS 2.30f
cw_hd0 hd0 VSS 1.70f
cw_hd1 hd1 VSS 1.70f
cw_hd2 hd2 VSS 1.70f
cw_lsn lsn VSS 2.00f
cw_lsp lsp VSS 1.40f
cw_o o VSS 2.00f
cw_os1 os1 VSS 1.10f
cw_q1 q1 VSS 2.90f
cw_q1b q1b VSS 2.30f
cw_q2 q2 VSS 1.70f
cw_q2b q2b VSS 2.90f
cw_sn1 sn1 VSS 1.10f
cw_sp1 sp1 VSS 1.40f
cw_tw tw VSS 2.30f
cw_twa twa VSS 2.30f
cw_twb twb VSS 4.70f
cw_twbn twbn VSS 3.50f
cw_wlsn wlsn VSS 2.00f
cw_wlsp wlsp VSS 2.00f
cw_z z VSS 2.00f
cw_zs1 zs1 VSS 1.10f
.ends sel
