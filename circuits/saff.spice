* saff: sense-amplifier flip-flop, improved form (sense stage with a symmetric output latch), on VDD.
* Topology ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-A, Fig. 8; its flip-flop
*   is the improved sense-amplifier flip-flop that the paper cites from Nikolic et al.):
*   Sense stage: clocked tail MNT (gate CK), input pair MNIP (D) / MNIN (DB) into X / Y, cross-coupled
*   inverters MNXS/MPXS (SB) and MNXR/MPXR (RB) above them, precharge PMOS MPPS/MPPR pulling SB/RB to
*   VDD while CK is low, and the always-on device MNSH between X and Y, which keeps a DC path to the
*   low output when D/DB change while CK is high (the ring keeps toggling for the whole high phase of
*   REFCK), so the stage holds its decision statically. X and Y are not precharged: while CK is low
*   they charge to VDD - Vt through MNXS/MNXR, which removes the memory of the last decision (the bench
*   found the same threshold from either prior state of Q, tt, VDDR 1.2 V).
*   Output latch (symmetric, both outputs driven both ways): Q is pulled up by MPQ (gate SB) and down
*   by MNQ (gate RN = not RB); QB by MPQB (gate RB) and MNQB (gate SN = not SB); a weak cross-coupled
*   keeper pair (L = 0.3) holds Q/QB while SB and RB are both precharged high.
*   Polarity: D above DB at CK's rising edge pulls SB low and sets Q = 1.
* Input levels: D/DB are the ring's FBP/FBN, swinging 0 to VDDR (0.95 to 1.35 V), crossing near
*   VDDR/2 = 0.48 to 0.68 V. The input pair is nfet_01v8_lvt so that it conducts at that common mode
*   (about 0.1 to 0.25 V over the lvt threshold), with its gates sensing directly, no level shifter.
*   A PMOS input pair (tail switched by an inverted clock) was simulated too, in an early untuned
*   version that also had one device at a finger count the kit models poorly: over VDDR 1.0 to
*   1.35 V (tt) its offset moved by 24 ps against 39 ps for this lvt pair, with an aperture of 100
*   to 110 ps. It is the open alternative for VDDR tracking; this file keeps the lvt NMOS pair.
* Sizes (block-development sweeps with benches/blocks/detector.py and a unit bench in the detector
*   run folder, tt 27 C). Table rows (tables/gmid_*.csv, W = 2 um, VDS = 0.9 V, VSB = 0):
*   gmid_nfet_01v8_lvt.csv L = 0.3: vth 0.554 V (ss 0.497, ff 0.586); at VGS = 0.5 / 0.6 / 0.7 V
*     0.365 / 2.81 / 11.8 uA/um, gm/ID 22.6 / 17.8 / 11.3 (tt). The input crossing of 0.48-0.68 V thus
*     runs from about 0.07 V below to 0.13 V above the tabulated vth, not 0.1 to 0.25 V above it as
*     stated above: at the lowest VDDR the pair senses in weak inversion.
*   Tail: gmid_nfet_01v8.csv L = 0.15, VGS = 1.8 V: 440 uA/um (x 3 um = 1.3 mA) against the pair's
*     11.8 uA/um x 2 um at VGS = 0.7 V: the pair, not the tail, sets the evaluation current.
*   Input pair lvt W=2.0 L=0.3: 0.6 um^2 a device for matching (the specification's 5 ps offset
*     over mismatch; at an edge rate of about 10 mV/ps, an estimate not yet measured, that allows 15 mV at
*     3 sigma), about 5 fF of gate load on each ring node, the size of the other ring taps. L = 0.15
*     was 5 ps faster but halves the area; not taken.
*   Tail nfet W=3.0 L=0.15 (one finger: nf > 1 picks a wrong model bin, docs/failures/03-fingers-nf-model-bin.md): strong enough that the input pair, not the tail, sets the
*     evaluation current; the tail's finger width was checked against the kit's models (some W/nf
*     combinations of the kit's fets give far less current than nf times one finger: check any new
*     finger count).
*   Cross-coupled pair nfet W=1.0, pfet W=0.84; precharge pfet W=0.84; MNSH nfet W=0.42 (minimum,
*     small against the input pair so that it barely dilutes the input differential).
*   Output inverters p 0.84 / n 0.42; output drivers p 1.0 / n 0.64; keepers W=0.42 L=0.3.
* Bench detector (benches/detector.py, which took over benches/blocks/detector.py; schematic, the
*   reference pair and REFCK from xro's reference path as of commit b1cf784): tt, band 7, VDDR 1.2 V,
*   no mismatch: the first flip-flop balances at a feedback-minus-reference skew of +11.27 ps;
*   signoff mismatch samples 1 and 2 at tt: 11.28 and 10.52 ps. Row detector_offset (5 ps) is unmet;
*   the runs and the self-timed alternative are in docs/runs/detector.md and docs/failures/25.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device (W total, um).
* Wire loads (architecture rule, 0.5 fF + 0.3 fF a terminal): inner nets count their own terminals;
*   Q and QB count theirs plus one gate of the next stage (the resampler's input or the logic's).
.subckt saff VDD VSS CK D DB Q QB
XMPPS SB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPPR RB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPXS SB RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPXR RB SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNXS SB RB X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXR RB SB Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIP X D Z VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIN Y DB Z VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* estimated wire loads: 0.5 fF + 0.3 fF per device terminal on the net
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
