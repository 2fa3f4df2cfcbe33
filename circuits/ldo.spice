* ldo: replica-biased regulator for the ring supply VDDR ("Clock Multiplication Techniques Using
* Digital MDLLs", Section IV-E: error amplifier closed around a replica of the oscillator's load, pass
* device matched to the replica, bypass capacitor on the oscillator supply).
* Ports: VDD VSS NBIAS VCTRL EN VDDR. EN = 0: VDDR held at VSS, pass devices off. EN rising: VDDR
* ramps (soft start) to VCTRL over about 3 us (see Soft start below).
* Topology:
*   Reference filter: VCTRL -> RI1 -> VCF1 (CI1) -> RI2 -> VCF (CI2): two further poles for the
*     delta-sigma noise (RI1 res_high_po W=0.69 L=247.8, about 117 kohm; RI2 W=0.69 L=500, about
*     236 kohm; CI1 MIM 6.2 um side, 77 fF; CI2 MIM 4.2 um side, 35 fF; the resistors' own
*     capacitance and the amplifier gates add about as much again), no DC current. Sized with lpf.
*   A1 (folded cascode, tail MT1 10 uA, input pair nfet_01v8_lvt W=4 L=0.5 m=2): VREP against VCF,
*     output VG. The NMOS pair's drains sit at about 1.2 V (PMOS sources MP1/MP2, 10 uA each, and
*     cascodes MC1/MC2 at L=0.15 for their low Vt), so the pair stays saturated with its inputs at
*     1.45 V and VG free from 0.3 V to 1.5 V. A simple NMOS-loaded pair could not: with VCTRL at 1.35 V
*     its drain fell to its source.
*   Pass devices MPR (replica, m=3) and MPM (main, m=60), pfet W=5 L=0.15, one gate VG: ratio N = 20.
*     L=0.15 for headroom (|Vt| 0.7 V against 0.94 V at L=0.3); 300 um carries 2 mA at 1.71 V supply.
*   Replica load on VREP: res_high_po W=0.69 L=600 (about 283 kohm) in series with a diode-connected
*     nfet W=4 L=1 (a stacked diode-type load as in the reference's replica): about 2 uA at 1.15 V,
*     i.e. 40 uA at VDDR with N = 20. It is kept this light because the ring draws as little as
*     0.04 mA at 0.95 V (ss, -40 C, ring block bench): the trim below can only add current, so the
*     replica alone must never ask for more than the lightest ring. With 56 kohm (8 uA) VDDR sat
*     9-13 mV higher at a 0.3 mA load and could not come down to a 0.04 mA ring.
*   Trim loop (the replica sets VDDR only as well as the replica matches the ring): A2 (lvt pair
*     W=8 L=1, loads pfet W=1 L=0.15, tail MT2 about 0.8 uA) compares VDDR with VCF and integrates
*     into CT (MIM 14 um, 0.39 pF) at VT. CT runs from VT to VDD and CD2 (MIM 20 um, 0.8 pF) from D2
*     to VDD, so that both gates of the trim pair ride with VDD: with CT to VSS the trim current
*     followed the supply (PSRR -7 dB at 100 kHz) and without CD2 the 30 MHz PSRR was -5.5 dB,
*     against -18 dB with it (ldo alone, tt). The trim pair M9/M10 (lvt W=4 L=0.5 m=4, tail MT3
*     140 uA, weak inversion so that a small VT swing steers it fully) sinks 0..140 uA
*     from VREP as VT rises above D2, which raises the replica current and, x N, the main current.
*     Range: ring loads of about 0.04 mA to 2.8 mA at VDDR = 1.15 V. M10's gate is A2's diode node D2,
*     so near balance A2's output sits at its own diode voltage; the offset left grows with the trim
*     swing, to about +-20 mV at the ends of the 0.3-2 mA range (tt, ss, ff).
*   CC (MIM 22 x 22 um, 0.97 pF) from VG to VDD sets the replica loop's crossover (about 70-90 MHz,
*     phase margin 46 deg at 0.3 mA, 64 deg at 1 mA, 63 deg at 2 mA, tt; 52 deg at ss and 72 deg at
*     ff, 1 mA; loop broken at M1's gate) and makes VG follow VDD at high frequency.
*   CD: bypass MIM on VDDR, 4 x 61.2 x 61.2 um = 30 pF (the largest of the 10-30 pF range, for PSRR).
*   Soft start: EN = 0 precharges SRB (through MSRP, an nfet from VDD) to about 1.05 V and holds VT
*     at VSS (no trim). EN = 1: MSRN (nfet W=0.42 L=8 from NBIAS, about 0.13 uA) discharges CSS
*     (MIM 25.5 um, 1.3 pF) at about 0.1 V/us; MCL (nfet W=0.42 L=1, gate SRB) with RCL
*     (res_high_po W=0.69 L=320, about 151 kohm) sinks (SRB - Vt) / RCL from VCF, which holds the
*     reference down through RI1 + RI2 while SRB is high and releases it linearly as SRB falls from
*     about 1.05 V to MCL's threshold: RCL against RI1 + RI2 sets that span, so the ramp starts at EN
*     with no dead time. The trim integrator starts from zero and follows the ramp, so it cannot wind
*     up. The clamp draws up to about 3 uA from VCTRL during the ramp (VCTRL sags by up to about
*     0.18 V then, not after). Measured (tt, 1 mA stand-in): 10 % of VDDR 0.3 us, 90 % 3.2 us after
*     EN, within 30 mV at 4.2 us; ss 5.3 us, ff 3.3 us; no overshoot.
*   Disable: MOFF (pfet, gate EN) holds VG at VDD; MDIS (nfet W=2, gate ENB) pulls VDDR to VSS.
* Supply current besides the load: about 185 uA at tt (A1 and its bias 40 uA, trim pair 140 uA,
* replica load 2 uA, A2 and soft start under 2 uA); the main pass current is 20 x the replica branch.
* Sizes come from block-development runs (benches/blocks/tune.py and scratch sweeps of single
* devices, tt 27 C unless stated).
* Table rows (tables/gmid_*.csv from tandemrail/sizing.py: W = 2 um, nf = 1, |VDS| = 0.9 V, VSB = 0;
* id/W interpolated in log between the 25 mV rows; tt, with ss / ff in brackets):
*   A1 pair M1/M2 (5 uA in 8 um, 0.625 uA/um), gmid_nfet_01v8_lvt.csv L = 0.5: gm/ID 20.7 (ss 16.7,
*     ff 24.1), VGS 0.521 V = vth: moderate inversion near its weak edge (largest gm/ID 27.9).
*   NBIAS copies MT1, MT3, MBN1, MBN2 (nfet_01v8 W=4 L=2, 1.25 uA/um as bias's MN1): gm/ID 12.8, VGS
*     0.700 V. MT2 (W=0.42 L=1 on the same gate): gmid_nfet_01v8.csv L = 1, VGS 0.7 V: 1.925 uA/um,
*     x 0.42 um = 0.81 uA, which agrees with the 0.8 uA above (table width 2 um, MT2 narrower).
*   MP1/MP2 (10 uA in 4 um, 2.5 uA/um), gmid_pfet_01v8.csv L = 0.5: |VGS| 1.126 V (ss 0.994, ff 1.206),
*     gm/ID 9.4, vth 0.956 V, gm/gds 107.
*   Pass MPM (300 um, L = 0.15) at 2 mA (6.67 uA/um), gmid_pfet_01v8.csv L = 0.15: |VGS| 0.845 V
*     (ss 0.735, ff 0.890), gm/ID 8.7; at L = 0.3 the same id/W needs 1.139 V (ss 1.022, ff 1.206):
*     L = 0.15 follows for headroom. The table's |VDS| of 0.9 V is above the pass device's own
*     (VDD - VDDR), so these |VGS| are low estimates; gm/gds at L = 0.15 is only 8.
*   Trim pair M9/M10 (70 uA each at balance in 16 um, 4.4 uA/um), gmid_nfet_01v8_lvt.csv L = 0.5:
*     gm/ID 13.5 (ss 11.3, ff 15.8), VGS 0.634 V, 0.11 V above vth 0.521 V: moderate inversion, not
*     the weak inversion stated above.
*   A2 pair M5/M6 (about 0.4 uA each in 8 um, 0.05 uA/um), gmid_nfet_01v8_lvt.csv L = 1: gm/ID 24.5
*     (ss 19.3, ff 29.1), VGS 0.405 V, below vth 0.489 V: weak inversion.
* Junction areas on every transistor: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy
* (nf = 1; parallel copies by m, with mult = m so that mismatch scales with the copies). Wire load
* (architecture rule): cw_<net> = 0.5 fF + 0.3 fF per device terminal (gate, drain, source of each
* transistor copy, each resistor or capacitor terminal) on every inner net and on the driven output.
* Device facts used below (pfet_01v8, this kit): |Vt| is about 0.70 V at L = 0.15 um but 0.9-1.0 V
* at L >= 0.3 um, so PMOS that need headroom stay at L = 0.15 and long PMOS run at |Vgs| near 1.1 V.

.subckt ldo VDD VSS NBIAS VCTRL EN VDDR
* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference filter: VCTRL through two RC sections to VCF
XRI1 VCTRL VCF1 VSS sky130_fd_pr__res_high_po w=0.69 l=247.8
XCI1 VCF1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XRI2 VCF1 VCF VSS sky130_fd_pr__res_high_po w=0.69 l=500
XCI2 VCF VSS sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* error amplifier A1 (folded cascode): VREP against VCF, output VG
XMT1 TL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XM1 F1 VREP TL1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XM2 F2 VCF TL1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMBN1 PBC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP1 PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 F1 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMP2 F2 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMBN2 PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP2 PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1 X1 PCAS F1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 VG PCAS F2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 VG X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC VDD VG sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* pass devices: replica and main, one gate
XMPR VREP VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 mult=3
XMPM VDDR VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60 mult=60
* replica load
XRREP VREP NRP VSS sky130_fd_pr__res_high_po w=0.69 l=600
XMRD NRP NRP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bypass capacitor on VDDR
XCD VDDR VSS sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2 m=4 mult=4
* trim integrator A2: VDDR against VCTRL into CT
XMT2 TL2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 VT VDDR TL2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 D2 VCF TL2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7P D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8P VT D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT VDD VT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCD2 VDD D2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* trim pair: sinks 0..IT from VREP, VT against VCTRL
XMT3 TL3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28 mult=28
XM9 VREP VT TL3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XM10 VDD D2 TL3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* trim reset: EN low holds VT at VSS (no trim current); the integrator starts from there
XMRN VT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* soft start: EN low precharges SRB to about 1.1 V; EN high discharges it slowly;
* MCL, gate SRB, pulls the reference VCF down until SRB has fallen below its threshold
XMSRP VDD ENB SRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRN SRB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSS SRB VSS sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
XMCL VCF SRB NCL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRCL NCL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=320
* disable: EN low holds VG at VDD and pulls VDDR to VSS
XMOFF VG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDIS VDDR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net and driven output
cw_D2 D2 VSS 3.2f
cw_ENB ENB VSS 2f
cw_F1 F1 VSS 2f
cw_F2 F2 VSS 2f
cw_NCL NCL VSS 1.1f
cw_NRP NRP VSS 1.4f
cw_PBC PBC VSS 2.6f
cw_PCAS PCAS VSS 2f
cw_SRB SRB VSS 1.7f
cw_TL1 TL1 VSS 2.3f
cw_TL2 TL2 VSS 1.4f
cw_TL3 TL3 VSS 11.3f
cw_VCF VCF VSS 2.3f
cw_VCF1 VCF1 VSS 1.4f
cw_VG VG VSS 20.6f
cw_VREP VREP VSS 3.5f
cw_VT VT VSS 2.9f
cw_X1 X1 VSS 1.7f
cw_VDDR VDDR VSS 20.3f
.ends ldo
