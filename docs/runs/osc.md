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
