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
