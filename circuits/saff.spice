* saff: sense-amplifier flip-flop with a tail-fed crossing comparator on each of two input pairs, on VDD.
* Topology ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-A, Fig. 8: the 1-bit
*   detector is a sense-amplifier flip-flop, the improved form of Nikolic et al. that the paper cites):
*   Front end: two identical pfet-input current-mirror comparators, A on the pair D/DB and B on the
*   pair DR/DRB, each fed from its own tail pfet (MPCAT on node ta, MPCBT on tb). In A, MPCA2 (gate
*   D) feeds the nfet diode MNCA3, mirrored by MNCA4 onto node ca, which MPCA1 (gate DB) pulls up:
*   ca rises when D rises past DB, at the pair's differential crossing, whatever the level of that
*   crossing (0.45 to 0.7 V). B gives cb from DR/DRB the same way. Both tails share one bias node
*   pb: the diode MPBD fed by the nfet MNBS (gate at VDD), decoupled to VDD by the MIM capacitor
*   XCPB; the shared bias makes the bias devices' mismatch common to both tails (docs/failures/54).
*   Sense stage: clocked tail MNT (gate CK) and two input devices on its node Z: MNIP (ca) into X,
*   MNIN (cb) into Y. CK rises before either comparator output, so the stage waits with no input
*   current and then acts as an arbiter: the comparator output that rises first discharges its side
*   and decides. Above them the cross-coupled inverters MNXS/MPXS (SB) and MNXR/MPXR (RB), precharge
*   PMOS MPPS/MPPR while CK is low, and the always-on MNSH between X and Y, which keeps a DC path to
*   the low output while the inputs keep toggling with CK high, so the decision holds statically.
*   Output latch (symmetric): Q up by MPQ (SB), down by MNQ (RN = not RB); QB up by MPQB (RB), down
*   by MNQB (SN = not SB); a weak keeper pair (L = 0.3) holds Q/QB while SB and RB are precharged.
*   Polarity: the D pair's rising crossing before the DR pair's (with CK high) sets Q = 1.
* Use in bbpd: the first flip-flop takes the ring's pair on D/DB and the reference pair on DR/DRB,
*   clocked by REFCK, which must rise before the comparators' outputs do; its threshold is then the
*   two comparators' matching. The resampler takes Q1/QB1 on D/DB and QB1/Q1 on DR/DRB (its
*   arbiter then compares Q1 with QB1), clocked by REFCKB.
* Sizes (bench detector, benches/detector.py, schematic with estimated wire loads, band 7, VDDR
*   1.2 V unless named; docs/runs/detector.md, attempts 1-6 and the tail-fed variant's section):
*   Comparator pfets W=20 L=0.15: at L=0.15 the pfet threshold is 0.666 V against 0.913 V at L=0.3
*   (gmid_pfet_01v8.csv, tt 27 C), so at the crossing (VSG 1.1 to 1.35 V) they are strongly
*   inverted: 30.2 uA/um at |VGS| 1.1 V, gm/ID 4.3; W=20 for their Pelgrom sigma (5.856 mV um /
*   sqrt(W L) = 1.51 mV): -0.149 / +0.124 ps/mV for the falling / rising half's pfet at ss 125 C.
*   Tail pfets W=56 L=0.5 (about 0.57 mA each, 10 uA/um; gmid_pfet_01v8.csv L=0.5: 8.4 uA/um at
*   |VGS| 1.3 V): the tail's current against the pair's swing sets how the comparator weighs the two
*   halves; tails of W=32 to 100 moved the threshold at tt band 7 1.2 V from -3.66 to +0.44 ps at
*   -40 C and from -0.13 to -2.86 ps at 125 C: W=56 balances the ends best (docs/failures/54, 55);
*   larger tails for cold saturation moved the ss samples (docs/failures/69). Bias diode W=1 L=0.5
*   fed by MNBS W=0.42 L=2 (about 10 uA, nearly flat over temperature: 56 : 1 to each tail).
*   XCPB cap_mim_m3_1 22 x 22 um (about 0.99 pF): the shared pb carries one tail's swing to the
*   other and back to the pins; kickback on a static DP/DN pair 3.41 / 3.25 mV pp without it,
*   2.15 / 2.12 mV with 10 x 10 um, 0.87 / 1.01 mV with 22 x 22 um (tt).
*   Mirrors nfet W=6 L=0.6 (lower gm/ID than 12 / 0.3 halves the mirrors' part of the offset:
*   attempt 3). Sense inputs nfet_01v8 W=4 L=0.3 (regular Vt, full-swing gates; Pelgrom sigma
*   3.06 mV against 9.96 mV for lvt 2 / 0.15: attempt 1). Tail nfet W=3; cross-coupled nfet W=6,
*   pfet W=5; precharge pfet W=0.84; MNSH W=0.42; output inverters p 0.84 / n 0.42; output drivers
*   p 1.0 / n 0.64; keepers W=0.42 L=0.3. delay_inv.csv nfet_01v8 L = 0.15 wp_wn = 2: FO4 83.2 ps
*   at 1.8 V (ss 107.0 ps at 1.71 V, ff 67.3 ps at 1.89 V).
* Figures (schematic, band 7, VDDR 1.2 V unless named):
*   Mismatch row, `signoff sim signoff/mdll.toml detector --corner C --samples 30 -j 2` on a copy of
*   the tree of a7c6927 (build/dev/detector3/mc/v5c_C): tt 27 C 0.037 to 2.165 ps (mean -0.60, sd
*   0.83), ss 125 C 0.102 to 3.334 ps (-0.36, 1.21), ff -40 C 0.039 to 1.794 ps (-0.70, 0.58): 90 in 5 ps.
*   Kickback (bench detector's deck, ring pair static while REFCK rises and both flip-flops decide;
*   pp on DP / DN - VDDR; build/dev/detector3/kick): tt 0.87 / 1.01, ss 125 C 0.40 / 0.66, ff -40 C
*   0.96 / 1.36 mV. The W=20 gates load the pins: the reference pair crosses 934.0 ps after the REF
*   source's edge at tt (921.4 ps with W=6 gates; both pairs carry the same load).
*   Threshold without mismatch (bench detector's development mode, --ref-high-ns 4, bands 0/7/15 at
*   VDDR 1.0/1.2/1.35 V; docs/runs/detector.md): band 7 1.2 V tt -40 C -1.80, tt 125 C -1.35,
*   ss -40 C -2.88, ss 125 C -0.39, ff -40 C -0.56, ff 125 C -1.63 ps; at 1.2 and 1.35 V every point
*   within 2.0 ps of that (ss -40 C band 15: 3.10 and 4.21 ps); at 1.0 V up to 4.7 ps off, and
*   -33.46 ps at ss -40 C band 0 (set by the pairs; docs/failures/55).
*   Static current (operating points, VDDR 1.2 V halves): first flip-flop mean 0.63 mA (ss 0.43, ff
*   0.92), resampler 0.61 mA (ss 0.41, ff 0.89): about 2.2 mW for bbpd at tt.
* Every device nf = 1 (docs/failures/03); ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Wire loads
*   (0.5 fF + 0.3 fF a terminal) on inner nets; Q and QB count one gate of the next stage too.
.subckt saff VDD VSS CK D DB Q QB DR DRB
XMPCA1 ca DB ta ta sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPCA2 ma D ta ta sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPCAT ta pb VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMNCA3 ma ma VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNCA4 ca ma VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPCB1 cb DRB tb tb sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPCB2 mb DR tb tb sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPCBT tb pb VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMPBD pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBS pb VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCB3 mb mb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNCB4 cb mb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPPS SB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPPR RB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPXS SB RB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPXR RB SB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNXS SB RB X VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNXR RB SB Y VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNIP X ca Z VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNIN Y cb Z VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNSH X VDD Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT Z CK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPIS SN SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNIS SN SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPIR RN RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNIR RN RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPQ Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQ Q RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPQB QB RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQB QB SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPKQ Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNKQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKQB QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNKQB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCPB pb VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Ccw_ca ca VSS 1.4f
Ccw_ta ta VSS 1.4f
Ccw_ma ma VSS 1.7f
Ccw_cb cb VSS 1.4f
Ccw_tb tb VSS 1.4f
Ccw_pb pb VSS 2.3f
Ccw_mb mb VSS 1.7f
Ccw_SB SB VSS 2.9f
Ccw_RB RB VSS 2.9f
Ccw_X X VSS 1.4f
Ccw_Y Y VSS 1.4f
Ccw_Z Z VSS 1.4f
Ccw_SN SN VSS 1.4f
Ccw_RN RN VSS 1.4f
Ccw_Q Q VSS 2.6f
Ccw_QB QB VSS 2.6f
.ends saff
