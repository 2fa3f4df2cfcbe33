# Runs of bench osc (tuning curves of every band on transistors)

Every run of bench osc or of its development form, newest last: date (machine clock), the commit it
ran on (plus the working-tree change it tested), the command, what changed, and the figures
(f_low_mhz, f_high_mhz, overlap_min_pct; the rows need f_low_mhz at most 400, f_high_mhz at least
640, overlap_min_pct at least 20). "dev" runs are
`python3 benches/osc.py --corner C --temp T --leaves FOLDER --run build/dev/tuning/...`: models from
tandemrail.spice.write_header at that corner and temperature, leaf blocks from FOLDER (the tuning
path's candidate with every other leaf from git HEAD), parents from circuits/; "sim" runs are
`signoff sim signoff/mdll.toml osc --corner C --at temp=T`. All figures are from the transistor
schematic with junction areas and estimated wire loads, none from an extracted layout. CPU times
are of one ngspice process on one core of the development machine with up to seven other
simulations beside it.

## 2026-12-19

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 1 | b1cf784 + working tree | dev, tt 27 C, leaves build/dev/tuning/v3 (run folder osc_v3_tt_27) | first cut of the bench: 40 steps a cycle at 1.2 GHz, 40 estimated cycles a band, 150 ns before band 0 from a start with every ring node held at 0 V | failed: level 2 band 2 not settled (1195 / 1183 MHz); VDDR overshot to 1.57 V after the start (docs/failures/16); 6 min 56 s for the one level deck (docs/failures/17) |
| 2 | b1cf784 + working tree | dev, tt 27 C, leaves build/dev/tuning/v4 (osc_v4b_tt_27) | kick start with 120 ns settle, symmetric-start deck, 25 steps a cycle at 1.1 GHz, 14 estimated cycles a band, 4-cycle windows within 0.4 %; tuning path: Vgs-multiplier lpf, five-segment DAC cells | f_low_mhz 313.23, f_high_mhz 863.82, overlap_min_pct 56.64 (bands 2 and 1); bands and levels monotonic; symmetric start: differential swing 1.04 of VDDR; 6 min 0 s |
| 3 | acd30d8 | dev, tt -40 C, leaves build/dev/tuning/v5 (snapshot of the leaves as of b1cf784 with this commit's idac and lpf; parents from the working tree) (six/osc_tt_-40) | none | f_low_mhz 308.58, f_high_mhz 873.06, overlap_min_pct 46.18 (bands 2 and 1); monotonic; symmetric start 1.04; 7 min 56 s. The other five points of this series stopped at once: the working tree's xro had taken a new refbuf port (commit 0486d40) that the snapshot's refbuf lacked, so the series was run again on one commit's snapshot |
| 4 | 82459c9 | dev, tt 27 C, leaves and parents build/dev/tuning/snap_005a617 (every circuit of commit 005a617) (six2/osc_tt_27) | the ring of 0486d40 (transmission-gate multiplexer, four dcell copies in the reference path on VDDR); bench time step for 1.0 GHz | f_low_mhz 322.22, f_high_mhz 903.78, overlap_min_pct 69.02 (bands 2 and 1); monotonic; symmetric start 1.09; VDDR now sits 38 mV (band 0) to 21 mV (band 15) below VCTRL at level 2, against 8 mV above it in run 2; 9 min 36 s |
| 5 | 259eac0 | dev, ss 1.71 V -40 C, snapshot of 005a617 (six3/osc_ss_-40) | bench: 10 estimated cycles a band, 3-cycle windows within 0.5 % | f_low_mhz 254.04, f_high_mhz 808.68, overlap_min_pct 28.89 (bands 2 and 1: band step 11.6 % against 15 % of tuning over levels 2..12); monotonic; symmetric start 1.09; VDDR 48 mV below VCTRL at band 0, level 2; 8 min 3 s |
| 6 | 259eac0 | dev, ff 1.89 V 125 C, snapshot of 005a617 (six3/osc_ff_125) | none | f_low_mhz 370.53, f_high_mhz 956.54, overlap_min_pct 105.86 (bands 8 and 7); monotonic; symmetric start 1.18; 9 min 41 s |
| 7 | 259eac0 | dev, ss 1.71 V 125 C, snapshot of 005a617 (six3/osc_ss_125) | none | f_low_mhz 261.00, f_high_mhz 837.29, overlap_min_pct 58.51 (bands 2 and 1); monotonic; symmetric start 1.08; 10 min 33 s |
| 8 | 259eac0 | dev, ff 1.89 V -40 C, snapshot of 005a617 (six3/osc_ff_-40) | none | failed: level 7 band 5 not settled (612.0 / 618.3 MHz in its last two windows; docs/failures/18); level 2 had measured band 0 793.7 MHz, band 15 364.1 MHz; about 13 min of CPU to the failure |
| 9 | c8c1f43 | sim, tt -40 C (`signoff sim signoff/mdll.toml osc --corner tt --at temp=-40`, run folder build/signoff/mdll.sim.osc/spec/osc/tt_temp_-40.0) | a band that does not settle is measured again in a deck of its own | not finished: symmetric start 1.09; level 2 band 0 774.9 MHz, band 15 326.0 MHz (VDDR 1.1853 to 1.2088 V against VCTRL 1.2228 V); level 7 band 0 840.4 MHz, band 15 353.0 MHz, band 4 measured again after 602.3 / 608.7 MHz in the level deck; the level-12 deck had run 18 min 43 s of CPU (level 2 took about 4 min) when it was stopped, at the end of the working session; no figure printed |
| 10 | 33d5e80 | sim at all six points on a clean clone (the CI command's run; the clone's run folders spec/osc/*_temp_*) | none | tt -40 C 326.5 / 890.9 MHz / 58.7 %, tt 125 C 320.3 / 897.3 / 87.2 %, ss 125 C 265.6 / 829.9 / 58.4 %, ff 125 C 382.8 / 971.2 / 98.5 % (f_low / f_high / least overlap); ff -40 C failed: level 2 band 0 not settled (254.5 then 229.1 MHz); ss -40 C: the 80 ns start deck had not ended after 20 and 25 minutes |

Runs 11 to 17 are development decks and bench runs in build/dev/osc2 (not committed), with models
from tandemrail.spice.write_header and signoff's simulator settings (SPICE_USERINIT_DIR), leaves and
parents from a snapshot of one commit (snap: 7d4db8a; snap_sink: 7d4db8a with the dump sink of
6c23e87; snap_final: 655cd50, with the ldo of 112c64b). Times are simulator CPU seconds of one
ngspice process, with seven to nine other simulations on the eight cores.

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 11 | 7d4db8a | operating points, ff 1.89 V -40 C and ss 1.71 V -40 C (op_tran.py, op2.py, startdeck.py) | none | ff -40 C with the kick: Newton, gmin and source stepping failed, ngspice's transient fallback ended at VDDR 1.888 V, FBP 1.888 / FBN 0 V (the .ic not applied), VCTRL 1.148 V; without the kick: true gmin, VDDR 1.303 V, pass gate at VDD; ss -40 C start deck: every stepping failed and the fallback had not ended after a minute (docs/failures/48) |
| 12 | 7d4db8a + dump on a 1.2 V bench source (snap_vdmpx) | op2.py, ss -40 C level 7, ff -40 C level 2 | the dump off VDDR (test only) | ss -40 C converged (VDDR 1.3290 V, VCTRL 1.3291 V); ff -40 C converged without the kick (1.1495 / 1.1476 V), with the kick the fallback ran past 15 min |
| 13 | 7d4db8a + dump sink (snap_sink) | op2.py as run 12 | idac sink, 24 NBIAS copies | ss -40 C converged (true gmin; VDDR 1.3283 V, VCTRL 1.3291 V, VG 0.670 V); ff -40 C with the kick still in the fallback after 4 min (stopped) |
| 14 | 7d4db8a, snap and snap_sink | longrun.py: ff -40 C level 2 band 0 from the kick, 1.5 us; ff -40 C and ss -40 C from the symmetric operating point with the sink, 600 ns | none | from the kick: VREP -0.21 V at 50 ns, VDDR 0.865 V at 400 ns (143 MHz), back within 2 mV at 1.4 us (923 MHz); with the sink, from the symmetric point: ff VDDR 0.916 V at 100 ns, 1.140 V at 575 ns (VCTRL 1.148 V); ss VDDR 1.006 V at 200 ns, 1.243 V at 575 ns (VCTRL 1.304 V); 371 s and 214 s wall (docs/failures/49) |
| 15 | 7d4db8a, snap_sink | vrep.py, ff -40 C level 2 band 0, 400 ns | VREP preset to VCTRL + 30 mV | VDDR least 1.119 V at 80 ns, 4 mV low at 380 ns (910 MHz); with VCTRL + 50 mV the operating point fell to the fallback: not used |
| 16 | 7d4db8a + working tree (the chain of decks), snap_sink | dev, ss -40 C (r2_ss_-40) | bench: one chain of decks continuing the running ring; settle decks judged by three 40 ns windows within 0.1 % | start settled after 1400 ns at 806.66 MHz (VDDR 1.3009 V, VCTRL 1.3040 V), symmetric start 1.06; level 2 band 0 809.9, band 15 280.5 MHz (106 s for the level deck); level 7 settle 600 ns; stopped at the level-7 deck when the ldo of 112c64b was committed. ff -40 C (r1, r2) stopped in its start for the same reason |
| 17 | 655cd50 + working tree (the chain, first band taken from the settle deck not yet), snap_final | dev, ff 1.89 V -40 C (fin_ff_-40) | the ldo of 112c64b | f_low_mhz 396.59, f_high_mhz 1044.95, overlap_min_pct 43.86: all three met (f_low by 0.9 %); start settled in one 200 ns deck at 921.27 MHz (VDDR 1.1476 V, VCTRL 1.1476 V), symmetric start 1.08; level 2 band 15 396.6 MHz; 1025 s of CPU (17 min 57 s wall) |
| 18 | 655cd50 + working tree, snap_final | dev, ss 1.71 V -40 C (fin_ss_-40) | as run 17 | f_low_mhz 288.57, f_high_mhz 914.02, overlap_min_pct -3.01 (bands 1 and 0): band_overlap unmet; with band 0 at level 2 as settled in the start deck (809.98 against 824.4 MHz in the level deck's first segment) 11.3 % (bands 2 and 1); symmetric start 1.06; start settled after 400 ns; 808 s of CPU (docs/failures/50) |
| 19 | 655cd50 | DC decks of bias, idac and lpf at the six points (build/dev/osc2/dac, dac.py) with the idac's base at 56, 44, 36 and 28 segments | the base | span over levels 2..12 at -40 C 43.6 / 50.6 / 56.8 / 65.0 mV, at 125 C 69 / 80 / 90 / 102 mV; a fit of run 18's curves to VCTRL: least overlap at ss -40 C 11.3 / 42.1 / 69.8 / 106.6 %, f_low 288.6 / 275.7 / 265.4 / 252.9 MHz, f_high 914.0 / 896.2 / 882.5 / 867.1 MHz; 36 taken |
| 20 | 545471e (bench) with the circuits of 655cd50 and the idac's base at 36 segments (snap_final2; ldo of 112c64b) | dev, ss 1.71 V -40 C (fin2_ss_-40) | idac base 36 | f_low_mhz 265.13, f_high_mhz 879.90, overlap_min_pct 53.80 (bands 1 and 0): all three met; symmetric start 1.06; start settled after 400 ns at 747.09 MHz (VDDR 1.2746 V, VCTRL 1.2758 V); each change of level settled in 400 ns; first segments against their settle decks +0.2, +0.4, +0.2 %; 857 s of CPU (14 min 55 s wall) |
| 21 | as run 20 | dev, ff 1.89 V -40 C (fin2_ff_-40) | idac base 36 | f_low_mhz 361.41, f_high_mhz 1003.20, overlap_min_pct 103.15 (bands 4 and 3): all three met; symmetric start at level 2 band 0 (swing in the start deck's 100..200 ns); start settled in one deck; level 7 settle 400 ns; the level decks' steps a cycle (ngspice's own error control under the 40 ps bound): 43 at 838 MHz, 61 at 591, 76 at 443, 89 at 361 MHz; 1203 s of CPU (20 min 51 s wall; decks: start 173 s, level 2 167 s, settle to level 7 255 s, level 7 219 s, settle to level 12 185 s, level 12 209 s) |
| 22 | 545471e (bench) with the circuits of a7c6927 (snap_final3: the ldo of 8ff95c1, with its 40 uA minimum load) | dev, ss 1.71 V 125 C (fin3_ss_125) | none | f_low_mhz 248.81, f_high_mhz 797.66, overlap_min_pct 102.57: all three met; symmetric start 1.07; start settled in one deck at 662.32 MHz (VDDR 1.0670 V, VCTRL 1.0640 V); each change of level 400 ns; 660 s of CPU (11 min 47 s wall) |
| 23 | as run 22 | dev, tt 1.8 V -40 C (fin3_tt_-40) | none | f_low_mhz 310.89, f_high_mhz 942.07, overlap_min_pct 79.40 (bands 2 and 1): all three met; symmetric start 1.07; each change of level 400 ns; 1125 s of CPU (20 min 45 s wall) |
| 24 | as run 22 | dev, ff 1.89 V 125 C (fin3_ff_125) | none | f_low_mhz 346.92, f_high_mhz 943.10, overlap_min_pct 168.57: all three met; symmetric start 1.07; 991 s of CPU (18 min 33 s wall) |
| 25 | as run 22 | dev, tt 1.8 V 125 C (fin3_tt_125) | none | f_low_mhz 295.16, f_high_mhz 872.28, overlap_min_pct 142.58: all three met; symmetric start 1.07; 797 s of CPU (14 min 4 s wall) |

Runs 20 to 25 are the six points of the bench as committed (545471e and after), all three rows met
at each: f_low_mhz 265.13 to 361.41 (limit at most 400), f_high_mhz 797.66 to 1003.20 (at least
640), overlap_min_pct 53.80 to 168.57 (at least 20); the ring separated from its symmetric
operating point at every point (swing 1.06 to 1.08 of VDDR). The two -40 C points at ss and ff ran
with the ldo of 112c64b, the four others with that of 8ff95c1 (its 40 uA minimum load added); the
figures are the schematic's. Not run: `signoff sim` of this bench on the committed tree (the
development runs take the same decks, with signoff's simulator settings, from a snapshot of the
committed circuits). The plot docs/plots/tuning_six_points.png is drawn from these six records.

Runs 26 to 29 are `signoff sim` runs with `-j 1` on this machine (run folders under
build/dev/osccold, not committed) and development decks of the start's operating point
(build/dev/osccold/op and start: opdeck.py, startcheck.py; docs/failures/75).

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 26 | ca67263 | sim, ss 1.71 V -40 C (head_ss_-40) | none | failed in osc_start: Newton, dynamic and true gmin and source stepping failed, and the bench refused the transient fallback; 39 s of CPU |
| 27 | ca67263, 58e7cad and mixes of their blocks | the osc_start deck cut down to its operating point, seven points | none | Newton alone never converged. On ca67263: ss -40 C none; ff -40 C source stepping; the other five dynamic gmin. On 58e7cad: ss -40 C true gmin. 58e7cad plus the idac, sel or div8 of ca67263 each converged, and so did ca67263 with any one of them from 58e7cad: no single change is the cause (docs/failures/75) |
| 28 | ca67263 + working tree (osc_op: the start's known state) | sim, ss 1.71 V -40 C (fix_ss_-40) | the start deck's .nodeset from osc_op (START_LATCH held) | f_low_mhz 261.72, f_high_mhz 846.21, overlap_min_pct 50.76 (bands 1 and 0): all three met. osc_op converged by true gmin (9 s of CPU) and osc_start by Newton. Symmetric start: swing 1.06; start settled after 400 ns at 719.24 MHz (VDDR 1.2746 V, VCTRL 1.2758 V). 12 decks, 1174 s of CPU (19 min 35 s wall) |
| 29 | as run 28 | sim, ff 1.89 V -40 C (fix_ff_-40) | as run 28 | f_low_mhz 354.11, f_high_mhz 952.59, overlap_min_pct 106.77 (bands 4 and 3): all three met. osc_op converged by dynamic gmin (15 s of CPU) and osc_start by Newton. Symmetric start: swing 1.06; start settled after 400 ns at 800.46 MHz (VDDR 1.1204 V, VCTRL 1.1202 V). 10 decks, 1745 s of CPU (29 min 7 s wall) |

## 2026-12-20: the bench's CPU (the tuning path preset from a DC table)

Runs 30 to 49: development runs (`python3 benches/osc.py --corner C --temp T --leaves circuits
--run FOLDER`, models from tandemrail.spice.write_header, plain ngspice settings, leaves and parents
from circuits/ of e41c8e6) and development decks, run folders under runs/h_osc and runs/osc_base_tt27
of the development machine (not committed), each with the tree's diff beside it; "sim" is `signoff
sim signoff/mdll.toml osc --corner C --at temp=T -j 1` (signoff's simulator settings,
ngbehavior=hsa among them). Schematic throughout. CPU is the simulator's (the sum of the decks'
cpu_s in curves.json), one ngspice process on one core with six to eight other simulations on the
eight cores: the same deck took 96 s and 171 s at two loads, and one run 1136 s and 1204 s twice
(runs 38 and 40).

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 30 | e41c8e6 | dev, tt 27 C (osc_base_tt27): the A run | none | f_low_mhz 307.32, f_high_mhz 884.59, overlap_min_pct 101.60 (bands 2 and 1); start settled after 400 ns at 744.89 MHz; level 7's settle decks "settled" after 600 ns at 341.75 MHz and level 12's after 400 ns at 884.59 MHz, each still on a slow approach (0.29 % and 0.62 % short of the fitted asymptote, VCTRL 0.4 and 1.3 mV short: docs/failures/86); 11 decks, 2492 ns, 1721 s of CPU (osc_op 22, osc_start 171 + 166, osc_l2 237, settle to level 7 119 + 103 + 120, osc_l7 220, settle to level 12 158 + 175, osc_l12 230) |
| 31 | e41c8e6 | DC decks of the tuning path alone (bench loop's `tuning_dc`), tt 27 C, its 600 ohm stand-in altered from 600 to 3000 ohm (exp/dc_tt27) | none | 600 ohm: VG 0.717 V, VREP 1.423 V, VDDR 1.1113 V; the running ring of run 30 (band 0, level 2) holds VG 0.792 V and VREP 1.120 V, which the stand-in gives near 1.6 kohm (0.69 mA): 600 ohm draws about 2.5 times the present ring's current; VREP = VDDR near 1.65 kohm; 5 s of CPU |
| 32 | e41c8e6 + working tree | the start (osc_op and osc_start, 200 ns, 100 ps bound) with the tuning path's nodes by .ic from the 600 ohm table, tt 27 C (exp/s1_tt27) | start preset | VDDR 1.160 V over the first 10 ns and 1.171 V over the next (VCTRL 1.107 V); not settled in 200 ns (741.54 / 745.09 MHz); 24 + 162 s |
| 33 | as 32 | the same from the DC solution at 1650 ohm (exp/s2_tt27) | preset with VREP = VDDR | VDDR's dip 6 mV (1.106 V at 40 ns) against 56 mV in run 30; settled in the one 200 ns deck at 744.73 MHz (run 30: 744.89 after 400 ns); 24 + 158 s |
| 34 | as 32 | `tuning_table` (the stand-in a current sink, swept by `dc`, taken where VREP = VDDR) at tt 27, ff -40, ss 125, ss -40 and ff 125 C (exp/tab_*) | | the stand-in at levels 2 / 7 / 12: tt 27 C 0.660 / 0.777 / 0.863 mA, ff -40 C 0.705 / 0.811 / 0.888, ss 125 C 0.611 / 0.735 / 0.827, ss -40 C 0.789 / 0.897 / 0.975, ff 125 C 0.598 / 0.724 / 0.818; 7 to 16 s of CPU each |
| 35 | as 32 | the start from that table, ff -40 C (exp/s2_ff-40) | | settled in one 200 ns deck at 804.03 MHz; 26 + 279 s |
| 36 | as 32 | a settle deck at level 7, band 15, from run 30's level-2 end with the tuning path moved (bench loop's `move_tuning` on the table), tt 27 C, 100 ps bound (exp/l7_tt27) | settle preset | VDDR within 0.3 mV of its end from 60 ns on; settled in one 200 ns deck at 342.85 MHz (tail fit 342.85 MHz) against run 30's 341.75 after 600 ns; 123 s |
| 37 | as 32 | dev, tt 27 C (b1_tt27) | each settle span at the head of its level deck (four decks; osc_op merged into the start) | 307.36 / 892.31 / 107.13 %; 4 decks, 1456 ns, 956 s. Not kept: the spans passed with little margin (read again at shorter lengths: level 7 settled from 110 ns but not at 120, level 12 from 120 ns, the start only at 200 ns), and a span that does not settle voids the whole level deck after it (some 600 s again at ff -40 C), where a settle deck of its own is continued for some 100 s |
| 38 | as 32 | dev, tt 27 C (b2_tt27) | the bench of this commit with the tail fit's windows from the band's estimate | 307.31 / 892.37 / 107.42 % (bands 2 and 1); every start and settle deck settled at once; 7 decks, 1572 ns, 1136 s (osc_dc 13, osc_start 207, osc_l2 272, settle to level 7 87, osc_l7 225, settle to level 12 105, osc_l12 226); judged again with this commit's fit windows: the same decisions |
| 39 | as 38 | dev, ff -40 C (b2_ff-40) | as 38 | osc_settle_l7 not settled: fit windows of 7 periods (0.88 of a reference period at 398 MHz) left 0.061 % rms about the fit; windows of 8 (one reference period) leave 0.008 % and settle it at 397.48 MHz, so the fit's windows are now one reference period at the span's frequency; stopped in its continuation |
| 40 | this commit's bench (its DC table still a `dc` sweep: the same table within 0.008 mV) | dev, tt 27 C (b3_tt27) | | 307.31 / 892.37 / 107.42 % (bands 2 and 1), as run 38 figure for figure; symmetric start: swing 1.07; 7 decks, 1204 s (20.1 min; osc_dc 8, osc_start 156, osc_l2 254, settle to level 7 107, osc_l7 260, settle to level 12 152, osc_l12 267) |
| 41 | as 40 | dev, ff 1.89 V -40 C (b3_ff-40) | | f_low_mhz 355.59, f_high_mhz 959.29, overlap_min_pct 107.59 (bands 4 and 3): all three met; start settled in its 200 ns at 804.75 MHz (swing 1.06), each change of level in one 140 ns deck (397.48 and 959.29 MHz), no band measured again; 7 decks, 1382 s (23.0 min; osc_dc 12, osc_start 207, osc_l2 260, settle to level 7 104, osc_l7 290, settle to level 12 184, osc_l12 326) |
| 42 | as 40 | dev, tt 1.8 V -40 C (b3_tt-40) | | f_low_mhz 309.09, f_high_mhz 911.56, overlap_min_pct 88.27 (bands 2 and 1): all three met; swing 1.06; every start and settle deck settled at once; 7 decks, 1149 s (19.2 min) |
| 43 | as 40 | `tuning_table` at ff -40 C with signoff's .spiceinit (exp/tab3_ff-40_hsa) | | with ngbehavior=hsa the `dc` sweep fell to gmin stepping at every point and had not ended after 8 minutes of CPU (the first sim run of this bench, stopped); the table is now 13 operating points a level (0.3 to 1.5 mA): 27 s, the same values as the sweep within 0.008 mV without hsa; with hsa VCTRL sits 3.1 mV higher at level 2 (1.1202 V against 1.1171 V): signoff's settings read the kit otherwise, so development and CI figures differ by more than the bench's own scatter |
| 44 | this commit | sim, ff 1.89 V -40 C (sim_ff-40) | | f_low_mhz 358.80, f_high_mhz 965.72, overlap_min_pct 105.49 (bands 4 and 3): all three met; start settled in its 200 ns at 811.46 MHz (swing 1.07), each change of level in one 140 ns deck; 7 decks, 1972 s (32.9 min; osc_dc 30, osc_start 279, osc_l2 399, settle to level 7 152, osc_l7 440, settle to level 12 236, osc_l12 436). The CI command's run of c5c8787 (docs/runs/loop.md run 60, the bench before): 358.83 / 962.38 / 103.98 % in 62.7 minutes of CPU |
| 45 | as 40 | dev, ss 1.71 V -40 C (b3_ss-40) | | f_low_mhz 260.57, f_high_mhz 845.58, overlap_min_pct 56.86 (bands 1 and 0): all three met; the start's operating point (the tuning path and START_LATCH held, no osc_op) converged; the start settled only after 620 ns (716.80 MHz): its first continuations rose 0.1 % within their 140 ns (716.0 to 716.9 MHz at a flat VDDR), which the tail fit refused; level 7 settled after one continuation (280 ns); 11 decks, 2132 ns, 1754 s (29.2 min) |
| 46 | as 40 | a continuation at ss -40 C from run 45's settled start (exp/rel_ss-40): from bench loop's state (the ring, banks, select logic and tuning path) against one from every node of the deck | | with every node held the windows ran flat from the release (717.01, 716.99, 716.89, 717.16, 716.96 MHz); from the bench's state they rose 0.07 % over the first 60 ns (716.70 to 717.23); the nodes outside that state lay far from where the operating point puts them (the detector's latches, outbuf's level shifter and refbuf's nets up to a rail apart) |
| 47 | as 40 with every inner net of mdll in the state | dev, ss -40 C and tt 27 C (b4_ss-40, b4_tt27), stopped | the whole mdll held at each continuation | the start at ss -40 C still needed two continuations (its approach itself is slow there); at tt 27 C the settle deck at level 7 swung 0.3 % between its windows: held at the old level, the idac's inner nets stepped at the release. Not kept: the state stays bench loop's |
| 48 | 620bc73 (this bench) | sim, tt 1.8 V -40 C (sim_tt-40), not finished: its simulator was stopped in osc_l7 while the CI command ran on d510f8d (the merge of this bench) | | start settled after 480 ns at 769.02 MHz (swing 1.07; the tail fit refused its first continuation, 0.12 % short of a 175 ns approach); level 2 band 15 309.0 MHz (f_low_mhz 308.94 in the CI command's run of c5c8787); level 7 settled in its 140 ns deck at 343.73 MHz; 1004 s of CPU to there (osc_dc 31, osc_start 184 + 155 + 158, osc_l2 348, settle to level 7 128) |
| 49 | as 48 | sim, ss 1.71 V -40 C (sim_ss-40), not finished, stopped as run 48 | | the start's operating point (tuning path and START_LATCH held, no osc_op) converged under signoff's settings; start settled after 340 ns at 725.75 MHz, swing 1.06; level 2 band 15 263.9 MHz (263.94 in the CI command's run); level 7 settled after one continuation (280 ns) at 292.08 MHz; 913 s of CPU to there (osc_dc 36, osc_start 172 + 148, osc_l2 323, settle to level 7 118 + 116) |

A/B at tt 27 C (run 30, the bench before, against run 40, this commit's; development runs of the
same circuits): f_low_mhz 307.32 / 307.31 (-0.003 %), f_high_mhz 884.59 / 892.37 (+0.88 %),
overlap_min_pct 101.60 / 107.42; 1721 s of CPU in 11 decks against 1204 s (1136 s in run 38) in 7.
The largest change of each band's three frequencies, in band order 0..15: +0.88, +0.44, +0.39,
+0.34, +0.33, +0.33, +0.22, +0.16, +0.19, +0.16, +0.13, +0.10, +0.11, +0.11, +0.16, +0.71 %. The
level-2 curves agree within -0.11 to +0.01 % (band 0 +0.12 %: run 30 read it at the settle decks'
100 ps bound, this bench at the level decks' 40 ps); level 12 reads 0.88 % (band 0) falling to
0.02 to 0.11 % (bands 11 to 15) higher and level 7's band 15 0.71 % higher: run 30's settle decks passed slow
approaches at both changes of level, and its level decks stepped on while the tuning path was
still moving (docs/failures/86). At -40 C against the CI command's run of c5c8787: tt -40 C
(development, run 42) 309.09 / 911.56 / 88.27 % against 308.94 / 904.93 / 83.42 %; ff -40 C
(sim, run 44) 358.80 / 965.72 / 105.49 % against 358.83 / 962.38 / 103.98 %. A development run
reads otherwise than signoff's settings (run 43: VCTRL 3.1 mV apart at ff -40 C; ff -40 C
development run 41: 355.59 / 959.29 / 107.59 %), so only run 44 compares like with like. CPU a
point: tt 27 C 19 to 20 minutes, tt -40 C 19.2, ff -40 C 23.0 (development) and 32.9 (sim), ss
-40 C 29.2 with its four continuations, against 36 to 63 minutes in the CI command's run. The
target of 12 minutes at ff -40 C is not reached: the three level decks (their 48 segments of ten
estimated periods at the 40 ps time-step bound, which binds 65 % of their steps at tt 27 C) take
two thirds of a run, and none of the levers here shortens them.
