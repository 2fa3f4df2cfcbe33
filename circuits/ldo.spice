* ldo: replica-biased regulator for the ring supply VDDR ("Clock Multiplication Techniques Using
* Digital MDLLs", Section IV-E, Fig. 13: an error amplifier closed around a replica of the ring's
* load, the pass device matched to the replica's, a large C_D on VDDR so that its pole lies below
* the amplifier's). Ports: VDD VSS NBIAS VCTRL EN VDDR FB. A unity follower, VDDR = VCTRL at ring
* loads of 0.05 to 3 mA. EN = 0: VDDR at VSS, pass devices off; EN rising: VDDR ramps from 0 (soft
* start). FB, pair 1's input, is a port for the fine path: fdac sinks I from it, VDDR = VCF + RF I.
* Topology: one loop, one folded-cascode amplifier (output VG), two NMOS input pairs summed into
*   its folding nodes. Pair 1: FB against VCF; FB takes VDDR through RF (DC) and the replica node
*   VREP through CF (above RF CF's corner, so that C_D lies outside the loop there). Pair 2: VDDR
*   against VB (VDDR through RB, CB): VDDR's weight added without taking the replica's, whose
*   feedback cancels the rail's ripple (docs/failures/44). After a step dI of the ring's current
*   gm1 / (gm1 + gm2) of dI / g_ring is left on VDDR and decays with RF CF (1 + gm2 / gm1).
* Sizes (runs are rows of docs/runs/reg.md; schematic, tt 27 C unless named):
*   Reference filter VCTRL -> RI1 -> VCF1 (CI1) -> RI2 -> VCF (CI2), no DC current: RI1 res_high_po
*     W=0.69 L=82.6 (about 39 kohm), CI1 MIM 21.4 um (0.92 pF), RI2 L=166.7 (79 kohm), CI2 MIM
*     14.54 um (0.42 pF). The coupled sections' poles are near 2.3 and 9.1 MHz (from the nominal
*     R and C, an estimate; each section alone 4.4 / 4.8 MHz). It takes down the modulator's error
*     at 12.5-25 MHz (fref 50 MHz), which a quarter of these capacitances let reach the ring edge
*     (docs/failures/90); VCF's impedance is also what the rejection at 3-30 MHz rests on.
*   Pair 1 M1/M2: nfet_01v8_lvt W=8 L=1 m=2, tail MT1 16 NBIAS copies (80 uA): 2.5 uA/um, moderate
*     inversion (gmid_nfet_01v8_lvt.csv L = 1: gm/ID 13.2, ss 10.5, ff 14.2; gm/gds 88); L = 1 and
*     16 um2 of gate a side for flicker noise.
*   Pair 2 M3/M4: the same device m=4, tail MT2 32 copies (160 uA): gm2 = 2 gm1. gm2 = 1 / 2 / 3 gm1
*     settled the 5 % step in 76 / 92 / 106 ns at 33.2 / 35.7 / 36.8 dB least PSRR, 3 gm1 lost the
*     100 kHz rejection (run 18: w_h, w_j, w_m, w_n). RB res_high_po W=0.69 L=5, CB MIM 32 um
*     (2.1 pF): RF CF's corner, so pair 2 sees no input at DC.
*   Folding sources MP1/MP2 pfet W=3 L=0.75 m=32 (160 uA each), diode MBP1 W=3 L=0.75 on MBN1's
*     5 uA: L = 0.75 for output resistance (least PSRR at ff 125 C 37.0 dB at L = 0.5, 37.4 dB at
*     0.75; L = 1 lost 50 MHz rejection at ss -40 C; run 18).
*   Cascodes MC1/MC2 pfet W=3 L=0.25 m=16 (40 uA), gate PCAS = PBC through RPC (res_high_po L=420,
*     198 kohm) with CPC (MIM 32 um) to VSS, so that above 0.38 MHz F1/F2 do not follow the rail
*     (docs/failures/30, 32). L = 0.25, not 0.15 (gm/gds 6-11): the short cascode set the gain and
*     the dropout (docs/failures/45); F1/F2 keep 0.18 V at ss -40 C on 1.71 V (drop.py, run 20).
*   Mirror MN3/MN4 nfet W=4 L=2 m=4 (gm/gds 171, against 122 at W=2 L=1).
*   Pass MPM pfet W=5 L=0.35 m=164, replica MPR m=23 (N = 7.13), one gate VG. L = 0.35: above the
*     loop the rail reaches VDDR through gds (gm/gds 6-8 at L = 0.15, 65 at 0.3); 820 um carries
*     3 mA at |VDS| 0.21 V, |VGS| 1.27 V at ss -40 C (build/dev/regulator/pass/).
*   Replica load on VREP: pfet W=1 L=0.15 m=2 (gate, drain at VSS: rises hot) beside an nfet
*     diode W=0.42 L=1 m=2 (falls hot): ring / (N x replica) 0.86-1.13 wherever the ring runs, the
*     least spread of the devices tried (run 15, docs/failures/34); the band is pair 2's to correct.
*   RF res_high_po W=0.69 L=5 (2.4 kohm), CF MIM 32 um (2.1 pF): corner near 30 MHz; the +-5 %
*     recovery took 116-217 / 85-126 / 70-100 / 50-84 ns at RF L = 20 / 10 / 7 / 5 (runs 18, 21).
*   C_D: MIM 4 x 61.2 um (30 pF) over MOS MCD nfet W=10 L=5 m=240: about 123 pF at 1.17 V (m=240,
*     not 170: 0.6-1.2 dB more at 50 MHz at ss -40 C, run 18). It sets the rejection above the loop,
*     holds VDDR against an edge's charge (135 fC: 1.1 mV) and the VDDR pole g_ring / C_D, about
*     3.4 MHz at 640 MHz (2.6 mS; an estimate).
*   Minimum load MBL: 8 NBIAS copies (40 uA), so the pass devices always conduct (docs/failures/46).
*   Soft start: EN = 0 precharges SRB (MSRP); EN = 1: MSRN (W=0.42 L=8 on NBIAS) discharges CSS
*     (MIM 25.3 um, 1.3 pF), and the clamp MCL (lvt W=2 L=0.5) with RCL (L=70, 33 kohm) releases VCF
*     as SRB falls; it holds VCF at 0 against VCTRL / (RI1 + RI2) at ss -40 C (docs/failures/31).
*   Disable: MOFF (pfet W=1 m=8) holds VG at VDD against the mirror's 40 uA; MDIS pulls VDDR down.
* Supply current besides the load: about 330 uA, the replica's load / 7.13, the minimum load.
* Figures (schematic; bench reg, the ring's equivalent from its staircase; docs/regulator.md):
*   `signoff sim signoff/mdll.toml reg --corner C`, the tree of 79a8546 with fdac at code 64
*   (build/dev/fdac/reg_C): tt 27 C dropout 38.38 mV, least PSRR 42.96 dB, load step 22.889 mV,
*   soft start 4.415 us, +-5 % recovery 60.8 / 61.1 ns; ss 125 C 34.28 mV, 40.70 dB, 32.814 mV,
*   5.317 us, 79.6 / 80.0 ns. ff -40 C (959f9b3, no fdac, build/dev/loop2/ci4): 55.19 mV,
*   42.53 dB, 16.196 mV, 3.530 us. The seven points (run 31, 8ff95c1, the quarter-size reference
*   filter): recovery 49-83 ns, the ring's start within 2 mV in 58-77 ns, least PSRR 37.93 dB.
*   Not rerun with the present reference filter: VCTRL to VDDR (-3 dB 5.6-10 MHz with the quarter
*   size, run 29) and the VCTRL step's overshoot, both now behind the filter's poles.
* Junction areas ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy (nf = 1, mult = m); wire load
* cw_<net> = 0.5 fF + 0.3 fF a terminal (docs/architecture.md); gm/ID rows from tables/gmid_*.csv.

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
