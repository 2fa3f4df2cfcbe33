# Runs of the loop bench (closed loop on transistors)

Every run of the loop bench or its development deck, newest last: date (machine clock), the commit
it ran on (plus the working-tree change that it tested, where there was one), the command, what
changed, and the figures. "dev" runs are `benches/dev/loop_dev.py --behavioural none --head`
(every block as transistors, schematic with junction areas and estimated wire loads, leaves and
parents from git HEAD, models from tandemrail.spice.write_header); "sim" runs are
`signoff sim signoff/mdll.toml loop --corner C --at fref_mhz=F`. Wall times are of one ngspice
process on one core of the development machine with other runs beside it; the decks' own wall
times and time points are in each run folder's decks.json. Run folders (build/dev/...) are the
development machine's and are not committed.

## 2026-12-19

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 1 | b1cf784 | dev, tt, 80 MHz, K 16, 104 cycles (build/dev/loop/base) | none: the bench as committed | stopped at calib_align: the reference pair's vector had moved (docs/failures/10); scan 178 s wall (20,529 points in 320 ns), static decks 71 s each |
| 2 | b1cf784, scan deck edited | the scan deck of run 1 with a 32 ps step (build/dev/loop/chk25) | 25 instead of 50 steps a cycle at 1.25 GHz | 96 s wall, 10,979 accepted and 818 rejected points; frequencies 0.07 % (band 15) to 0.32 % (band 0) lower (docs/failures/11) |
| 3 | 5137cec (before its commit) | dev, tt, 80 MHz, K 16 (build/dev/loop/r1) | the new bench: lock definition of 12 early and 12 late, settle-checked scan (25 steps a cycle) and static decks, static and realigned decks at 35 steps a cycle, dithered rounds of 32 cycles (last 16 measured), closed loop of 138 cycles with the 0.1 % step at edge 106 | calibration band 3, static level 5.278, round 0 -49.9 ps (early 16 of 16), round 1 -4.8 ps at level 5.001, preset 4.975; closed loop: locked 0 (early 25, late 7 over the last 32; mean edge error 3.79 ps, the 32 before 6.03 ps), power 3.585 mW; the code slewed down 864 counts (0.053 level) from cycle 5 to 90 before it dithered: the preset was that far off; agree_pct against tandemrail.model.code_after_step (working tree) 7.14 % offline from trace.json; decks 90 + 64 + 66 + 31 + 169 + 180 + 564 s = 1164 s wall with up to 8 other simulations on the machine |
| 4 | 5137cec | dev, tt, 80 MHz, K 16, `--steps-loop 50` (build/dev/loop/r50) | the realigned and static decks at 50 steps a cycle instead of 35, all else as run 3 | static level 5.109, rounds -49.4 ps (at 5.109) and -6.5 ps (at 4.836), preset 4.800 (0.175 level below run 3's: the coarser step's slower ring, docs/failures/11); closed loop locked 0 (early 26, late 6; mean edge error 5.17 ps, the 32 before 6.16 ps), power 3.584 mW; closed loop 310,137 iterations, 590 s, against run 3's 273,085 and 564 s |
| 5 | 5137cec + working tree | dev, tt, 80 MHz, K 16 (build/dev/loop/r2) | scan at 20 steps a cycle; rounds of 24 cycles (last 12 measured) with the reference source moved by the phase that calib_align left; align deck of 3 cycles; a second round only for a first correction above 0.15 level | scan 72 s (band 0 825.9 MHz against 830.4 MHz at 50 steps: -0.54 %); round 0 at 5.278 without the realignment's ringing (first select 1 ps) but drifting from -20 to -55 ps over its 24 cycles (VCTRL rising 1.1 mV, VDDR 0.8 mV: the post filter settling from the static preset); round 1 at 5.022: -5.0 ps, preset 4.994; closed loop locked 0 (early 25, late 7; mean 4.22 ps, the 32 before 7.03 ps), power 3.586 mW; 823 s in all (closed loop 496 s), at a load of 4 to 6 other simulations |
| 6 | 04f8526 | sim, tt, 80 MHz (build/dev/loop/sim1_tt80, a copy of signoff's run folder) | rounds corrected from their last 8 cycles and preset from their last 2; the working tree's blocks (signoff's netlist) | static 5.285; round 0 -49.2 ps (first select 3 ps), round 1 at 5.011 -9.2 ps (first select 122 ps: the corrected level moved the ring's phase), preset 4.961; locked 0: early 22, late 10, mean edge error 2.93 ps, the 32 before 3.87 ps (the code still slewing, 0.036 level in all); power_mw 3.586; agree_pct 7.14 (tandemrail.model.code_after_step of the working tree); decks 66 + 46 + 33 + 11 + 77 + 81 + 625 s = 938 s |
| 7 | 04f8526 | dev, tt, 50 MHz, K 16 (build/dev/loop/r3_50) | as run 6, at 400 MHz out | band 11 (407.7 MHz at level 7 by the scan's line); calib_static_11b not settled in 168 ns (383.50 against 383.09 MHz in its last two windows) and run again for 252 ns: the settle check at work; static level 5.845, round 0 -62.5 ps, round 1 at 5.633 -1.4 ps (8 of 8 early), preset 5.628; locked 0: early 31, late 1, mean edge error 20.67 ps, the 32 before 12.49 ps: the detector read early in almost every cycle while the ring's edge came 0 to 40 ps late, so the code fell 1,550 counts through the run (the detector's aperture at band 11, docs/failures/04); the edge error ripples with a period of about 8 cycles; power 2.961 mW; decks 50 + 27 + 28 + 36 + 16 + 85 + 106 + 746 s = 1093 s |
| 8 | 7bbb429 | sim, tt, 80 MHz | the blocks of the tree after the regulator and reference-path commits (15a6689, 0486d40, 2cb481e) | exited 1 before the closed loop: the band scan did not settle in 1.5 times its spans (band 15: 312.30 against 314.29 MHz in its last two windows): docs/failures/13 |
| 9 | 7bbb429 | sim, ss, 80 MHz | as run 8 | exited 1 the same way (band 0 rising from 766.0 to 790.6 MHz over the 55 ns after its switch); scan 59 s, longer scan 151 s |
| 10 | aa55bc3 | dev, tt, 80 MHz (build/dev/loop/r4) | HEAD's blocks after 15a6689 and 2cb481e; scan to 1 %, statics to 0.1 %, two retries | scan 121 s (band 15 311.1, band 10 398.5, band 5 563.3, band 0 869.0 MHz); calib_static_3a unsettled at 168, 252 and 378 ns (640.4 MHz at 97 ns rising to 676.3 MHz at 341 ns): exited with an error (docs/failures/14) |
| 11 | aa55bc3 | dev, ss, 80 MHz, 1.71 V, 125 C (build/dev/loop/r4_ss) | HEAD's blocks after 0486d40 (matched reference path) and 15a6689 | scan 93 s (band 15 270.8, band 10 345.9, band 5 489.4, band 0 780.4 MHz); band 2, static decks settled (from 91 and 71 ns), level 8.277; round 0 -302.0 ps (8 of 8 early), round 1 at 6.642 -106.0 ps (first select -833 ps), preset 6.068; closed loop locked 0: the edge error ran through whole ring periods, from about -1350 ps rising 100 to 150 ps a cycle to +390 ps and wrapping, every 17 or 18 cycles (mean |error| 627 ps, 28 early of 32): the ring ran free against the reference, the multiplexer not replacing its edge; power 3.406 mW; decks 93 + 56 + 44 + 26 + 117 + 129 + 727 s = 1192 s |
| 12 | e5e1b47 (before its commit) | dev, tt, 80 MHz (build/dev/loop/r5) | static decks preset from the scan's end | calib_static_3a still creeping 679.1 to 692.7 MHz over 160 ns, settled only in its longer run (697.84 MHz at level 7, 667.59 MHz at level 3): level -0.65, band 4 tried next; the scan's line had put band 3 at 649.7 MHz; band 4 (644.46 MHz at level 7 after 378 ns, 670.30 MHz at level 11: 1.00 % a level) gave level 6.309; round 0 -211.9 ps, round 1 at 4.618 +122.1 ps (198 ps a level between the rounds against the static decks' 125), preset 5.593; closed loop locked 0: the edge error stayed at -180 to -190 ps (early 32 of 32) while the code fell 1,970 counts; power 3.949 mW; 2692 s in all, with three static decks run twice over |
| 13 | e5e1b47 | dev, tt, 80 MHz, blocks of 9255eda (build/dev/loop/r6: the blocks of runs 3 to 6) | static deck at level 7 from the scan's end | calib_static_3a settled from 46 ns (run 5: 118 ns); calib_static_3b, also preset from the scan's level 7, had to slew its post filter (VCTRL 1175 to 1156 mV) and settled only in its 252 ns run (so 8a0a24f starts that deck from its own operating point again); round 0 at 5.192 -36.3 ps, round 1 at 4.975 -2.7 ps (early 5 of 8), preset 4.959; locked 0: early 23, late 9, mean edge error 3.52 ps, the 32 before 4.66 ps; power 3.587 mW; 509,033 iterations, 1601 s at a load of 6 to 7 other simulations (run 5's 509,000 iterations took 823 s) |
| 14 | b242835 | dev, tt, 80 MHz, blocks of 9255eda (build/dev/loop/r7) | the bench as committed: second static deck from its own operating point, a later round corrected by the secant through the rounds | statics settled from 46 and 64 ns (655.87 and 618.82 MHz, 1.41 % a level), level 5.287; round 0 -49.8 ps, round 1 at 5.005 -5.3 ps (early 7 of 8; secant 158 ps a level), preset 4.971; locked 0: early 27, late 5, mean edge error 5.21 ps, the 32 before 4.22 ps (the same slow slew, docs/failures/12); power 3.585 mW; agree_pct 7.14 % offline against tandemrail.model.code_after_step; decks 94 + 63 + 64 + 31 + 138 + 126 + 489 s = 1006 s, 469,683 iterations, at a load of about 6 other simulations |
| 15 | 28be4d9 + working tree | sim, tt, 80 MHz (build/dev/loop2/tt80) | calibration continued from deck to deck (the ring's nets and the tuning path as .ic); one settle deck of 160 ns at a level three from the near one, then 160 ns at the near level; no dithered rounds; dfilt with the acquisition gear | scan 157 s; calib_settle_4 not settled (655.1 / 659.4 MHz in its last windows: the post filter's pole and the regulator after two level changes, docs/failures/60); stopped |
| 16 | as 15 | sim, ss, 50 MHz (build/dev/loop2/ss50) | as 15 | calib_settle_8 not settled (415.5 / 419.2 MHz at the far level); stopped |
| 17 | 3d5ec25 (before its commit) | sim, tt, 80 MHz | settle deck: level 7 for 120 ns, then the near level for 320 ns | band 4: level 7 652.33 MHz, level 9 670.65 MHz (1.40 % a level), level 5.623 by extrapolation from the level-9 state; K 4 (KTRIM_NUM rule); align left -534 ps; closed loop slewed down at 64 counts a cycle (gear 4 held: early in almost every cycle) from 92130 to 86562 over 128 cycles; stopped by signoff's 25-minute bound before its end (no figure) |
| 18 | as 17 | sim, ss, 50 MHz | as 17 | band 8 at level 7 415.30 MHz, level 5 410.10 MHz (0.63 % a level), level 1.05: band 9, level 8.596 from its level-10 state; K 3; closed loop slewed down 288 counts every 6 cycles over 108 cycles; stopped by the bound |
| 19 | 3d5ec25 + working tree | dev, tt, 80 MHz, calibration only (build/dev/loop2/cal_tt_80), then a realigned deck with the step held at zero for 32 cycles from its end (build/dev/loop2/held_tt_80, development script build/dev/loop2/diag/held.py) | band decks at level 7 with band hops, slope deck at the near level | band 4 at level 7 652.35 MHz, level 5 639.34 MHz (1.01 % a level), level 5.102, K 25 (rate rule); held deck: at the first realignment (align left -597 ps) VDDR rose 8 mV in one cycle (1167 to 1175.5 mV) then fell to 1156.3 mV at 230 ns and was back at 1160.8 mV at 390 ns; edge error -381, +167 (at 240 ns), +23 ps (at 390 ns): the release's phase step, not the level, set the deck's end |
| 20 | as 19 | dev, ss, 50 MHz (build/dev/loop2/cal_ss_50, held_ss_50) | as 19 | band 8 at level 7 415.84 MHz: band 9 nearer (395.83 MHz at level 7); slope 1.69 % a level (level 9), level 7.144, K 25; held deck from the level-8 state: VDDR 1156.3 to 1147.0 mV over 400 ns, edge error -333 ps at the start, +59 ps at 400 ns, -21 ps at 620 ns |
| 21 | 10ca8d4, ldo of 112c64b | sim, tt, 80 MHz (build/dev/loop2/tt80) | the bench as committed: scan, band deck, slope deck, align, held deck (reference moved by align's phase, 38 cycles), align again, closed loop from the held deck's end; dfilt with the gear; K from the rate rule | band 4: level 7 (scan's line 633.1 MHz), level 5 639.83 MHz, 1.32 % a level, level 5.020, K 19; held: +3.5 ps (early 1 of 8), level 5.041; align left -432 ps; closed loop: **locked 1** (early 19, late 13; mean edge error 3.67 ps, the 32 before 3.98 ps), spur_dbc -60.45, power_mw 7.422, agree_pct 15.38; decks 126 + 47 + 127 + 27 + 292 + 30 + 849 s = 1499 s at a load of 8 to 9 simulations |
| 22 | as 21 | sim, ss, 50 MHz (build/dev/loop2/ss50) | as 21 | band 8 at level 7 415.84 MHz: band 9 (395.83 MHz); slope deck at level 9; level 7.150, K 35; held: -15.0 ps (early 7 of 8), level 7.087; align left -1142 ps; closed loop: **locked 1** (early 17, late 15; mean edge error 8.12 ps, the 32 before 7.66 ps), spur_dbc -50.67, power_mw 5.832, agree_pct 16.67; decks 116 + 31 + 101 + 26 + 201 + 31 + 917 s = 1421 s |
| 23 | 10ca8d4 | sim, tt, 50 MHz (build/dev/loop2/tt50) | as 21 | band 13, 1.15 % a level, level 7.552, K 49; held: -10.5 ps, level 7.506; locked 0: early 15, late 17 (dithering), but the mean edge error 12.09 ps (the 32 before 8.38 ps) against 10 ps: the edge error swings +-15 to 20 ps from cycle to cycle with a period of about four cycles, the modulator's level steps reaching the ring edge through the faster regulator (ldo 112c64b); power_mw 7.113, agree_pct 7.69; 1786 s |
| 24 | 10ca8d4 | sim, ss, 80 MHz (build/dev/loop2/ss80) | as 21 | band 2, level 5.205; calib_held: the select line rose at 370.6, 387.7, 402.0, 414.8 ns and then on five consecutive ring edges (414.8 to 421.6 ns): the divider or the select logic miscounts at ss 125 C, 640 MHz; the bench stopped on the doubled pairing (a reference edge paired twice); since de155d6 such a run prints locked = 0 with the reason (check_select) |
| 25 | 10ca8d4 | sim, ff, 80 MHz (build/dev/loop2/ff80) | as 21 | band 6, 1.32 % a level, level 5.209, K 24; held: -1.3 ps (early 4 of 8), level 5.201; stopped by signoff's 45-minute bound at cycle 98 of the closed loop: at ff -40 C the decks need 6.0 to 6.5 Newton iterations a time point against 4.6 to 4.8 at tt (decks.json), and the machine carried 8 to 10 simulations; an `.options rshunt=1e12` trial of its band deck took as many iterations (32,136 against 32,857) |
| 26 | 10ca8d4 | sim, ff, 50 MHz (build/dev/loop2/ff50) | as 21 | band 15 at level 7 427.53 MHz (the slowest band above 400 MHz at ff -40 C), 1.53 % a level, level 2.629 from level 2, K 36; held: -39.7 ps (early 7 of 8), level 2.500 (at the modulator's clamp); stopped by the 45-minute bound at cycle 50 of the closed loop; decks at 6.1 to 8.3 Newton iterations a time point |
| 27 | de155d6, ldo with the larger reference-filter capacitors (working tree of 959f9b3) | sim, tt, 50 MHz (build/dev/loop2/ci4/tt50) | 56 cycles of acquisition, held deck 320 ns | band 11, 1.75 % a level, level 5.346 from level 5, K 26; held: +127.9 ps (early 0 of 8), level 5.712: the tuning path still moving at the held deck's end (VCTRL 1133.6 to 1136.3 mV over 320 ns, docs/failures/73); locked 0: early 10, late 22, mean edge error 14.03 ps (the 32 before 19.54 ps): still acquiring; power_mw 6.941, agree_pct 27.27 |
| 28 | 8ca1c7f | `bash .ci/run` on a clean clone, stopped after 10 minutes | as 27, with the blocks of 8ca1c7f | held decks: tt 80 MHz +82.1 ps (level 5.752 from level 5), tt 50 MHz +215.0 ps (6.650 from 5), ss 50 MHz +105.8 ps (4.922 from 5), each early 0 or 1 of 8: the same cause; the run was stopped and the bench mended (b22fb0f) |
| 29 | b22fb0f | `bash .ci/run` on a clean clone (8 cores, the CI command's run of the README) | settle at the nearest integer level before the held deck; held deck 600 ns; the blocks of b22fb0f (tail-fed detector, sel and div8 of 543a449, outbuf of 4a7bcf3, ldo's larger reference-filter capacitors, idac's MCX) | tt 80: band 3, 1.38 % a level, final level 6, held -53.3 ps (6.176 -> 5.867), K 16; locked 0 (early 25, late 7; 3.45 ps, the 32 before 10.54 ps), power 6.954 mW, agree 7.14 %; 22.3 min. tt 50: band 11, held -61.1 ps (6.749 -> 6.568), K 29; **locked 1** (19 / 13; 7.71 ps, 8.70 before), spur -57.51 dBc, 6.279 mW, agree 27.27 %; 29.3 min. ss 50: band 7, held +142.8 ps (4.922 -> 5.348), K 20; locked 0 (1 / 31; 18.31 ps), 5.111 mW, agree 16.67 %; 21.8 min. ss 80: band 1, K 12; calib_held mispaired twice (the select pulses covered the next ring edge, +1.01 periods): no figure; 12.6 min. ff 80: band 5, held +32.6 ps (7.190 -> 7.380), K 20; locked 0 (10 / 22; 5.47 ps, 5.77 before), 8.611 mW, agree 15.38 %; 36.6 min. ff 50: band 15, final level 8, held +53.5 ps (7.565 -> 7.757), K 42; locked 0 (17 / 15, but 11.52 ps against 10), 7.881 mW, agree 45.45 %; 47.7 min |
| 30 | ca67263 + working tree (the tuning-path preset of 4784d93; blocks of b22fb0f) | sim, tt, 80 MHz (build/dev/loop3/tt80), 8 cores shared with 11 to 13 other simulations | realigned decks start with the tuning path moved to their own level along the settled decks' gradient (docs/failures/74) | band 3, 1.38 % a level, level 6.176 from level 6; held -53.9 ps (early 8 of 8), level 5.863, K 16; closed loop from +56 ps: the code rose at 4K for 36 cycles while the edge error stayed +3 to +14 ps (0.07 level past the lock level), fell at 2K for 48 cycles, then rose at K; locked 0 (early 8, late 24; 4.57 ps, the 32 before 5.14 ps); power 6.955 mW; agree 7.14 %; 2190 s of CPU |
| 31 | as 30 | sim, tt, 50 MHz (build/dev/loop3/tt50) | as 30 | band 11, 1.68 % a level, level 6.749; held -59.3 ps, level 6.573, K 29; closed loop: +98 then -64 ps in its first 4 cycles, code 0.03 level down and back, dithering from cycle 50 at +-15 ps; locked 0 (early 18, late 14, 5.48 ps, but the 32 before 8.92 ps: 3.44 ps apart against 3); power 6.275 mW; agree 36.36 %; 2505 s of CPU |
| 32 | as 30 | sim, ss, 50 MHz (build/dev/loop3/ss50) | as 30 | band 7, 1.67 % a level, level 4.922; held +146.8 ps (early 0 of 8; in the held deck VDDR fell 1.5 mV below the static deck's with VCTRL flat, the edge error rising 63 -> 146 ps over 25 cycles), level 5.360, K 20; closed loop from +50 ps (CI run 29: +130 ps): 4K up 0.05 level in 16 cycles, then 2K down for some 70 cycles to 5.22 (the held correction 0.13 level too large); locked 0 (early 15, late 17; 9.54 ps, the 32 before 25.53 ps); power 5.120 mW; agree 16.67 %; 1860 s of CPU |
| 33 | as 30 | sim, ss, 80 MHz (build/dev/loop3/ss80) | as 30 | band 1, 1.31 % a level, level 5.184, K 12; calib_held: VDDR 5 mV below the static deck's within 5 cycles, the ring late by 122, 177, 228 ps, and from the fourth realignment the select pulse opened after the reference edge (docs/failures/76); mispaired twice: no figure; 1053 s of CPU |
| 34 | as 30 | sim, ff, 80 MHz (build/dev/loop3/ff80) | as 30 | band 5, 1.37 % a level, level 7.190; held +33.0 ps, level 7.382, K 20; closed loop: 4K up 0.06 level, 2K down, dithering at K with runs of 1 to 3 from cycle 60; **locked 1** (early 16, late 16; 2.98 ps, the 32 before 4.58 ps), spur_dbc -54.29, power 8.620 mW, agree 7.69 %; 3060 s of CPU |
| 35 | ca67263 + working tree (the tuning-path preset of 4784d93; blocks of b22fb0f) | sim, ff, 50 MHz (build/dev/loop3/ff50) | as 30 | band 15, 1.40 % a level, level 7.565 from level 8; held +55.8 ps (early 0 of 8), level 7.765, K 42; closed loop from a first phase error of +581 ps: 4K up and 2K down over 30 cycles, dithering at K from cycle 40 with the edge error swinging +-10 to 20 ps from cycle to cycle; locked 0 (early 15, late 17, but 12.86 ps against 10; the 32 before 11.19 ps); power 7.881 mW; agree 36.36 %; 4129 s of CPU |
| 36 | ca67263 + working tree (4784d93's loop bench, both changes) | sim, ss, 80 MHz (build/dev/loop3/ss80b) | the held deck tells a lost reference from a mispairing (docs/failures/76) | held at 5.184 lost the reference after 5 pulses (193.8 ps before it): level 6.368, aligned again; held at 6.368 -49.8 ps (early 8 of 8), level 6.063, K 12; closed loop: 4K up 0.11 level over 48 cycles (0.045 past the lock level), then at K down; locked 0 (early 32, late 0; 7.36 ps, the 32 before 7.24 ps); power 5.800 mW; agree 7.69 %; 1936 s of CPU |
| 37 | 782362a (a development clone of it, not committed) | sim, tt, 80 MHz (build/val/tt80 of that clone), 5 loop runs and 2 other simulations on the 8 cores | acquisition blanking (ACQ_BLANK 16) and 72 cycles of acquisition | calibration and held deck as run 30 (level 5.863, K 16); closed loop: the code held for 16 cycles at +4 to +6 ps, then 4K up 0.10 level while the edge error stayed +10 to +15 ps, 2K down from cycle 48 to 100, then K up; locked 0 (early 5, late 27; 5.56 ps, the 32 before 3.70 ps); power 6.960 mW; agree 7.14 %; 2194 s of CPU |
| 38 | as 37 | sim, tt, 50 MHz (build/val/tt50) | as 37 | as run 31 up to the closed loop (level 6.573, K 29); held through its first 16 cycles (+98, -31 ps), 4K down 0.05 level and up 0.09, 2K back, dithering from cycle 100; **locked 1** (early 13, late 19; 6.06 ps, the 32 before 8.20 ps), spur_dbc -58.89, power 6.280 mW, agree 27.27 %; 2433 s of CPU |
| 39 | as 37 | sim, ss, 50 MHz (build/val/ss50) | as 37 | as run 32 up to the closed loop (level 5.360, K 20); held 16 cycles (+50 -> +24 ps), then 4K down 0.18 level over 40 cycles and up 0.08 (the gear at 4K ringing with the tuning path, period some 80 cycles); locked 0 (early 22, late 10; 7.83 ps, the 32 before 17.50 ps); power 5.121 mW; agree 16.67 %; 1940 s of CPU |
| 40 | as 37 | sim, ss, 80 MHz (build/val/ss80) | as 37 | as run 36 up to the closed loop (level 6.063, K 12; the held deck lost the reference once and was corrected); locked 0 (early 31, late 1; 7.25 ps, the 32 before 7.69 ps); power 5.802 mW; agree 23.08 %; 2142 s of CPU. ff 80 MHz on the same clone was stopped in its held deck for the CI command's run |
| 41 | 3fb847b | `bash .ci/run` on a clean clone (8 cores, the CI command's run of the README; 66.7 minutes) | the tree of runs 37-40 with bench osc's known start | tt 80, tt 50, ss 50, ss 80 MHz as runs 37-40, figure for figure; ff 80: held +33.0 ps, level 7.382, K 20; **locked 1** (early 13, late 19; 3.77 ps, the 32 before 5.91 ps), spur_dbc -47.28, power 8.616 mW, agree 15.38 %; 32.2 min of simulation wall time. ff 50: held +55.8 ps, level 7.765, K 42; locked 0 (early 17, late 15, but 10.65 ps against 10; the 32 before 11.57 ps), power 7.878 mW, agree 18.18 %; 42.7 min. The six runs: 1295 to 2559 s of simulation wall time each |
| 42 | abafa2d + circuits/ldo.spice with the reference filter's capacitors at a quarter (CI1 10.7 um, CI2 7.27 um side), a development clone, not committed | sim, tt, 80 MHz (build/exp/tt80 of that clone), 6 loop runs and up to 4 other simulations on the 8 cores | the regulator's reference filter as before 959f9b3 (poles near 17 and 18 MHz; docs/failures/78) | band 3, 1.87 % a level (1.38 % with the present filter), level 5.960; held -7.4 ps (early 8 of 8), level 5.928, K 11; **locked 1** (early 18, late 14; 2.51 ps, the 32 before 3.50 ps), spur_dbc -58.94, power 6.964 mW, agree 40.00 %; 1224 s of CPU |
| 43 | as 42 | sim, tt, 50 MHz (build/exp/tt50) | as 42 | band 11, 1.87 % a level, level 6.651; held -32.4 ps, level 6.564, K 25; locked 0 (early 16, late 16, but 13.57 ps against 10, the 32 before 10.98 ps: the modulator's ripple); power 6.274 mW; agree 21.43 %; 1406 s of CPU |
| 44 | as 42 | sim, ss, 50 MHz (build/exp/ss50) | as 42 | band 7, 1.91 % a level, level 5.173; held +45.0 ps (early 0 of 8), level 5.290, K 18; **locked 1** (early 19, late 13; 8.80 ps, the 32 before 9.65 ps), spur_dbc -48.97, power 5.118 mW, agree 40.00 %; 1091 s of CPU |
| 45 | as 42 | sim, ss, 80 MHz (build/exp/ss80) | as 42 | band 1, 1.94 % a level, level 5.885; held +60.2 ps (early 0 of 8; the reference not lost), level 6.133, K 8; locked 0 (early 21, late 11: one late decision short; 3.29 ps, the 32 before 2.65 ps); power 5.818 mW; agree 25.00 %; 1154 s of CPU |
| 46 | as 42 | sim, ff, 80 MHz (build/exp/ff80) | as 42 | band 5 at level 7 636.04 MHz; calib_slope_5 (320 ns) still running after 35 minutes of CPU (its deck took 4 to 5 minutes in every other run): stopped, no figure |
| 47 | as 42 | sim, ff, 50 MHz (build/exp/ff50) | as 42 | band 15, 1.56 % a level, level 7.714; held +11.1 ps (early 2 of 8), level 7.750, K 40; locked 0 (early 16, late 16, but 20.04 ps against 10, the 32 before 25.65 ps: the modulator's ripple twice that of run 41); power 7.875 mW; agree 72.73 %; 2907 s of CPU. Bench osc on the same clone (build/exp/osc): tt -40 C 305.65 / 903.13 MHz / 89.70 %, tt 125 C 289.90 / 835.56 / 151.74, ss -40 C 261.72 / 848.65 / 59.10, ss 125 C 245.11 / 768.88 / 108.55 (the ff points stopped unfinished) |

## 2026-12-20

CPU times from here on are the simulator's own (each deck's in decks.json, the children's rusage
around the ngspice process, d_cosim's Icarus inside it); the same deck's CPU time moved by up to
a third with the machine's load (calib_band_3: 125 s in run 50, 84 s in run 51).

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 48 | 5aa2d53 | sim, tt, 80 MHz (build/dev/loop/r48_base_tt80), 2 to 4 other simulations on the 8 cores | none: the bench as it stood, a base for the runs below | band 3: level 7 651.02 MHz (band deck, 120 ns), level 5 633.45 MHz (slope deck, 320 ns: 1.38 % a level), level 6 638.46 MHz (final deck), level 6.176, K 16. The slope deck was not settled: its record ends 1.0 % above the asymptote that a tail fit gives (measure.settled_approach: 626.7 MHz, tau 170 ns), VCF still 2.7 mV above its DC value at 320 ns; successive 16-cycle windows agreed within 0.1 % all the same. Held -53.9 ps (early 8 of 8), level 5.863: over its 600 ns VCF rose 1141.4 -> 1142.7 mV and the edge error drifted -28 -> -55 ps. Closed loop as run 37, figure for figure: locked 0 (early 5, late 27; 5.56 ps, the 32 before 3.70 ps), power 6.960 mW, agree 7.14 % (both printed although unlocked). Decks 284 + 130 + 310 + 302 + 43 + 675 + 46 + 2304 s = 4094 s of wall time (65.3 min of CPU for the whole command) |
| 49 | 0be4fcf's working tree before its commit | development script build/dev/exp/dcstart.py (not committed): run 48's band-deck end state, its tuning path moved to level 5's DC solution (loopbench.move_tuning; the DC table of mdll's tuning path alone with 600 ohm for the ring, 11 operating points in 4 s of CPU, against 84 s for the whole mdll's), 1000 ns at level 5 in band 3, tt | the slope deck started from the tuning path's DC solution | 628.14 MHz at 117 ns, 628.35 at 320 ns, 628.42 at 900 ns (16-cycle windows): settled within 0.03 % by 120 ns, where run 48's deck was 0.8 % off at 320 ns. VCTRL held at 1134.05 mV throughout; PCAS (the regulator's cascode bias, 0.4 us) fell from its DC value 630.79 to 629.93 mV over 1 us, the running ring's value: it keeps the ring's value since. Slope against run 48's band deck 1.76 % a level; 727 s of CPU |
| 50 | 0be4fcf | sim, tt, 80 MHz (build/dev/loop/r50_tt80) | DC start of every deck at a new level, tail-fitted frequencies, no final deck, held deck of 240 ns continued while its mean moves | band deck 653.010 MHz (its record ends -0.115 % from the asymptote, tau 41 ns: the regulator's recovery from the band's load); slope deck (200 ns) 628.193 MHz (ends -0.001 % from it); 1.956 % a level, level 5.961, K 11 (counts 118, 143). The held deck started with the DAC's net 5.6 mV low (docs/failures/79: the DAC at level 0 until the logic's first clock edge); its last 8 cycles read 10.4 ps against 18.1 ps before: continued. Stopped in that continuation to mend the start; calibration 1042 s of CPU to there |
| 51 | 224107b | sim, tt, 80 MHz (build/dev/loop/r51_tt80) | the d_cosim top holds the DAC at the preset's level until the first clock edge | calibration as run 50 (level 5.961, K 11). Held deck: the DAC's net 1141.26 -> 1140.87 mV in the first ns (no dip), VCF flat within 0.1 mV; the edge error +13 ps in the first cycle after the release, falling to -5 ps in some 80 ns (the realignment's load: VDDR +0.8 mV), then -1 to -8 ps: its last 8 cycles -3.9 ps against 0.0 ps before (the closing transient among them): continued, twice; each continuation began with a closing transient of its own (25.8 ps over its first 8 cycles) and read -3.9 and -5.2 ps over its last 8: level 5.940. Closed loop (rtl/dfilt in d_cosim): **locked 1** (early 18, late 14; 3.05 ps, the 32 before 3.91 ps), spur_dbc -60.36, power_mw 6.962, agree_pct 50.00 (tandemrail.model.code_after_step, its typed 2 MHz pole, against K 11: the model's code first falls, the transistors' rises by K a cycle from the step). The limits file's lock, judged over every 64 edges (build/dev/exp/lock_scan.py on trace.json), first holds at edge 67 after the release (and at 68-71, then from 105 on). Decks 291 + 84 + 4 + 141 + 41 + 244 + 39 + 219 + 39 + 255 + 52 + 1675 s = 3084 s of CPU (51.4 min; closed loop 1675 s for 170 cycles) |
| 52 | 5fd0023 | sim, tt, 80 MHz (build/dev/loop/r52_tt80) | mdll_ctrl in the loop in place of rtl/dfilt (bypass, band 3, K 11 and the preset as parameters; DIVOUT into DIV; F0..F6 not in mdll yet: the fine code on observation nodes); the held deck with 100 ns of closing transient before its compared cycles; the scan's first band 120 ns | scan 300 ns (band 15 339.9 MHz against 340.4); band deck 651.932 MHz, its record flat (ends +0.008 % from the asymptote; run 50's, from another scan end, ended 0.115 % below a fitted 653.010: extrapolated 0.17 % high, so no reading is extrapolated since 601cc08); slope deck 628.131 MHz (run 50: 628.193); 1.877 % a level, level 6.007, K 11. Held: -18.2 ps over its last 8 cycles against -13.7 ps before (the dithered DAC's wander, the tuning path flat): continued; the continuation -18.9 ps: level 5.926. Closed loop: S_TRACK from edge 48; **locked 1** (early 15, late 17; 2.98 ps, the 32 before 4.75 ps), spur_dbc -63.42, power_mw 6.965, agree_pct 50.00 (the model as in run 51); the lock rule first holds at edge 118. The fine code (not connected) moved 52..68. Decks 151 + 88 + 5 + 156 + 37 + 303 + 30 + 260 + 28 + 1579 s = 2636 s of CPU (43.9 min; run 48, the same point before: 65.3 min) |
| 53 | 601cc08 | sim, ff, 50 MHz (build/dev/loop/r53_ff50), 1 to 8 other simulations on the 8 cores | as run 52, at the slowest point | scan 226 s of CPU (band 0 893.9, band 5 635.8, band 10 483.5, band 15 395.4 MHz): band 15; calib_band_15 (180 ns) not settled (its windows rose to 395.31 MHz and fell 0.07 % over 80 ns: the fit took the tail for a slow drift), its continuation 395.067 MHz; slope deck at level 9 407.833 MHz (settled at once, fit residual 0.0246 %); 1.603 % a level, level 7.780, K 38 (counts 116, 136). Held (23 cycles, 463 ns, 645 s of CPU): -18.3 ps (early 8 of 8), flat: level 7.723. Closed loop stopped by signoff's 75-minute bound at edge 94 of 170 (46.5 min of wall time in it). Calibration 1656 s of CPU (27.6 min) |
| 54 | 601cc08 | development script build/dev/exp/held_ctrl.py (not committed): run 51's calibration, a held deck of 19 cycles with mdll_ctrl, tt 80 MHz, at Setup.steps_loop 35 and 25 | the closed loop's time step 44.6 ps against 62.5 ps, to see what a coarser step would save | 35 steps: 6889 accepted and 1477 rejected time points, 39,795 Newton iterations; 25 steps: 6306 accepted and 2196 rejected, 40,977 iterations (CPU 140 s and 215 s at different loads). The step is set by the truncation error, not by its limit: a coarser limit saves nothing (so no six-point A/B of it was run) |
| 55 | ba9f0b5 | sim, ss, 80 MHz (build/dev/loop/r55_ss80) | as run 53 | scan 200 s (band 0 719.7, band 5 471.3, band 10 350.0, band 15 275.9 MHz): band 1; calib_band_1 not settled in 120 ns (its record 2.2 % from a drifting fit), its continuation 654.575 MHz; slope deck at level 5 and two continuations not settled (0.81 %, 0.64 % from slowly drifting asymptotes): each began with the ring held still for 2 ns and VDDR 11 mV high (docs/failures/81). Stopped in the second continuation; 670 s of CPU to there |
| 56 | 601cc08 + working tree | development script build/dev/exp/stall.py (not committed): run 55's last slope-deck state, level 5, band 1, ss 80 MHz: 30 ns from the bench's state, then 200 ns from that deck's end with SEL, SELB, DIVOUT and sel's and div8's inner nets added | the select logic in the running ring's state | first deck: SEL 1.71 V in the first 3 ns, first ring period 4056 ps, VDDR 1098.0 -> 1108.6 mV at 5 ns; second deck: SEL at most 3 mV, first periods 1589-1597 ps, VDDR 1097.4-1099.6 mV; its windows rose 628.1 -> 630.4 MHz over 100 ns (the first deck's surge still in the regulator) and settled at 630.41 MHz (tail fit, residual 0.027 %). 38 + 125 s of CPU |
| 57 | 4a1c4dd | sim, ss, 80 MHz (build/dev/loop/r57_ss80) | the select line and the divider in the running ring's state | scan as run 55; calib_band_1 not settled in 120 ns (the regulator's recovery from band 5's load to band 1's), its continuation 654.569 MHz (run 55: 654.575); slope deck settled at once: 628.643 MHz at level 5 (ends +0.013 % from the asymptote); 2.041 % a level, level 5.886, K 8 (counts 118, 144). Held: clean start (SEL low until the release, first ring period 1.56 ns); +62.6 ps over its last 8 cycles (early 0 of 8; 87 ps just after the release falling to 57-72 ps), flat: level 6.131. The align deck after it, from the held deck's end, fired a select pulse at 0.79-3.7 ns and held the ring (first period 3.65 ns, VDDR 1112 -> 1120 mV: docs/failures/81); the closed loop would have started so: stopped in it. Calibration 1196 s of CPU |
| 58 | 4a1c4dd + working tree | development script build/dev/exp/idle_sel.py (not committed): run 57's held-deck end with sel's and div8's nodes from its slope deck's end, a 3-cycle realigned deck, ss 80 MHz | a realigned deck continued from another with the open-loop deck's idle select logic | the first select pulse at 24.1 ns, after the release at 20.75 ns; ring periods 1547-1559 ps from the first; VDDR 1108.3-1110.0 mV; 45 s of CPU |
| 59 | the integration tree of a301d3c to b58cc93 (fdac, the idac's dump regulator, mdll_ctrl in the loop, the fine fields 4 / 3 / 120 at 80 MHz and 2 / 2 / 144 at 50 MHz, KTRIM_RATE_NUM 52) | sim at the six points (build/int/loop_* of that tree), 10 to 12 simulations on the 8 cores | the present circuits in the loop for the first time | ss 80 MHz: calib_band_1 not settled after two continuations (the record ends +1.961 % from a fitted asymptote of 649.511 MHz with a 3985 ns time constant over a 133 ns tail, residual 0.0121 %): the bench exited 1, twice (the second run with the settle fit's 0.05 % tolerance of 1e10426); 632 and 652 s of CPU. tt 80 MHz: band 3, level 5.414 after the held deck, K 15; tt 50 MHz: band 11, held -16.0 ps (early 8 of 8), level 5.987, K 31; ss 50 MHz: band 8, level 8.202, K 30; these three were in their closed loops, and ff 80 and ff 50 MHz still in their 300 ns scans after 30 minutes of CPU, when they were stopped for the CI command's run. The scan's cost, A/B on tt 80 MHz's scan deck cut to 60 ns at the same load: 49.6 s of CPU with fdac, 40.4 s with an empty fdac, 43.1 s with the old idac as well (1695, 1685, 1685 accepted time points) |
| 60 | c5c8787 | `bash .ci/run` on a clean clone (8 cores, 1 to 2 other simulations beside it), started 08:09 | the present design as committed (the fine fields 3 / 3 / 120 at 80 MHz) | pytest 403 passed; signoff lock passed; bench osc: tt 125 C 294.37 / 843.49 MHz / 147.48 %, ss 125 C 248.21 / 773.18 / 100.61 %, ff 125 C 346.25 / 910.40 / 170.80 %, ss -40 C 263.94 / 851.66 / 55.67 %, tt -40 C 308.94 / 904.93 / 83.42 %, ff -40 C 358.83 / 962.38 / 103.98 % (42-74 minutes of wall time each, ff -40 C 73.9 minutes with 62.7 of simulator CPU, inside its 75-minute bound by a minute); bench loop tt 80 MHz: band 3, level 5.413 after three held decks, K 15, its closed loop at edge 33 of 170 about 15 minutes into it (edge 51 at 09:08: the decisions after the blanking in runs of 15 late and 24 early, the fine code moving 64 -> 39 -> 51, still acquiring at 4K); tt 50 MHz: band 11, level 5.986, K 31, at edge 86 of 170 at 09:08, its decisions after the blanking in runs of 4 to 6 (a limit cycle of about 10 cycles, the fine code between 58 and 68, the 18-bit code within 97450..98318). Neither run can finish inside the bench's 75-minute bound at that pace. At 09:28 (78 minutes in, still running) tt 50 MHz had logged 139 edges, its last 32 decisions before the step edge 18 early and 14 late; tt 80 MHz 119 edges, its last 32 decisions 16 early and 16 late (the decisions as mdll_ctrl's log gives them; the lock row's edge-error tests need the run's waveforms, which it had not written). The run had not ended when this session closed; no verdict |
| 61 | e41c8e6 | sim, tt, 80 MHz (`signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80 -j 1 --out build/dev/runs/h_loop/r61_base_tt80` in the worktree h_loop), 4 to 8 other simulations on the 8 cores | none: the bench as it stood, a base for the runs below | scan 300 ns (band 0 836.0, 5 569.0, 10 427.6, 15 343.5 MHz): band 3; calib_band_3 658.873 MHz at level 7 (ends +0.014 % from the asymptote); calib_slope_3 635.212 MHz at level 5 (+0.000 %): 1.845 % a level, level 5.411, K 15 (counts 120, 144). Held (26 cycles): +2.3 ps over its last 8 cycles against +11.2 ps before: continued; the continuation 1.4 against 8.4 ps: continued again; the third still moving by -6.3 ps: read as it stood, +0.6 ps (early 4 of 8), level 5.413. In every held deck the edge error rose from 0 to +12..16 ps some 110-150 ns after the release and came back over some 300 ns: the DAC at the preset's whole level until the controller's modulator ran (docs/failures/85). The align decks after calib_held and calib_held_1, calib_held_1 and calib_held_2 themselves and the closed loop started with SEL at 1.84 V by 0.62 ns, a first ring period of 3.46-3.58 ns and VDDR 8-9 mV high at 3 ns (docs/failures/81, addendum). Closed loop: first select -147 ps; **locked 1** (early 19, late 13; 1.35 ps, the 32 before 2.17 ps), spur_dbc -71.98, power_mw 6.926, agree_pct 36.36. CPU (decks.json): scan 241 + band 113 + dc 6 + slope 161 + align 48 + held 322 + align 47 + held_1 317 + align 48 + held_2 308 + align 52 + closed loop 2053 s = 3715 s (61.9 min; calibration 1662 s) |
| 62 | bb66711 + tandemrail/sv/ctrl_start.sv and its test as committed in 42ec13d (the top's change reached the run from its first realigned deck on) | sim, tt, 80 MHz (as run 61, `--out build/dev/runs/h_loop/r62_tt80`), 4 to 8 other simulations | the select logic of every deck continued from a realigned deck from the last open-loop deck's end (fca7fd1); the held deck's lead 300 ns (42 cycles); the d_cosim top's first-order modulator of the preset until mdll_ctrl's modulator runs | calibration as run 61 up to the held deck (band 3, 658.873 and 635.212 MHz, level 5.411, K 15). Held, one deck of 42 cycles: the edge error 0 to -12 ps by some 125 ns after the release, -16 ps until 200 ns, then -12 +- 1.5 ps to its end (the DAC's output net 0.9 mV above the DC table's, VCTRL 0.2 mV); -12.51 ps over its last 8 cycles against -12.42 ps before them (early 8 of 8): flat, level 5.356. The closed loop started clean (SEL at most 4 mV over its first 5 ns, first ring periods 1552-1564 ps); first select -454 ps; **locked 1** (early 14, late 18; 1.65 ps, the 32 before 1.61 ps), spur_dbc -66.35, power_mw 6.934, agree_pct 27.27. CPU: scan 231 + band 92 + dc 7 + slope 168 + align 58 + held 598 + align 55 + closed loop 1893 s = 3101 s (51.7 min; calibration 1208 s against run 61's 1662 s) |
| 63 | 4852090 (h_loop with main merged: the scan's calib_op start, the agreement from the run's own state, the re-acquisition on a run), its bench loop bound raised to 300 minutes in a copy of the tree (build/dev/runs/h_loop/tree_4852090_ff; at 75 minutes the closed loop would have been stopped, run 53) | sim, ff, 50 MHz (`signoff sim signoff/mdll.toml loop --corner ff --at fref_mhz=50 -j 1 --out build/dev/runs/h_loop/r63_ff50` in that copy), 6 to 14 simulations on the 8 cores. A first attempt on 42ec13d was stopped after 26 CPU-minutes in its scan (the operating point's transient fallback, docs/failures/83, mended on main) | runs 62 and 64's mends at the slowest point | calib_op 13 s; scan (band 0 904.1, 5 643.2, 10 489.1, 15 400.2 MHz): band 15; calib_band_15 399.855 MHz at level 7 (ends -0.000 % from the asymptote, settled in one deck); calib_slope_15 412.387 MHz at level 9: 1.555 % a level, level 7.023, K 49 (counts 118, 138). Held, one deck of 28 cycles: +4.46 ps over its last 8 cycles against +1.32 ps before (flat by 2.5 standard errors, 10.86 ps: the modulator's ripple moves the edge by +-10 ps from cycle to cycle; no closing transient showed), early 3 of 8, level 7.038. The closed loop started clean (SEL at most 2 mV over its first 5 ns, first ring periods 2490-2520 ps); first select +582 ps; **locked 1** (early 16, late 16; 6.11 ps, the 32 before 7.22 ps), spur_dbc -56.46, power_mw 7.818, agree_pct 22.22 (against 20: missed; 30.00 and 25.00 % at 0.9 and 1.1 x ring gain). CPU: calib_op 13 + scan 343 + band 252 + dc 9 + slope 266 + align 108 + held 960 + align 98 + closed loop 5719 + agree decks 14 s = 7781 s (129.7 min; calibration 2049 s, 34.2 min, against run 53's 1656 s before fdac with a continued band deck; the closed loop 87,501 accepted and 28,113 rejected time points, 7.9 Newton iterations a point, 95.3 min) |
| 64 | 42ec13d | sim, tt, 80 MHz (`signoff sim ... --out build/dev/runs/h_loop/r64_tt80` from a copy of the commit's tree), 6 to 9 other simulations on the 8 cores | the held deck's lead 200 ns (34 cycles), all else as run 62 | calibration as run 62 (band 3, 658.873 and 635.212 MHz, 1.845 % a level, level 5.411, K 15). Held, one deck of 34 cycles (its edge errors those of run 62's first 34 cycles): -12.42 ps over its last 8 cycles against -12.81 ps before them (early 8 of 8), level 5.357. The closed loop started clean (SEL at most 5 mV over its first 5 ns, first ring periods 1552-1564 ps); first select -448 ps; **locked 1** (early 20, late 12; 1.46 ps, the 32 before 1.44 ps), spur_dbc -57.69, power_mw 6.924, agree_pct 36.36. CPU: scan 246 + band 111 + dc 7 + slope 190 + align 59 + held 437 + align 50 + closed loop 2276 s = 3376 s (56.3 min; calibration 1100 s against run 61's 1662 s; the closed loop's 61,106 accepted and 13,117 rejected time points against run 62's 61,100 and 13,045, its CPU 20 % more at the machine's load) |
| 65 | 4852090 (as run 63), from the same copy of the tree | sim, tt, 80 MHz (`--out build/dev/runs/h_loop/r65_tt80`), 6 to 14 simulations on the 8 cores; its closed loop's ngspice was found stopped (SIGSTOP from outside the run) some 50 minutes into its wall time and was continued (kill -CONT), so its wall time (6713 s) says nothing | the bench of runs 62-64 with main's changes | calib_op 11 s; scan as run 61 (band 0 835.9, 5 569.0, 10 427.5, 15 343.5 MHz): band 3; calib_band_3 658.835 MHz, calib_slope_3 635.182 MHz: 1.845 % a level, level 5.413, K 15. Held, one deck of 34 cycles: -13.57 ps over its last 8 cycles against -12.39 ps before (early 8 of 8), level 5.355. The closed loop started clean (SEL at most 5 mV over its first 5 ns, first ring periods 1552-1565 ps); first select -454 ps; **locked 1** (early 19, late 13; 1.59 ps, the 32 before 2.45 ps), spur_dbc -68.90, power_mw 6.926, agree_pct 0.00 (0.00 % at 0.9 and 1.1 x ring gain). CPU: calib_op 11 + scan 211 + band 114 + dc 8 + slope 186 + align 64 + held 488 + align 51 + closed loop 2401 + agree decks 9 s = 3542 s (59.0 min; calibration 1132 s; the closed loop's 61,187 accepted and 13,081 rejected time points as runs 62 and 64) |
| 90 | 5729a61 (e41c8e6 + docs) | `signoff sim` of a copy of signoff/mdll.toml with the loop bench's bound at 200 minutes (a development config outside the repository), ff, 80 MHz (build/dev/runs/main/loop_ff80), 8 to 10 simulations on the 8 cores | none: the present tree at the point the CI runs had never passed | calib_scan (300 ns) ran 34 minutes of CPU where tt and ss take 3 to 4: a 20 ns piece of it in a development deck logged dynamic gmin, true gmin and source stepping failed and ngspice's 10 us transient fallback (docs/failures/83); stopped in the scan, no figure |
| 91 | e41c8e6 (a clean copy) | sim, tt, 80 MHz (build/dev/runs/h_agree/tt80) | none | scan: band 0 836.0, band 5 569.0, band 10 427.6, band 15 343.5 MHz; band 3, 1.845 % a level, level 5.411, K 15 (counts 120, 144); held three times (2.3 / 11.2, 1.4 / 8.4 ps over the last 8 / the 8 before, then still moving by -6.3 ps): level 5.413 (306 + 328 + 299 s of CPU); closed loop from -151 ps: **locked 1** (early 16, late 16; 1.73 ps, the 32 before 1.87 ps), spur_dbc -63.31, power_mw 6.925; agree_pct 263.64 with the model of then (code_after_step's typed pole): the code slewed by K for 27 cycles after the step, then 32 late decisions in a row made the logic of then recalibrate from the preset (docs/failures/84); the agreement from the run's own state on its trace reads 0.00 % (docs/model.md section 8). 12 decks, 61.0 minutes of CPU (closed loop 2028 s) |
| 92 | 5729a61 | as run 90, ss, 80 MHz (build/dev/runs/main/loop_ss80) | none | scan: band 0 728.8 ... band 15 279.1 MHz; band 1, 2.172 % a level, level 5.367, K 9 (counts 119, 147); held +68.5 ps (early 0 of 8): level 5.619; closed loop from -180 ps: **locked 1** (early 16, late 16; 2.66 ps, the 32 before 3.05 ps), spur_dbc **-25.22** (the limit -35): OUT's cycle that starts with the injected edge is 92 ps longer than the free-running one (ref edge to the next feedback edge 1643.7 ps against 1551 ps), SEL 195 ps before the reference edge (tt 80 MHz: +9 ps, SEL 224 ps before it); power_mw 5.791; agree_pct 27.27 (the model of then). 9 decks, 45.2 minutes of CPU |
| 93 | 5729a61 | as run 90, ss, 50 MHz (build/dev/runs/main/loop_ss50) | none | band 8, 1.725 % a level, level 8.200, K 30 (counts 115, 136); held twice: -8.2 ps (early 8 of 8), level 8.176; closed loop from -74 ps: **locked 1** (early 16, late 16; 2.96 ps, the 32 before 3.95 ps), spur_dbc -55.30 (the injected cycle 16 ps long, SEL 414 ps before the reference edge), power_mw 5.206; agree_pct 75.00 (the model of then). 10 decks, 53.6 minutes of CPU |
| 94 | 1977cbf (the scan's known operating point) | as run 90, tt, 50 MHz (build/dev/runs/main/loop2_tt50) | none | calib_op 11 s; scan 237 s: band 0 831.7, band 5 570.3, band 10 427.1, band 15 343.4 MHz; band 11, 1.909 % a level, level 6.030, K 31 (counts 118, 143); held -17.5 ps (early 8 of 8): level 5.985; closed loop from -42 ps: **locked 1** (early 17, late 15; 3.40 ps, the 32 before 3.79 ps), spur_dbc -52.70 (the injected cycle 12 ps long), power_mw 6.235; agree_pct 100.00 (the model of then). 9 decks, 65.3 minutes of CPU (4833 s of wall time, 10 to 16 simulations on the 8 cores) |
| 95 | 1977cbf | as run 90, ff, 80 MHz (build/dev/runs/main/loop2_ff80) | the scan from calib_op's known operating point (docs/failures/83) | calib_op 11 s; scan 283 s (against over 34 minutes in run 90): band 0 905.8, band 5 642.5, band 10 489.4, band 15 400.7 MHz; band 5, 1.841 % a level, level 6.712, K 20 (counts 117, 140); held three times (492 + 532 + 510 s, still moving by 10.2 ps): -16.7 ps (early 8 of 8), level 6.640; closed loop from -110 ps: **locked 1** (early 18, late 14; 1.71 ps, the 32 before 1.84 ps), spur_dbc -51.74 (the injected cycle 6 ps long), power_mw 8.565; agree_pct 15.38 (the model of then). 13 decks, 99.3 minutes of CPU (8881 s of wall time, 10 to 16 simulations on the 8 cores) |
| 96 | 1977cbf | as run 90, ff, 50 MHz (build/dev/runs/main/loop2_ff50), 8 to 16 simulations on the 8 cores | the scan from calib_op's known operating point at the slowest point | calib_op 10 s; scan 299 s: band 0 904.1, band 5 643.2, band 10 489.1, band 15 400.2 MHz; band 15: calib_band_15 399.855 MHz at level 7, calib_slope_15 412.387 MHz at level 9: 1.555 % a level, level 7.023, K 49 (counts 118, 138); held once (23 cycles, 741 s): +5.2 ps over its last 8 cycles (early 2 of 8), level 7.040; closed loop from +3 ps: **locked 1** (early 16, late 16; 6.05 ps, the 32 before 7.24 ps), spur_dbc -57.72, power_mw 7.817; agree_pct 25 (the model of then, code_after_step's typed pole, not the comparison from the run's own state). The closed loop 87,290 accepted and 28,008 rejected time points, 5632 s of CPU; 9 decks, 123.1 minutes of CPU (11,522 s of wall time) |
| 97 | e41c8e6 + the sel change of this run (a development branch; the change applied to circuits/ in d1bdcc5) | sim, ss, 80 MHz (build/dev/runs/h_sel/loop_ss80) | sel's window timed from the mux outputs (a second level shifter on them), each select line switched by its level shifter's fast fall, so that the window closes before the ring's next edge reaches the mux (docs/failures/87) | **locked 1** (early 14, late 18; 2.22 ps, the 32 before 2.01 ps), spur_dbc **-49.59** (run 92, the committed sel: -25.22), power_mw 6.046; agree_pct 36.36 (the model of then). 10 decks, 52.8 minutes of CPU. Not yet run at the other points nor through bench osc and bench detector at every corner |
| 98 | d510f8d | `bash .ci/run` on a clean clone beside ../shared (an empty HOME), 14:55-16:44 (108.6 minutes of wall time, 320 CPU-minutes of user time), 8 to 16 simulations on the 8 cores (the runs above beside it) | the CI command on this tree | every loop run stopped at its scan's start: loopbench imported START_OP_TRAN from tandemrail.osc, which bench osc's rework had removed (mended in 151f1be, with a test); pytest had passed (no test reached that import). Bench osc's -40 C points passed their 70-minute bound under the load; its 125 C points, bench detector, model, reg and rtl gave their figures (README); faults 3 of 3 caught. SIGNOFF FAIL on the spec check's errors |
| 99 | 151f1be (the mended import; the loop bound 45 minutes raised to 200 in a development copy of signoff/mdll.toml) | sim, tt, 80 MHz (build/dev/runs/main/loop3_tt80), 8 to 16 simulations on the 8 cores | the present tree's bench loop end to end (calib_op, the re-acquiring logic, the agreement from the run's own state) | calib_op 8 s; scan; band 3; held -13.6 ps (early 8 of 8): level 5.355; closed loop from -454 ps: **locked 1** (early 19, late 13; 1.59 ps, the 32 before 2.45 ps), spur_dbc -68.90, power_mw 6.926, agree_pct 0.00 (from the run's own state; 0.00 % at 0.9 and 1.1 x ring gain): run 65's figures to the last digit. CPU: calib_op 8 + scan 249 + band 112 + dc 9 + slope 195 + align 64 + held 524 + align 66 + closed loop 2249 + agree decks 10 s = 3486 s (58.1 min; 5156 s of wall time); the run ended after the session that started it, and its record was read from its folder |

## 2026-12-20, the select window timed from the mux outputs

The runs below are of d1bdcc5 (branch sel2: main's f4f08d4 with sel's window timed from the mux
outputs, docs/failures/87; the realigned and settle decks still at 35 steps a ring cycle) unless
named, `signoff sim` of a development copy of signoff/mdll.toml whose loop bound is 300 minutes
(run folders build/dev/runs/s3/sel2/loop_*), six loop runs and up to four other simulations on
the 8 cores (load 8 to 13). agree_pct as the bench printed it (the model at the calibration's
slope, before 3827c81); "agree (3827c81)" is `python3 -m tandemrail.agree RUN_FOLDER` of 6dbb6ff
on the same folder afterwards (the model's gain from the calibration's open-loop decks and the DC
table at the lock level, docs/model.md section 8).

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 100 | d1bdcc5 | sim, tt, 80 MHz (loop_tt80) | the select window of d1bdcc5 | scan: band 0 837.4, band 5 568.5, band 10 426.7, band 15 342.9 MHz; band 3: calib_band_3 659.321 MHz at level 7, calib_slope_3 635.260 MHz at level 5: 1.876 % a level, level 5.400, K 15 (counts 120, 144); held once: -20.3 ps (early 8 of 8), level 5.313; closed loop from -439 ps: **locked 1** (early 18, late 14; 1.69 ps, the 32 before 2.32 ps), spur_dbc -45.24 (run 65 on the select window of before: -68.90), power_mw 7.228 (6.926), agree_pct 0.00 (0.9 and 1.1 x: 0.00 %); agree (3827c81) 0.00 % (0.00, 0.00; the model's gain 1.0633 x the calibration's slope). The closed loop 62,505 accepted and 14,190 rejected time points, 376,329 Newton iterations (run 65: 61,187 and 13,081). CPU: calib_op 11 + scan 260 + band 125 + dc 7 + slope 200 + align 60 + held 546 + align 67 + closed loop 2750 + agree decks 11 s = 4042 s (67.4 min; 5425 s of wall time) |
| 101 | d1bdcc5 | sim, ss, 80 MHz (loop_ss80) | as 100 | scan: band 0 729.6 ... band 15 278.8 MHz; band 1: calib_band_1 continued once, 664.144 MHz at level 7; calib_slope_1 622.946 MHz at level 4: 2.158 % a level, level 5.265, K 9 (counts 119, 147); held once: -31.7 ps (early 8 of 8), level 5.148; closed loop from -477 ps: **locked 1** (early 16, late 16; 1.75 ps, the 32 before 1.86 ps), spur_dbc **-49.92** (run 92 on the select window of before: -25.22; run 97, the change on e41c8e6: -49.59), power_mw 6.049, agree_pct 0.00 (0.00, 0.00); agree (3827c81) 0.00 % (0.00, 0.00). 13 decks, 3514 s (58.6 min; closed loop 2266 s, 57,452 / 9,898 time points) |
| 102 | d1bdcc5 | sim, ss, 50 MHz (loop_ss50) | as 100 | scan: band 0 723.6 ... band 15 279.0 MHz; band 8: calib_band_8 391.894 MHz at level 7, calib_slope_8 405.705 MHz at level 9: 1.747 % a level, level 8.182, K 30 (counts 115, 136); held once: -24.6 ps (early 8 of 8), level 8.112; closed loop from +535 ps: **locked 1** (early 17, late 15; 2.81 ps, the 32 before 3.00 ps), spur_dbc -44.53 (run 93: -55.30), power_mw 5.374 (5.206), agree_pct 0.00 (0.00, 0.00); agree (3827c81) 0.00 % (0.00, 0.00). 12 decks, 4244 s (70.7 min; closed loop 3081 s, 68,164 / 18,595 time points) |
| 103 | d1bdcc5 | sim, tt, 50 MHz (loop_tt50) | as 100 | scan: band 0 833.4 ... band 15 342.7 MHz; band 11: calib_band_11 407.005 MHz at level 7, calib_slope_11 392.032 MHz at level 5: 1.892 % a level, level 6.074, K 31 (counts 118, 143); held once: -20.1 ps (early 8 of 8), level 6.020; closed loop from +531 ps: **locked 1** (early 16, late 16; 3.64 ps, the 32 before 4.08 ps), spur_dbc -53.13 (run 94: -52.70; OUT's period that ends just after an injection 2507.6 ps against 2498.9 ps), power_mw 6.421 (6.235), agree_pct 0.00 (0.00, 0.00); agree (3827c81) 0.00 % (0.00, 0.00). 12 decks, 5387 s (89.8 min; closed loop 3898 s, 79,456 / 28,399 time points, 536,983 Newton iterations) |
| 104 | d1bdcc5 | sim, ff, 80 MHz (loop_ff80) | as 100 | scan: band 0 905.8, band 5 641.5, band 10 488.8, band 15 400.3 MHz; band 5: calib_band_5 642.648 MHz at level 7, calib_slope_5 619.786 MHz at level 5: 1.828 % a level, level 6.772, K 20 (counts 117, 140); held once (run 95 held three times): -12.0 ps (early 8 of 8), level 6.720; closed loop from -430 ps: **locked 1** (early 17, late 15; 2.23 ps, the 32 before 2.86 ps), spur_dbc -46.80 (run 95: -51.74; OUT's period that ends just after an injection 1558.9 ps against 1563.0 ps), power_mw 8.875 (8.565), agree_pct 7.14 (0.9 and 1.1 x: 7.14 %); agree (3827c81) 7.14 % (7.14, 7.14). CPU: calib_op 31 + scan 493 + band 254 + dc 13 + slope 439 + align 101 + held 1092 + align 117 + closed loop 4987 + agree decks 14 s = 7548 s (125.8 min; closed loop 79,126 / 26,007 time points, 738,902 Newton iterations; run 95's closed loop 70,126 accepted, 539,106 iterations) |
| - | d1bdcc5 | sim, ff, 50 MHz (loop_ff50) | as 100 | stopped in its slope deck after 28 minutes of wall time, to give its core to run 105 (the same circuits with the finer step): no figure |
| 105 | ae51199 (d1bdcc5's select window with ba0c3e3's step: 44.6 ps in the realigned and settle decks at 50 MHz) | sim, ff, 50 MHz (build/dev/runs/s3/int/loop_ff50), 2 to 10 other simulations | the finer step at the slowest point | scan: band 0 903.3, band 5 642.4, band 10 488.4, band 15 399.8 MHz; band 15: calib_band_15 399.997 MHz at level 7, calib_slope_15 412.583 MHz at level 9: 1.561 % a level, level 7.000, K 49 (counts 118, 138); held once: +17.7 ps (early 0 of 8), level 7.057; closed loop from +580 ps: **locked 1** (early 15, late 17; 6.56 ps, the 32 before 5.90 ps), spur_dbc -45.93 (run 63: -56.46; OUT's period that ends just after an injection 2525.1 ps against 2496.4 ps), power_mw 8.013 (7.818); agree_pct as the bench of ae51199 printed it 33.33 (the calibration's slope; 40.00 / 16.67 % at 0.9 / 1.1 x); agree (3827c81) **16.67 %** (0.9 x: 33.33 %, 1.1 x: 28.57 %; the model's gain 1.0784 x the calibration's slope; the run's own cycles, a diagnostic, 1.0737 x the model's). CPU: calib_op 29 + scan 595 + band 382 + dc 10 + slope 420 + align 170 + held 1296 + align 152 + closed loop 7526 + agree decks 16 s = 10601 s (176.7 min; closed loop 109,256 accepted and 24,054 rejected time points, 1,137,478 Newton iterations, against run 96's 87,290 / 28,008 and 912,751 at 71.4 ps on the select window of before: the finer step's saving is eaten by sel's second level shifter, whose decks cost some 40 % more iterations, calib_scan 98,924 against 71,003) |

## The CPU of a loop run: what was tried, and the floor that the definitions set

The aim was some 20 CPU-minutes a loop run at its slowest point, so that the CI command could give
the loop rows a figure inside CI's 120 minutes on two cores. Attempts, each in the runs above or in
docs/runs/simulator.md, with what it saved:

| # | Commit | Change | Saving |
|---|---|---|---|
| 1 | 0be4fcf | calibration that settles from the tuning path's DC solution at each new level; the final settle deck dropped; the held deck 240 ns, continued only while its edge error moves | tt 80 MHz: run 48 (5aa2d53, before) 65.3 CPU-minutes for the whole command, its calibration decks 1790 s of wall time; run 51 (224107b, the change with the DAC held at the preset's level) 51.4 CPU-minutes, its calibration decks 1409 s of CPU |
| 2 | 1977cbf, 6ef6fd2, 9be82de | the scan from a known operating point (ngspice's transient fallback refused: it had cost over 30 CPU-minutes at ff -40 C); the held deck's start mended, so that it runs once | run 62: 51.7 CPU-minutes at tt 80 MHz, one held deck |
| 3 | - (docs/runs/simulator.md runs 1-8) | device bypass, reltol 2e-3, trtol 14, gear integration | 9 to 40 % of a deck's CPU, each moving a settled frequency by 0.46 to 1.3 % or VDDR by 1.3 mV, more than the bench reads them to: none kept |
| 4 | ba0c3e3 (simulator.md runs 9-14) | the realigned and settle decks at 44.6 ps steps at both references | 12 to 30 % fewer Newton iterations in pieces of the 50 MHz decks; in whole runs eaten by sel's second level shifter (d1bdcc5: some 40 % more iterations in decks of a running ring) |

The floor. The closed loop is 170 reference cycles: the release's 2, ACQ_BLANK 16 and 56 of
acquisition, the 64 of the lock window (the 32 judged and the 32 before them, as the row lock
defines it), the 30 after the reference step (the row agreement) and 2 to log the last code. Run
105 (ff 50 MHz) spent 7526 s on it, 44 s a reference cycle (some 830 Newton iterations a ring
cycle of 2.5 ns, at 6.6 ms an iteration on the loaded machine); run 100 (tt 80 MHz) 16 s a cycle.
A loop already locked at its release would still need 2 + 16 + 64 + 30 + 2 = 114 cycles: 84
CPU-minutes at ff 50 MHz on the loaded machine and some 45 on an idle one (5.2 against 9.7 ms an
iteration, simulator.md), with the calibration (some 50 CPU-minutes there) on top. So with the
ring and its select logic as transistors in ngspice, a loop run at ff 50 MHz cannot come near 20
CPU-minutes by shorter decks alone: it needs a cheaper time point (fewer devices switching every
step, or a simulator that evaluates fewer of them), not fewer cycles. Until then the loop rows'
figures are the development runs'.

Since the CI command's run of 9f5f376, whose loop runs all stopped at their 45-minute bound, bench
loop is no longer listed in signoff/mdll.toml: the configuration long/loop.toml includes
signoff/mdll.toml and adds the bench with a bound of 360 minutes (twice the longest run, 176.7
CPU-minutes at ff 50 MHz), and `make loop` runs it at the six points (`signoff sim long/loop.toml
loop -j 6 --out build/loop`). In the CI command's run signoff finds no bench for the loop rows and
fails them, on their open entries (signoff/pending ci-time-2-cores).

## 2026-12-21, the loop run from its preset: no held deck, the model's acquisition, decks side by side

The runs below are `signoff sim signoff/mdll.toml loop --corner C --at fref_mhz=F -j 1` of this
branch (schematic, with junction areas and estimated wire loads), on the 8-core machine beside
the other work on it (9 to 16 simulations). The bench as changed (68aa2d6, 67a3483): the held deck
and its second align deck are gone, the closed loop starts from the calibration's preset level
(interpolated from the settled band and slope decks) with the phase error that the release
leaves; the band scan runs as two decks side by side (bands 15, 10 and 0, 5 at 640 MHz; each
from its own operating point), beside the DC table; the band and slope decks run side by side
from the scan's end; at most three ngspice processes at once ($LOOP_PROCS asks for fewer); the
tuning path's decks of the agreement run before the closed loop with the ring's own stand-in on
VDDR (bench reg's staircase in the calibrated band: its current and dI/dV at 8 x fref) in place of
600 ohm, and size its acquisition through tandemrail/acqstudy.py (the phase-domain model's
LoopLogic around a SupplyPlant of the run's own tuning-path fit and ring gain, with the run's
preset and K: 29 starts from seed 20261221, the preset's level error within +-0.15 level and the
phase error within half a ring period, the detector's noise 2 ps rms; a start has settled at the
first edge from which the limits file's lock rule holds at 16 consecutive edges; the acquisition
is the worst start's cycles before the 64-cycle window times 1.25, plus the logic's 2 entry edges:
docs/failures/102); REFCK carries a kit clkbuf_2 and EARLY a buf_2 as in the product; every deck's
CPU is its own process's and is printed as a progress line. Lengths: the closed loop is 2 + the
acquisition + 64 + 30 + 2 reference cycles. CPU times are the simulator processes' own
(decks.json); the same deck's CPU moves with the machine's load (run 108's closed loop took 4.2 ms
a Newton iteration, run 100's 7.3 ms), so iterations are given beside it.

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 106 | 68aa2d6's working tree before its commit | sim, tt, 80 MHz (build/dev_tt80), stopped in its closed loop | the bench above with the study's first form (noiseless, settled only where the rule held to the record's end, level error 0.2) | scan: band 0 834.0, 5 569.3, 10 426.7, 15 342.9 MHz (calib_scan_a 71 s, calib_scan_b 93 s); band 3: calib_band_3 659.654 MHz at level 7 (86 s), calib_slope_3 635.355 MHz at level 5 (125 s; started from the scan's end, settled at once: the record ends +0.000 % from its asymptote): 1.894 % a level, level 5.388, K 15 (counts 120, 144); align -715 ps; the ring's stand-in 0.812 mA at 1.1403 V, 2.579 mS; the study sized the acquisition at 265 cycles (worst start 210, median 65): the closed loop would have run 363 cycles; stopped (docs/failures/102). Calibration 434 s of CPU (run 100's, held deck included, 1276 s) |
| 107 | 68aa2d6 (its working tree some minutes before the commit: the same functions; acqstudy.py as committed, imported at its acquisition) | sim, ff, 50 MHz (build/cal_ff50), `LOOP_PROCS=1` (the decks one after another, beside run 108 and the step decks of docs/runs/simulator.md) | the bench of 68aa2d6 at the slowest point | scan (two decks): band 0 904.2, 5 642.5, 10 488.4, 15 400.2 MHz; band 15: calib_band_15 399.988 MHz at level 7, calib_slope_15 at level 9 (from the scan's end, settled at once): 1.568 % a level, level 7.002, K 49 (counts 118, 138); align -1231 ps; the ring's stand-in 0.865 mA at 1.1573 V, 3.144 mS; the model: 6.794 MHz a level (1.699 % against the chord's 1.568 %), worst start (-0.071 level, -170 ps) 54 cycles, median 34: 70 cycles, a closed loop of 168; first select pulse -1322 ps; **locked 1** (early 16, late 16; 5.73 ps, the 32 before 5.71 ps), spur_dbc **-45.37** (run 105: -45.93), power_mw **8.013** (8.013), agree_pct **12.50** (run 105, by the bench of then: 33.33, by 3827c81's command 16.67; 0.9 x: 10.00 %, 1.1 x: 25.00 %; the lock level 0.0519 level above the preset, where the model's detector agrees with the run's in 57 of 64 cycles). CPU: calib_op 24 + 24 + scan 198 + 150 + dc 4 + band 155 + slope 207 + align 86 + ring_iv 73 + agree decks 8 + closed loop 4405 s = 5334 s (**88.9 min**; run 105: 176.7 min); the closed loop 107,958 accepted and 23,724 rejected time points, 1,130,074 Newton iterations (run 105: 109,256 / 24,054, 1,137,478 over 170 cycles; 3.9 ms an iteration against 6.6), calibration 848 s against run 105's 3054 s (held deck 1296 s and its align 152 s gone). 93 minutes of wall time |
| 108 | 67a3483 | sim, tt, 80 MHz (build/v_tt80), `LOOP_PROCS=2` | the bench of 67a3483 | calibration as run 106 to the digit (level 5.388, K 15, align -715 ps); the model's acquisition: ring gain 12.795 MHz a level (1.999 % a level against the chord's 1.894 %), worst start (-0.150 level, -780 ps) 50 cycles, median 31: 65 cycles (the bench before: 72), a closed loop of 163 cycles; first select pulse -742 ps; **locked 1** (early 19, late 13; 1.50 ps, the 32 before 1.70 ps), spur_dbc **-44.88** (run 100: -45.24), power_mw **7.224** (7.228), agree_pct **0.00** (0.9 and 1.1 x: 0.00 %; the lock level 0.0999 level below the preset, where the model's detector agrees with the run's in 48 of 64 cycles). CPU: calib_op 5 + 6 + scan 88 + 112 + dc 5 + band 91 + slope 156 + align 39 + ring_iv 63 + agree decks 7 + closed loop 1514 s = 2086 s (**34.8 min**; run 100: 67.4 min). The closed loop 59,960 accepted and 13,785 rejected time points, 361,442 Newton iterations (run 100: 62,505 / 14,190, 376,329 over 170 cycles); calibration 502 s of CPU against run 100's 1276 s. Wall time 38 minutes from start to end (the scan's two decks 194 s, band and slope 256 s side by side) |
| 109 | 67a3483 | sim, ss, 80 MHz (build/acq_ss80), `LOOP_PROCS=1`, to be stopped at its closed loop (calibration and the model's acquisition only) | the bench of 67a3483, the scan split over two decks | scan: band 0 722.3 (the first band of the second deck, 120 ns from its operating point; the one deck of run 113: 729.6), 5 478.0, 10 353.5, 15 278.8 MHz; band 1: calib_band_1 not settled in 120 ns nor in two continuations of 160 ns (the fit's asymptote 660.8, 665.5, 658.6 MHz; the record ending +0.41, -0.22, +0.84 % from it): exited 1, "calib_band_1 did not settle", no figure; 448 s of CPU (docs/failures/103) |
| 110 | 67a3483 | sim, ss, 50 MHz (build/acq_ss50), as 109 | as 109 | scan: band 0 723.6, 5 478.5, 10 353.0, 15 278.0 MHz; band 8: calib_band_8 392.720 MHz at level 7, calib_slope_8 406.511 MHz at level 9 (from the scan's end, settled at once): 1.741 % a level, level 8.064, K 30 (counts 115, 136); align +24 ps; the ring's stand-in 0.785 mA at 1.1309 V, 2.231 mS; the model: 6.869 MHz a level (1.717 % against the chord's 1.741 %), worst start (+0.150 level, +1249 ps) 76 cycles, median 39: **97 cycles** of acquisition, a closed loop of 195; stopped there. 581 s of CPU (calib_op 5 + 7, scan 105 + 116, dc 5, band 119, slope 102, align 38, ring_iv 76, agree decks 7) |
| 111 | 67a3483 | sim, tt, 50 MHz (build/acq_tt50), as 109 | as 109 | scan: band 0 833.4, 5 569.8, 10 426.2, 15 343.1 MHz; band 11: 407.549 MHz at level 7, 392.445 MHz at level 5: 1.906 % a level, level 6.010, K 31 (counts 118, 143); align -306 ps; stand-in 0.821 mA at 1.1453 V, 2.575 mS; the model: 7.548 MHz a level, worst start (-0.121 level, -1080 ps) 54 cycles, median 30: **70 cycles**, a closed loop of 168; stopped there. 529 s of CPU |
| 112 | 63bc0c6 (the functions of 67a3483) | sim, ff, 80 MHz (build/acq_ff80), as 109 | as 109 | scan: band 0 903.4, 5 642.0, 10 488.8, 15 400.3 MHz; band 5: 642.832 MHz at level 7, 662.577 MHz at level 9 (the near level above 7 from the scan's line; run 104's slope deck at level 5 gave 1.828 %): 1.524 % a level, level 6.708, K 25 (counts 119, 138); align -435 ps; stand-in 0.870 mA at 1.1555 V, 3.070 mS; the model: 10.758 MHz a level (1.681 % against the chord's 1.524 %), worst start (-0.131 level, +387 ps) 49 cycles, median 23: **64 cycles**, a closed loop of 162; stopped there. 963 s of CPU (scan 200 + 239 s, calib_op 31 + 23 s) |
| 113 | 67a3483 in a copy of its tree with SCAN_PARTS = 1 (the change of ec79a19) | sim, ss, 80 MHz (build/p1_ss80), as 109 | the scan in one deck | scan (one deck, 117 s of CPU against the split's 104 + 89 s): band 0 729.6, 5 477.6, 10 353.5, 15 278.8 MHz; band 1: calib_band_1 continued once, 663.977 MHz at level 7 (run 101: 664.144, also continued once); calib_slope_1 637.090 MHz at level 5 (settled at once from the scan's end): 2.088 % a level, level 5.220, K 9 (counts 119, 147); align -405 ps; stand-in 0.732 mA at 1.1049 V, 2.200 mS; the model: 14.200 MHz a level (2.219 % against the chord's 2.088 %), worst start (+0.120 level, +110 ps) 129 cycles, median 76: **164 cycles**, a closed loop of 262 (the bench before: 170); stopped there. 578 s of CPU |

The model's acquisition at the six points (tandemrail/acqstudy.py on each run's own calibration
and tuning path, as the bench runs it before its closed loop; the study's settings above):

| point | K | the model's ring gain, % a level | worst start (level error, phase error): cycles | median | acquisition (x 1.25 + 2) | closed loop, cycles (the bench before: 170) | run |
|---|---|---|---|---|---|---|---|
| tt 80 MHz | 15 | 1.999 | -0.150, -780 ps: 50 | 31 | 65 | 163 | 108 |
| tt 50 MHz | 31 | 1.887 | -0.121, -1080 ps: 54 | 30 | 70 | 168 | 111 |
| ss 80 MHz | 9 | 2.219 | +0.120, +110 ps: 129 | 76 | 164 | 262 | 113 |
| ss 50 MHz | 30 | 1.717 | +0.150, +1249 ps: 76 | 39 | 97 | 195 | 110 |
| ff 80 MHz | 25 | 1.681 | -0.131, +387 ps: 49 | 23 | 64 | 162 | 112 |
| ff 50 MHz | 49 | 1.699 | -0.071, -170 ps: 54 | 34 | 70 | 168 | 107 |

Where K is small the gear's 4 K slews a level error slowly (ss 80 MHz: 36 counts a cycle, 68
cycles for 0.15 level), and the held deck, which took that error out before the closed loop
(run 101 corrected 0.117 level at ss 80 MHz), is gone: there the closed loop is longer than
before. The worst starts of tt 50, ss 80 and ff 50 MHz lie well above their medians where a
locked model's rule lapsed for a few edges under the detector's noise after first holding; the
sizing takes the worst all the same.

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 114 | ec79a19 | sim, tt, 80 MHz (build/f_tt80), `LOOP_PROCS=1`, beside run 107 and run 112 | the bench as committed: the scan in one deck | scan (one deck, 177 s): band 0 837.5, 5 568.6, 10 426.7, 15 342.9 MHz; band 3: 659.310 MHz at level 7 (61 s), 635.045 MHz at level 5 (117 s): 1.893 % a level, level 5.415, K 15 (counts 120, 144); align +688 ps (the release 3 ring periods later); the model: 12.726 MHz a level, worst start (+0.120 level, +110 ps) 53 cycles, median 31: 69 cycles, a closed loop of 167; first select pulse +652 ps; **locked 1** (early 15, late 17; 1.92 ps, the 32 before 2.37 ps), spur_dbc **-45.91**, power_mw **7.222**, agree_pct **0.00** (0.9 and 1.1 x: 0.00 %; the lock level 0.1067 level below the preset). CPU: calib_op 8 + scan 177 + dc 4 + band 61 + slope 117 + align 37 + ring_iv 69 + agree decks 7 + closed loop 1447 s = 1926 s (**32.1 min**; run 100: 67.4 min); the closed loop 61,368 accepted and 13,883 rejected time points, 369,405 Newton iterations (3.9 ms an iteration); 33 minutes of wall time, the decks one after another |

### The CPU of a loop run after these changes

| # | Commit | Change | Saving |
|---|---|---|---|
| 5 | 68aa2d6 to ec79a19 (runs 106-114) | no held deck; the closed loop's acquisition from the model (64 to 164 cycles in place of 72); the scan beside the DC table and the band and slope decks side by side from the scan's end; the tuning path's decks with the ring's stand-in (ring_iv, 63-89 s) | tt 80 MHz: 34.8 and 32.1 CPU-minutes (runs 108, 114) against run 100's 67.4, the calibration 502 and 404 s against 1276 s; ff 50 MHz: 88.9 against 176.7 (run 107 against run 105), the calibration 848 s against 3054 s. The closed loop's Newton iterations a cycle are those of before (tt 80 MHz 2,212 a cycle against 2,214; ff 50 MHz 6,727 against 6,691): what fell is the calibration, the held deck, the cycles (163-168 against 170), and the CPU an iteration with the machine's load (3.9-4.2 ms against 6.6-7.3) |

Against the aims of 12 CPU-minutes at tt 80 MHz and 25 at the slowest point, neither is met.
The closed loop alone took 1447 s at tt 80 MHz (167 cycles, 8.7 s a cycle) and 4405 s at ff 50
MHz (168 cycles, 26 s a cycle) at this load; its 64 + 30 + 4 cycles of lock window, step and
release are fixed by the rows, and the acquisition that the model asks for from the preset is 64
to 70 cycles at four points, 97 at ss 50 MHz and 164 at ss 80 MHz (K 9): without the held deck
the ss 80 MHz run's closed loop grows from 170 to 262 cycles. The floor of the section above
stands: a loop run at ff 50 MHz cannot come near 25 CPU-minutes by shorter decks alone. Not run:
the closed loop at tt 50, ss 50, ss 80 and ff 80 MHz on this bench (runs 109-113 stopped at it),
and the six points side by side as CI runs them.

## 2026-12-21, the six points in the CI command's run of ef1a163

`bash .ci/run` on a clean clone of ef1a163 (the bench of 2b21055 with the logic's fixes of
docs/failures/96-99 and the fine code one edge later, docs/failures/104), the six points side by
side at niceness 0 beside the other benches (docs/ci.md); schematic. CPU from each run's own line.

| # | Point | Calibration | Closed loop (cycles) | Result | CPU, wall |
|---|---|---|---|---|---|
| 115 | tt 80 MHz | band 3, level 5.415, K 15 | 177 | **locked 1** (early 20 / late 12; 1.71 ps, the 32 before 2.46 ps), spur_dbc -45.45, power_mw 7.220, agree_pct 0.00 | 38.0 min, 52.0 min |
| 116 | ss 80 MHz | band 1, level 5.220, K 9 | 250 | **locked 1** (17 / 15; 1.81 ps, 1.73 ps), -47.31 dBc, 6.052 mW, 0.00 % | 43.0 min, 58.1 min |
| 117 | ss 50 MHz | band 8, level 8.066, K 30 | 184 | **locked 1** (18 / 14; 2.91 ps, 3.55 ps), -49.81 dBc, 5.370 mW, 0.00 % | 42.8 min, 57.7 min |
| 118 | tt 50 MHz | band 11, level 6.011, K 31; align left 1186 ps | 185 | **locked 0**: select check, a double select pulse at 232.85 ns after the ring ran uncaptured (docs/failures/106) | 47.6 min, 63.8 min |
| 119 | ff 80 MHz | band 5, level 6.722, K 25 | 169 | **locked 1** (15 / 17; 2.02 ps, 1.90 ps), -46.44 dBc, 8.883 mW, agree_pct **27.78** (the model's code two cycles past the run's turn, then its re-acquisition) | 57.8 min, 75.0 min |
| 120 | ff 50 MHz | band 15, level 7.001, K 49 | 178 | stopped in the closed loop by the bench's 80-minute bound: no figure | not recorded |

The lock transients and step responses of runs 115, 116, 117 and 119 are docs/plots/
lock_transient_* and step_response_* (tt 80, ss 80, ss 50, ff 80 MHz); those of tt 50 and ff 50
MHz of the runs before were removed with the design they showed.
