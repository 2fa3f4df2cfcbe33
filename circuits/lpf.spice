* lpf: current-to-voltage load and second-order RC post filter of the current DAC
* ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-C: DAC, delta-sigma and post
* filter). Ports: VDD VSS IIN VCTRL (VDD unused, kept for the port order).
* Topology: the DAC current IIN flows into a Vgs multiplier: MR (nfet_01v8_lvt, the ring's NMOS
*   type, drain on IIN, source on VSS) with its gate NG on the divider RA (IIN to NG) / RB (NG to
*   VSS), so that V(IIN) = (1 + RA / RB) x VGS(MR) plus RA times the divider's small current.
*   CA (MIM) across RA makes the divider follow IIN at high frequency as well, so the multiplier's
*   own loop has a single pole (C1 at IIN). C1 on IIN is the filter's first pole; R2 from IIN to
*   VCTRL and C2 on VCTRL the second. VCTRL drives only gates and the ldo's high-value RC, so no DC
*   current flows in R2 and VCTRL(DC) = V(IIN): it rises with the DAC level.
* Why a Vgs multiplier and not a resistor: the ring's speed at a given VDDR moves with the devices'
*   thresholds and with temperature. Ring runs (ring core on an ideal VDDR, build/dev/tuning/
*   sweep1_*.txt) put the VDDR that gives band 0 800 MHz and band 15 350 MHz at tt -40 C 1.239 /
*   1.267 V, tt 125 C 1.094 / 1.101 V, ss -40 C 1.330 / 1.397 V, ss 125 C 1.201 / 1.252 V, ff -40 C
*   1.158 / 1.158 V, ff 125 C 0.998 / 0.970 V: the ring needs a supply that falls about 0.9 mV/K
*   and sits about 0.1 V higher at ss and lower at ff; a resistor on the constant-gm current moves
*   the other way (docs/failures/15). Of the loads compared by their DC VCTRL at the six points
*   against that need (scratch decks build/dev/tuning/cand/: one or two stacked diodes, a diode
*   plus a resistor, this multiplier), two VGS of an nfet_01v8_lvt at about 1 uA/um tracked best
*   (largest error about 60 mV, at ss 125 C); a PMOS diode falls too fast with temperature (about
*   -1.6 mV/K), a resistor's IR adds the constant-gm current's rise, and a stacked pair of NMOS
*   diodes carries body effect in the upper one (the multiplier keeps MR's source on VSS).
* MR: nfet_01v8_lvt W=1 L=0.18 m=96 (the ring's NMOS length); at the level-7 current (about 90 uA
*   at tt 27 C: base 45.4 uA and 7 cells of 6.31 uA, circuits/idac.spice) 0.93 uA/um:
*   gmid_nfet_01v8_lvt.csv L = 0.15 (the nearest tabulated length), 0.83 uA/um: VGS 0.536 V,
*   gm/ID 21.6 /V (ss 16.6, ff 27.0), vth 0.555 V: weak to moderate inversion, so the DAC step is
*   about (1 + RA/RB) n Ut x (cell / total current) and grows with temperature as the ring's gain
*   per mV falls. m = 48 and 24 gave larger errors against the ring's need (scratch runs).
* RA / RB: res_high_po W=0.69 L=222 / L=212 (about 105 / 100 kohm): 1 + RA/RB = 2.05, set so that
*   the DC VCTRL at level 7 sat in the middle of the six points' errors against the ring's need
*   (dcv.py, build/dev/tuning/v4, with the idac's earlier 56-segment base). The divider draws
*   about 6 uA. With the present 36-segment base VCTRL at level 7 sits 12 to 29 mV lower and spans
*   57 to 91 mV over levels 2..12 (circuits/idac.spice, docs/failures/50).
* CA: MIM 10 x 10 um (0.2 pF), a few times MR's gate capacitance, so NG follows IIN by about the
*   resistive ratio at high frequency (no second pole in the multiplier's loop).
* C1: MIM 4 x 50 x 50 um (about 20 pF): with the multiplier's small-signal resistance at IIN
*   (824 ohm at tt, level 7, earlier base; build/dev/tuning/acbw.py) sets the first pole. R2:
*   res_high_po W=1.41 L=176.8 (about 41 kohm); C2: MIM 15.3 x 15.3 um (0.47 pF).
* Figures (schematic):
*   The tuning path from a cell's current into IOUT to VDDR (this filter and ldo, with bias, idac
*   and the ring's equivalent at each point's band and level; .ac, docs/runs/model.md run 17: tree
*   of 5aa2d53, blocks of 3fb847b, the corners' own temperatures): -3 dB at 1.07 / 1.08 MHz at
*   tt 80 / 50 MHz, 0.79 MHz at ss, 1.46 / 1.47 MHz at ff; group delay 153 to 287 ns.
*   A level's path to VDDR at 12.5 / 25 MHz against DC (build/dev/dump/acpath.py, level 7, the
*   present idac; circuits/idac.spice): -39.7 / -65.2 dB at tt 27 C, -31.0 / -55.2 dB (ff -40 C)
*   to -50.1 / -76.4 dB (ss 125 C).
*   Bench osc's range and overlap (the whole mdll): docs/runs/osc.md (run 44: ff 1.89 V -40 C,
*   `signoff sim`, f_low 358.80, f_high 965.72 MHz, least overlap 105.49 %).
* Noise and supply: the small-signal resistance at IIN, 824 ohm against the resistor load's 14.7
*   kohm, means that a relative change of the constant-gm base current (its noise, its supply
*   dependence) reaches VCTRL about 13 times smaller (82 mV against 1.11 V per unit relative
*   change). MR's own noise, which the multiplier gains by 2.05, was not simulated here.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy (nf = 1; parallel copies by m,
* with mult = m so that mismatch scales with the copies). Wire load (architecture rule):
* cw_<net> = 0.5 fF + 0.3 fF per device terminal on every inner net and on the driven output; IIN's
* wire (with these 103 terminals) is counted in idac, which drives it.
* Layout note: MR's 96 fingers and the 20 pF of C1 are the block's area; RA and RB are drawn
* side by side so that their ratio, not their value, sets VCTRL.

.subckt lpf VDD VSS IIN VCTRL
* Vgs multiplier: MR with RA (IIN to NG) and RB (NG to VSS); CA across RA
XMR IIN NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=96 mult=96
XRA IIN NG VSS sky130_fd_pr__res_high_po w=0.69 l=222
XRB NG VSS VSS sky130_fd_pr__res_high_po w=0.69 l=212
XCA IIN NG sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* first pole C1 on IIN; second section R2, C2
XC1 IIN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4
XR2 IIN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=176.8
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net and driven output
cw_NG NG VSS 30.2f
cw_VCTRL VCTRL VSS 1.1f
.ends lpf
