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
*   threshold voltages and with temperature. Ring block runs (ring core with ideal VDDR, HEAD
*   dcell/mux/bank, build/dev/tuning/sweep1_*.txt) found the VDDR that gives band 0 800 MHz and band
*   15 350 MHz: tt -40 C 1.239 / 1.267 V, tt 125 C 1.094 / 1.101 V, ss -40 C 1.330 / 1.397 V,
*   ss 125 C 1.201 / 1.252 V, ff -40 C 1.158 / 1.158 V, ff 125 C 0.998 / 0.970 V: the ring needs a
*   supply that falls about 0.9 mV/K and sits about 0.1 V higher at ss and lower at ff. The first
*   cut (a constant-gm current times a res_high_po resistor, 15 kohm) gave a VCTRL that rose with
*   temperature (about +31 % at 125 C, -19 % at -40 C, tt) and did not follow process.
*   Candidate loads were compared by their DC VCTRL at the six points against the middle of those
*   pairs (ideal currents scaled as the constant-gm bias at each point; scratch decks
*   build/dev/tuning/cand/): one or two stacked diodes (pfet, nfet_01v8_lvt), a diode plus a
*   resistor, and this multiplier. Two VGS of an nfet_01v8_lvt at about 1 uA/um tracked best
*   (largest error about 60 mV, at ss 125 C, where the ring needs more than the devices' thresholds
*   give: the MIM caps of the bank are high there too); a PMOS diode falls too fast with
*   temperature (about -1.6 mV/K) and a resistor's IR adds the constant-gm current's rise.
*   A stacked pair of NMOS diodes would carry body effect in the upper one; the multiplier keeps
*   MR's source on VSS.
* MR: nfet_01v8_lvt W=1 L=0.18 m=96 (the ring's NMOS length); at the level-7 current (about 102 uA
*   at tt) 1.06 uA/um: gmid_nfet_01v8_lvt.csv L = 0.15 (the nearest tabulated length), 0.83 uA/um:
*   VGS 0.536 V, gm/ID 21.6 /V (ss 16.6, ff 27.0), vth 0.555 V: weak to moderate inversion, so the
*   DAC step is about (1 + RA/RB) n Ut x (unit / total current) and grows with temperature as the
*   ring's gain per mV falls. m = 48 and 24 gave larger errors against the ring's need (scratch runs).
* RA / RB: res_high_po W=0.69 L=222 / L=212 (about 105 / 100 kohm): 1 + RA/RB = 2.05, set so that
*   the DC VCTRL at level 7 sits in the middle of the six points' errors (dev runs dcv.py on
*   build/dev/tuning/v4: VCTRL at level 7 minus the ring's need: tt -40 C -6 mV, tt 125 C -23,
*   ss -40 C -38, ss 125 C -80, ff -40 C +12, ff 125 C +20). The divider draws about 6 uA.
*   These figures are of the idac's earlier base of 56 segments; with its 36 (commit a7c6927)
*   VCTRL at level 7 sits 12 to 29 mV lower and spans 57 to 91 mV over levels 2..12
*   (circuits/idac.spice); bench osc's runs on it are in docs/runs/osc.md (runs 20 on).
* CA: MIM 10 x 10 um (0.2 pF), a few times MR's gate capacitance, so NG follows IIN by about the
*   resistive ratio at high frequency (no second pole in the multiplier's loop).
* C1: MIM 4 x 50 x 50 um (about 20 pF). With the multiplier's small-signal resistance (about
*   0.82 kohm at tt, level 7) in place of the first cut's 15 kohm, C1 grew from 1.45 pF to keep the
*   first pole near its old place. R2: res_high_po W=1.41 L=176.8 (about 41 kohm); C2: MIM
*   15.3 x 15.3 um (0.47 pF), unchanged. With the ldo's reference filter (HEAD), IOUT -> VDDR
*   (.ac, 0.6 mA ring stand-in, level 7, build/dev/tuning/acbw.py): -3 dB at 3.02 MHz tt 27 C,
*   2.19 MHz ss 125 C, 2.30 MHz ss -40 C, 4.22 MHz ff -40 C, 4.19 MHz ff 125 C; attenuation at
*   20 MHz 41.5 dB (tt), 56.1 (ss 125 C), 49.5 (ss -40 C), 27.0 (ff -40 C), 34.5 (ff 125 C); no
*   peaking. The first cut gave 2.32 MHz and 44.1 dB at tt.
* Bench osc (the whole mdll, every circuit of commit 005a617 with this lpf and idac; dev runs of
*   benches/osc.py, run folders build/dev/tuning/six2, six3; docs/runs/osc.md), f_low / f_high /
*   least overlap: tt 27 C 322 / 904 MHz / 69 %; ss 1.71 V -40 C 254 / 809 MHz / 29 %; ss 125 C
*   261 / 837 MHz / 59 %; ff 1.89 V 125 C 371 / 957 MHz / 106 %; the other points in
*   docs/runs/osc.md. The least overlap is between bands 1 and 2 at ss -40 C, where the band step
*   (11.6 %) is largest against the tuning over levels 2..12 (15 %).
* Noise and supply: the small-signal resistance at IIN (824 ohm at tt, level 7, .ac of
*   build/dev/tuning/acbw.py) against the first cut's 14.7 kohm means that a relative change of
*   the constant-gm base current (its device noise, its supply dependence) reaches VCTRL about
*   13 times smaller (82 mV against 1.11 V per unit relative change). MR's own noise, which the
*   multiplier gains by 2.05, was not simulated here.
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
