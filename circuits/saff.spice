* saff: sense-amplifier flip-flop with a crossing comparator on each of two input pairs, on VDD.
* Topology ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-A, Fig. 8: the 1-bit
*   detector is a sense-amplifier flip-flop, the improved form of Nikolic et al. that the paper cites):
*   Front end: two identical pfet-input current-mirror comparators, A on the pair D/DB and B on the
*   pair DR/DRB. In A, MPCA2 (gate D) feeds the nfet diode MNCA3, mirrored by MNCA4 onto node ca,
*   which MPCA1 (gate DB) pulls up: ca rises when D rises past DB, at the pair's differential
*   crossing, whatever the level of that crossing (0.45 to 0.7 V: the pfets are in strong inversion
*   there, VSG = VDD minus the crossing). B gives cb from DR/DRB the same way.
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
*   clocked by REFCK, which must rise before the comparators' outputs do: through the reference
*   path of commit 0486d40 REFCK leads the reference crossing by 128 ps (tt, band 3, 1.19 V) to
*   1.1 ns (ss, band 15, 1.0 V) and lags it by 24 ps (ff -40 C) and 38 ps (ff 125 C) at band 0,
*   1.35 V, which the comparators' delay (about 40 ps) still covers. Its threshold is then the two
*   comparators' matching, not REFCK's timing, the band, VDDR or the pairs' shapes. The resampler takes Q1/QB1 on D/DB and QB1/Q1 on DR/DRB (its arbiter then compares Q1
*   with QB1), clocked by REFCKB.
* Sizes (bench detector, benches/detector.py; --replica-ref is the detector alone, its reference
*   pair from a second copy of the ring-stage replica; schematic, tt 27 C, band 7, VDDR 1.2 V; these
*   sizing runs lacked signoff's simulator settings, so their seeds are other samples, see
*   docs/failures/28-development-runs-without-signoffs-settings.md):
*   Comparator pfets W=6 L=0.15, nfet mirrors W=12 L=0.3; latch nfets W=6, pfets W=5.
*   Development settings, --replica-ref: comparators W=2 L=0.15 gave seeds 2, 4, 1, 3, 5 +1.93,
*   +2.41, +2.37, -3.57, +5.63 ps and W=4 L=0.3 +1.16, -0.34, -0.08, -0.58, +0.70 ps. With
*   signoff's settings and xro's reference path (8 samples a corner, band 7, VDDR 1.2 V): W=4 L=0.3
*   with the latch at nfet W=1 / pfet 0.84 gave worst samples tt 4.41, ss 7.86, ff 4.25 ps; ss
*   sample 1 went from -7.83 ps to -5.82 / -5.31 ps with the latch twice / four times as wide and
*   to -3.66 ps with W=4 L=0.15 comparators as well (a faster comparator follows the pairs'
*   crossing level less: about 0.1 ps a mV at ss with W=4 L=0.3); W=6 L=0.15 with the latch at
*   4 / 3.36: worst samples tt 3.90, ss 3.89, ff 3.99 ps, but 16 ss samples reached 6.89 ps; taken
*   apart (pairs swapped between the comparators), its worst sample was the flip-flop's own, the
*   sense inputs' width changed nothing and a 12 / 0.3 mirror helped most: pfets 6 / 0.15, mirrors
*   12 / 0.3, latch 6 / 5: 16 ss samples within 4.89 ps, 8 at tt within 2.38, 8 at ff within 2.24. gmid_pfet_01v8.csv L = 0.15 (tt, VDS = 0.9 V):
*   145 uA/um at |VGS| = 1.8 V, 43.5 uA/um at 1.2 V, vth 0.66 V: at the crossing (VSG about 1.1 to
*   1.35 V) both pfets conduct strongly, while a half at VDDR leaves its pfet at VSG = VDD - VDDR.
*   A comparator whose inputs were lvt nfets (gmid_nfet_01v8_lvt.csv L = 0.15: vth 0.555 V, 0.38
*   uA/um at 0.5 V) answered the rising half only: at the crossing level the nfets are in weak
*   inversion (docs/failures/27). Sense inputs lvt W=2 L=0.15 (full-swing gates); tail nfet W=3;
*   cross-coupled nfet W=6, pfet W=5 (above); precharge pfet W=0.84; MNSH W=0.42; output inverters
*   p 0.84 / n 0.42; output drivers p 1.0 / n 0.64; keepers W=0.42 L=0.3. delay_inv.csv nfet_01v8
*   L = 0.15 wp_wn = 2: FO4 83.2 ps at 1.8 V (ss 107.0 ps at 1.71 V, ff 67.3 ps at 1.89 V).
* Bench detector, xro's reference path (commit 0486d40), band 7, VDDR 1.2 V, signoff's simulator
*   settings: no mismatch tt +0.10 ps, ss -1.11 ps, ff +0.24 ps, ss at -40 C +2.17 ps; signoff
*   mismatch samples (magnitudes): tt 1-8 0.09 to 2.38 ps, ss 1-16 0.35 to 4.89 ps, ff 1-8 0.04 to
*   2.24 ps (docs/runs/detector.md). No mismatch, tt band 11 1.1 V +1.14 ps, ff -40 C band 0
*   1.35 V -0.17 ps.
* Static current: in each comparator the pfet whose gate is low carries its diode's current. An
*   operating point (development header, signoff's simulator settings) of the first flip-flop with
*   its pairs at rest (VDDR 1.2 V) drew 1.69 mA (ss 1.38, ff 2.13 mA) and of the resampler with
*   Q1/QB1 at the rails 0.84 mA (ss 0.68, ff 1.04 mA): about 4.6 mW for bbpd at tt, the price of
*   the comparators' speed (W=4 L=0.3 pfets drew a third of it).
* Every device nf = 1 (docs/failures/03-fingers-nf-model-bin.md).
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device (W total, um).
* Wire loads (architecture rule, 0.5 fF + 0.3 fF a terminal): inner nets count their own terminals;
*   Q and QB count theirs plus one gate of the next stage.
.subckt saff VDD VSS CK D DB Q QB DR DRB
XMPCA1 ca DB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPCA2 ma D VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNCA3 ma ma VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNCA4 ca ma VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPCB1 cb DRB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPCB2 mb DR VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNCB3 mb mb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNCB4 cb mb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPPS SB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPPR RB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPXS SB RB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPXR RB SB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNXS SB RB X VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNXR RB SB Y VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNIP X ca Z VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIN Y cb Z VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
Ccw_ca ca VSS 1.4f
Ccw_ma ma VSS 1.7f
Ccw_cb cb VSS 1.4f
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
