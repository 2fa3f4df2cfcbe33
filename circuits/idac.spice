* idac: 14-cell thermometer-coded current DAC (levels 0..14) on a constant-gm base current.
* Ports: VDD VSS NBIAS T0..T13 IOUT. IOUT sources current into lpf. T_k at 1.8 V (kit cells):
*   T_k = 1 steers cell k to IOUT, T_k = 0 to DMP, the dump, a node of this block that the dump
*   regulator holds at IOUT's voltage: every cell always conducts, IOUT does not glitch, and a
*   cell's common source CS moves little when the cell changes side (a dump at VSS made the mean
*   current follow the modulator's activity, docs/failures/08; a dump on VDDR let the modulator
*   reach the ring past the post filter, docs/failures/80).
* Current: every source is one PMOS segment, pfet W=8 L=4 (1.26 uA at tt 27 C), mirrored from the
*   diode MPD (8 segments) fed by MNI (NBIAS unit copy, 10 uA, cascoded by MNIC lvt so that its Vds
*   does not follow VDD). Base MPB 36 segments (45.4 uA), each cell 5 (6.31 uA): matched by
*   construction. L = 4 halves the output conductance of L = 2 and gives 32 um2 a segment. lpf's
*   step a level is (1 + RA/RB) n Ut ln(1 + cell / current); 36 base segments, not 56, widen the
*   span so that bench osc's bands overlap at ss -40 C (docs/failures/50). The segments (|Vgs| near
*   1.1 V, Vdsat under 0.15 V) stay saturated at the highest IOUT (1.34 V, ss 1.71 V -40 C).
* MCX: pfet MOS capacitor W=10 L=5 m=86 (about 36 pF) from VDD to PBD: holds the mirror gate to the
*   rail above MPD's corner near 0.5 MHz, so that the segments' gm does not turn the rail's ripple
*   into IOUT (docs/failures/63). MNB: nfet MOS capacitor W=4 L=2 m=32 on NBIAS, the load that the
*   removed dump sink's gates gave the bias's output (without it IOUT/VDD is 1.8 % higher at 1 MHz).
* Switches: pfet W=0.5 L=0.15 pairs MSO (to IOUT) / MSD (to DMP). Each T_k drives inverters X1 (T ->
*   N), X2 (N -> GD, the dump switch's gate) and X3 (T -> GO, the IOUT switch's gate) made here; X2
*   and X3 have weak long PMOS (W=0.42 L=0.5) and strong NMOS (W=0.84), so a gate falls faster than
*   the other rises and the pair makes before it breaks. The base passes the always-on MSB.
* Dump regulator: NMOS pair MD1 (gate DMP) / MD2 (gate IOUT), nfet W=4 L=1 m=2 (0.63 uA/um:
*   gmid_nfet_01v8.csv L = 1, gm/ID 18.2 of a largest 28.5), tail MDT 2 NBIAS units (10 uA); PMOS
*   diodes MDP1 / MDP2 (pfet W=8 L=0.25) mirrored 1:4 by MDP3 into DX and by MDP4 into MDN5 / MDN6
*   (nfet W=2 L=1 m=4) out of DX; the diode MDX (nfet W=1 L=0.5) at DX mirrors 1:10 into the shunt
*   MDS, which sinks the dumped current from DMP. DX is a diode node, so the loop's one slow pole is
*   DMP's, set by MDC (nfet MOS capacitor W=10 L=5 m=64, 3200 um2). MDO (4 segments into DX) centres
*   the error: with DMP at IOUT, MDS sinks 10 x 4 segments, the dump at level 7 (MDB's 5 and seven
*   cells of 5); MDB (5 segments into DMP) keeps MDS and MDX conducting at level 14, when no cell is
*   dumped. The DC error is the dump current's distance from that centre over the loop's
*   transconductance (DMP's impedance 240 to 580 ohm): 1:4 mirrors rather than 1:2 halve it for
*   20 uA; L = 0.25 keeps MD1 saturated at ss 1.71 V -40 C, level 14 (Vds 0.14 V; L = 0.35 leaves
*   0.07 V, and at L = 0.15 the mirrors' drain-voltage error moved DMP by -65 mV at ff 125 C); with
*   64 capacitor units |Z(DMP)| peaks at 1.03 times its DC value (46 units: 1.21 at ff -40 C).
* Figures (schematic). Development decks of build/dev/dump (bias, idac, lpf, ldo and the ring's
*   equivalent on VDDR; tt 27 C and tt, ss 1.71 V, ff 1.89 V at -40 and 125 C; docs/failures/80):
* dcb.py: VCTRL at levels 2 / 7 / 12 tt 27 C 1.1072 / 1.1485 / 1.1773 V; tt -40 C 1.1949 / 1.2284 /
*   1.2517; tt 125 C 0.9915 / 1.0443 / 1.0813; ss -40 C 1.2724 / 1.3061 / 1.3294; ss 125 C 1.0631 /
*   1.1164 / 1.1536; ff -40 C 1.1171 / 1.1505 / 1.1738; ff 125 C 0.9217 / 0.9739 / 1.0106 (span over
*   2..12 56.7 to 90.5 mV). DMP - IOUT +11.1 to +17.2 mV at level 0, -11.6 to -18.2 mV at 14,
*   within 12.2 mV over 2..12 (8 mismatch samples at tt 27 C, mm.py: -3.1 to +9.0 mV at level 7).
*   Current from VDD at level 7: 210 uA at tt 27 C (base 45, cells 88, reference 10, dump
*   regulator 66), 145 to 327 uA at the seven points.
* csstep.py, toggle.py: CS's step at a change of side within 9.2 mV over levels 2..12; cell 12
*   toggled at 12.5 MHz (tt 27 C) gives IOUT 0.87 fC a period less than its current's 253 fC a half
*   period (cell 6: 0.74 fC).
* acpath.py: a level's path to VDDR at 12.5 / 25 MHz (.ac, level 7, against DC) is IOUT's own
*   through lpf and the regulator: -39.7 / -65.2 dB at tt 27 C, -31.0 / -55.2 dB (ff -40 C) to -50.1
*   / -76.4 dB (ss 125 C).
* psr.py: IOUT/VDD (IOUT held, tt 27 C) 6.75 / 6.99 / 19.8 / 93.5 uA/V at 1 / 1.6 / 10 / 50 MHz
*   (above 1 MHz MD2's gate-drain capacitance to DD2, which follows VDD). The tuning path's least
*   rejection of VCTRL, 0.1 to 50 MHz, 40.66 to 44.59 dB.
* opcheck.py: bench osc's start operating point converges at the seven points. startup.py: VCTRL
*   within 1 mV 2.5 to 3.7 us after BIASEN rises (tt 27 C, ss and ff -40 C; the sequencer: 5.4 us).
* One cell in the loop's tuning path: 6.24 to 6.67 uA at the six sign-off points (docs/runs/model.md
*   run 17, blocks of 3fb847b; its transfer to VDDR: circuits/lpf.spice). Bench osc at ss 1.71 V
*   -40 C (`signoff sim signoff/mdll.toml osc --corner ss --at temp=-40`, build/dev/dump/osc_ss_m40):
*   f_low_mhz 261.63, f_high_mhz 845.73, overlap_min_pct 56.97.
* Junction areas ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy (nf = 1, mult = m); wire load
*   0.5 fF + 0.3 fF per device terminal on every inner net and on IOUT.

.subckt idac VDD VSS NBIAS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 IOUT
* PMOS bias: NBIAS unit copy (10 uA) into a diode of 8 segments
XMNI ZI NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMNIC PBD NBIAS ZI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XMPD PBD PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
* MOS capacitor from the rail to the mirror gate (supply rejection)
XMCX VDD PBD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=86 mult=86
* always-on base: 36 segments (45 uA) through an always-on switch
XMPB CSB PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=36 mult=36
XMSB IOUT VSS CSB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* cell 0: five segments (6.3 uA at tt 27 C), to IOUT when T0 = 1, to DMP (the dump) when 0
XMI1P0 N0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N0 N0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P0 GD0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N0 GD0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P0 GO0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N0 GO0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC0 CS0 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO0 IOUT GO0 CS0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD0 DMP GD0 CS0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 1: five segments (6.3 uA at tt 27 C), to IOUT when T1 = 1, to DMP (the dump) when 0
XMI1P1 N1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N1 N1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P1 GD1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N1 GD1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P1 GO1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N1 GO1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1 CS1 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO1 IOUT GO1 CS1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD1 DMP GD1 CS1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 2: five segments (6.3 uA at tt 27 C), to IOUT when T2 = 1, to DMP (the dump) when 0
XMI1P2 N2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N2 N2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P2 GD2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N2 GD2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P2 GO2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N2 GO2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2 CS2 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO2 IOUT GO2 CS2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD2 DMP GD2 CS2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 3: five segments (6.3 uA at tt 27 C), to IOUT when T3 = 1, to DMP (the dump) when 0
XMI1P3 N3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N3 N3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P3 GD3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N3 GD3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P3 GO3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N3 GO3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC3 CS3 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO3 IOUT GO3 CS3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD3 DMP GD3 CS3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 4: five segments (6.3 uA at tt 27 C), to IOUT when T4 = 1, to DMP (the dump) when 0
XMI1P4 N4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N4 N4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P4 GD4 N4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N4 GD4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P4 GO4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N4 GO4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC4 CS4 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO4 IOUT GO4 CS4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD4 DMP GD4 CS4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 5: five segments (6.3 uA at tt 27 C), to IOUT when T5 = 1, to DMP (the dump) when 0
XMI1P5 N5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N5 N5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P5 GD5 N5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N5 GD5 N5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P5 GO5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N5 GO5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC5 CS5 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO5 IOUT GO5 CS5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD5 DMP GD5 CS5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 6: five segments (6.3 uA at tt 27 C), to IOUT when T6 = 1, to DMP (the dump) when 0
XMI1P6 N6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N6 N6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P6 GD6 N6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N6 GD6 N6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P6 GO6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N6 GO6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC6 CS6 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO6 IOUT GO6 CS6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD6 DMP GD6 CS6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 7: five segments (6.3 uA at tt 27 C), to IOUT when T7 = 1, to DMP (the dump) when 0
XMI1P7 N7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N7 N7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P7 GD7 N7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N7 GD7 N7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P7 GO7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N7 GO7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC7 CS7 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO7 IOUT GO7 CS7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD7 DMP GD7 CS7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 8: five segments (6.3 uA at tt 27 C), to IOUT when T8 = 1, to DMP (the dump) when 0
XMI1P8 N8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N8 N8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P8 GD8 N8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N8 GD8 N8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P8 GO8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N8 GO8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC8 CS8 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO8 IOUT GO8 CS8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD8 DMP GD8 CS8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 9: five segments (6.3 uA at tt 27 C), to IOUT when T9 = 1, to DMP (the dump) when 0
XMI1P9 N9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N9 N9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P9 GD9 N9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N9 GD9 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P9 GO9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N9 GO9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC9 CS9 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO9 IOUT GO9 CS9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD9 DMP GD9 CS9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 10: five segments (6.3 uA at tt 27 C), to IOUT when T10 = 1, to DMP (the dump) when 0
XMI1P10 N10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N10 N10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P10 GD10 N10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N10 GD10 N10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P10 GO10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N10 GO10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC10 CS10 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO10 IOUT GO10 CS10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD10 DMP GD10 CS10 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 11: five segments (6.3 uA at tt 27 C), to IOUT when T11 = 1, to DMP (the dump) when 0
XMI1P11 N11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N11 N11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P11 GD11 N11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N11 GD11 N11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P11 GO11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N11 GO11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC11 CS11 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO11 IOUT GO11 CS11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD11 DMP GD11 CS11 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 12: five segments (6.3 uA at tt 27 C), to IOUT when T12 = 1, to DMP (the dump) when 0
XMI1P12 N12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N12 N12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P12 GD12 N12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N12 GD12 N12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P12 GO12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N12 GO12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC12 CS12 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO12 IOUT GO12 CS12 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD12 DMP GD12 CS12 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cell 13: five segments (6.3 uA at tt 27 C), to IOUT when T13 = 1, to DMP (the dump) when 0
XMI1P13 N13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N13 N13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P13 GD13 N13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N13 GD13 N13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3P13 GO13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N13 GO13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC13 CS13 PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMSO13 IOUT GO13 CS13 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD13 DMP GD13 CS13 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dump regulator: holds DMP at IOUT's voltage (OTA MD1/MD2 into the shunt mirror MDX/MDS)
XMDB DMP PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMDO DX PBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XMDT DTS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMD1 DD1 DMP DTS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMD2 DD2 IOUT DTS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMDP1 DD1 DD1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDP2 DD2 DD2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDP3 DX DD1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XMDP4 DY DD2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XMDN5 DY DY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMDN6 DX DY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMDX DX DX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDS DMP DX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
* MOS capacitor on the dump node (the regulator's dominant pole)
XMDC VSS DMP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64 mult=64
* MOS capacitor on NBIAS (the bias output's load)
XMNB VSS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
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
cw_DD1 DD1 VSS 2.9f
cw_DD2 DD2 VSS 2.9f
cw_DMP DMP VSS 29.0f
cw_DTS DTS VSS 2.3f
cw_DX DX VSS 7.7f
cw_DY DY VSS 5.3f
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
cw_PBD PBD VSS 70.4f
cw_ZI ZI VSS 5.9f
cw_IOUT IOUT VSS 37.4f
.ends idac
