* mux: reference/feedback multiplexer, the first stage of the ring, on VDDR.
* Topology: per output and per path one CMOS inverter (the data stage) and one transmission gate
*   from its output to the multiplexer output, and a cross-coupled inverter pair between OUTP and
*   OUTN as in dcell. SEL = 1: OUTN = not REFP, OUTP = not REFN. SEL = 0: OUTN = not FBP,
*   OUTP = not FBN (docs/architecture.md, Polarities). The REF and FB paths are the same devices in
*   the same order (inverter, then gate), so they load REFP/REFN and FBP/FBN alike and, when
*   selected, drive the output alike ("Clock Multiplication Techniques Using Digital MDLLs",
*   Section IV-D: the reference path matched to the ring's).
* Why a transmission gate after the inverter, not a clocked (tristate) inverter: between the SEL
*   and SELB edges the tristate form left the output floating against a stale inner node, which
*   moved the injected edge 7 ps early (docs/failures/20). Here each path's inverter always drives
*   its own node, so when a gate opens it joins two driven nodes at the same
*   level: the output never floats and no inner node holds a stale level. The SEL/SELB edges couple
*   into each output through one NMOS and one PMOS gate each way (SEL: the REF gate's NMOS and the
*   FB gate's PMOS; SELB: the others), equal widths, so their kicks cancel but for the SEL-to-SELB
*   skew (34-79 ps; both lines switched 0.14-0.29 T before the edge and back 0.22-0.37 T after it,
*   circuits/sel.spice). Every path must be switched before the ring's next edge reaches the
*   multiplexer at +T/2: REFP is still high there, and a reference gate still on holds the output
*   against FBP (docs/failures/87).
*   SEL/SELB swing 0 to 1.8 V (from sel on VDD): the NMOS of a gate sees 1.8 V, the PMOS 0 V, so an
*   open gate conducts over the whole 0..VDDR swing and a shut one is off with margin.
* Sizes (block-development runs of the xro development deck tandemrail/refpath.py, run folder
*   build/dev/refpath/runs/; tt unless a corner is named). Device rows cited from tables/
*   (tandemrail/sizing.py: tt, 27 C, W = 2 um, VDS = 0.9 V): gmid_pfet_01v8.csv L = 0.15,
*   |VGS| = 0.95 V: 14.3 uA/um; gmid_nfet_01v8_lvt.csv L = 0.15, VGS = 0.95 V: 108 uA/um;
*   gmid_nfet_01v8.csv L = 0.15, VGS = 1.8 V: 440 uA/um (a gate's NMOS at full gate drive).
* Data inverters: NMOS nfet_01v8_lvt W=6 L=0.18 (as dcell's), PMOS W=16 L=0.15 as 16 parallel
*   1 um fingers: the same gates as the previous tristate form, so the mux loads d4 (FB) and the
*   reference copy stage (REF) as before, about as a dcell loads its driver.
* Gates: NMOS nfet_01v8 W=4 L=0.15, PMOS W=4 L=0.15 (4 fingers), equal widths for the select
*   coupling above. Not swept: with these sizes the ring runs 13 % faster than with the tristate
*   form (720.2 against 635.0 MHz, tt 27 C, VDDR 1.17 V, band 3, refpath runs base2 and v6), so
*   the range rows gain; a sweep of the gate widths is still to do.
* Cross-coupled pair: NMOS nfet_01v8 W=0.42 L=0.15, PMOS W=2 L=0.15, half of dcell's (kept from the
*   tristate form, where the full pair slowed the mux by 2 % on the ring); the dcells hold the
*   halves in antiphase.
* Tap on OUTP and OUTN: sel's select-window level shifter (its WTAP/WTAPB, one nfet_01v8_lvt
*   W=2.0 L=0.15 gate a side, as every ring node's tap: d1 feeds sel's clock tap, d2 div8, d3
*   outbuf, d4 the detector). These outputs carried a dummy gate of that size until sel took them
*   as its window tap (docs/failures/87), so their load is unchanged.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device (W total, um).
* Every device has nf = 1; parallel 1 um PMOS fingers are one instance with m = N (mult = N for
*   mismatch): the same model bin as a single finger (ngspice picks a wrong bin for nf > 1 without
*   ngbehavior=hsa, docs/failures/03).
* Wire load (0.5 fF + 0.3 fF a terminal): OUTP/OUTN carry 8 terminals here (the four gate
*   devices' drains, the pair's two drains and two gates) plus 7 of the fan-out (d1's 2 gates,
*   sel's window tap gate, the bank's 4 plates): 5.0 fF; each inverter node has 4: 1.7 fF.
* SEL/SELB load (for sel): each line drives two NMOS (4 um) and two PMOS (4 um) gates: 16 um of
*   gate a line, against 38 um in the tristate form.
.subckt mux VDDR VSS FBP FBN REFP REFN SEL SELB OUTP OUTN
* FB path to OUTN: inverter FBP -> fin, gate fin -> OUTN, open with SEL = 0
XMPFn fin FBP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNFn fin FBP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNFSn OUTN SELB fin VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFSn OUTN SEL fin VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* REF path to OUTN: inverter REFP -> rin, gate rin -> OUTN, open with SEL = 1
XMPRn rin REFP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNRn rin REFP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNRSn OUTN SEL rin VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPRSn OUTN SELB rin VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* FB path to OUTP
XMPFp fip FBN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNFp fip FBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNFSp OUTP SELB fip VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFSp OUTP SEL fip VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* REF path to OUTP
XMPRp rip REFN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMNRp rip REFN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNRSp OUTP SEL rip VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPRSp OUTP SELB rip VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* cross-coupled pair
XMNXN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPXN OUTN OUTP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMNXP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPXP OUTP OUTN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Ccw_OUTP OUTP VSS 5f
Ccw_OUTN OUTN VSS 5f
Ccw_fin fin VSS 1.7f
Ccw_rin rin VSS 1.7f
Ccw_fip fip VSS 1.7f
Ccw_rip rip VSS 1.7f
.ends mux
