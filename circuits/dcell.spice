* dcell: pseudo-differential delay stage of the multiplexed ring, on VDDR.
* Topology: two main CMOS inverters, INP -> OUTN and INN -> OUTP, and a cross-coupled inverter pair
* between OUTP and OUTN that forces the two halves into antiphase (docs/architecture.md, Polarities:
* each half inverts, the cell is differentially non-inverting). Multiplexed ring and delay cell as in
* "Clock Multiplication Techniques Using Digital MDLLs", Section IV-D, Fig. 11.
* Sizes come from block-development sweeps of the whole ring core (benches/blocks/ring.py, a script
* since removed now that bench osc measures every band in the whole mdll; tt 27 C unless a corner
* is named). Device rows cited from tables/ (tandemrail/sizing.py: tt, 27 C,
* W = 2 um, VDS = 0.9 V): gmid_pfet_01v8.csv L = 0.15, |VGS| = 0.95 V: 14.3 uA/um, vth 0.66 V
* (|VGS| = 1.35 V: 66.6 uA/um; L = 0.3 at 0.95 V: 0.91 uA/um, vth 0.91 V); gmid_nfet_01v8_lvt.csv
* L = 0.15, VGS = 0.95 V: 108 uA/um; gmid_nfet_01v8.csv L = 0.15, VGS = 0.95 V: 58 uA/um;
* delay_inv.csv nfet_01v8_lvt L = 0.15 wp_wn = 3: tpd 349 ps at 1.0 V, 116 ps at 1.4 V.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device (W total, um).
* Every device has nf = 1: a wide PMOS is written as parallel 1 um fingers (names _1.._k), so each
* finger is binned at its own width whatever the simulator's nf convention (with nf > 1 and no
* ngbehavior=hsa, ngspice 45 bins by the total width and evaluates at the finger width: fatal Vsat
* at ff). A fingered device counts as one device in the wire-load rule.
*
* Main inverters: NMOS nfet_01v8_lvt W=6 L=0.18: lvt for speed (the standard nfet gives about half the
*   lvt current a um at VGS = 0.95 V, tables above). L = 0.18, one step above minimum for flicker
*   noise: in the ring bench at tt (swept with a 1.5 um bank unit; the fastest band moves under
*   0.5 % with the final 1.8 um) the fastest band at VDDR = 1.35 V runs at 1263 / 1174 / 1035 MHz
*   for L = 0.15 / 0.18 / 0.25 um, so 0.18 keeps 17 % above the 1000 MHz target and 0.25 keeps 3 %.
*   PMOS pfet_01v8 W=14 L=0.15 as 14 parallel 1 um fingers: the PMOS limits the ring at low VDDR
*   (14.3 uA/um at |VGS| = 0.95 V against 108 uA/um for the lvt NMOS, tables above; its vth of
*   0.66 V at L = 0.15 rises to 0.91 V at L = 0.3), so it stays at minimum length; a sweep of finger
*   widths gave the most current a um at 1 um (16.2 uA/um at |VGS| = |VDS| = 0.95 V, 13.6 at 4 um).
*   W = 12 / 16 / 20 changed the fastest band by under 1.5 %; N:P = 6:14 came
*   out fastest of the ratios swept (4:16 1070 MHz, 5:12 1104 MHz, 6:14 1153 MHz before the mux
*   was resized).
* Cross-coupled pair: NMOS nfet_01v8 W=0.8 L=0.15, PMOS W=4 L=0.15 (4 fingers): about 0.3 of the
*   main PMOS and 0.1 of the main NMOS, so a main inverter always overrides it. Swept with a start in which
*   both halves run in phase: with this pair the halves are in antiphase within 2 to 3 cycles at
*   0.95 V and 1.35 V; with half of it (0.42 / 2) the ring is 4 % faster but takes 4 to 5 cycles
*   and the slowest band at 0.95 V settles 0.003 cycle off antiphase; an earlier pair with an lvt
*   NMOS as strong as the main one latched the ring at 0.95 V.
* Wire load (architecture rule): OUTP/OUTN carry 6 terminals here plus 7 of the fan-out
*   (next stage's 2 gates, the bank's 4 plates, the tap's 1 gate): 0.5 + 0.3 * 13 fF each.
* Parallel 1 um PMOS fingers are one instance with m = N (mult = N for mismatch): the same model
* bin as a single finger, evaluated once (ngspice picks a wrong bin for nf > 1 without ngbehavior=hsa).
.subckt dcell VDDR VSS INP INN OUTP OUTN
XMN1 OUTN INP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 OUTN INP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14
XMN2 OUTP INN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 OUTP INN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14
XMN3 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP3 OUTN OUTP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMN4 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP4 OUTP OUTN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
Ccw_OUTP OUTP VSS 4.4f
Ccw_OUTN OUTN VSS 4.4f
.ends dcell
