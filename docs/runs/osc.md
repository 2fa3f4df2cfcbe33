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

## 2026-12-21: the levels side by side, segments sized from the held bands

The bench of 0396a8d (tandemrail/osc.py: levels 7 and 12 fork from the start's end, their settle
decks and then the three level decks run side by side, at most three ngspice processes; each
segment 7.5 periods at an estimate drawn through the held bands' settled readings) against the
bench of 6a37c64 (one chain of seven decks, segments of ten periods of a fixed estimate), on the
same circuits. Every run is `signoff sim signoff/mdll.toml osc --corner C --at temp=T --out
FOLDER` (signoff's settings, the transistor schematic with junction areas and estimated wire
loads); run folders A_*, B*_* (not committed). CPU is user + system of the whole command
(/usr/bin/time: signoff, Python and every ngspice process), wall its elapsed time; "decks" is the
bench's own record of each deck's simulated time and CPU (spice.run_timed: each process's own
resource usage). The machine had 5 to 11 other simulations and layout jobs on its 8 cores, so
only runs made at the same time compare CPU and wall like with like (runs 50/51, 57/58, 60/61).

| # | Tree | Point | Result | CPU, wall | Decks (simulated ns / CPU s) |
|---|---|---|---|---|---|
| 50 | 6a37c64 | tt 1.8 V -40 C (A_tt-40), beside run 51 | 308.01 / 913.26 / 90.69 % (bands 2 and 1), the CI command's figures to the last digit; continued: level 2 340 ns; no band measured again | 1915 s, 2130 s | 8 decks, 1712 ns: dc 37, start 200/219, start_more1 140/167, l2 364/358, settle l7 140/130, l7 364/374, settle l12 140/196, l12 364/428 |
| 51 | 0396a8d (its tree but for that commit's reading of the log's carriage returns in spice.run_timed: the same decks) | tt 1.8 V -40 C (B1_tt-40), beside run 50 | 307.99 / 910.48 / 87.24 % (bands 2 and 1); against the CI command's 308.01 / 913.26 / 90.69: -0.01 %, -0.30 %, -3.45 points; continued: level 2 340 ns; no band measured again | 1596 s, 1099 s | 8 decks, 1457 ns: dc 37, start 200/220, start_more1 140/159, settle l7 140/136, settle l12 140/180, l7 273/277, l12 261/273, l2 303/310 |
| 52 | 0396a8d | ff 1.89 V -40 C (B2_ff-40) | 358.05 / 963.48 / 105.09 % (bands 4 and 3); against the CI command's 358.45 / 966.00 / 107.02: -0.11 %, -0.26 %, -1.93 points; continued: none; no band measured again | 2782 s, 1868 s | 7 decks, 1228 ns: dc 33, start 200/403, settle l7 140/310, settle l12 140/405, l12 233/509, l7 243/507, l2 271/611 |
| 53 | 6a37c64 | ff 1.89 V -40 C (A_ff-40), beside runs 52 and 54 to 56 | 358.45 / 966.00 / 107.02 % (bands 4 and 3), the CI command's figures to the last digit; continued: none; no band measured again | 3065 s, 3729 s | 7 decks, 1572 ns: dc 50, start 200/447, l2 364/706, settle l7 140/221, l7 364/635, settle l12 140/309, l12 364/687 |
| 54 | 0396a8d | tt 1.8 V 125 C (B2_tt125) | 294.13 / 847.63 / 148.76 % (bands 2 and 1); against the CI command's 294.13 / 849.42 / 150.76: -0.00 %, -0.21 %, -2.00 points; continued: none; no band measured again | 1295 s, 865 s | 7 decks, 1351 ns: dc 28, start 200/193, settle l7 140/126, settle l12 140/152, l7 283/256, l12 267/251, l2 320/285 |
| 55 | 0396a8d | ss 1.71 V -40 C (B2_ss-40) | 262.94 / 855.76 / 54.71 % (bands 1 and 0); against the CI command's 263.02 / 858.68 / 57.29: -0.03 %, -0.34 %, -2.58 points; continued: level 2 340 ns; no band measured again | 1573 s, 946 s | 8 decks, 1567 ns: dc 44, start 200/209, start_more1 140/146, settle l7 140/109, settle l12 140/170, l12 296/292, l7 310/292, l2 342/305 |
| 56 | 0396a8d | ss 1.71 V 125 C (B2_ss125) | 247.93 / 779.38 / 102.82 % (bands 2 and 1); against the CI command's 248.05 / 780.98 / 104.01: -0.05 %, -0.20 %, -1.19 points; continued: none; no band measured again | 1236 s, 691 s | 7 decks, 1480 ns: dc 25, start 200/165, settle l7 140/116, settle l12 140/137, l12 308/254, l7 326/253, l2 365/282 |
| 57 | 0396a8d | ff 1.89 V 125 C (B2_ff125), beside run 58 | 345.91 / 915.03 / 176.14 % (bands 4 and 3); against the CI command's 345.80 / 916.19 / 175.27: +0.03 %, -0.13 %, +0.87 points; continued: none; no band measured again | 1172 s, 598 s | 7 decks, 1249 ns: dc 23, start 200/194, settle l7 140/107, settle l12 140/131, l7 249/229, l12 236/238, l2 284/246 |
| 58 | 6a37c64 | ff 1.89 V 125 C (A_ff125), beside run 57 | 345.80 / 916.19 / 175.27 % (bands 4 and 3), the CI command's figures to the last digit; continued: none; no band measured again | 1603 s, 1679 s | 7 decks, 1572 ns: dc 22, start 200/198, l2 364/296, settle l7 140/128, l7 364/377, settle l12 140/180, l12 364/397 |
| 59 | 0396a8d, run 51's settle deck to level 12 by hand (folder hist) | tt 1.8 V -40 C | the deck as run 51 wrote it but for the .ic of the 40 inner nets of the ring's banks, taken from the CI command's osc_settle_l12 deck (the level-7 deck's end there): level 12 band 0 settled at 914.27 MHz against run 51's 910.48 and the CI command's 913.26, at the same VDDR (1.25436 V against 1.25437). At band 0 every bank switch is off and its inner net floats: from the start's end those nets sat 0.30 to 0.40 V lower over the deck than after the CI command's level-7 sweep, and the off switches' junctions load the ring the more, the lower they sit | one ngspice deck | 140 ns |
| 60 | 0396a8d | ff 1.89 V -40 C (B3_ff-40), beside run 61 | 358.05 / 963.48 / 105.09 % (bands 4 and 3); against the CI command's 358.45 / 966.00 / 107.02: -0.11 %, -0.26 %, -1.93 points; continued: none; no band measured again | 2795 s, 1590 s | 7 decks, 1228 ns: dc 32, start 200/463, settle l7 140/333, settle l12 140/412, l7 243/485, l12 233/483, l2 271/580 |
| 61 | 6a37c64 | ff 1.89 V -40 C (A2_ff-40), beside run 60 (which ended in its 27th minute) | 358.45 / 966.00 / 107.02 % (bands 4 and 3), the CI command's figures to the last digit; continued: none; no band measured again | 3201 s, 3302 s | 7 decks, 1572 ns: dc 34, start 200/460, l2 364/790, settle l7 140/248, l7 364/688, settle l12 140/252, l12 364/718 |
| 62 | 0396a8d and 6a37c64, the settle decks to level 12 of runs 60 and 61 by hand with `rusage all` (folder cost), side by side | ff 1.89 V -40 C | run 60's (forked from the start's end): 60,270 Newton iterations, 2,722 of them the operating point (true gmin stepping), 5,680 accepted and 1,999 rejected time points; run 61's (from the level-7 deck's end): 58,834, 1,477 (dynamic gmin stepping), 5,683 and 2,040: the same transient, the fork's operating point some 1,250 iterations dearer | 351 s and 325 s | 140 ns each |

A/B. Runs made side by side, the bench before first: tt -40 C (50 and 51) 1915 against 1596 s of CPU
(-16.7 %), 2130 against 1099 s of wall time (52 %; the start was continued once in both); ff 125 C
(57 and 58) 1603 against 1172 s (-26.9 %), 1679 against 598 s (36 %); ff -40 C, the longest point
(60 and 61), 3201 against 2795 s (-12.7 %), 3302 against 1590 s (48 %; run 61 ran on without run
60's three processes after its 27th minute, so its wall time is if anything short). The CPU of one
deck moves by up to a third with the machine's load within the hour (run 62: the same settle deck
took 351 s side by side with its counterpart, 412 s in run 60), so simulated time is the steadier
measure: 1228 to 1567 ns a point against 1572 to 1712 (-8 to -22 %), in 7 decks (8 where the start
was continued, tt and ss -40 C, as in the CI command's run). No band was measured again, no settle
deck was continued (the CI command's run continued level 7 at ss 125 C), and every segment held 7.59
to 7.90 periods of the ring (the estimates 2.1 % low to 1.9 % high against the readings, before
EST_LOW). The three level decks now run some 25 to 30 % shorter at ff and tt, hardly at ss (ss 125
C: 999 ns against 1092): the fixed estimate gave 9 to 12 periods a segment at ff and 6 to 9 at ss,
where the floor is 7 (the 7 edges of two 3-period windows). Runs 52 and 60 read the same figures:
the bench is deterministic, as the runs of 6a37c64 (50, 53, 58, 61) read the CI command's run of
9f5f376 to the last digit.

Spread. A segment's reading moves with where its windows fall on the reference's ripple (a sawtooth
of some +-0.5 % a cycle at 50 MHz): the CI command's 270 segments after a band change, cut to their
first 7.5 periods, read 0.10 % rms and 0.44 % at most from their whole segments, and every one still
settled (cut to 7.0 periods, 3 of them lacked the seventh edge). Beyond that the readings at level
12 carry the bank switches' history (run 59): bands 0 to 7, whose largest bank is off, read 0.14 to
0.24 % lower on average than in the CI command's run at each point (band 0, f_high_mhz, 0.13 to
0.34 %), bands 8 to 15 within 0.06 %; levels 2 and 7 agree within 0.10 % rms (-0.04 and +0.02 % on
average, every band within -0.39 to +0.27 %). The frequencies are taken as agreeing within 0.5 %:
f_low_mhz -0.11 to +0.03 %, f_high_mhz -0.13 to -0.34 %. overlap_min_pct moves by 1.9 to 2.5 points
for 0.1 % on each of its pair's two readings, so its spread is some 2 to 3 points from the segments
alone and up to 7 with level 12's history: -3.45 to +0.87 points. Both moves take the figures toward
their limits (f_high_mhz at least 640, overlap_min_pct at least 20): the bench reads level 12's fast
bands from a younger bank state than the one chain did, not by a looser check.

What it does not reach: 30 % less CPU at every point (side by side 12.7 to 26.9 % less, in simulated
time 8 to 22 %). The start (200 ns, 340 where continued) and the two settle decks (140 ns each) are
480 to 620 ns a point, as before, and their checks need that length: the CI command's settle decks
judged at 120 ns would have failed 5 of 12 times, at 130 ns 3, at 140 one (continued there); its
starts judged at 180 or 190 ns 2 or 3 of 6 (at 200 the 2 that were continued), and the symmetric
start is judged over [100, 200] ns. The level decks are at their floor, so at ss, where the old
segments were near it, the cut is small. Each deck also costs its parse (13 to 25 s) and its
operating point; at ff -40 C the decks that continue the start's end fall to true gmin stepping, as
the start and the level-2 deck did before (run 62: some 1,250 Newton iterations and 26 s more than
the same deck continuing a level deck, 351 against 325 s), and a .nodeset of every other node at the
start's end (folder nsx: the start run again with all 434 node voltages saved) left that operating
point at 2,798 iterations.

## 2026-12-21: where a point's CPU goes (ff 1.89 V -40 C), and the continuing decks' operating point

Runs 63 to 66, all at ff 1.89 V -40 C (the longest point), the transistor schematic with junction
areas and estimated wire loads (signoff/mdll.toml). "sim" is `signoff sim signoff/mdll.toml osc
--corner ff --at temp=-40 -j 1 --out FOLDER` with its three ngspice processes held to two cores
(`taskset -c 4,5`), the 8-core development machine carrying 7 to 13 other jobs (load average 5 to
14); CPU is user + system of the whole command (/usr/bin/time) and, per deck, the bench's own
record (spice.run_timed: the process's own rusage), with ngspice's counts (`rusage`: Newton
iterations, accepted and rejected time points, which load does not move). Run folders build/osc1,
build/itl, build/optest and build/osc2 of the worktree (not committed).

Run 63: sim on 679b641 (the bench of e5f2a36 with each deck's ngspice counts recorded, nothing
else changed): f_low_mhz 358.05, f_high_mhz 963.48, overlap_min_pct 105.09 (bands 4 and 3), runs 52
and 60 to the last digit; no deck continued, no band measured again; 1547 s of CPU (1544 s in the
seven decks), 20.6 minutes of wall time. Per deck ("OP": ngspice's analysis time outside the
transient, wall-clock, so about twice its CPU with two processes sharing a core; "bound": the
stop time over the 40 ps step bound, the points that the bound alone sets):

| deck | simulated | CPU | iterations | accepted | rejected | bound | OP (wall) | its operating point |
|---|---|---|---|---|---|---|---|---|
| osc_dc | 13 x 3 operating points | 19 s | - | - | - | - | - | Newton |
| osc_start | 200 ns | 190 s | 67,874 | 7,431 | 1,979 | 5,000 | 24 s | dynamic gmin failed, true gmin |
| osc_settle_l7 (from the start's end) | 140 ns | 173 s | 40,686 | 4,502 | 789 | 3,500 | 57 s | dynamic gmin failed, true gmin |
| osc_settle_l12 (from the start's end) | 140 ns | 222 s | 55,266 | 5,625 | 2,005 | 3,500 | 58 s | dynamic gmin failed, true gmin |
| osc_l7 (from its settle deck) | 243 ns | 282 s | 79,111 | 8,462 | 1,896 | 6,079 | 20 s | dynamic gmin |
| osc_l12 (from its settle deck) | 233 ns | 291 s | 78,724 | 8,458 | 2,133 | 5,837 | 22 s | dynamic gmin |
| osc_l2 (from the start's end) | 271 ns | 368 s | 86,286 | 9,324 | 1,935 | 6,787 | 142 s | dynamic gmin failed, true gmin |

Where it goes: (1) time points: the 40 ps bound sets 67 to 78 % of each deck's accepted points,
the ring's and the reference's edges the rest, and 15 to 36 % more are rejected (7.2 to 9.1 Newton
iterations an accepted point); (2) the operating points of the three decks that continue the
start's end: about 75 s of CPU for osc_l2 alone (run 65), some 14 % of the run with the other two,
where the decks that continue a settle deck take some 10 s. The start ends in band 0, where every
bank switch is off, and holds the banks' inner nets at -0.41 to -0.37 V on one half and 0.47 to
0.71 V on the other (level 7's settle deck ends in band 15 with them within 25 mV of 0).

What the step can give: the bound is 25 steps a cycle at 1 GHz, 26 (band 0 at level 12, 963 MHz)
to 70 (band 15 at level 2, 358 MHz) steps a period at this point. Bench ring's rule (80 steps a
period of the ring's own rate, 50 at the least) would make every band above 312 MHz (above 500 MHz
at 50) finer, not coarser, and a level deck runs its 16 bands under one bound, set by its fastest:
at this point no deck holds only bands slow enough for a coarser step (the settle deck of level 7
holds band 15 at 400.10 MHz, 62.5 steps a period). Nothing is cut there.

Run 64: osc_settle_l7 of run 63 run again by hand with `.options itl4=20` (ngspice's transient
iteration limit a time point, default 10): 40,686 iterations, 4,502 accepted and 789 rejected
points, run 63's counts exactly, 192.7 s of CPU: no time point reached the limit, so its
rejections are the truncation-error test's, which only accuracy options would cut (bypass, xmu
and chgtol moved the ring's edge by 12 to 40 ps in the loop's decks: not used).

Run 65: osc_l2 of run 63 to its first time point (`tran 40p 40p`, every node saved), by hand, one
after the other: ngspice's default operating point (dynamic gmin stepping failed, true gmin
stepping) 2,986 Newton iterations, 82.3 s of CPU; with `option gminsteps=10` after OPTRAN
(spice3 gmin stepping of 10 steps failed, source stepping completed) 808 iterations, 24.0 s. The
two solutions agree within 0.24 mV at every node (the idac's gate lines the most, inside the
Newton tolerance of 1 mV) but the detector's: the default leaves its flip-flops at the
metastable point (x2's CA and CB both 1.0304 V, Q1 0.729 V), source stepping latches them (CA
1.885 V, CB 0 V); the reference's first edge, at 2 ns, clocks them either way, and a continuing
deck is read from LEAD_S (20 ns). (Two runs of `op` alone, 38.4 and 36.4 s, do not count: without
a transient the .ic lines hold nothing and the circuit is another one.)

Run 66: sim on e74044d (run 63's bench with `option gminsteps=10` after OPTRAN in every deck that
continues a running ring, and a second try with the default where that fell back), the same
command and cores (build/osc2), the machine more loaded than in run 63 (load average 9 to 10; the
unchanged start deck took 292 s for run 63's exact 67,874 iterations against 190 s): f_low_mhz
358.03, f_high_mhz 963.53, overlap_min_pct 105.46 (bands 4 and 3) against 358.05, 963.48 and
105.09: -0.005 %, +0.005 %, +0.37 points, every band's three readings within -0.10 to +0.08 % of
run 63 (rms 0.02, 0.04 and 0.02 % at levels 2, 7 and 12), the detector's different start leaving
the figures inside their spread. No deck fell back. 1666 s of CPU, 27.2 minutes of wall time;
per deck (CPU; iterations; accepted / rejected; ngspice's analysis time outside the transient,
wall-clock): start 292 s; 67,874; 7,431 / 1,979; 56 s (default, as before), settle l7 119 s;
40,151; 4,476 / 770; 39 s, settle l12 168 s; 56,700; 5,674 / 2,003; 44 s, l2 379 s; 87,592;
9,375 / 1,976; 83 s, l7 342 s; 78,441; 8,456 / 1,870; 89 s, l12 339 s; 80,157; 8,498 / 2,199;
84 s. Against run 63 the operating point outside the transient fell for the three decks that
continue the start's end (57, 58, 142 s there) and rose for the two that continue a settle deck
(20 and 22 s there, where ngspice's dynamic gmin stepping succeeds at once): spice3 gmin stepping
fails in every deck and source stepping then costs about the same wherever it starts. Not kept
(1c7a5f1 is run 63's bench again): at this load the run's CPU shows no gain, and a rule that
tried the option only for the decks that continue the start's end was not run at any point.

What was cut: nothing in the bench's numerics; its time step, lengths, segments and settle checks
are as in run 63. What a point's CPU is made of at ff -40 C, from run 63: the three level decks
60 %, the two settle decks 26 %, the start 12 %, the DC table 1 %; within the decks the 40 ps
bound's points (67 to 78 %), the rejected points (15 to 36 % more) and three operating points of
some 50 to 75 s of CPU each. Left open, with what each would need: (a) the operating point of the
decks that continue the start's end by spice3 gmin then source stepping alone (run 65: 82 s to
24 s for osc_l2), as a rule for those decks only, with an A/B at all six points under equal load;
(b) a held band's step from its own rate: none of this point's decks holds only bands slow enough
for it, and at the corners where level 7's band 15 runs under 312 MHz (ss) its settle deck (140 ns,
one of seven decks) is the only one that could take it.
