* ldo: replica-biased regulator for the ring supply VDDR ("Clock Multiplication Techniques Using
* Digital MDLLs", Section IV-E, Fig. 13: an error amplifier closed around a replica of the
* oscillator's load, the pass device matched to the replica's, a large bypass capacitor C_D on the
* oscillator supply so that its pole lies below the amplifier's and the rejection has no peak).
* Ports: VDD VSS NBIAS VCTRL EN VDDR. A unity follower: VDDR = VCTRL at ring loads of about 0.05 to
* 3 mA. EN = 0: VDDR held at VSS, pass devices off. EN rising: VDDR ramps to VCTRL (soft start).
*
* Topology (one loop, no trim integrator):
*   Reference filter: VCTRL -> RI1 -> VCF1 (CI1) -> RI2 -> VCF (CI2), two poles for the delta-sigma
*     noise with no DC current: RI1 res_high_po W=0.69 L=82.6 (about 39 kohm), CI1 MIM 10.7 um side
*     (0.24 pF), RI2 W=0.69 L=166.7 (about 79 kohm), CI2 MIM 7.27 um (0.11 pF): the first cut's
*     time constants, with resistors three times smaller and capacitors three times larger. VCF is
*     the node that the input pair's gate-drain capacitance couples to the rail, so its impedance is
*     what the rejection at 3 to 30 MHz rests on (transfer from the rail to VCF at 3 MHz: -30.9 dB
*     with the first cut's values and cascode bias, -48.3 dB with these and the cascode bias below;
*     a further factor of 3 gave 1.8 dB more at 10 MHz but would need the soft-start clamp below to
*     draw three times the current from VCTRL). Development runs of this section:
*     build/dev/regulator/diag.py, .ac from the rail, tt 27 C, ring equivalent at 640 MHz.
*   Error amplifier (folded cascode, NMOS input): FB against VCF, output VG. Tail MT1 = 16 NBIAS
*     copies (80 uA); input pair M1 (FB) / M2 (VCF) nfet_01v8_lvt W=8 L=1 m=2, 40 uA in 16 um a
*     side; L = 1 um (twice the first cut's) and 16 um2 of gate a side (four times) for flicker
*     noise. The PMOS sources MP1/MP2 (80 uA each, gate PBC from the diode MBP1 on 5 uA from MBN1)
*     feed the cascodes MC1/MC2 (W=2 L=0.15 m=16, 40 uA), whose gate PCAS is PBC through RPC
*     (res_high_po W=0.69 L=420, about 198 kohm) with CPC (MIM 32 um, 2.1 pF) to VSS: at DC the
*     folding nodes F1/F2 sit at PBC + |VGS(MC)|, 0.25 to 0.48 V below the rail over the corners (so
*     the amplifier keeps its headroom as the rail falls), and above 0.38 MHz PCAS is held to VSS,
*     so F1/F2 do not follow the rail where the input pair's gate-drain capacitance would carry it
*     into VCF. With the cascode gate on a diode to VDD (the first cut) F1/F2 followed the rail to
*     within 1.3 dB at all frequencies (failure note 30); with it on a diode to VSS they did not,
*     but then they sat too high at ss -40 C and too low at ff 125 C, where VG (1.10 V) rose above
*     F2 and the cascode left saturation (least PSRR 33.05 dB; failure note 32). NMOS mirror MN3/MN4
*     nfet W=2 L=1 m=4 (40 uA).
*   Pass devices, one gate VG: main MPM pfet W=5 L=0.35 m=164 (820 um) and replica MPR m=20
*     (100 um), ratio N = 8.2. L = 0.35 um rather than 0.15: at high frequency the rail reaches VDDR
*     through the pass device's output conductance, gds / (g_ring + j w C_D); gm/gds is 6 to 8 at
*     L = 0.15 (the first cut) and 65 at L = 0.3, 131 at L = 0.5 (table rows below). 820 um carries
*     3 mA at |VDS| = 0.21 V with |VGS| 1.15 V (tt 27 C), 1.27 V (ss -40 C), 1.03 V (ss 125 C)
*     (a sweep of the pass device alone, 1.71 V source, build/dev/regulator/pass/), so VG stays
*     above 0.44 V at 1.71 V.
*   Replica load on VREP: pfet_01v8 W=1 L=0.15 m=2, the ring's own PMOS finger, source and body on
*     VREP, gate and drain on VSS: it draws a PMOS saturation current at |VGS| = VREP, and the
*     ring's current follows its PMOS (dcell: the PMOS limits the ring). Fitted to the ring's own
*     staircase (bench reg's ring_iv, band 3, at tt, ss and ff, each at -40 C and 125 C, steps of
*     1.05 to 1.5 V): 2 um of this device draws the ring's current / 8.1 within -16 % .. +14 % at
*     all six points (more when hot, less when cold), so it tracks corner, temperature and VDDR.
*     With N = 8.2 the replica carries about 0.12 of the ring's current (93 uA of 0.76 mA at
*     640 MHz, tt) and VREP sat 3 mV above VDDR at tt 640 MHz and 28 mV above at ss -40 C
*     (1.377 V against 1.349 V) with the ring of commit b1cf784; the ring of commit de38490 (with
*     the matched reference path on VDDR) draws more at a given VDDR, and VREP sits 50 mV above
*     VDDR at tt (1.178 V against 1.128 V) and 70 mV at ss -40 C, where a 10 mV VCTRL step at
*     1.5 V (1.45 mA, 3.0 mS) overshoots 31.5 % (diag.py, vstep.py); N of about 9.6 (m=17) would
*     suit that ring and has not been run. With N = 6.8 VREP sat 54 mV above VDDR at tt and the
*     replica pass device left saturation near the top of the range (VCTRL step at 1.5 V,
*     ss -40 C: 216 % overshoot against 21 % with N = 8.2; failure note 34).
*     The band is not copied: at one VDDR the ring's mean current moves little with the band (the
*     bank's capacitance slows the ring about as much as it adds charge a cycle: 1.4 % at 1.1 V and
*     2.3 % at 1.3 V from band 0 to band 11, tt 27 C, bench reg's staircase), and what is left is
*     corrected through RF below.
*   Feedback: FB, the amplifier's input, takes VDDR through RF (res_high_po W=0.69 L=210, about
*     99 kohm) and VREP through CF (MIM 32 um, 2.1 pF): below 1 / (2 pi RF CF) = 0.76 MHz the loop
*     regulates VDDR itself (so its DC value is VCTRL plus the amplifier's offset, whatever the
*     replica's match), above it the replica, a small node, so that the big C_D on VDDR lies outside
*     the loop. One amplifier and one loop; the blend is passive. The replica matches the running
*     ring only to about 10 %, so a sudden change of the ring's current (the ring started from a
*     static operating point, a load step) first moves VDDR by the mismatch over g_ring and RF CF
*     then takes it out: started from bench loop's kick (FBP 0 V, FBN 1 V, the static ring drawing
*     no current) at tt 27 C, VCTRL 1.173 V, VDDR fell by 42 mV within 100 ns and was back within
*     2 mV at 600 ns (build/dev/regulator/ringstart.py; with RF L=420 by 48 mV and still 5 mV low
*     at 1 us). RF CF stays longer than the VDDR pole's time constant C_D / g_ring (0.16 us at a
*     0.6 mS load, 35 ns at 2.7 mS) so that the two do not form a lightly damped pair: a 10 mV VCTRL
*     step overshoots 17 to 22 % at the 640 MHz load (0.76 mA, 2.45 mS) and 26 to 37 % at a 0.05 mA,
*     0.6 mS load (tt 27 C, ss and ff -40 C, build/dev/regulator/vstep.py), against 15 to 21 % and
*     21 to 34 % with RF L=420.
*   C_D on VDDR: MIM 4 x 61.2 um (30 pF) above MOS capacitance MCD (nfet_01v8 W=10 L=5 m=170, gate
*     on VDDR, 8500 um2 in inversion): 95.8 pF together at 1.17 V, 94.5 pF at 0.95 V (.ac of the
*     two alone, tt 27 C, build/dev/regulator/cd/). It sets the rejection above the loop's
*     bandwidth and holds VDDR against the charge a ring edge and a select pulse take: 135 fC
*     (4.5 mV on the first cut's 30 pF at tt 80 MHz) is 1.4 mV on 96 pF. It also sets the tuning
*     pole g_ring / C_D: 4.5 MHz at 640 MHz, 3.4 MHz at 400 MHz (tt 27 C, the ring's slope from
*     bench reg), inside the 2-5 MHz that docs/architecture.md gives the tuning path.
*   Soft start: EN = 0 precharges SRB (MSRP, nfet from VDD) to VDD less an nfet threshold (0.85 V
*     at ss -40 C, about 1 V at tt); EN = 1: MSRN (nfet W=0.42 L=8 on NBIAS) discharges CSS (MIM
*     26 um, 1.4 pF); MCL (nfet_01v8_lvt W=2 L=0.5, gate SRB) with RCL (res_high_po W=0.69 L=70,
*     about 33 kohm) sinks (SRB - Vt) / RCL from VCF and releases it as SRB falls to MCL's
*     threshold, so VCF and VDDR ramp from 0. The clamp must hold VCF at 0 against
*     VCTRL / (RI1 + RI2) (up to 13 uA) at ss -40 C, where SRB precharges lowest and the threshold
*     is highest: with a standard nfet there (L=0.5, RCL L=50) VCF sat at 0.94 V while disabled and
*     VDDR overshot to 1.24 V at enable (failure note 31); the lvt device holds it at 5 mV. Measured
*     EN to 90 %: 3.6 to 5.4 us over the corners and temperature ends, under 0.1 mV above the final
*     value (table in docs/regulator.md). The clamp draws up to about 18 uA from VCTRL during the
*     ramp, none after.
*   Disable: MOFF (pfet W=1 m=8, gate EN) holds VG at VDD against the output mirror's 40 uA (with
*     W=1 m=1 VG sat at 1.26 V while disabled and VDDR jumped to 1.3 V at enable, ss 125 C);
*     MDIS (nfet W=2, gate ENB) pulls VDDR to VSS.
* Supply current besides the load: about 170 uA for the amplifier and its bias, the replica branch
* (the load current / 8.2), under 1 uA for soft start.
* Measured (bench reg's decks, ring equivalent at 640 MHz from the ring's own staircase, schematic;
* build/dev/regulator/run_fin_<corner>_<temp>/, each corner at both temperature ends and tt 27 C):
* the table is in docs/regulator.md. PSRR from 100 kHz to 50 MHz at least 37.0 dB at every point,
* against 19.2 dB (at 50 MHz, tt 27 C) for the first cut in the same bench.
* Table rows (tables/gmid_*.csv from tandemrail/sizing.py: W = 2 um, nf = 1, |VDS| = 0.9 V, VSB = 0;
* id/W interpolated in log; tt, with ss / ff in brackets):
*   M1/M2 (40 uA in 16 um, 2.5 uA/um), gmid_nfet_01v8_lvt.csv L = 1: gm/ID 12.6 (10.5 / 15.0), VGS
*     0.610 V (0.599 / 0.615), vth 0.489 V, gm/gds 88: moderate inversion.
*   MP1/MP2 (80 uA in 32 um, 2.5 uA/um), gmid_pfet_01v8.csv L = 0.5: |VGS| 1.126 V (0.994 / 1.206),
*     gm/ID 9.4, gm/gds 107.
*   MC1/MC2 (40 uA in 32 um, 1.25 uA/um), gmid_pfet_01v8.csv L = 0.15 at 2.5 uA/um: |VGS| 0.748 V
*     (0.618 / 0.807); with |VGS(MP1)| 1.126 V this leaves MP1/MP2 about 0.35 V of |VDS| (operating
*     point: F1 1.45 V at tt 27 C, 1.46 V at ss -40 C on 1.71 V, 1.41 V at ff 125 C on 1.89 V).
*   MN3/MN4 (40 uA in 8 um, 5 uA/um), gmid_nfet_01v8.csv L = 1: VGS 0.784 V, gm/gds 122.
*   MPM/MPR at the 640 MHz load (0.76 mA in 820 um, 0.93 uA/um), gmid_pfet_01v8.csv L = 0.3:
*     |VGS| 0.951 V (0.797 / 1.047), gm/ID 14.3, gm/gds 65; L = 0.5: |VGS| 1.037 V, gm/gds 131.
*   NBIAS copies MT1, MBN1, MSRN: nfet_01v8 W=4 L=2 at 1.25 uA/um as the bias block's unit.
* Junction areas on every transistor: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy (nf = 1;
* parallel copies by m, with mult = m so that mismatch scales with the copies). Wire load
* (architecture rule): cw_<net> = 0.5 fF + 0.3 fF per device terminal (gate, drain, source of each
* transistor copy, each resistor or capacitor terminal) on every inner net and on the driven output.

.subckt ldo VDD VSS NBIAS VCTRL EN VDDR
* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference filter: VCTRL through two RC sections to VCF
XRI1 VCTRL VCF1 VSS sky130_fd_pr__res_high_po w=0.69 l=82.6
XCI1 VCF1 VSS sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
XRI2 VCF1 VCF VSS sky130_fd_pr__res_high_po w=0.69 l=166.7
XCI2 VCF VSS sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27
* error amplifier (folded cascode): FB against VCF, output VG
XMT1 TL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XM1 F1 FB TL1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XM2 F2 VCF TL1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
XMBN1 PBC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP1 PBC PBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 F1 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XMP2 F2 PBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XRPC PBC PCAS VSS sky130_fd_pr__res_high_po w=0.69 l=420
XCPC PCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMC1 X1 PCAS F1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XMC2 VG PCAS F2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XMN3 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMN4 VG X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* pass devices: replica and main, one gate
XMPR VREP VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
XMPM VDDR VG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=164 mult=164
* replica load: the ring's PMOS, gate and drain at VSS
XMRP VSS VSS VREP VREP sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* feedback: VDDR at low frequency through RF, the replica above through CF
XRF VDDR FB VSS sky130_fd_pr__res_high_po w=0.69 l=210
XCF VREP FB sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* bypass capacitance on VDDR: MIM above MOS
XCD VDDR VSS sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2 m=4 mult=4
XMCD VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=170 mult=170
* soft start
XMSRP VDD ENB SRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRN SRB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSS SRB VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XMCL VCF SRB NCL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCL NCL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=70
* disable
XMOFF VG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMDIS VDDR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net and driven output
cw_ENB ENB VSS 1.7f
cw_F1 F1 VSS 10.7f
cw_F2 F2 VSS 10.7f
cw_FB FB VSS 1.7f
cw_NCL NCL VSS 1.1f
cw_PBC PBC VSS 11.3f
cw_PCAS PCAS VSS 10.7f
cw_SRB SRB VSS 1.7f
cw_TL1 TL1 VSS 6.5f
cw_VCF VCF VSS 2f
cw_VCF1 VCF1 VSS 1.4f
cw_VDDR VDDR VSS 102.5f
cw_VG VG VSS 64.1f
cw_VREP VREP VSS 7.4f
cw_X1 X1 VSS 8.9f
.ends ldo
