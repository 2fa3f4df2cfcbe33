# Runs on the rail's path to the ring (supply rejection of the tuning path)

Row supply_jitter (model.supply_dj_ps, at most 25 ps peak-to-peak for a 20 mVpp sine on the rail,
100 kHz to 50 MHz; stretch 12 ps). Every figure is from the schematic (circuits/ with junction areas
and estimated wire loads); bench model's figures are model estimates fed by those simulations. No
circuit in circuits/ was changed by these runs: every variant is a copy in build/dev/supply, and
the tested change is build/dev/supply/fix_idac.diff (docs/failures/63). Development decks use
tandemrail.spice.write_header, one ngspice process at a time; the operating points are those of
bench model's 50 MHz runs (DAC level 8 at tt 27 C and ss 125 C, 3 at ff -40 C, 9 at ss -40 C, the
ring's equivalent load from the same runs' tuning_ac decks).

Scripts (build/dev/supply, not committed): split.py (the model's tuning_ac deck with every block's
VDD pin, or a group of its devices, on its own AC source; `--groups fine` for the groups, `--leaves
DIR` for the blocks under test), diag_idac.py (the idac alone), mkvar.py (idac variants),
verify.py (DC, PSRR, tuning bandwidth and start at tt 27 C and every corner at -40 and 125 C),
runmodel.sh (`signoff sim signoff/mdll.toml model --corner C --at fref_mhz=F [--at temp=T] --out
DIR` in a copy of the tree), bypass.py (the rail's direct paths, docs/failures/64).

## 2026-12-19

| # | Blocks | Command | What changed | Figure |
|---|---|---|---|---|
| 1 | d2c71f1 | split.py blk, split.py s_old --groups fine | none: the split of the blocks of bench model's runs 9 to 12 | least rejection 29.31 dB at 1.58 MHz (tt), 30.31 at 1.12 (ss), 34.02 at 1.41 (ff); the DAC's PMOS mirror -35.3 / -33.4 dB and the regulator's pass devices -36.9 / -35.2 dB at 1 / 1.6 MHz (tt), 0 and 29 degrees apart |
| 2 | idac of d2c71f1 | diag_idac.py diag0 | none: the idac alone | VDD - PBD -48.7 / -42.4 / -41.1 / -40.0 dB at 0.3 / 1 / 1.6 / 10 MHz; the rail's current into IOUT 7.2 / 14.4 / 16.8 / 30.2 uA/V (tt); 3.3 and 4.7 uA/V at 1 and 1.6 MHz with the segments' gates tied to VDD by an ideal offset (dg_trk) |
| 3 | idac of d2c71f1 | mkvar.py W L; diag_idac.py dg_w4l8, dg_w2l16, dg_w8l8 | segments and diode W=4 L=8, W=2 L=16, W=8 L=8 | rail to IOUT at 1.6 MHz (tt / ss / ff, uA/V): base 16.8 / 19.4 / 12.2; W4L8 11.7 / 22.5 / 6.6 (PBD 0.50 V); W2L16 48.6 / 122 / 9.6 (PBD 0.20-0.30 V, the diode's cascode out of saturation); W8L8 12.3 / 16.7 / 8.3 |
| 4 | idac of d2c71f1 | mkvar.make_diode; diag_idac.py dg_d4c0, dg_d8c0, dg_d4c86 | the diode branch 4 and 8 times stronger (MNI, MPD), with and without MCX | at 1.6 MHz 13.0 / 14.6 / 9.6 uA/V (x4), 14.1 / 14.5 / 11.3 (x8); split of x4 with MCX m=86: least 31.28 / 32.51 / 35.23 dB (tt / ss / ff); VCTRL moved by -1.2 / -2.6 / -0.7 mV |
| 5 | d2c71f1 with the idac variant | diag_idac.py dg_cx40, dg_cx86, dg_cx170; split.py s_cx40, s_cx86, s_cx170 | MOS capacitor pfet W=10 L=5 m=40, 86, 170 from VDD to PBD (without its wire load) | least rejection (tt / ss / ff): m=40 30.92 / 31.76 / 35.48 dB; m=86 31.79 / 32.81 / 36.50; m=170 32.29 / 33.75 / 37.09; at m=86 the DAC's path -39.4 / -38.2 dB at 1 / 1.6 MHz (tt) |
| 6 | d2c71f1 | verify.py ver_base, ver_cx40, ver_cx86 | as run 5, seven points | DC VCTRL at levels 2, 7, 12 and supply current unchanged to 0.1 mV and 0.1 uA; tuning -3 dB unchanged; start 1.0-1.7 us (base), 1.8-2.6 (m=40), 2.7-3.7 us (m=86) |
| 7 | d2c71f1 with the ldo of the working tree (equal in devices to 112c64b) | split.py blk_wtldo --leaves wt | the regulator's second input pair (the working tree's ldo.spice at 15:50, not yet committed then) | least rejection 35.36 dB at 1.26 MHz (tt), 34.70 at 1.12 (ss), 36.25 at 1.41 (ff): 6.0, 4.4 and 2.2 dB more than run 1 |
| 8 | 99a2af8 (ldo 112c64b, idac 6c23e87 with the dump's sink) | split.py s_new, s_new_ssc --groups fine | none: the committed blocks | least rejection 35.35 dB at 1.26 MHz (tt), 34.60 at 1.12 (ss 125 C), 36.27 at 1.41 (ff -40 C), 31.83 at 1.12 (ss -40 C); the DAC's mirror the largest path at all four |
| 9 | 99a2af8 + MCX (fix_idac.diff's devices) | split.py s_fixn, s_fixn_ssc --groups fine | MCX pfet W=10 L=5 m=86, cw_PBD 73.7 fF | least rejection 37.65 dB (tt), 36.03 (ss 125 C, at 100 kHz), 38.30 (ff -40 C), 34.67 (ss -40 C) |
| 10 | 99a2af8, and with MCX | verify.py ver_new, ver_fixn | as run 9, seven points | least rejection (without / with): tt 27 C 35.39 / 37.76, tt -40 C 35.00 / 37.48, tt 125 C 38.01 / 38.03, ss 125 C 34.62 / 36.06, ss -40 C 32.00 / 34.83, ff -40 C 36.36 / 38.35, ff 125 C 41.25 / 41.13 dB; up to 4.1 dB less at 6-8 MHz (where 40-56 dB); DC within 0.01 mV, current within 0.1 uA; tuning -3 dB 2.06-3.87 MHz within 0.02; start 1.1-2.4 / 2.6-3.5 us |
| 11 | 99a2af8 (tree_head), and with MCX (tree_fix) | runmodel.sh, six points each | bench model on a copy of the tree | supply_dj_ps (without / with): tt 50 18.611 / 14.367, ss 50 17.461 / 13.333, ff 50 20.508 / 16.020, ss 50 -40 C 32.153 / 23.424, ff 50 125 C 6.827 / 6.563, tt 80 11.012 / 8.438 ps |
| 12 | 409ae6a + fix_idac.diff (tree_final) | runmodel.sh tree_final m_final_tt50 tt 50 | the diff as saved | supply_dj_ps 14.367 ps, rj_ps 6.8471, bw_mhz 0.5272, lock_us 25; worst ripple 0.958 MHz |
| 13 | leaves of 99a2af8 | bypass.py bp_tt tt 27 1.177 13, bp_ss ss 125 1.154 9, bp_ff ff -40 1.150 15 | VDD 10 mV up, VDDR held | reference path -79 / -85 / -1 ps/V, output buffer -285 / -392 / -475 ps/V (tt / ss / ff): 7.3, 9.5 and 9.5 ps pp for 20 mVpp, not in bench model (docs/failures/64) |
| 14 | 99a2af8 (tree_head), and with MCX (tree_fix) | runmodel.sh, ss 80 and ff 80 | as run 11 | supply_dj_ps (without / with): ss 80 9.816 / 7.469, ff 80 12.208 / 9.333 ps; rj_ps 3.089 / 3.042, 4.030 / 3.979; bw_mhz 0.3300 / 0.3370, 0.4052 / 0.4124; lock_us 18.612, 16.887 both |

Bench model's other figures in run 11 (without / with MCX): rj_ps tt 50 6.912 / 6.847, ss 50
5.415 / 5.344, ff 50 9.436 / 9.371, ss 50 -40 C 5.397 / 5.321, ff 50 125 C 9.436 / 9.379, tt 80
3.393 / 3.342; bw_mhz 0.5200 / 0.5272, 0.5101 / 0.5198, 0.3575 / 0.3612, 0.5387 / 0.5491, 0.3367 /
0.3401, 0.4099 / 0.4185; lock_us 25 / 25, 25.9 / 26.2, 23.78 / 23.78, 25.98 / 25.98, 24.58 /
24.58, 16.525 / 16.525. Not run on 99a2af8: the 80 MHz points at the other temperature ends.

Time per bench model run (runs 11, 12 and 14, `/usr/bin/time` of `signoff sim`, one at a time, other
simulations on the machine's other cores): 55 to 88 s of wall time, 54 to 87 s of user
CPU; split.py 9 s for three corners, verify.py 8 s a point, bypass.py 70 s a corner.

Status of the row: on 99a2af8 bench model meets supply_jitter at all six sign-off points (at most
20.51 ps, ff 50 MHz) but not at ss -40 C, 50 MHz (32.15 ps); with MCX every point run is within
25 ps (at most 23.42 ps, ss -40 C) and the three 80 MHz points meet the stretch figure (7.47 to
9.33 ps). Both leave out the rail's direct paths to the output's timing, up to
7.3 to 9.5 ps pp (docs/failures/64).

## The split at 0.3, 1, 1.6 and 3 MHz

Transfer from each source to VDDR, dB / degrees, with each block's VDD pin (or group) driven alone
(split.py); the bias block as two copies, one for each route of NBIAS. "whole" is the rail's own
source as bench model's deck drives it; the sum of the parts equals it to the digits shown.

tt 1.8 V 27 C (run folder build/dev/supply/s_new; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -37.6 / 9 | -35.5 / -0 | -35.4 / -10 | -36.9 / -27 |
| bias, its copy feeding idac (NBIAS of the DAC) | -50.9 / -22 | -52.3 / -79 | -54.9 / -115 | -61.7 / -174 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -86.3 / -103 | -74.9 / -109 | -71.0 / -122 | -66.0 / -154 |
| idac, all devices on its VDD | -45.0 / 41 | -39.4 / 7 | -38.7 / -16 | -39.8 / -61 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -44.9 / 41 | -39.3 / 7 | -38.6 / -17 | -39.7 / -62 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -44.3 / -5 | -44.7 / 12 | -43.4 / 19 | -40.4 / 17 |
|   of which the pass devices MPM, MPR | -42.6 / 6 | -42.0 / 19 | -41.0 / 27 | -37.9 / 40 |
|   of which the amplifier's PMOS sources | -51.9 / -140 | -48.8 / -139 | -47.3 / -128 | -41.8 / -111 |
| sum of the blocks | -37.6 / 9 | -35.5 / -0 | -35.4 / -10 | -36.9 / -27 |

ss 1.71 V 125 C (run folder build/dev/supply/s_new; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -36.3 / -1 | -34.6 / -12 | -35.0 / -28 | -38.9 / -55 |
| bias, its copy feeding idac (NBIAS of the DAC) | -47.8 / -44 | -52.4 / -108 | -56.1 / -145 | -65.0 / 159 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -82.7 / -105 | -73.3 / -123 | -70.0 / -138 | -66.0 / -174 |
| idac, all devices on its VDD | -41.3 / 30 | -36.5 / -8 | -36.4 / -37 | -39.1 / -91 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -41.1 / 30 | -36.4 / -8 | -36.3 / -37 | -39.0 / -92 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -45.6 / -18 | -47.3 / 11 | -45.3 / 19 | -42.0 / 11 |
|   of which the pass devices MPM, MPR | -40.9 / 6 | -40.2 / 17 | -39.2 / 25 | -36.2 / 32 |
|   of which the amplifier's PMOS sources | -44.4 / -150 | -42.6 / -155 | -41.9 / -149 | -38.3 / -136 |
| sum of the blocks | -36.3 / -1 | -34.6 / -12 | -35.0 / -28 | -38.9 / -55 |

ff 1.89 V -40 C (run folder build/dev/supply/s_new; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -39.0 / 12 | -36.5 / 4 | -36.3 / -4 | -37.1 / -18 |
| bias, its copy feeding idac (NBIAS of the DAC) | -52.9 / -9 | -52.4 / -59 | -54.2 / -93 | -59.6 / -153 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -88.9 / -98 | -76.4 / -99 | -72.0 / -111 | -66.4 / -139 |
| idac, all devices on its VDD | -47.9 / 47 | -41.6 / 16 | -40.5 / -5 | -40.9 / -46 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -47.8 / 47 | -41.5 / 16 | -40.5 / -5 | -40.9 / -46 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -44.5 / -1 | -44.8 / 11 | -43.8 / 17 | -41.1 / 20 |
|   of which the pass devices MPM, MPR | -43.5 / 6 | -43.0 / 17 | -42.3 / 25 | -39.6 / 38 |
|   of which the amplifier's PMOS sources | -56.3 / -136 | -52.0 / -133 | -50.2 / -123 | -44.7 / -106 |
| sum of the blocks | -39.0 / 12 | -36.5 / 4 | -36.3 / -4 | -37.1 / -18 |

ss 1.71 V -40 C (run folder build/dev/supply/s_new_ssc; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -35.1 / 19 | -31.9 / -3 | -32.1 / -20 | -35.6 / -45 |
| bias, its copy feeding idac (NBIAS of the DAC) | -50.9 / -23 | -52.7 / -90 | -55.9 / -130 | -64.2 / 169 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -85.6 / -117 | -75.3 / -121 | -71.7 / -135 | -67.5 / -171 |
| idac, all devices on its VDD | -39.7 / 38 | -34.4 / -3 | -34.2 / -31 | -36.6 / -83 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -39.6 / 38 | -34.3 / -3 | -34.0 / -31 | -36.4 / -83 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -44.6 / 6 | -43.2 / 18 | -41.7 / 21 | -39.0 / 15 |
|   of which the pass devices MPM, MPR | -43.7 / 8 | -42.7 / 23 | -41.5 / 32 | -37.8 / 43 |
|   of which the amplifier's PMOS sources | -59.2 / -42 | -53.4 / -62 | -49.0 / -67 | -41.1 / -83 |
| sum of the blocks | -35.1 / 19 | -31.9 / -3 | -32.1 / -20 | -35.6 / -45 |

tt 1.8 V 27 C (run folder build/dev/supply/s_fixn; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -37.8 / 2 | -37.9 / -5 | -38.0 / -6 | -38.0 / -13 |
| bias, its copy feeding idac (NBIAS of the DAC) | -52.3 / -40 | -57.1 / -99 | -60.6 / -129 | -67.2 / -170 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -86.3 / -103 | -74.9 / -109 | -71.0 / -122 | -66.0 / -154 |
| idac, all devices on its VDD | -45.2 / 28 | -42.7 / -5 | -42.7 / -21 | -43.5 / -53 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -45.1 / 28 | -42.6 / -6 | -42.6 / -21 | -43.4 / -53 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -44.3 / -5 | -44.7 / 12 | -43.4 / 19 | -40.4 / 17 |
|   of which the pass devices MPM, MPR | -42.6 / 6 | -42.0 / 19 | -41.0 / 27 | -37.9 / 40 |
|   of which the amplifier's PMOS sources | -51.9 / -140 | -48.8 / -139 | -47.3 / -128 | -41.8 / -111 |
| sum of the blocks | -37.8 / 2 | -37.9 / -5 | -38.0 / -6 | -38.0 / -13 |

ss 1.71 V 125 C (run folder build/dev/supply/s_fixn; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -36.7 / -9 | -37.4 / -16 | -38.0 / -23 | -40.2 / -36 |
| bias, its copy feeding idac (NBIAS of the DAC) | -49.5 / -63 | -57.4 / -127 | -61.8 / -157 | -69.5 / 173 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -82.7 / -105 | -73.3 / -123 | -70.0 / -138 | -66.0 / -174 |
| idac, all devices on its VDD | -41.5 / 17 | -39.8 / -19 | -40.3 / -40 | -42.6 / -83 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -41.4 / 17 | -39.7 / -20 | -40.2 / -40 | -42.5 / -83 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -45.6 / -18 | -47.3 / 11 | -45.3 / 19 | -42.0 / 11 |
|   of which the pass devices MPM, MPR | -40.9 / 6 | -40.2 / 17 | -39.2 / 25 | -36.2 / 32 |
|   of which the amplifier's PMOS sources | -44.4 / -150 | -42.6 / -155 | -41.9 / -149 | -38.3 / -136 |
| sum of the blocks | -36.7 / -9 | -37.4 / -16 | -38.0 / -23 | -40.2 / -36 |

ff 1.89 V -40 C (run folder build/dev/supply/s_fixn; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -39.0 / 6 | -38.6 / -2 | -38.8 / -3 | -38.5 / -6 |
| bias, its copy feeding idac (NBIAS of the DAC) | -54.1 / -27 | -56.8 / -81 | -59.7 / -110 | -65.2 / -154 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -88.9 / -98 | -76.4 / -99 | -72.0 / -111 | -66.4 / -139 |
| idac, all devices on its VDD | -47.8 / 34 | -44.7 / 2 | -44.6 / -12 | -45.0 / -39 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -47.8 / 34 | -44.6 / 2 | -44.5 / -13 | -44.9 / -40 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -44.5 / -1 | -44.8 / 11 | -43.8 / 17 | -41.1 / 20 |
|   of which the pass devices MPM, MPR | -43.5 / 6 | -43.0 / 17 | -42.3 / 25 | -39.6 / 38 |
|   of which the amplifier's PMOS sources | -56.3 / -136 | -52.0 / -133 | -50.2 / -123 | -44.6 / -106 |
| sum of the blocks | -39.0 / 6 | -38.6 / -2 | -38.8 / -3 | -38.5 / -6 |

ss 1.71 V -40 C (run folder build/dev/supply/s_fixn_ssc; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -35.5 / 10 | -34.8 / -8 | -35.3 / -15 | -37.0 / -26 |
| bias, its copy feeding idac (NBIAS of the DAC) | -52.6 / -42 | -57.7 / -109 | -61.7 / -142 | -69.5 / 179 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -85.6 / -117 | -75.3 / -121 | -71.7 / -135 | -67.5 / -171 |
| idac, all devices on its VDD | -40.2 / 23 | -38.1 / -15 | -38.5 / -35 | -40.6 / -74 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -40.0 / 23 | -38.0 / -15 | -38.4 / -35 | -40.5 / -75 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -44.6 / 6 | -43.2 / 18 | -41.7 / 21 | -39.0 / 15 |
|   of which the pass devices MPM, MPR | -43.7 / 8 | -42.7 / 23 | -41.5 / 32 | -37.8 / 43 |
|   of which the amplifier's PMOS sources | -59.2 / -42 | -53.4 / -62 | -48.9 / -67 | -41.1 / -83 |
| sum of the blocks | -35.5 / 10 | -34.8 / -8 | -35.3 / -15 | -37.0 / -26 |

tt 1.8 V 27 C (run folder build/dev/supply/s_old; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -35.4 / 20 | -30.5 / 14 | -29.3 / -5 | -32.8 / -35 |
| bias, its copy feeding idac (NBIAS of the DAC) | -50.0 / -8 | -48.1 / -62 | -49.8 / -112 | -59.8 / 154 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -89.8 / -117 | -73.8 / -90 | -67.8 / -117 | -64.6 / -177 |
| idac, all devices on its VDD | -44.2 / 53 | -35.4 / 21 | -33.5 / -14 | -37.1 / -82 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -44.1 / 53 | -35.3 / 21 | -33.4 / -14 | -36.9 / -82 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -40.7 / 8 | -38.2 / 23 | -36.0 / 20 | -34.8 / 1 |
|   of which the pass devices MPM, MPR | -39.8 / 11 | -36.9 / 21 | -35.2 / 15 | -34.8 / -1 |
|   of which the amplifier's PMOS sources | -58.0 / -137 | -53.7 / -160 | -53.1 / -174 | -55.3 / 171 |
| sum of the blocks | -35.4 / 20 | -30.5 / 14 | -29.3 / -5 | -32.8 / -35 |

ss 1.71 V 125 C (run folder build/dev/supply/s_old; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -33.5 / 12 | -30.3 / -4 | -31.0 / -23 | -36.1 / -36 |
| bias, its copy feeding idac (NBIAS of the DAC) | -46.9 / -34 | -50.1 / -104 | -54.5 / -151 | -67.3 / 125 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -86.6 / -119 | -73.4 / -121 | -69.9 / -145 | -68.3 / 169 |
| idac, all devices on its VDD | -40.6 / 38 | -34.3 / -6 | -34.5 / -41 | -40.3 / -100 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -40.4 / 38 | -34.2 / -6 | -34.4 / -41 | -40.1 / -100 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -40.4 / 7 | -38.1 / 14 | -37.1 / 10 | -36.5 / 0 |
|   of which the pass devices MPM, MPR | -38.7 / 10 | -36.6 / 9 | -36.1 / 5 | -36.3 / -3 |
|   of which the amplifier's PMOS sources | -54.3 / -153 | -52.4 / -177 | -52.9 / 173 | -55.2 / 168 |
| sum of the blocks | -33.5 / 12 | -30.3 / -4 | -31.0 / -23 | -36.1 / -36 |

ff 1.89 V -40 C (run folder build/dev/supply/s_old; dB / degrees):

| source of the ripple | 0.3 MHz | 1 MHz | 1.6 MHz | 3 MHz |
|---|---|---|---|---|
| whole (the rail's source, as bench model's deck) | -37.1 / 12 | -34.3 / 6 | -34.0 / -4 | -35.7 / -18 |
| bias, its copy feeding idac (NBIAS of the DAC) | -52.6 / -4 | -51.0 / -51 | -52.8 / -89 | -60.3 / -159 |
| bias, its copy feeding ldo (NBIAS of the regulator) | -92.5 / -129 | -79.6 / -93 | -73.9 / -109 | -68.7 / -150 |
| idac, all devices on its VDD | -47.6 / 51 | -40.5 / 21 | -39.3 / -3 | -41.0 / -46 |
|   of which its PMOS mirror (MPD, MPB, MC0-13, and MCX where present) | -47.5 / 51 | -40.4 / 21 | -39.2 / -3 | -40.9 / -47 |
| lpf (VDD pin unused) | - | - | - | - |
| ldo, all devices on its VDD | -41.1 / -2 | -41.4 / 6 | -40.8 / 10 | -39.3 / 10 |
|   of which the pass devices MPM, MPR | -40.5 / 2 | -40.3 / 5 | -40.0 / 7 | -39.2 / 7 |
|   of which the amplifier's PMOS sources | -61.1 / -142 | -58.4 / -173 | -59.1 / 178 | -61.1 / 179 |
| sum of the blocks | -37.1 / 12 | -34.3 / 6 | -34.0 / -4 | -35.7 / -18 |
