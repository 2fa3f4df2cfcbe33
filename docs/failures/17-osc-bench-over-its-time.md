# Bench osc's first cut ran three times over its CPU budget

Run: `python3 benches/osc.py --corner tt --temp 27 --leaves build/dev/tuning/v3 --run
build/dev/tuning/osc_v3_tt_27` (the bench as first written, not committed; schematic).

Seen: the level-2 deck alone took 6 min 56 s of CPU (66,980 time points for 1341 ns, about
160 points a second with other simulations on the machine) against a budget of 6 minutes for the
whole run of three levels; it then failed its settle check in band 2 (1195 against 1183 MHz) because
VDDR was still recovering from the start (docs/failures/16).

Cause: 40 steps a cycle at 1.2 GHz (21 ps), 40 cycles of a frequency estimate per band and a
settle of 400 ns: the whole mdll advances at a fixed maximum step, so the run's cost is its
simulated time over that step.

Fix: 25 steps a cycle at 1.1 GHz (36 ps; the fastest band at level 12 stays below 1.1 GHz, slower
bands get more steps a cycle), 14 cycles of a closer estimate per band (band 0 0.8 GHz, 9.6 % a
band code), windows of 4 cycles agreeing within 0.4 %, and the kick start with 120 ns before band 0.
The whole run (symmetric start and three levels) took 6 min 0 s of CPU at tt 27 C
(build/dev/tuning/osc_v4b_tt_27).
