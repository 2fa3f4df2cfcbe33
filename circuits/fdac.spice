* fdac: the fine path's 7-bit binary current DAC, sinking its current from the regulator's feedback
* node FB (circuits/ldo.spice), where VDDR = VCF + RF I (RF: 2.4-3.4 kohm seen from FB over the
* points below), so VDDR rises with the code by about RF x LSB a step, with 7-12 MHz of bandwidth.
* Ports: VDD VSS NBIAS F0..F6 IFB. F0..F6: the code (F6 the MSB), 1.8 V logic from kit buffers;
* IFB: into ldo's FB (0.9-1.45 V). I(IFB) = (code + B) x LSB, LSB 5.2 nA and B about 215 (the
* bleed) at tt 27 C; code 64 is the logic's zero, so the static offset (64 + B LSB, VDDR 2.9-6.6 mV
* above fdac's absence) is the integral loop's to absorb. NBIAS low (BIASEN = 0): no current.
* Topology: MN0 (one NBIAS unit, nfet W=4 L=2, 5 uA at the bias's 1.25 uA/um) into the PMOS
*   diode MPD (64 units pfet W=1 L=2); MPM (one unit, 78 nA) into the stacked diodes MNRC (nfet
*   W=0.42 L=1, VCAS) over MNR (16 sink units, NG). Sink unit: nfet W=0.5 L=4 (4.9 nA); bit k is
*   2^k units (m), its drain CSk steered by the pair MSOk (to Y) / MSDk (to Z), nfet W=0.84
*   L=0.15, gates Gk = Fk and GBk = not Fk. Y reaches IFB through the cascode MCO (nfet W=2 L=1
*   m=2), Z reaches VDD through MCD (W=1.85 L=1 m=2), both gated by VCAS (MIM 20 um, 0.8 pF).
*   Every cell always conducts and the dump is VDD, never VDDR.
* Why the sizes:
*   Units: 9.8 nA/um, weak inversion (gmid_nfet_01v8.csv L = 2: 8.5 nA/um at VGS 0.450 V, gm/ID
*     24.4, gm/gds 144; ss 0.30-0.35 V, ff 0.50 V), L = 4 for output resistance: every step is
*     within 3 % of the mean at every point. Mismatch is a gain error only.
*   PMOS divider at 78 nA/um (gmid_pfet_01v8.csv L = 2: |VGS| 1.000 V at 62 nA/um; ss 0.850 V, ff
*     1.100 V): MPM keeps 0.41 V of |VDS| at ss -40 C on 1.71 V (VCAS 1.30 V).
*   Y and Z near each other (0.33-0.54 V over the points): a cell's CSk moves by Y - Z when it
*     changes side, and the on cells' CSk are Y's load. So both sides carry a bleed, MBY / MBZ (nfet
*     W=1 L=2 on NBIAS, 1.12 uA at tt 27 C, 0.68-1.99 uA over the points): MCO's gm (28-41 uS) holds
*     Y's pole (38-141 fF over codes 1..126) at 48-120 MHz (tt 27 C; about 20 MHz at code 64 with an
*     81 nA bleed), and Z - Y is +0.3 mV at code 64 (tt 27 C; -1.2..+1.4 mV over the points) with
*     MCD 7.5 % narrower than MCO (its drain at VDD; +3.6 mV with equal widths).
*   Charge of a change of side: X1 (F -> N) and a pass gate (F -> M) feed X2 (N -> G) and X3 (M ->
*     GB) so that G and GB cross within 10-50 ps; half-size dummies (nfet W=0.42 L=0.15, S = D) on Y
*     (gate GB) and Z (gate G) cancel the switches' overlap and half their channel: the charge of
*     63 <-> 64 at IFB (held at 1.1 V, tt 27 C) +0.02 / -0.00 fC (1 LSB-ns: 5.2 aC; docs/failures/91).
*     No cascode under each bit (docs/failures/92).
* Measured (schematic; build/dev/fdac, reg7.py: bias, ldo and fdac, VCTRL at the ring's 640 MHz
* VDDR, the ring's equivalent from bench reg's staircase; tt 27 C and tt, ss, ff at -40 / 125 C):
*   point     uV/step (min..max)   c64-c0 c64-none -3dB FB/code t50 id/fdac carry      fdac VDD
*   tt 27 C   14.99 (14.75..15.23) 0.96mV 4.17mV 9.60/9.50MHz 21.6/24.3ns +1.5/-0.7   6.95 uA
*   tt -40 C  12.08 (12.02..12.12) 0.77   3.20   9.79/9.67    20.6/23.3   +18.0/+9.6  5.69
*   tt 125 C  19.57 (19.11..19.69) 1.25   5.84   8.75/8.67    23.4/26.1   -5.1/-0.3   9.00
*   ss -40 C  11.41 (11.32..11.45) 0.73   2.88   8.28/8.14    23.6/26.3   +77.7/+47.4 4.76
*   ss 125 C  18.45 (17.93..18.58) 1.18   5.26   7.41/7.33    26.6/29.5   +37.2/+16.9 7.34
*   ff -40 C  12.99 (12.94..13.03) 0.83   3.60   12.04/11.92  17.8/20.7   -7.0/-64.2  7.11
*   ff 125 C  21.15 (20.74..21.26) 1.36   6.58   10.85/10.78  20.0/22.6   -24.7/-25.3 12.65
*   uV/step: VDDR over codes 0..127 by operating points, monotonic at every point, the least step at
*   63 -> 64; c64-c0, c64-none: VDDR at code 64 against code 0 and against no fdac; -3 dB of an
*   ideal current into FB (.ac) and with fdac's own pole (Y -> IFB, 50-91 MHz at code 64, 36-63 MHz
*   at 126); t50 of a 64 -> 80 step, an ideal current step against fdac; carry: the integral of VDDR
*   minus an ideal current step's VDDR over 63 -> 64 / 64 -> 63, in LSB-ns (one LSB held one ns; a
*   reference cycle is 12.5-20 ns: changing every cycle, 78 LSB-ns is 6 LSB of mean current at 80
*   MHz), peak difference 4-28 uV; fdac VDD: its supply current at code 64 (I(IFB), 0.92-2.51 uA,
*   comes from FB besides). PSRR 100 kHz-50 MHz with fdac / without: least 40.78-42.96 / 41.03-43.19
*   dB, at most 1.4 dB lower at one frequency (tt 125 C, 1.3 MHz, where it is 55 dB); .noise at
*   VDDR: fdac adds 12-19 nV/rtHz at 10 kHz to 90-131, and 9-17 uV to 123-183 uV rms (1 kHz-100
*   MHz), under 1 % of the power.
* Junction areas on every transistor: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy (nf = 1;
* parallel copies by m, with mult = m). Wire load (architecture rule): cw_<net> = 0.5 fF + 0.3 fF
* per device terminal on every inner net; on IFB fdac's own terminals (the net's 0.5 fF is ldo's).
.subckt fdac VDD VSS NBIAS F0 F1 F2 F3 F4 F5 F6 IFB
* divider: one NBIAS unit (5 uA) into a PMOS diode of 64 units; one unit out (78 nA)
XMN0 PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
XMPM VCAS PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference: stacked diodes, the cascodes' VCAS over the sink units' NG
XMNRC VCAS VCAS NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
XCVC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* output and dump cascodes, and the bleed on each side
XMCO IFB VCAS Y VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMCD VDD VCAS Z VSS sky130_fd_pr__nfet_01v8 w=1.85 l=1 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 m=2 mult=2
XMBY Y NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBZ Z NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 0: 1 unit, to Y (IFB) when F0 = 1, to Z (dump) when F0 = 0
XMIAP0 N0 F0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN0 N0 F0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN0 M0 VDD F0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP0 M0 VSS F0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP0 G0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIBN0 G0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICP0 GB0 M0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMICN0 GB0 M0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS0 CS0 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSO0 Y G0 CS0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD0 Z GB0 CS0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDY0 Y GB0 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDZ0 Z G0 Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: 2 units, to Y (IFB) when F1 = 1, to Z (dump) when F1 = 0
XMIAP1 N1 F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN1 N1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN1 M1 VDD F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP1 M1 VSS F1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP1 G1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIBN1 G1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICP1 GB1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMICN1 GB1 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1 CS1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XMSO1 Y G1 CS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD1 Z GB1 CS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDY1 Y GB1 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDZ1 Z G1 Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: 4 units, to Y (IFB) when F2 = 1, to Z (dump) when F2 = 0
XMIAP2 N2 F2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN2 N2 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN2 M2 VDD F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP2 M2 VSS F2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP2 G2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIBN2 G2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICP2 GB2 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMICN2 GB2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2 CS2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMSO2 Y G2 CS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD2 Z GB2 CS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDY2 Y GB2 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDZ2 Z G2 Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: 8 units, to Y (IFB) when F3 = 1, to Z (dump) when F3 = 0
XMIAP3 N3 F3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN3 N3 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN3 M3 VDD F3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP3 M3 VSS F3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP3 G3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIBN3 G3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICP3 GB3 M3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMICN3 GB3 M3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3 CS3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XMSO3 Y G3 CS3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD3 Z GB3 CS3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDY3 Y GB3 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDZ3 Z G3 Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4: 16 units, to Y (IFB) when F4 = 1, to Z (dump) when F4 = 0
XMIAP4 N4 F4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN4 N4 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN4 M4 VDD F4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP4 M4 VSS F4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP4 G4 N4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIBN4 G4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICP4 GB4 M4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMICN4 GB4 M4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4 CS4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
XMSO4 Y G4 CS4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD4 Z GB4 CS4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDY4 Y GB4 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDZ4 Z G4 Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5: 32 units, to Y (IFB) when F5 = 1, to Z (dump) when F5 = 0
XMIAP5 N5 F5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN5 N5 F5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN5 M5 VDD F5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP5 M5 VSS F5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP5 G5 N5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIBN5 G5 N5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICP5 GB5 M5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMICN5 GB5 M5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS5 CS5 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
XMSO5 Y G5 CS5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD5 Z GB5 CS5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDY5 Y GB5 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDZ5 Z G5 Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6: 64 units, to Y (IFB) when F6 = 1, to Z (dump) when F6 = 0
XMIAP6 N6 F6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN6 N6 F6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN6 M6 VDD F6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP6 M6 VSS F6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP6 G6 N6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMIBN6 G6 N6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICP6 GB6 M6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMICN6 GB6 M6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS6 CS6 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64
XMSO6 Y G6 CS6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSD6 Z GB6 CS6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDY6 Y GB6 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDZ6 Z G6 Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net; on IFB
* fdac's own terminals only (the regulator's cw_FB holds the net's 0.5 fF and its own)
cw_IFB IFB VSS 0.6f
cw_CS0 CS0 VSS 1.4f
cw_CS1 CS1 VSS 1.7f
cw_CS2 CS2 VSS 2.3f
cw_CS3 CS3 VSS 3.5f
cw_CS4 CS4 VSS 5.9f
cw_CS5 CS5 VSS 10.7f
cw_CS6 CS6 VSS 20.3f
cw_G0 G0 VSS 1.7f
cw_G1 G1 VSS 1.7f
cw_G2 G2 VSS 1.7f
cw_G3 G3 VSS 1.7f
cw_G4 G4 VSS 1.7f
cw_G5 G5 VSS 1.7f
cw_G6 G6 VSS 1.7f
cw_GB0 GB0 VSS 1.7f
cw_GB1 GB1 VSS 1.7f
cw_GB2 GB2 VSS 1.7f
cw_GB3 GB3 VSS 1.7f
cw_GB4 GB4 VSS 1.7f
cw_GB5 GB5 VSS 1.7f
cw_GB6 GB6 VSS 1.7f
cw_M0 M0 VSS 1.7f
cw_M1 M1 VSS 1.7f
cw_M2 M2 VSS 1.7f
cw_M3 M3 VSS 1.7f
cw_M4 M4 VSS 1.7f
cw_M5 M5 VSS 1.7f
cw_M6 M6 VSS 1.7f
cw_N0 N0 VSS 1.7f
cw_N1 N1 VSS 1.7f
cw_N2 N2 VSS 1.7f
cw_N3 N3 VSS 1.7f
cw_N4 N4 VSS 1.7f
cw_N5 N5 VSS 1.7f
cw_N6 N6 VSS 1.7f
cw_NG NG VSS 48.5f
cw_PG PG VSS 39.5f
cw_VCAS VCAS VSS 2.9f
cw_Y Y VSS 7.7f
cw_Z Z VSS 7.7f
.ends fdac
