* ldo: replica-biased regulator for the ring supply VDDR ("Clock Multiplication Techniques Using
* Digital MDLLs", Section IV-E, Fig. 13: an error amplifier closed around a replica of the
* oscillator's load, the pass device matched to the replica's, a large bypass capacitor C_D on the
* oscillator supply so that its pole lies below the amplifier's and the rejection has no peak).
* Ports: VDD VSS NBIAS VCTRL EN VDDR FB. A unity follower: VDDR = VCTRL at ring loads of about 0.05
* to 3 mA. EN = 0: VDDR held at VSS, pass devices off. EN rising: VDDR ramps to VCTRL (soft start).
* FB (the last port) is the feedback node below, brought out for the fine path: circuits/fdac.spice
* sinks its current I from FB, and since the loop holds FB at VCF, VDDR = VCF + RF I (RF about
* 2.4 kohm); a deck without fdac leaves FB on a node of its own.
*
* Topology (one loop, no trim integrator; one amplifier output VG, two input pairs summed into its
* folding nodes):
*   Reference filter: VCTRL -> RI1 -> VCF1 (CI1) -> RI2 -> VCF (CI2), two poles for the delta-sigma
*     noise with no DC current: RI1 res_high_po W=0.69 L=82.6 (about 39 kohm), CI1 MIM 21.4 um side
*     (about 0.92 pF), RI2 W=0.69 L=166.7 (about 79 kohm), CI2 MIM 14.54 um (about 0.42 pF): poles
*     near 4.4 and 4.8 MHz. With a quarter of these capacitances (poles near 17 and 18 MHz) the
*     closed loop on transistors at tt, fref 50 MHz (bench loop, docs/runs/loop.md run 23) carried
*     the modulator's level steps to the ring edge as a cycle-to-cycle edge error of +-15 to 20 ps
*     (mean |error| 12.09 ps in the lock window against the locked row's 10 ps): at 50 MHz the
*     modulator's shaped error sits at 12.5 to 25 MHz, where the faster regulator of this version
*     (VCTRL to VDDR 5.6 to 10 MHz) no longer filters it, and the two poles now take it down by
*     about 6 x at 12.5 MHz and 10 x at 25 MHz. VCF is the node that the input pair's gate-drain
*     capacitance couples to the rail, so its impedance is what the rejection at 3 to 30 MHz rests
*     on (build/dev/regulator/diag.py, .ac from the rail, tt 27 C): with these capacitances bench
*     reg's least PSRR rose from 39.30 to 43.12 dB at tt and from 38.35 to 42.53 dB at ff and read
*     41.06 dB at ss (41.20 before); soft start 4.427 / 5.337 / 3.530 us at tt / ss / ff (4.378 /
*     5.273 / 3.494 before); dropout and load step within 0.3 mV of before (build/dev/loop2/ci4).
*   Why two input pairs. The replica (below) matches the running ring only statically, and not
*     at all when the ring's own current changes (the ring starting from a static state, a band
*     change, which moves the ring's current by up to 24 % between bands 0 and 15 at one VDDR):
*     such a change moves VDDR
*     by dI / g_ring until the loop sees VDDR itself. In the previous version the loop saw VDDR
*     only below 0.76 MHz (RF CF), so a +-5 % step of the ring's current took 530 to 790 ns to come
*     within 0.4 mV (build/dev/regulator2/dev.py, the ring's equivalent at 640 MHz, seven points,
*     pts_head.log) and the ring's start 0.6 us to come within 2 mV (docs/failures/14, 18, 34).
*     Seeing VDDR faster through the one pair (a capacitor from VDDR into FB, or RF shorter) takes
*     weight from the replica, whose feedback is what cancels the rail's ripple above the loop's
*     VDDR bandwidth: PSRR fell to 22.6-28 dB (docs/failures/44). A second pair adds VDDR's weight
*     without taking the replica's: the amplifier's output current is gm1 (FB - VCF) +
*     gm2 (VDDR - VB), where VB is VDDR low-passed by RB CB. After a step of the ring's current the
*     loop first holds gm1 VREP + gm2 VDDR, leaving gm1 / (gm1 + gm2) of dI / g_ring, which then
*     decays with RF CF (1 + gm2 / gm1) (the FB and VB corners move VDDR's weight from the fast
*     sum to pair 1's DC path): the short RF CF below is what makes the recovery fast, and the
*     amplifier's gain (the cascode and mirror lengths below) is what keeps the rejection there.
*   Error amplifier (folded cascode, NMOS inputs), output VG:
*     Pair 1, M1 (FB) / M2 (VCF): nfet_01v8_lvt W=8 L=1 m=2, tail MT1 = 16 NBIAS copies (80 uA),
*       40 uA in 16 um a side; L = 1 um and 16 um2 of gate a side for flicker noise.
*     Pair 2, M3 (VDDR) / M4 (VB): nfet_01v8_lvt W=8 L=1 m=4, tail MT2 = 32 NBIAS copies (160 uA),
*       the same density as pair 1, so gm2 = 2 gm1. M3's drain on F1 and M4's on F2, in pair 1's
*       sense (VDDR rising raises VG as FB rising does). VB = VDDR through RB (res_high_po W=0.69
*       L=5) with CB (MIM 32 um, 2.1 pF) to VSS, the same corner as RF CF: at DC pair 2 sees no
*       input and adds no offset of its own beyond its mismatch (gm2 / gm1 times it at the output).
*       With RF CF about 10 ns on the earlier amplifier (tt 27 C) gm2 = gm1 settled the 5 % step in
*       76 ns at 33.2 dB least PSRR, 2 gm1 in 92 ns at 35.7 dB, 3 gm1 in 106 ns at 36.8 dB (runs w_h,
*       w_j, w_m): a larger gm2 leaves less of the step to decay but decays it more slowly, and from
*       3 gm1 on the rejection at 100 kHz falls (36.05 dB, w_n); wider, weakly inverted M3/M4 were no
*       better (x_a..x_d). Twice gm1, with the cascode and mirror below.
*     Folding sources MP1/MP2: pfet W=3 L=0.75 m=32 (160 uA each: 40 uA of pair 1, 80 uA of pair 2,
*       40 uA on to the cascodes), gate PBC from the diode MBP1 (W=3 L=0.75, 5 uA from MBN1) at the
*       same density; L = 0.75 rather than 0.5 for their output resistance with the doubled current
*       (least PSRR at ff 125 C 37.0 dB at 100 kHz with L = 0.5, run w_v; 37.4 dB with L = 0.75, y_b);
*       L = 1 (W=4) gave 35.3 dB at 50 MHz at ss -40 C (run w_y).
*     Cascodes MC1/MC2: pfet W=3 L=0.25 m=16 (40 uA), gate PCAS = PBC through RPC (res_high_po W=0.69
*       L=420, about 198 kohm) with CPC (MIM 32 um, 2.1 pF) to VSS: at DC F1/F2 sit at PBC +
*       |VGS(MC)|, and above 0.38 MHz PCAS is held to VSS so that F1/F2 do not follow the rail into
*       VCF (docs/failures/30, 32). L = 0.25 rather than 0.15: gm/gds of the cascode is 6-11 at
*       L = 0.15 and 63-67 at L = 0.3 (table rows below), and with pair 2's current on the folding
*       nodes the short cascode's output resistance set the amplifier's gain: the dropout figure
*       (a 10 mV fall of VDDR as the rail falls, which here is the amplifier's gain) went from
*       199 to 395 mV at ff 125 C (docs/failures/45) and the least PSRR was 37.2 to 38.6 dB; with
*       L = 0.25 and the mirror below VDDR stays within 7 mV down to a 1.14 V rail at ff 125 C and
*       the least PSRR is 42.3 to 46.3 dB at the previous RF CF (run d3, seven points), the margin
*       that the short RF CF spends. Headroom: with |VGS(MC)| larger at L = 0.25, F1/F2 sit 0.18 V
*       below the rail at ss -40 C on 1.71 V (1.53 V; 0.28 V at ff 125 C on 1.89 V; drop.py), at
*       the edge of MP1/MP2's saturation; the rejection and dropout there are in the table below.
*     Mirror MN3/MN4: nfet W=4 L=2 m=4 (40 uA, 2.5 uA/um; gm/gds 171 against 122 at W=2 L=1).
*   Pass devices, one gate VG: main MPM pfet W=5 L=0.35 m=164 (820 um) and replica MPR m=23
*     (115 um), ratio N = 164 / 23 = 7.13. L = 0.35 um rather than 0.15: at high frequency the rail
*     reaches VDDR through the pass device's output conductance, gds / (g_ring + j w C_D); gm/gds
*     is 6 to 8 at L = 0.15 and 65 at L = 0.3, 131 at L = 0.5 (table rows below). 820 um carries
*     3 mA at |VDS| = 0.21 V with |VGS| 1.15 V (tt 27 C), 1.27 V (ss -40 C), 1.03 V (ss 125 C)
*     (a sweep of the pass device alone, 1.71 V source, build/dev/regulator/pass/).
*   Replica load on VREP, fitted to the ring as it is now (xro with the reference path's four
*     dcell copies on VDDR; bench reg's ring_iv staircase at 0.95, 1.05, 1.15, 1.25, 1.4 V, bands 0
*     and 15, tt 27 C and tt, ss, ff each at -40 C and 125 C: build/dev/regulator2/iv.py, the ring's
*     blocks of git HEAD 7d4db8a; the candidates' I(V) by DC, repfit.py, fitmix.py): pfet_01v8 W=1
*     L=0.15 m=2 (the ring's own PMOS finger, source and body on VREP, gate and drain on VSS: a PMOS
*     saturation current at |VGS| = VREP, which rises when hot) in parallel with nfet_01v8 W=0.42
*     L=1 m=2 (gate and drain on VREP, source on VSS: a strongly inverted NMOS whose current falls
*     when hot), 115 uA at 1.15 V (tt 27 C). The ring's current over N times the replica's lies
*     within 0.86 to 1.13 at every point where the ring runs (geometric mean 0.98), against 0.95
*     to 1.74 (mean 1.17) for the previous pfet alone with N = 8.2: that replica drew too little
*     when cold (ring / (N x replica) 1.25-1.58 at tt and ss -40 C), so VREP sat 50 to 70 mV above
*     VDDR (docs/failures/34). Of single devices the best, the pfet alone, spans -19 % .. +49 %;
*     of the pairs tried (pfet W=1 or 2 L=0.15 with nfet or nfet_lvt W=0.42 L=0.15 .. 4) this one
*     has the least spread. What is left is the band: at one VDDR band 15 draws up to 24 % more
*     than band 0 (ss -40 C, 1.15 V) and the replica cannot know the band; pair 2 takes that out.
*   Feedback: FB, pair 1's input, takes VDDR through RF (res_high_po W=0.69 L=5) and VREP through
*     CF (MIM 32 um, 2.1 pF): VDDR itself sets VDDR's DC value (VCTRL plus the amplifier's offset,
*     whatever the replica's match); VREP, a small node, carries the loop above RF CF's corner, so
*     that the big C_D lies outside the loop there. RF L = 5 is about 2.4 kohm (0.47 kohm/um from
*     the previous L = 210, 99 kohm), RF CF about 5 ns, a corner near 30 MHz. With the second pair
*     the +-5 % recovery was 116-217 ns at RF L = 20 (run y_b, seven points), 85-126 ns at L = 10
*     and 70-100 ns at L = 7 (e1, e4, four points), 50-84 ns at L = 5 (e5). One amplifier and one
*     loop; the blend is passive.
*   C_D on VDDR: MIM 4 x 61.2 um (30 pF) above MOS capacitance MCD (nfet_01v8 W=10 L=5 m=240, gate
*     on VDDR, 12000 um2 in inversion): about 123 pF together at 1.17 V (the previous 95.8 pF with
*     m=170 by .ac of the two alone, build/dev/regulator/cd/, scaled by the MOS area). m=240 rather
*     than 170: 0.6 to 1.2 dB more rejection at 50 MHz at ss -40 C (w_t against w_q). It sets the
*     rejection above the loop's bandwidth, holds VDDR against the charge a ring edge and a select
*     pulse take (135 fC is 1.1 mV on 123 pF), and sets the tuning pole g_ring / C_D: about 3.4 MHz
*     at 640 MHz (2.6 mS, tt 27 C), inside the 2-5 MHz that docs/architecture.md gives the tuning
*     path.
*   Minimum load: MBL, 8 NBIAS copies (nfet_01v8 W=4 L=2, 40 uA) from VDDR to VSS, so that the pass
*     devices always conduct. Without it a resting ring (kicked, at -40 C: its PMOS below threshold)
*     draws almost nothing, VG must sit at the top of the output stage's reach, and the operating
*     point of the ring's start deck at ff -40 C did not converge within 26 minutes (docs/failures/46);
*     with it the deck ran in 147 s and the recovery and rejection did not move (run g5). Its drain
*     sits at VDDR (0.9 to 1.45 V), far above the unit's saturation voltage.
*   Soft start: EN = 0 precharges SRB (MSRP, nfet from VDD) to VDD less an nfet threshold; EN = 1:
*     MSRN (nfet W=0.42 L=8 on NBIAS) discharges CSS (MIM 25.3 um, 1.3 pF; 26 um before: with the
*     second pair and the larger C_D the ramp took 3 to 4 % longer, run e5, and 25.3 um brings every
*     point back under the previous time, ss.py); MCL (nfet_01v8_lvt W=2
*     L=0.5, gate SRB) with RCL (res_high_po W=0.69 L=70, about 33 kohm) sinks (SRB - Vt) / RCL from
*     VCF and releases it as SRB falls to MCL's threshold, so VCF and VDDR ramp from 0. The clamp
*     must hold VCF at 0 against VCTRL / (RI1 + RI2) (up to 13 uA) at ss -40 C (docs/failures/31).
*     The clamp draws up to about 18 uA from VCTRL during the ramp, none after.
*   Disable: MOFF (pfet W=1 m=8, gate EN) holds VG at VDD against the output mirror's 40 uA;
*     MDIS (nfet W=2, gate ENB) pulls VDDR to VSS.
* Supply current besides the load: about 330 uA for the amplifier and its bias (240 uA of tails,
* 2 x 40 uA of cascode branches, 5 uA bias), the replica branch (the load current / 7.13, about
* 110 uA at 640 MHz), the minimum load's 40 uA through the pass device, under 1 uA for soft start.
* Measured (schematic; ring equivalent from bench reg's staircase, build/dev/regulator2/, each
* corner at both temperature ends and tt 27 C, runs g5; docs/regulator.md has the table and
* docs/runs/reg.md the runs): PSRR 100 kHz to 50 MHz at least 37.93 dB (ss -40 C, 6.06 MHz; 37.06 dB
* before); after a +-5 % step of the ring's current VDDR is within 0.4 mV in 49 to 83 ns at the
* 640 MHz load and 49 to 84 ns at the 400 MHz load (530 to 790 ns before); the ring started from
* bench loop's kick on the regulator is within 2 mV in 58 to 77 ns and within 0.4 mV in 96 to
* 145 ns (VDDR averaged over a reference cycle; raw dip 7.1 to 14.3 mV, 48.9 mV before at
* tt 27 C); a 10 mV VCTRL step overshoots 1.5 to 8.0 % at 640 MHz, 3.3 to 11.1 % at 400 MHz and
* 16.3 to 24.0 % at a 0.05 mA, 0.6 mS load (26 to 37 % before); dropout 28 to 55 mV (34 to 199
* before), load step 16.1 to 30.0 mV (70 to 136 before), soft start 3.50 to 5.26 us (3.58 to 5.39).
* Table rows (tables/gmid_*.csv from tandemrail/sizing.py: W = 2 um, nf = 1, |VDS| = 0.9 V, VSB = 0;
* nearest tabulated id/W; tt, with ss / ff in brackets):
*   M1/M2, M3/M4 (2.5 uA/um), gmid_nfet_01v8_lvt.csv L = 1: gm/ID 13.2 (10.5 / 14.2), VGS 0.600 V
*     (0.600 / 0.625), gm/gds 88: moderate inversion.
*   MP1/MP2 (160 uA in 96 um, 1.67 uA/um), gmid_pfet_01v8.csv between L = 0.5 (|VGS| 1.075 V,
*     gm/gds 121) and L = 1 (|VGS| 1.200 V, gm/gds 271); ss / ff at L = 0.5: 0.950 / 1.175 V.
*   MC1/MC2 (40 uA in 48 um, 0.83 uA/um), gmid_pfet_01v8.csv L = 0.15: |VGS| 0.675 V, gm/gds 8
*     (11 / 6); L = 0.3: |VGS| 0.950 V, gm/gds 65 (63 / 67).
*   MN3/MN4 (40 uA in 16 um, 2.5 uA/um), gmid_nfet_01v8.csv L = 2: VGS 0.775 V, gm/gds 171 (167 / 177).
*   MRN (the replica's nfet, about 35 uA/um at VGS = VREP = 1.15 V), gmid_nfet_01v8.csv L = 1:
*     gm/ID 3.2 (2.4 / 4.1), gm/gds 39: strongly inverted, its current falls with temperature.
*   MPM/MPR at the 640 MHz load (0.76 mA in 820 um, 0.93 uA/um), gmid_pfet_01v8.csv L = 0.3:
*     |VGS| 0.951 V (0.797 / 1.047), gm/ID 14.3, gm/gds 65; L = 0.5: |VGS| 1.037 V, gm/gds 131.
*   NBIAS copies MT1, MT2, MBN1, MSRN: nfet_01v8 W=4 L=2 at 1.25 uA/um as the bias block's unit.
* Junction areas on every transistor: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy (nf = 1;
* parallel copies by m, with mult = m so that mismatch scales with the copies). Wire load
* (architecture rule): cw_<net> = 0.5 fF + 0.3 fF per device terminal (gate, drain, source of each
* transistor copy, each resistor or capacitor terminal) on every inner net and on the driven output.

.subckt ldo VDD VSS NBIAS VCTRL EN VDDR FB
* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference filter: VCTRL through two RC sections to VCF
XRI1 VCTRL VCF1 VSS sky130_fd_pr__res_high_po w=0.69 l=82.6
XCI1 VCF1 VSS sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
XRI2 VCF1 VCF VSS sky130_fd_pr__res_high_po w=0.69 l=166.7
XCI2 VCF VSS sky130_fd_pr__cap_mim_m3_1 w=14.54 l=14.54
* error amplifier (folded cascode): FB against VCF, output VG
XMT1 TL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XM1 F1 FB TL1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XM2 F2 VCF TL1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XMT2 TL2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
XM3 F1 VDDR TL2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XM4 F2 VB TL2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XRB VDDR VB VSS sky130_fd_pr__res_high_po w=0.69 l=5
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMBN1 PBC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP1 PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.75 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1 F1 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.75 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 mult=32
XMP2 F2 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.75 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 mult=32
XRPC PBC PCAS VSS sky130_fd_pr__res_high_po w=0.69 l=420
XCPC PCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMC1 X1 PCAS F1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
XMC2 VG PCAS F2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
XMN3 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMN4 VG X1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* pass devices: replica and main, one gate
XMPR VREP VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=23 mult=23
XMPM VDDR VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=164 mult=164
* replica load: the ring's PMOS, gate and drain at VSS
XMRP VSS VSS VREP VREP sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMRN VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* feedback: VDDR at low frequency through RF, the replica above through CF
XRF VDDR FB VSS sky130_fd_pr__res_high_po w=0.69 l=5
XCF VREP FB sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* bypass capacitance on VDDR: MIM above MOS
XCD VDDR VSS sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2 m=4 mult=4
XMCD VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=240 mult=240
* minimum load: NBIAS copies from VDDR, so that the pass devices always conduct
XMBL VDDR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
* soft start
XMSRP VDD ENB SRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRN SRB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSS SRB VSS sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
XMCL VCF SRB NCL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCL NCL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=70
* disable
XMOFF VG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMDIS VDDR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net and driven output
cw_ENB ENB VSS 1.7f
cw_F1 F1 VSS 16.7f
cw_F2 F2 VSS 16.7f
cw_FB FB VSS 1.7f
cw_NCL NCL VSS 1.1f
cw_PBC PBC VSS 20.9f
cw_PCAS PCAS VSS 10.7f
cw_SRB SRB VSS 1.7f
cw_TL1 TL1 VSS 6.5f
cw_TL2 TL2 VSS 12.5f
cw_VB VB VSS 2.3f
cw_VCF VCF VSS 2f
cw_VCF1 VCF1 VSS 1.4f
cw_VDDR VDDR VSS 127.4f
cw_VG VG VSS 65f
cw_VREP VREP VSS 9.5f
cw_X1 X1 VSS 8.9f
.ends ldo
