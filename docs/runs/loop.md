# Runs of the loop bench (closed loop on transistors)

Every run of the loop bench or its development deck, newest last: date (machine clock), the commit
it ran on (plus the working-tree change that it tested, where there was one), the command, what
changed, and the figures. "dev" runs are `benches/dev/loop_dev.py --behavioural none --head`
(every block as transistors, schematic with junction areas and estimated wire loads, leaves and
parents from git HEAD, models from tandemrail.spice.write_header); "sim" runs are
`signoff sim signoff/mdll.toml loop --corner C --at fref_mhz=F`. Wall times are of one ngspice
process on one core of the development machine with other runs beside it; the decks' own wall
times and time points are in each run folder's decks.json.

## 2026-12-19

| # | Commit | Command | Change | Result |
|---|---|---|---|---|
| 1 | b1cf784 | dev, tt, 80 MHz, K 16, 104 cycles (build/dev/loop/base) | none: the bench as committed | stopped at calib_align: the reference pair's vector had moved (docs/failures/10); scan 178 s wall (20,529 points in 320 ns), static decks 71 s each |
| 2 | b1cf784, scan deck edited | the scan deck of run 1 with a 32 ps step (build/dev/loop/chk25) | 25 instead of 50 steps a cycle at 1.25 GHz | 96 s wall, 10,979 accepted and 818 rejected points; frequencies 0.07 % (band 15) to 0.32 % (band 0) lower (docs/failures/11) |
