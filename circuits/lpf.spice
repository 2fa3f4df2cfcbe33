* lpf: current-to-voltage resistor and second-order RC post filter of the current DAC
* ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-C: DAC, delta-sigma and post
* filter). Ports: VDD VSS IIN VCTRL (VDD unused, kept for the port order).
* Topology: R1 from IIN to VSS (the current-to-voltage resistor), C1 on IIN; R2 from IIN to VCTRL,
*   C2 on VCTRL. VCTRL drives only gates and a high-value RC in ldo, so no DC current flows in R2 and
*   VCTRL(DC) = V(IIN) = IOUT x R1: it rises with the DAC level.
* R1: res_high_po W=1.41 L=63.95 (about 15.0 kohm): 0.38 uA a level x R1 = 5.7 mV a level at tt.
* C1: MIM 26.9 x 26.9 um (1.45 pF); R2: res_high_po W=1.41 L=176.8 (about 41 kohm); C2: MIM
*   15.3 x 15.3 um (0.47 pF). These and the reference filter of ldo were set together by a
*   Nelder-Mead search over the whole tuning path for the largest attenuation at 20 MHz with the
*   -3 dB frequency of IOUT -> VDDR held at about 2.3 MHz (tt, 1 mA stand-in load); the idac's
*   output capacitance and the ldo's input add to C1 and C2. R2 is large against R1 so that the
*   second section loads the first little and the two poles stay close together.
* Resistor and MIM values move together at the corners (high at ss, low at ff), so the poles move
*   with 1/RC: see the measured figures in the report of benches/blocks/tune.py runs.
* Sizes come from block-development runs (benches/blocks/tune.py and scratch sweeps of single
* devices, tt 27 C unless stated). The block has no transistor, so no gmid or delay table row
* applies; R1 follows from the idac's 0.38 uA a level. Junction areas on every transistor:
* ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per copy
* (nf = 1; parallel copies by m, with mult = m so that mismatch scales with the copies). Wire load
* (architecture rule): cw_<net> = 0.5 fF + 0.3 fF per device terminal (gate, drain, source of each
* transistor copy, each resistor or capacitor terminal) on every inner net and on the driven output.
* Device facts used below (pfet_01v8, this kit): |Vt| is about 0.70 V at L = 0.15 um but 0.9-1.0 V
* at L >= 0.3 um, so PMOS that need headroom stay at L = 0.15 and long PMOS run at |Vgs| near 1.1 V.

.subckt lpf VDD VSS IIN VCTRL
* current-to-voltage resistor R1, first pole C1; second section R2, C2
XR1 IIN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=63.95
XC1 IIN VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
XR2 IIN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=176.8
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
* estimated wire load: 0.5 fF + 0.3 fF per device terminal on each inner net and driven output
cw_VCTRL VCTRL VSS 1.1f
.ends lpf
