* bank: 4-bit binary switched-capacitor band bank on one ring node X.
* Topology: bit k is one cap_mim_m3_1 plate of 2^k unit areas from X to an inner node n_k, and an
*   nfet_01v8 switch of 2^k unit widths from n_k to VSS, its gate B_k driven at 1.8 V by the logic.
*   B_k = 1 connects 2^k unit capacitors; band 0 (all off) is the fastest, band 15 the slowest.
*   The plate is on the ring side and the switch on the ground side, so the switch sees Vgs = 1.8 V
*   (lowest on-resistance) and, when off, leaves only its drain junction in series with the plate.
*   The MIM top plate (c0) is on X, the bottom plate (c1, metal3) on n_k.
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
* Unit: the kit's minimum MIM side is 1.0 um (capm.1 in the kit's Magic rules) and the model adds
*   0.15 um to each side at 2 fF/um^2 (sw_cap_mim_ca, sw_cap_mim_dw): a 1.8 x 1.8 um unit is
*   7.60 fF. One plate per bit of exactly 2^k unit areas (drawn sides
*   1.80 x 1.80, 1.80 x 3.75, 3.75 x 3.75, 3.75 x 7.65 um) keeps the ratio binary
*   and puts 4 terminals, not 15, on the ring node.
*   The unit sets the band step. In the ring bench (tt, ten banks, VDDR = 1.15 V) band 0 runs at
*   768 MHz and band 15 at 315 MHz (0.41 of it), 4 to 8 % a band step, against a VDDR tuning of
*   3.3 to 3.5x a band from 0.95 to 1.35 V; the slowest band at 0.95 V runs at 141 MHz (target:
*   below 330 MHz). The unit went from 1.5 um (0.50 of band 0) to 1.8 um because at ff and 125 C
*   the slowest band at 0.95 V ran at 400 MHz with 1.5 um and runs at 333 MHz with 1.8 um; the
*   fastest band lost under 0.5 %. A 1.2 um unit gave 0.60.
* Switch: unit nfet_01v8 W=0.42 L=0.15 (2.4 kOhm at Vgs = 1.8 V, Vds = 50 mV, tt: 18 ps with one
*   unit, far below the stage delay), scaled by 2^k so every bit has the same time constant.
*   Twice the width left band 15 unchanged (within 1 %) and cost band 0 5 % (its off-state drain
*   junctions), so the switch is at the kit's minimum width.
* Wire load: each inner node n_k has 2 terminals: 1.1 fF. X's wire is counted in the ring stage that
*   drives it (dcell, mux).
.subckt bank X VSS B0 B1 B2 B3
XC0 X n0 sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
XMS0 n0 B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ccw_n0 n0 VSS 1.1f
XC1 X n1 sky130_fd_pr__cap_mim_m3_1 W=1.8 L=3.75
XMS1 n1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Ccw_n1 n1 VSS 1.1f
XC2 X n2 sky130_fd_pr__cap_mim_m3_1 W=3.75 L=3.75
XMS2 n2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Ccw_n2 n2 VSS 1.1f
XC3 X n3 sky130_fd_pr__cap_mim_m3_1 W=3.75 L=7.65
XMS3 n3 B3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Ccw_n3 n3 VSS 1.1f
.ends bank
