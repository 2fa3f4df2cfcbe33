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
