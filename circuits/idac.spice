* idac: 14-cell thermometer-coded current DAC (levels 0..14) on a constant-gm base current.
* Ports: VDD VSS NBIAS T0..T13 IOUT VDMP. IOUT sources current into lpf. T_k at 1.8 V (driven by kit
* cells); T_k = 1 steers cell k to IOUT, T_k = 0 steers it to VDMP (the dump), so every cell always
* conducts and IOUT does not glitch when a cell changes side. VDMP (a port added at the end) is a
* low-impedance node at about IOUT's voltage: mdll ties it to VDDR, which the replica-biased ldo
* holds within a few mV of VCTRL, i.e. of IOUT's mean. With the dump at VSS (an earlier cut), a
* cell's common source CS moved by about 0.38 V at every change of side and the charge this took
* made the mean current depend on how often the modulator's cells changed side (docs/failures/08).
* The dumped current (at most 14 cells) enters VDDR, where the ldo's loop, which senses VDDR itself
* below about 0.76 MHz (circuits/ldo.spice), holds VDDR's DC value against it.
* Dump sink MNS: 24 NBIAS copies (nfet_01v8 W=4 L=2, the bias block's unit, 120 uA) from VDMP to
*   VSS, more than the 14 cells can dump (about 88 uA at tt, 92 uA at ss 125 C), so that the idac
*   always draws net current from VDDR and never pushes it up. Without it, a ring that is not
*   running (a DC operating point: the ring at its symmetric point, or held by a kick) draws less
*   than the dump at the cold corners (its PMOS below threshold at -40 C), and the only DC state
*   has the ldo's pass devices off and VDDR held above VCTRL by the dump (ff 1.89 V -40 C, level 2:
*   VDDR 1.303 V against VCTRL 1.148 V, the pass gate at VDD): at ss 1.71 V -40 C no operating point
*   converged (Newton, gmin and source stepping failed) and ngspice's transient fallback, a 10 us
*   run with the ring oscillating in it, did not end (docs/failures/48). With MNS the operating
*   point converges at both (ss -40 C, level 7: VDDR 1.3283 V against VCTRL 1.3291 V; dev runs of
*   build/dev/osc2, op2.py). It costs 120 uA from VDDR, about 0.2 mW. Its drain sits at VDDR
*   (0.9 to 1.45 V), far above the unit's 0.2 V saturation voltage; its current need not match
*   anything, only exceed the dump at every corner (at level 0, 14 cells dumped, the margin is about
*   30 uA).
* Current: every source is the same PMOS segment, pfet W=8 L=4 (about 1.26 uA at tt 27 C, a copy
*   of the 10 uA NBIAS unit through the 8-segment diode MPD): the base is 36 segments (45.4 uA at
*   tt 27 C) and each DAC cell 5 segments (6.31 uA), so the cells are matched to the base and to
*   each other by construction (an earlier cut used one narrow W=1.3 segment a cell, whose current
*   was set by the narrow-width effect, not by the ratio). lpf turns IOUT into VCTRL with a Vgs
*   multiplier whose voltage follows the ring's need over process and temperature; the DAC's span
*   rides on that base: one cell is 13.9 % of the base, which moves the multiplier by
*   (1 + RA/RB) n Ut ln(1 + cell / current) a level (see lpf.spice).
*   Base 36 rather than 56 segments: with 56 the span over levels 2..12 was 43.6 mV at -40 C, and
*   bench osc at ss 1.71 V -40 C (the ldo of 112c64b, VDDR within 3 mV of VCTRL) tuned band 0 by
*   only 12.5 % from level 2 to 12 against band steps of 10 to 11 %: least overlap 11.3 % (bands 2
*   and 1) against the specification's 20 % (docs/failures/50). Fewer base segments widen the span
*   (ln of a larger current ratio) and lower VCTRL a little; a fit of that run's curves to VCTRL
*   gave 42 % with 44 segments, 70 % with 36 and 107 % with 28 at ss -40 C.
*   DC VCTRL (bias, idac, lpf of commit 655cd50 with this base, VDMP at 1.2 V; build/dev/osc2/dac,
*   dac.py) at levels 2 / 7 / 12 and the span over levels 2..12: tt -40 C 1.195 / 1.228 /
*   1.252 V, 56.8 mV; tt 125 C 0.992 / 1.044 / 1.081 V, 89.8 mV; ss -40 C 1.272 / 1.306 /
*   1.329 V, 57.0 mV; ss 125 C 1.063 / 1.116 / 1.154 V, 90.5 mV; ff -40 C 1.117 / 1.151 /
*   1.174 V, 56.7 mV; ff 125 C 0.922 / 0.974 / 1.011 V, 88.9 mV (with 56 segments: 43.6 to
*   69.8 mV, VCTRL 12 to 29 mV higher at level 7).
*   The step grows with temperature as the ring's gain per mV falls (about 3.8 /V at tt -40 C,
*   2.1 /V at tt 125 C near 800 MHz, ring core with ideal VDDR), so the tuning a level stays near
*   1.2 to 1.9 % of frequency at every point (with 56 base segments; the 36 of now give about
*   1.3 times that); the first cut gave 5.7 mV a level at tt falling to
*   3.7 mV at ss, where its 75 uA base left saturation at VCTRL near 1.5 V.
* Headroom: the segments (W=8 L=4, |Vgs| about 1.1 V, weak to moderate inversion, Vdsat under
*   0.15 V) stay saturated with IOUT at the highest VCTRL of the six points (1.34 V at ss -40 C,
*   1.71 V supply): the cell current at level 14 is that at level 1 within 0.3 % (4.40 / 4.41 uA
*   at ss -40 C, 6.54 / 6.56 uA at ss 125 C, dev run dcv.py).
* Topology: MNI (NBIAS unit copy, 10 uA, cascoded by MNIC lvt so that its Vds matches the bias core
*   and does not follow VDD) into the PMOS diode MPD (8 segments); every segment is a pfet W=8 L=4
*   mirrored from MPD. L=4 rather than 2 halves the output conductance that lets IOUT follow VDD
*   and gives 32 um2 a segment for matching.
* Supply rejection: MCX, a MOS capacitor (pfet W=10 L=5 m=86, 4300 um2, about 36 pF; gate on PBD,
*   source, drain and body on VDD; |VGS| 1.02 to 1.24 V at tt, ss and ff, above the long device's
*   |Vt| of about 1.0 V at L = 2 in gmid_pfet_01v8.csv, so the channel is inverted) holds the
*   mirror gate PBD to the rail above the diode's corner. Without it PBD follows VDD through MPD
*   (about 0.2 mS) only below about 0.5 MHz; above, the segments' gate-drain capacitance to their
*   drains (about 0.3 pF against about 29 pF from PBD to VDD) leaves VDD - PBD at 1 % of the
*   ripple (-41.1 dB at 1.6 MHz, tt 27 C, this block alone with IOUT held; build/dev/supply/diag0),
*   which every segment's gm turns into IOUT: 16.8 uA/V at 1.6 MHz, of which 4.7 uA/V remain with
*   the segments' gates tied to VDD by an ideal offset (their output conductance and their drain
*   junctions to the well; dg_trk). That was the largest path from the rail to VDDR near 1 MHz:
*   -39.3 dB at 1 MHz against -42.0 dB through the regulator's pass devices (tt 27 C, bias, idac,
*   lpf and ldo of 99a2af8 with the ring's load at bench model's tt 50 MHz point, one AC source a
*   block; build/dev/supply/split.py, run s_new). With MCX the DAC's path is -42.6 dB there and
*   the tuning path's least rejection from 100 kHz to 50 MHz rises from 35.35 to 37.65 dB
*   (tt 27 C), 34.60 to 36.03 (ss 125 C), 36.27 to 38.30 (ff -40 C) and 31.83 to 34.67 dB
*   (ss -40 C), bench model's supply_dj_ps from 18.61 to 14.37 ps at tt 50 MHz
*   (docs/failures/63). These figures are of the idac before its base went from 56 to 36 segments
*   (a7c6927); on the present idac bench model's supply figure was rerun (docs/runs/model.md).
*   m = 40 and 170 gave 1.6 and 3.0 dB at tt 27 C against 2.5 dB for m = 86
*   (with the regulator of d2c71f1); longer segments
*   (W=4 L=8) lowered PBD to 0.50 V and made ss 125 C worse (22.5 against 19.4 uA/V at 1.6 MHz);
*   a diode branch four times stronger (40 uA) took 2.2 dB off the DAC's current at 1.6 MHz but
*   moved VCTRL by 0.7 to 2.6 mV. MCX moves no DC value (VCTRL at levels 2, 7, 12 within 0.01 mV
*   and the supply current within 0.1 uA at tt, ss and ff at -40 and 125 C) and keeps the tuning
*   path's -3 dB point within 0.02 MHz; it costs up to 4.1 dB of rejection at 6 to 8 MHz, where
*   the rejection is 40 to 56 dB (the DAC's path no longer cancels part of the regulator's), and
*   0.12 dB of the least rejection at ff 125 C (41.25 against 41.13 dB). VCTRL comes within 1 mV
*   2.6 to 3.5 us after BIASEN rises (1.1 to 2.4 us without it), inside the sequencer's bias and
*   soft-start wait (5.4 us at 80 MHz). Runs: build/dev/supply/verify.py, ver_new and ver_fixn.
* Switches: pfet W=0.5 L=0.15 pairs MSO (to IOUT) / MSD (to VDMP). Each T_k drives three inverters
*   made here: X1 (minimum, T -> N), X2 (N -> GD, gate of the dump switch, = T) and X3 (T -> GO, gate of
*   the IOUT switch, = not T); X2 and X3 have weak long PMOS (W=0.42 L=0.5) and strong NMOS (W=0.84),
*   so a gate falls faster than the other rises and the pair makes before it breaks.
* The base current flows through one always-on switch MSB (gate at VSS) so that its drop matches.
* Supply current constant with level: about 144 uA at tt (45.4 uA base, 14 x 6.3 uA of cells,
*   10 uA reference), and the sink's 120 uA from VDDR.
* Table rows (tables/gmid_*.csv from tandemrail/sizing.py: W = 2 um, nf = 1, |VDS| = 0.9 V, VSB = 0;
* id/W interpolated in log between the 25 mV rows; tt, with ss / ff in brackets):
*   MNI: as bias's MN1 (1.25 uA/um), gmid_nfet_01v8.csv L = 2: gm/ID 12.8, VGS 0.700 V.
*   MNS: the same unit and current density as MNI (1.25 uA/um, VGS 0.700 V at tt); its VDS is VDDR.
*   PMOS segments (1.25 uA in W=8, 0.156 uA/um) are L = 4, which the tables do not hold (L = 0.15
*     .. 2). At L = 2, gmid_pfet_01v8.csv gives |VGS| 1.06 V (ss 0.915, ff 1.153) and gm/ID 14.5
*     (ss 11.8, ff 17.8) against a largest 30.7: moderate inversion; at L = 4 the same id/W sits
*     nearer weak inversion, but no table row shows it.
* Junction areas on every transistor: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy
* (nf = 1; parallel copies by m, with mult = m so that mismatch scales with the copies). Wire load
* (architecture rule): cw_<net> = 0.5 fF + 0.3 fF per device terminal (gate, drain, source of each
* transistor copy, each resistor or capacitor terminal) on every inner net and on the driven output.
* Device facts used below (pfet_01v8, this kit): |Vt| is about 0.70 V at L = 0.15 um but 0.9-1.0 V
* at L >= 0.3 um, so PMOS that need headroom stay at L = 0.15 and long PMOS run at |Vgs| near 1.1 V.

.subckt idac VDD VSS NBIAS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 IOUT VDMP
* PMOS bias: NBIAS unit copy (10 uA) into a diode of 8 segments
XMNI ZI NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMNIC PBD NBIAS ZI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XMPD PBD PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
* MOS capacitor from the rail to the mirror gate (supply rejection)
XMCX VDD PBD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=86 mult=86
* always-on base: 36 segments (45 uA) through an always-on switch
XMPB CSB PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=36 mult=36
XMSB IOUT VSS CSB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* cell 0: one narrow segment (0.38 uA), steered to IOUT when T0 = 1, to VDMP (dump) when T0 = 0
XMI1P0 N0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N0 N0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P0 GD0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N0 GD0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P0 GO0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N0 GO0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC0 CS0 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO0 IOUT GO0 CS0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD0 VDMP GD0 CS0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 1: one narrow segment (0.38 uA), steered to IOUT when T1 = 1, to VDMP (dump) when T1 = 0
XMI1P1 N1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N1 N1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P1 GD1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N1 GD1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P1 GO1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N1 GO1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1 CS1 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO1 IOUT GO1 CS1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD1 VDMP GD1 CS1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 2: one narrow segment (0.38 uA), steered to IOUT when T2 = 1, to VDMP (dump) when T2 = 0
XMI1P2 N2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N2 N2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P2 GD2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N2 GD2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P2 GO2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N2 GO2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2 CS2 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO2 IOUT GO2 CS2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD2 VDMP GD2 CS2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 3: one narrow segment (0.38 uA), steered to IOUT when T3 = 1, to VDMP (dump) when T3 = 0
XMI1P3 N3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N3 N3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P3 GD3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N3 GD3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P3 GO3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N3 GO3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC3 CS3 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO3 IOUT GO3 CS3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD3 VDMP GD3 CS3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 4: one narrow segment (0.38 uA), steered to IOUT when T4 = 1, to VDMP (dump) when T4 = 0
XMI1P4 N4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N4 N4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P4 GD4 N4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N4 GD4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P4 GO4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N4 GO4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC4 CS4 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO4 IOUT GO4 CS4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD4 VDMP GD4 CS4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 5: one narrow segment (0.38 uA), steered to IOUT when T5 = 1, to VDMP (dump) when T5 = 0
XMI1P5 N5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N5 N5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P5 GD5 N5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N5 GD5 N5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P5 GO5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N5 GO5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC5 CS5 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO5 IOUT GO5 CS5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD5 VDMP GD5 CS5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 6: one narrow segment (0.38 uA), steered to IOUT when T6 = 1, to VDMP (dump) when T6 = 0
XMI1P6 N6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N6 N6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P6 GD6 N6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N6 GD6 N6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P6 GO6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N6 GO6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC6 CS6 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO6 IOUT GO6 CS6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD6 VDMP GD6 CS6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 7: one narrow segment (0.38 uA), steered to IOUT when T7 = 1, to VDMP (dump) when T7 = 0
XMI1P7 N7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N7 N7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P7 GD7 N7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N7 GD7 N7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P7 GO7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N7 GO7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC7 CS7 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO7 IOUT GO7 CS7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD7 VDMP GD7 CS7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 8: one narrow segment (0.38 uA), steered to IOUT when T8 = 1, to VDMP (dump) when T8 = 0
XMI1P8 N8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N8 N8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P8 GD8 N8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N8 GD8 N8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P8 GO8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N8 GO8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC8 CS8 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO8 IOUT GO8 CS8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD8 VDMP GD8 CS8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 9: one narrow segment (0.38 uA), steered to IOUT when T9 = 1, to VDMP (dump) when T9 = 0
XMI1P9 N9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N9 N9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P9 GD9 N9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N9 GD9 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P9 GO9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N9 GO9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC9 CS9 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO9 IOUT GO9 CS9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD9 VDMP GD9 CS9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 10: one narrow segment (0.38 uA), steered to IOUT when T10 = 1, to VDMP (dump) when T10 = 0
XMI1P10 N10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N10 N10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P10 GD10 N10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N10 GD10 N10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P10 GO10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N10 GO10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC10 CS10 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO10 IOUT GO10 CS10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD10 VDMP GD10 CS10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 11: one narrow segment (0.38 uA), steered to IOUT when T11 = 1, to VDMP (dump) when T11 = 0
XMI1P11 N11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N11 N11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P11 GD11 N11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N11 GD11 N11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P11 GO11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N11 GO11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC11 CS11 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO11 IOUT GO11 CS11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD11 VDMP GD11 CS11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 12: one narrow segment (0.38 uA), steered to IOUT when T12 = 1, to VDMP (dump) when T12 = 0
XMI1P12 N12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N12 N12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P12 GD12 N12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N12 GD12 N12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P12 GO12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N12 GO12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC12 CS12 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO12 IOUT GO12 CS12 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD12 VDMP GD12 CS12 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 13: one narrow segment (0.38 uA), steered to IOUT when T13 = 1, to VDMP (dump) when T13 = 0
XMI1P13 N13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N13 N13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P13 GD13 N13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N13 GD13 N13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P13 GO13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N13 GO13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC13 CS13 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO13 IOUT GO13 CS13 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD13 VDMP GD13 CS13 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dump sink: NBIAS copies from VDMP to VSS, more than the 14 cells can dump
XMNS VDMP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net and driven output
cw_CS0 CS0 VSS 2.9f
cw_CS1 CS1 VSS 2.9f
cw_CS10 CS10 VSS 2.9f
cw_CS11 CS11 VSS 2.9f
cw_CS12 CS12 VSS 2.9f
cw_CS13 CS13 VSS 2.9f
cw_CS2 CS2 VSS 2.9f
cw_CS3 CS3 VSS 2.9f
cw_CS4 CS4 VSS 2.9f
cw_CS5 CS5 VSS 2.9f
cw_CS6 CS6 VSS 2.9f
cw_CS7 CS7 VSS 2.9f
cw_CS8 CS8 VSS 2.9f
cw_CS9 CS9 VSS 2.9f
cw_CSB CSB VSS 8.3f
cw_GD0 GD0 VSS 1.4f
cw_GD1 GD1 VSS 1.4f
cw_GD10 GD10 VSS 1.4f
cw_GD11 GD11 VSS 1.4f
cw_GD12 GD12 VSS 1.4f
cw_GD13 GD13 VSS 1.4f
cw_GD2 GD2 VSS 1.4f
cw_GD3 GD3 VSS 1.4f
cw_GD4 GD4 VSS 1.4f
cw_GD5 GD5 VSS 1.4f
cw_GD6 GD6 VSS 1.4f
cw_GD7 GD7 VSS 1.4f
cw_GD8 GD8 VSS 1.4f
cw_GD9 GD9 VSS 1.4f
cw_GO0 GO0 VSS 1.4f
cw_GO1 GO1 VSS 1.4f
cw_GO10 GO10 VSS 1.4f
cw_GO11 GO11 VSS 1.4f
cw_GO12 GO12 VSS 1.4f
cw_GO13 GO13 VSS 1.4f
cw_GO2 GO2 VSS 1.4f
cw_GO3 GO3 VSS 1.4f
cw_GO4 GO4 VSS 1.4f
cw_GO5 GO5 VSS 1.4f
cw_GO6 GO6 VSS 1.4f
cw_GO7 GO7 VSS 1.4f
cw_GO8 GO8 VSS 1.4f
cw_GO9 GO9 VSS 1.4f
cw_N0 N0 VSS 1.7f
cw_N1 N1 VSS 1.7f
cw_N10 N10 VSS 1.7f
cw_N11 N11 VSS 1.7f
cw_N12 N12 VSS 1.7f
cw_N13 N13 VSS 1.7f
cw_N2 N2 VSS 1.7f
cw_N3 N3 VSS 1.7f
cw_N4 N4 VSS 1.7f
cw_N5 N5 VSS 1.7f
cw_N6 N6 VSS 1.7f
cw_N7 N7 VSS 1.7f
cw_N8 N8 VSS 1.7f
cw_N9 N9 VSS 1.7f
cw_PBD PBD VSS 67.7f
cw_ZI ZI VSS 5.9f
cw_IOUT IOUT VSS 36.8f
cw_VDMP VDMP VSS 11.9f
.ends idac
