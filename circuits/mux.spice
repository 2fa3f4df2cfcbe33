* mux: reference/feedback multiplexer, the first stage of the ring, on VDDR.
* Topology: per output two tristate (clocked) inverters, data device at the rail and select device
*   at the output (a disabled path's data edges then reach the output only through the select
*   device's overlap), and a cross-coupled inverter pair between OUTP and OUTN as in dcell.
*   SEL = 1: OUTN = not REFP, OUTP = not REFN. SEL = 0: OUTN = not FBP, OUTP = not FBN
*   (docs/architecture.md, Polarities). The REF and FB paths are the same devices in the same
*   stack order, so they are matched in delay and input load ("Clock Multiplication Techniques Using
*   Digital MDLLs", Section IV-D: the reference path matched to the ring's).
*   SEL/SELB swing 0 to 1.8 V (from sel on VDD): a PMOS select gate at 1.8 V is off with margin above
*   VDDR, an NMOS select gate at 1.8 V has more overdrive than the data device.
* Sizes come from block-development sweeps of the whole ring core (benches/blocks/ring.py, tt 27 C
* unless a corner is named). Device rows cited from tables/ (tandemrail/sizing.py: tt, 27 C,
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
* Data devices: NMOS nfet_01v8_lvt W=6 L=0.18 (as dcell's), PMOS W=16 L=0.15 in 1 um fingers (dcell's 14
*   plus two, for the series select device), so the mux loads d4 (FB) and refbuf (REF) about as a
*   dcell loads its driver.
* Select devices: PMOS W=16 L=0.15 in 1 um fingers (the pull-up is two PMOS in series), NMOS nfet_01v8
*   W=3 L=0.15 (its gate at 1.8 V gives it about three times the data device's overdrive). Wider
*   select devices add their drains to the output: in the ring bench (tt, fastest band, 1.35 V)
*   data 24/8 with select 28/6 ran 3 % faster for 12 % more current, and select 24 with data 8
*   ran slower than select 10. The mux stage stays slower than a dcell (about 130 ps against
*   65 ps at 1.35 V, tt): the ring bench prints every stage's delay.
* Cross-coupled pair: NMOS nfet_01v8 W=0.42 L=0.15, PMOS W=2 L=0.15, half of dcell's: against a stacked pull-up
*   the full pair slowed the mux (2 % on the ring); the dcells hold the halves in antiphase.
* SEL/SELB load (for sel): SEL drives the FB path's PMOS select gates (2 x 16 um) and the REF
*   path's NMOS select gates (2 x 3 um), SELB the other two pairs: about 38 um of gate a line.
* Dummy tap load on OUTP and OUTN: the mux output is the only ring node with no tap (d1 feeds sel,
*   d2 div8, d3 outbuf, d4 the detector), so each output carries one dummy gate equal to a tap's
*   input device: the taps are DCVS level shifters whose input is one NMOS gate a pin (nfet_01v8_lvt W=2.0 L=0.15 in the
*   sel/div8 development cuts), so the dummy is that device with drain, source and body on VSS
*   (about 4 fF; the real tap adds its drain's Miller charge, which the dummy lacks).
* Wire load: OUTP/OUTN carry 9 terminals here plus 6 of the fan-out (d1's 2 gates, the bank's 4
*   plates): 0.5 + 0.3 * 15 fF; each inner stack node has 2 terminals: 1.1 fF.
* Parallel 1 um PMOS fingers are one instance with m = N (mult = N for mismatch): the same model
* bin as a single finger, evaluated once (ngspice picks a wrong bin for nf > 1 without ngbehavior=hsa).
.subckt mux VDDR VSS FBP FBN REFP REFN SEL SELB OUTP OUTN
* OUTN from FBP (SEL = 0: PMOS select gate SEL low, NMOS select gate SELB high)
XMPFn pfn FBP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMPFSn OUTN SEL pfn VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNFSn OUTN SELB nfn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNFn nfn FBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* OUTN from REFP (SEL = 1)
XMPRn prn REFP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMPRSn OUTN SELB prn VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNRSn OUTN SEL nrn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNRn nrn REFP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* OUTP from FBN (SEL = 0: PMOS select gate SEL low, NMOS select gate SELB high)
XMPFp pfp FBN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMPFSp OUTP SEL pfp VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNFSp OUTP SELB nfp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNFp nfp FBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* OUTP from REFN (SEL = 1)
XMPRp prp REFN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMPRSp OUTP SELB prp VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNRSp OUTP SEL nrp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNRp nrp REFN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cross-coupled pair
XMNXN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPXN OUTN OUTP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMNXP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPXP OUTP OUTN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* dummy tap loads (gates only; sources and drains on the rails)
XMNDP VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDN VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccw_OUTP OUTP VSS 5f
Ccw_OUTN OUTN VSS 5f
Ccw_pfn pfn VSS 1.1f
Ccw_nfn nfn VSS 1.1f
Ccw_prn prn VSS 1.1f
Ccw_nrn nrn VSS 1.1f
Ccw_pfp pfp VSS 1.1f
Ccw_nfp nfp VSS 1.1f
Ccw_prp prp VSS 1.1f
Ccw_nrp nrp VSS 1.1f
.ends mux
