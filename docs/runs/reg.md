# Runs of the regulator (ldo) and bench reg

Bench reg's rows (reg_dropout, reg_psrr, reg_load_step, reg_soft_start) carry no limit; the row
that the regulator serves is supply_jitter (model: at most 25 ps peak-to-peak, stretch 12 ps),
which the model bench computes from the PSRR curve that tandemrail/regbench.py makes. Every figure
below is from the schematic (circuits/ldo.spice with the tree's bias block, junction areas and
estimated wire loads), with the ring's equivalent on VDDR measured in the same run from the ring's
own staircase (bench reg's ring_iv, band 3). Development runs used
`python3 build/dev/regulator/dev_reg.py CORNER TEMP LDO TAG` (bench reg's run_all on a header
from tandemrail.spice.write_header and the tree's leaves at 78b3a27 with the ldo under test), one
ngspice process at a time; "least PSRR" is psrr_worst_db, 100 kHz to 50 MHz.

| # | Date | Tree | Command | What changed | Figures |
|---|---|---|---|---|---|
| 1 | 2026-12-19 | b1cf784 | dev_reg.py tt 27 ldo_old.spice old | the first cut (replica of 2 uA and a trim integrator, 30 pF) | least PSRR 19.24 dB at 50 MHz (60.2 dB at 100 kHz, 25.3 dB at 10 MHz); dropout 89.0 mV; load step 81.1 mV; soft start 3.06 us; VDDR 6 mV above VCTRL |
| 2 | 2026-12-19 | b1cf784 | dev_reg.py tt 27 ldo_a.spice a | one loop: replica of the ring's PMOS carrying about 1/7 of the ring, feedback blended from VDDR (DC) and the replica (above 0.38 MHz), pass L = 0.35, 96 pF on VDDR | least PSRR 26.91 dB at 5.4 MHz; VDDR = VCTRL within 0.1 mV; load step 113.1 mV (docs/failures/30) |
| 3 | 2026-12-19 | b1cf784 | dev_reg.py tt 27 ldo_d.spice d | ground-referenced cascode bias, reference filter R/3 C x3, amplifier 80 uA | least PSRR 38.70 dB at 9.7 MHz; soft start 2.10 us |
| 4 | 2026-12-19 | b1cf784 | corners.sh ldo_f.spice f (tt, ss, ff at -40 and 125 C) | soft-start capacitor 32 um | ss -40 C least PSRR 26.44 dB (docs/failures/32); soft start 0.07-0.18 us at three points (docs/failures/31); bench failed at ff -40 and ff 125 C (docs/failures/33) |
| 5 | 2026-12-19 | b1cf784 | corners.sh ldo_g.spice g | wider cascodes and PCAS diode, MOFF m=8, clamp W=2 RCL L=50, staircase 0.8-1.5 V | least PSRR 34.00 (ff 125 C) to 39.62 dB (ff -40 C); soft start 2.76-6.25 us |
| 6 | 2026-12-19 | b1cf784 | corners.sh ldo_k.spice k (7 points) | pass ratio 8.2 (docs/failures/34), lvt clamp, RCL L=70, CSS 26 um | least PSRR 33.05 dB at ff 125 C (cascode out of saturation, docs/failures/32), 36.41-38.67 dB elsewhere; dropout up to 272 mV; soft start 3.35-5.12 us |
| 7 | 2026-12-19 | b1cf784 | corners.sh ldo_m.spice m (7 points) | cascode gate = PBC low-passed to VSS (198 kohm, 2.1 pF) | least PSRR 36.74 dB (ss 125 C) to 39.10 dB; dropout 28.8-164.1 mV; soft start 3.35-5.12 us; the table in docs/regulator.md; committed as 15a6689 |
| 8 | 2026-12-19 | 3467665 | `signoff sim signoff/mdll.toml reg --corner tt` (then ss, ff) | the sign-off command on the committed tree | tt: dropout 44.21 mV, PSRR 37.92 dB, load step 104.89 mV, soft start 4.276 us, 56 s; ss: 39.53 mV, 36.73 dB, 150.13 mV, 5.132 us, 52 s; ff: 59.00 mV, 38.79 dB, 78.76 mV, 3.426 us, 75 s |
| 9 | 2026-12-19 | 3467665 copy + tests/faults/ldo_bypass_mos_decade_small.patch | `signoff sim signoff/mdll.toml reg --corner tt` in build/dev/regulator/faultcopy | planted fault: MOS bypass m=17 | psrr_worst_db 31.29 dB (against 37.92), load step 111.94 mV |
| 10 | 2026-12-19 | leaves of 259eac0 | ringstart.py tt 27 (ldo of 15a6689, then RF L=210) | the ring started from the kick's static operating point on the regulator | VDDR dip 48 mV, 5 mV low at 1 us; with RF L=210: 42 mV, within 2 mV at 600 ns (docs/failures/34) |
| 11 | 2026-12-19 | ldo of 7199ea8, leaves and parents of de38490 | corners.sh circuits/ldo.spice fin (7 points) | RF L=210; staircase 0.7-1.5 V in seven steps, operating point at 1.0 V (docs/failures/33) | least PSRR 37.06 (ss 125 C) to 39.00 dB; dropout 34.1-199.4 mV; load step 69.5-136.1 mV; soft start 3.58-5.39 us; 86-127 s a point |
| 12 | 2026-12-19 | 7199ea8 (working tree) | `signoff sim signoff/mdll.toml reg --corner tt`, ss, ff | the sign-off command | tt 54.48 mV, 37.86 dB, 95.37 mV, 4.485 us (105 s); ss 45.92 mV, 37.07 dB, 136.27 mV, 5.396 us (111 s); ff 86.26 mV, 38.68 dB, 67.92 mV, 3.584 us (117 s) |
| 13 | 2026-12-19 | 7199ea8 copy + the planted fault | `signoff sim signoff/mdll.toml reg --corner tt` (and ss) in build/dev/regulator/faultcopy | MOS bypass m=17 | tt psrr_worst_db 31.22 dB (against 37.86); ss 31.11 dB (against 37.07), load step 148.99 mV (136.27) |

The regulator's own rows carry no limit; none is called out of reach. Row supply_jitter is the
model's (bench model) and is not judged here.

## The regulator's recovery (the ring of git HEAD 7d4db8a)

Development runs in build/dev/regulator2/ (headers from tandemrail.spice.write_header at each
corner's process, rail and passives; the leaves and parents of git HEAD 7d4db8a, the ldo under
test from the folder; at most two ngspice processes at a time). dev.py is bench reg's regulator
deck on the ring's equivalent (ops.json: the ring's 640 and 400 MHz points) with +-5 % steps of the
ring's current, the current from none to full, a 10 mV VCTRL step and the PSRR deck; devreg.py is
bench reg's run_all; ringstart.py the ring itself started from bench loop's kick on the regulator,
read by rspost.py on VDDR averaged over a reference cycle. Variants are written by gen.py from the
ldo of 7d4db8a (its arguments name each run's change). "5 %" is the time for VDDR to come within
0.4 mV after the +-5 % step; "least PSRR" is psrr_worst_db, 100 kHz to 50 MHz.

| # | Date | Tree | Command | What changed | Figures |
|---|---|---|---|---|---|
| 14 | 2026-12-19 | 7d4db8a | iv.py CORNER TEMP BAND (14 runs) | the ring's staircase at 0.95-1.4 V, bands 0 and 15, seven points | band 15 draws 5-24 % more than band 0 at one VDDR; 33-77 s a run (ivall.log) |
| 15 | 2026-12-19 | 7d4db8a | repfit.py, fitmix.py | replica candidates at DC against run 14 | pfet alone, N 8.2: ring / (N x replica) 0.95-1.74; pfet W=1 L=0.15 m=2 with nfet W=0.42 L=1 m=2, N 7.13: 0.86-1.13 |
| 16 | 2026-12-19 | 7d4db8a | pts.sh ldo_head.spice head | the regulator as it was, seven points | 5 %: 529-788 ns (peak 8.1-13.8 mV); least PSRR 37.06-39.00 dB; VCTRL step 12.0 % (tt 27 C) |
| 17 | 2026-12-19 | 7d4db8a | dev.py tt 27 v_a .. v_q | replica of run 15 (v_a: 5 % 606 ns, 37.10 dB); VDDR into FB through a capacitor, RF shorter, the amplifier 2-4 times, VDD-VG capacitor | 5 % 84-175 ns, least PSRR 22.6-34.9 dB (docs/failures/44) |
| 18 | 2026-12-19 | 7d4db8a | dev.py, pts.sh w_a .. w_z, x_a .. x_d, y_a, y_b | second input pair on VDDR / VB (gm2 = gm1 .. 4 gm1), RF CF 7-60 um of RF, MP1/MP2 L, MCD m | y_b (gm2 = 2 gm1, RF L=20, MP L=0.75, MCD m=240), seven points: 5 % 116-217 ns, least PSRR 37.16-38.55 dB |
| 19 | 2026-12-19 | 7d4db8a | devreg.py (y_b, seven points); ringstart.py (five points) | bench reg's figures on y_b | dropout 395.3 mV at ff 125 C (docs/failures/45), load step 20.9-39.0 mV; ring start within 2 mV in 149-195 ns (averaged; docs/failures/47) |
| 20 | 2026-12-19 | 7d4db8a | drop.py, dev.py d1 .. d3 (seven points for d3) | cascodes W=3 L=0.25, mirror W=4 L=2 | VDDR within 7 mV to a 1.14 V rail at ff 125 C; d3 least PSRR 42.3-46.3 dB, 5 % as y_b (docs/failures/45) |
| 21 | 2026-12-19 | 7d4db8a | dev.py e1 .. e6, pts.sh e5, dev.py e5 (400 MHz and 0.05 mA loads) | RF = RB L 10, 7, 6, 5 um; MCD m 240 / 280; gm2 2 or 3 gm1 | e5 (L=5, gm2 = 2 gm1, MCD 240): 5 % 50-84 ns (640 MHz), 51-87 ns (400 MHz); equivalent's start 123-193 ns to 2 mV; VCTRL step 1.6-8.4 % / 3.5-11.8 % / 17.0-25.7 %; least PSRR 37.70-43.53 dB |
| 22 | 2026-12-19 | 7d4db8a | devreg.py e5 (seven points), ss.py (committed ldo, CSS 25.3 um), ringstart.py e5 (seven points) | the committed regulator | table of docs/regulator.md; soft start 3.50-5.27 us; ring start within 2 mV in 63-78 ns, 0.4 mV in 97-147 ns (averaged; six points, ff -40 C unfinished) |
| 23 | 2026-12-19 | working tree with the committed ldo | `signoff sim signoff/mdll.toml reg --corner tt` (then ss, ff) | the sign-off command | tt 35.42 mV, 39.23 dB, 22.398 mV, 4.386 us (123 s); ss 31.29 mV, 41.03 dB, 30.668 mV, 5.282 us (102 s); ff 54.79 mV, 38.31 dB, 16.425 mV, 3.500 us (109 s) |
| 24 | 2026-12-19 | copy of the working tree + tests/faults/ldo_bypass_mos_decade_small.patch (MCD m=24) | `signoff sim signoff/mdll.toml reg --corner tt` in build/dev/regulator2/faultcopy | planted fault | tt: psrr_worst_db 37.09 dB (39.23 without), load step 27.58 mV (22.40); ss: 33.02 dB (41.03), 36.74 mV (30.67) |
| 25 | 2026-12-19 | committed ldo | dcload.py circuits/ldo.spice (seven points) | VDDR - VCTRL against a DC load of 0.05-3 mA at VCTRL 0.8, 1.2, 1.5 V | -2.5 to +6.1 mV (dcload_final.log) |
| 26 | 2026-12-19 | committed ldo | ringstart.py tt 27 circuits/ldo.spice 1.128 fin 15 | the ring's start in band 15 (320 MHz at that VCTRL) | within 2 mV in 72 ns, 0.4 mV in 143 ns (averaged), dip 5.4 mV on the averaged VDDR |
| 27 | 2026-12-19 | committed ldo and that of 7d4db8a | dev.py ss -40 LDO TAG rvp top14 / top15 | the top of the range: 1.28 mA, 3.2 mS at 1.4 V; 1.45 mA, 3.0 mS at 1.5 V | 5 % 69 / 68 ns, VCTRL step 0.8 / 0.6 %, least PSRR 37.76 / 30.89 dB; the previous ldo at 1.5 V: 608 ns, 31.5 %, 17.62 dB |
| 28 | 2026-12-19 | working tree with the committed ldo, bench reg with its recovery line | `signoff sim signoff/mdll.toml reg --corner tt` (then ss, ff) | bench reg steps the ring's equivalent 5 % up and back and prints the recovery on a line that is not a figure | figures as run 23; recovery up / down 63.2 / 63.5 ns (tt), 82.6 / 83.0 ns (ss), 49.4 / 49.6 ns (ff); 92, 98, 111 s a run |
| 29 | 2026-12-19 | committed ldo and that of 7d4db8a | vtf.py CORNER TEMP LDO TAG (tt 27, ss 125, ff -40) | VCTRL to VDDR by .ac, ring equivalent at 640 MHz | -3 dB at 7.9 / 5.6 / 10.0 MHz, no peaking (previous 5.0 / 4.0 / 5.0 MHz, peaking 0.95 / 1.39 / 0.17 dB) |

| 30 | 2026-12-19 | 7d4db8a | ringstart.py ff -40 (e5, stopped after 26 min; 0.2 us op test op_fin / op_head; PRESET=1 nodeset, rs_fp) | the ring's start at ff -40 C | e5: no operating point (docs/failures/46); the previous ldo ran in 52 s; with a nodeset 192 s, within 2 mV in 59 ns |
| 31 | 2026-12-19 | 7d4db8a | pts.sh ldo_g5.spice g5; devreg.py g5 (seven points); ringstart.py g5 (seven points); checks_g5.log (400 MHz and 0.05 mA loads, top14/15, vtf.py) | minimum load MBL (8 NBIAS copies, 40 uA): the committed regulator | table of docs/regulator.md; 5 % 49-83 ns (640 MHz), 49-84 ns (400 MHz); ring start within 2 mV in 58-77 ns, 0.4 mV in 96-145 ns; least PSRR 37.93-43.78 dB; light-load overshoot 16.3-24.0 % |
| 32 | 2026-12-19 | working tree with the committed ldo | `signoff sim signoff/mdll.toml reg --corner tt` (then ss, ff) | the sign-off command | tt 36.04 mV, 39.30 dB, 21.829 mV, 4.378 us, recovery 62.3 / 62.6 ns (81 s); ss 32.39 mV, 41.20 dB, 29.955 mV, 5.273 us, 81.5 / 81.9 ns (82 s); ff 55.07 mV, 38.35 dB, 15.998 mV, 3.494 us, 48.5 / 48.8 ns (109 s) |
| 33 | 2026-12-19 | copy of the working tree + the planted fault | `signoff sim ... reg --corner tt --out build/signoff/fault_tt` (and ss) in faultcopy | MCD m=24 | tt 37.12 dB (39.30), load step 26.82 mV; ss 32.99 dB (41.20), 36.01 mV |
| 34 | 2026-12-19 | committed ldo | dcload.py circuits/ldo.spice | DC load 0.05-3 mA | VDDR - VCTRL -2.5 to +5.3 mV (dcload_g5.log) |
| 35 | 2026-12-19 | committed ldo and that of 7d4db8a | mm.py CORNER TEMP LDO 20 (tt 27, ss -40, ff 125) | VDDR - VCTRL at DC with the kit's mismatch, seeds 1-20 | sigma 2.94 / 2.99 / 2.98 mV, worst -9.3 mV; previous 3.19 / 3.08 / 3.40 mV, worst -10.3 mV |

Runs 21-29 are of e5 (the same circuit without the minimum load, CSS 26 um or, from run 22's
soft start on, 25.3 um); the committed regulator is g5, runs 31-34. The recovery aims (within
0.4 mV 100 ns after a +-5 % step, within 2 mV 150 ns after the ring's start) are met on these
development decks at every point; they are datasheet lines, not rows.

## 2026-12-20: the staircase with the logic's latches held

| Tree | Command | Figures (dropout, least PSRR, load step, soft start) |
|---|---|---|
| 6dbb6ff (the CI command's run) | `bash .ci/run`, bench reg | tt 38.66 mV, 42.96 dB, 22.837 mV, 4.415 us; ss 34.38 mV, 40.69 dB, 32.723 mV, 5.318 us; ff: no value, ring_iv's operating point fell back to ngspice's transient op and the run passed the 30-minute bound (docs/failures/93) |
| a4a9693 | `signoff sim signoff/mdll.toml reg -j 3` (build/dev/runs/s3/fin/reg), schematic | tt 38.66 mV, 42.96 dB, 22.837 mV, 4.415 us; ss 34.38 mV, 40.69 dB, 32.723 mV, 5.318 us; ff 55.78 mV, 42.69 dB, 16.894 mV, 3.523 us |

## VCTRL from the post filter driven by the current DAC (2026-12-20)

Until commit 36139a4 bench reg drove the regulator's VCTRL from a bench source at the ring's 640 MHz
VDDR. Since then VCTRL comes from the tuning path as in mdll: bias, idac at a DAC level, lpf, and
fdac at the fine path's zero on FB (tandemrail/regbench.py tuning_path_lines). The level is the
one whose VDDR, from an operating point of every level with the ring's 640 MHz equivalent on VDDR,
lies nearest the ring's 640 MHz point. The ring's load is unchanged: its equivalent is
linearised at the 640 MHz point from the staircase measured in the same run, so at the level's
VDDR it draws the ring's current there. The PSRR is now the tuning path's, rail to VDDR, with
idac's and lpf's own paths from VDD. That is the transfer that bench model's supply sweep takes
(its tuning_ac deck). With idac and lpf in it, the dropout's DC sweep needs dynamic gmin stepping
at every point under signoff's simulator settings (ngbehavior=hsa), as the regulator alone
already did (120 times in the run before). Each point costs about 0.7 s, so the sweep takes some
100 s: 143 points from the rail down to VCTRL - 50 mV in 5 mV steps. It took 7 s without
signoff's settings (build/dev/runs/h_neigh/dbg). All on the schematic with estimated wire loads.

| # | Date | Tree | Command | What changed | Figures |
|---|---|---|---|---|---|
| 36 | 2026-12-20 | dfaf04c (copy in build/dev/runs/h_neigh/base) | `signoff sim signoff/mdll.toml reg --corner tt,ss,ff -j 1 --out build/dev/runs/h_neigh/before_reg` | before: VCTRL from a bench source | tt: dropout 38.66 mV, PSRR 42.96 dB (at 100 kHz), load step 22.837 mV, soft start 4.415 us, recovery 60.7 / 61.0 ns, VDDR setting 1.1448 V against VCTRL 1.1403 V; ss: 34.38 mV, 40.69 dB (at 50 MHz), 32.723 mV, 5.318 us, 79.7 / 80.1 ns; ff: stopped by hand after 16 minutes of CPU in the ring's staircase (ring_iv at ff -40 C), no figure |
| 37 | 2026-12-20 | 36139a4 | `signoff sim signoff/mdll.toml reg --corner tt -j 1 --out build/dev/runs/h_neigh/dev_reg` | VCTRL from lpf driven by idac | level 5 (VCTRL 1.1341 V, VDDR 1.1386 V, 1.7 mV below the ring's 640 MHz point 1.1403 V, band 3 at 637.1 MHz there); VDDR at levels 0..14 1.0884 to 1.1913 V; PSRR least 38.19 dB at 323 kHz (42.96 dB at 100 kHz before; 43.78 / 43.47 dB at 3.4 MHz, after / before; 50.73 / 49.20 dB at 10.9 MHz); stopped by hand in the dropout sweep (above), no other figure |
| 38 | 2026-12-20 | bd76879 (copy in build/dev/runs/h_neigh/tree_bd76879; bench reg as 36139a4) | `signoff sim signoff/mdll.toml reg --corner ss -j 1 --out build/dev/runs/h_neigh/after_reg_ss` | VCTRL from lpf driven by idac | level 14, the top (VCTRL 1.1664 V, VDDR 1.1726 V, **17.1 mV below** the ring's 640 MHz point 1.1897 V: band 3 runs 619.4 MHz at the top level at ss 125 C); dropout **256.98 mV** (34.38 before), PSRR 36.14 dB at 100 kHz (40.69 dB at 50 MHz before), load step 33.541 mV (32.723), soft start 5.729 us (5.318), recovery 80.7 / 81.2 ns; 5:29 wall, 326 s user CPU |
| 39 | 2026-12-20 | bd76879 (the same copy) | `signoff sim signoff/mdll.toml reg --corner tt -j 1 --out build/dev/runs/h_neigh/after_reg_tt` | VCTRL from lpf driven by idac | level 5 (VCTRL 1.1341 V, VDDR 1.1386 V, 1.7 mV below the 640 MHz point; band 3 at 637.1 MHz); dropout **261.96 mV** (38.66 before), PSRR 38.19 dB at 323 kHz (42.96 dB at 100 kHz before), load step 23.011 mV (22.837), soft start 4.683 us (4.415), recovery 61.0 / 61.3 ns (60.7 / 61.0); 9:01 wall, 536 s user CPU (the dropout sweep about 5 minutes of it), inside the bench's 30 minutes |

Runs 40-42 are of this change applied on main (commit f15fa39: main's a4a9693, the logic's
latches held at the staircase's operating point, is in it). Command `signoff sim
signoff/mdll.toml reg --corner C -j 1 --out build/dev/runs/h_neigh2/reg_C` on a copy of f15fa39's
files (build/dev/runs/h_neigh2/tree_a), two other simulations of this campaign and two to four of
other work beside it on the 8-core machine; schematic with estimated wire loads; CPU is user + system
of the whole command (`/usr/bin/time -v`), wall time from the same.

| # | Date | Tree | Corner | DAC level, VCTRL, VDDR (the ring's 640 MHz point) | dropout | least PSRR | load step | soft start | recovery | wall, CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| 40 | 2026-12-21 | f15fa39 | tt 27 C | level 5: 1.1341 V, 1.1386 V (1.1403 V; band 3 at 637.1 MHz there) | 261.96 mV | 38.19 dB at 323 kHz | 23.011 mV | 4.683 us | 61.0 / 61.3 ns | 8:48, 8.8 CPU-minutes (ring_iv about 3 minutes, the dropout sweep about 4.7) |
| 41 | 2026-12-21 | f15fa39 | ss 125 C | level 14, the top: 1.1664 V, 1.1726 V (1.1897 V; band 3 at 619.4 MHz there) | 256.98 mV | 36.14 dB at 100 kHz | 33.541 mV | 5.729 us | 80.7 / 81.2 ns | 4:03, 4.1 CPU-minutes |
| 42 | 2026-12-21 | f15fa39 | ff -40 C | level 1: 1.1114 V, 1.1153 V (1.1148 V; band 3 at 641.0 MHz there) | 315.12 mV | 38.82 dB at 459 kHz | 16.986 mV | 3.700 us | 47.6 / 47.8 ns | 7:13, 7.2 CPU-minutes (ring_iv 2 minutes of wall time, the dropout sweep 4.3) |
| 43 | 2026-12-21 | 6efcab8 (copy build/dev/runs/h_neigh2/tree_b) | ff -40 C, `signoff sim signoff/mdll.toml reg detector model --corner ff -j 3 --out build/dev/runs/h_neigh2/confirm_ff` (the three benches three simulations at a time) | as run 42 | 315.12 mV | 38.82 dB | 16.986 mV | 3.700 us | as run 42 | 13:12 (ring_iv 3:40, the dropout sweep 7:48; 54 CPU-minutes for the whole command, 30 detector samples and two model points with it) |

Runs 40 and 41 give runs 39 and 38 to the digit. Run 42 is the first ff figure of bench reg with
VCTRL from the tuning path: its ring staircase (ring_iv at ff 1.89 V -40 C), which had been stopped
after 16 CPU-minutes on dfaf04c (run 36), converged with the latches held (a4a9693,
docs/failures/93) and took 2 minutes. At ff VDDR spans 1.1053 to 1.1875 V over levels 0..14, and
the tuning path's dropout sweep (166 points from 1.89 V down to VCTRL - 50 mV, dynamic gmin
stepping at each) is the longest deck. The same bench with a bench VCTRL (a4a9693, the table
above): tt 38.66 mV, 42.96 dB, 22.837 mV, 4.415 us; ss 34.38 mV, 40.69 dB, 32.723 mV, 5.318 us;
ff 55.78 mV, 42.69 dB, 16.894 mV, 3.523 us. Run 43 repeats run 42 to the digit in 13:12 of wall time, its decks
slower by up to 1.8 times beside bench detector's samples and bench model's points. That longest
run on record sets the bench's bound in signoff/mdll.toml: 27 minutes.

Findings of runs 37 to 43. (1) The tuning path rejects the rail less than the regulator alone at
low frequency: 38.2 dB at 323 kHz at tt, 36.1 dB at 100 kHz at ss and 38.8 dB at 459 kHz at ff,
against 43.0, 40.7 and 42.7 dB from a bench VCTRL. The difference is idac's and lpf's own paths from VDD. Bench model's supply
sweep already took this transfer (its tuning_ac deck). (2) With the DAC in the path, the dropout is
the tuning path's: as the rail falls, idac's current sources lose their headroom and VCTRL falls
with them before the regulator drops out. The dropout is 262 mV at tt, 257 mV at ss and 315 mV
at ff: VDDR falls 10 mV below its setting at rails of about 1.40, 1.43 and 1.43 V, under the
corners' 1.8, 1.71 and 1.89 V. (3) At ss 125 C no DAC level brings band 3 to 640 MHz: level 14
gives 619 MHz there, so 640 MHz at ss needs another band (the loop's band search picks it). The bench
keeps band 3 and the top level, and says so on its progress line. Bench reg's rows carry no
limit.
