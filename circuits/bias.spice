* bias: constant-gm (beta-multiplier) current reference with start-up and enable.
* Ports: VDD VSS EN NBIAS. NBIAS is the gate of the NMOS unit mirror: sky130_fd_pr__nfet_01v8
* W=4 L=2, m=2 (two copies) carries the unit current of 10 uA (10.2 uA tt, 10.4 uA ss, 10.5 uA ff
* into a copy held at Vds = 0.2 V, as the cascoded copies in idac are). One copy (m=1) is 5 uA.
* EN = 1: running. EN = 0: PB held at VDD (PMOS off), NBIAS pulled to VSS, start-up disabled.
*
* Topology: MN1 (unit, m=2) and MN2 (4 x MN1, m=8) with RB under MN2's source; PMOS mirror MP1 (on
*   MN2's side, diode through its cascode) and MP2; both mirrors cascoded so that the current does not
*   move with VDD: MN1C/MN2C (nfet_01v8_lvt, gates on NBIAS, self-biased) and MP1C/MP2C (pfet L=0.15,
*   gates on PB; the low-Vt short PMOS sits 0.33 V below the long MP1/MP2 and keeps them saturated).
*   I = n Ut ln(4) / RB in weak inversion: RB = res_high_po W=1.41 L=28.5 (about 6.8 kohm) gives the
*   10 uA (swept L 20..34 at tt: 16.3 uA at L=20, 9.5 uA at L=30).
* MN1/MN2 W=4 L=2: long for output resistance and matching with the copies in idac and ldo.
* MP1/MP2 W=4 L=2 m=4: long (high ro); |Vgs| about 1.13 V. MN1C/MN2C lvt W=4 L=1 m=8: with m=4
*   the 100 kHz supply sensitivity at ss was 1.7 x higher; with m=16 their gate-source capacitance
*   coupled VDD into NBIAS above 1 MHz.
* CNB (MIM 80 x 80 um, 12.8 pF) on NBIAS and CPB (MIM 30 x 30 um, 1.8 pF) from VDD to PB hold the
*   mirror gates against supply ripple: NBIAS moves 2.2, 3.0 and 2.2 mV/V at 0.1, 1 and 10 MHz (bias
*   alone, tt; 3.7, 3.2, 1.8 mV/V at ss; 1.7, 2.9, 2.6 mV/V at ff); without cascodes it moved
*   9.5 mV/V at 100 kHz. This sets the low-frequency PSRR of the whole path (an idac copy moves by
*   gm/I x dNBIAS, about 7 % per volt of VDD at tt).
* Start-up: MSP (pfet W=0.42 L=5, a weak pull-up, on while EN = 1) lifts SU while NBIAS is low; SU
*   turns MS1 (nfet W=2 L=1) on, which pulls PB down and starts the loop; once NBIAS is up MSN
*   (nfet W=3 L=1) pulls SU to 30-45 mV and MS1 is off. MSD holds SU low while EN = 0. Transient
*   from EN rising (bias alone): NBIAS reaches 0.68 V 0.14 us (tt), 0.25 us (ss), 0.09 us (ff) after
*   EN. A weaker start-up (MSP L=8, MS1 W=0.42) took 2.5 us at ss; a stronger one (MSP L=4 against
*   MSN W=2) left SU at 0.57 V at ff, MS1 on, and the bias moving 120 mV/V with VDD.
* Supply current about 22 uA (two 10 uA branches and the start-up bleed), tt.
* Sizes come from block-development runs (benches/blocks/tune.py, a script since removed now that
* bench osc runs the whole tuning path, and scratch sweeps of single devices, tt 27 C unless stated).
* Table rows (tables/gmid_*.csv from tandemrail/sizing.py: W = 2 um, nf = 1, |VDS| = 0.9 V, VSB = 0;
* id/W interpolated in log between the 25 mV rows; tt, with ss / ff in brackets):
*   MN1 (10 uA in 8 um, 1.25 uA/um), gmid_nfet_01v8.csv L = 2: VGS 0.700 V (row 0.7: 1.250 uA/um),
*     gm/ID 12.8 /V (ss 10.6, ff 14.9), vth 0.558 V, gm/gds 194: moderate inversion, not the weak
*     inversion that I = n Ut ln(4) / RB assumes (the table's largest gm/ID at L = 2 is 27.1); MN2
*     (10 uA in 32 um, 0.31 uA/um): gm/ID 18.8 (ss 15.2, ff 22.0). RB was set by the L sweep above,
*     not by that formula.
*   MP1/MP2 (10 uA in 16 um, 0.625 uA/um), gmid_pfet_01v8.csv L = 2: |VGS| 1.175 V (ss 1.056,
*     ff 1.249), gm/ID 9.6, vth 1.009 V, gm/gds 716: long and high-ro as intended; the 1.13 V above
*     was simulated at the circuit's own VDS.
*   MN1C/MN2C (10 uA in 32 um, 0.31 uA/um), gmid_nfet_01v8_lvt.csv L = 1: VGS 0.485 V, gm/ID 20.7,
*     so MN1 is left about 0.700 - 0.485 = 0.21 V of VDS (VSB = 0 in the table; body effect lowers
*     it), which agrees with the 0.2 V copy named above.
* Junction areas on every transistor: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy
* (nf = 1; parallel copies by m, with mult = m so that mismatch scales with the copies). Wire load
* (architecture rule): cw_<net> = 0.5 fF + 0.3 fF per device terminal (gate, drain, source of each
* transistor copy, each resistor or capacitor terminal) on every inner net and on the driven output.
* Device facts used below (pfet_01v8, this kit): |Vt| is about 0.70 V at L = 0.15 um but 0.9-1.0 V
* at L >= 0.3 um, so PMOS that need headroom stay at L = 0.15 and long PMOS run at |Vgs| near 1.1 V.

.subckt bias VDD VSS EN NBIAS
* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* beta multiplier core: MN1 diode (unit mirror, NBIAS), MN2 = 4 x MN1 over RB
XMN1 Z1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMN1C NBIAS NBIAS Z1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMN2 Z NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMN2C PB NBIAS Z VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XRB NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=28.5
XMP1 Y1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMP1C PB PB Y1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMP2C NBIAS PB Y VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XCPB VDD PB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* start-up: SU high while NBIAS is low pulls PB down
XMSP SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SU NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSD SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1 PB SU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* disable: EN low holds PB at VDD and NBIAS at VSS
XMEP PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net and driven output
cw_ENB ENB VSS 2f
cw_NR NR VSS 3.2f
cw_PB PB VSS 7.1f
cw_SU SU VSS 1.7f
cw_Y Y VSS 2f
cw_Y1 Y1 VSS 2f
cw_Z Z VSS 5.3f
cw_Z1 Z1 VSS 3.5f
cw_NBIAS NBIAS VSS 11.9f
.ends bias
