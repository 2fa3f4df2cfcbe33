# Bench osc takes 14 to 20 minutes of CPU a run against a budget of 6

Runs: the development runs 20 to 25 of docs/runs/osc.md (build/dev/osc2/fin2_* and fin3_*; bench of
this commit, schematic), each one ngspice process on one core of the development machine with seven
to nine other simulations on its eight cores.

Seen: 857 s of simulator CPU at ss 1.71 V -40 C and 1203 s at ff 1.89 V -40 C (the other points in
docs/runs/osc.md), for 1.7 to 1.9 us of simulated time in seven to nine decks. A level deck (16
bands of 10 estimated periods, 346 to 364 ns) costs 167 to 219 s at ff -40 C; each settle deck of
200 ns 44 to 196 s. The bound on the time step (40 ps, 25 steps a cycle at 1 GHz) is not what sets
the cost: ngspice's own error control took 43 steps a cycle at 838 MHz and 89 at 361 MHz in the
level decks, at about 20 ms a step for the whole mdll on this machine; the start and settle decks
at a 100 ps bound cost about as much a nanosecond as the level decks.

Cause: the figures need 48 settled frequencies (16 bands at 3 levels), some 500 ring periods of the
whole mdll (ring, reference path with its four copies and eight banks, detector, divider, select,
output buffer, tuning path) before any settling, and the bench adds the symmetric start and two
changes of DAC level, each of which the post filter and regulator take 250 to 400 ns to settle to
0.1 %. The regulator of 112c64b settles the ring's start in about 70 ns, so the start now ends in
one or two 200 ns decks (it took 1.4 us with the earlier regulator, docs/failures/49).

What was cut: the symmetric-start deck of its own (80 ns, its own operating point) is now the first
deck of the chain; the 120 ns before band 0 in every level deck and the two extra operating points
are gone; a band is no longer measured again from rest. Not cut, and why: the segment of 10
periods (3-cycle windows, two of them, after the band switch); the settle decks' 0.1 % (the first
segment of a continuing deck read up to 1.8 % off, docs/failures/50).

Still open: the budget of 6 minutes is not met (2.4 to 3.4 times over on this loaded machine), and
signoff/mdll.toml bounds the bench at 20 minutes, which run 21 (ff -40 C, 20 min 51 s wall) passed.
Candidates: shorter settle decks at the changes of level (120 ns, continued only when not settled);
a level deck's first band taken from its settle deck already, so its segment could go; timing the
bench alone on an idle core to know the real figure.
