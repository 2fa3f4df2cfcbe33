# The model's acquisition, noiseless and judged to the record's end, sized bench loop's closed loop at 265 cycles (fixed: the detector's numerical floor as noise, the lock rule held over 16 edges)

Run: bench loop of 68aa2d6's working tree before its commit, `signoff sim signoff/mdll.toml loop
--corner tt --at fref_mhz=80 -j 1` (development run, stopped at its closed loop), 2026-12-21:
tandemrail/acqstudy.py's first form on the run's own tuning path (tuning_fit: band 3, level 5,
the ring's stand-in 0.812 mA at 1.1403 V) and ring gain (12.795 MHz a level) over 29 starts
(preset level error within 0.2 level, phase error within half a ring period). Its worst start
(+0.160 level, -474 ps) was judged settled only after 210 cycles, the median 65: the closed loop
would have run 363 reference cycles where the bench of before ran 170. On made-up one- and
two-pole tuning paths the same study raised "the model did not settle within 600 cycles".

Cause: two things in the study, not in the loop. (1) A noiseless bang-bang loop around a
well-filtered tuning path sits in slow limit cycles: the edge error wanders by about 1 ps over
runs of 20 or more equal decisions, so the rule's 12 early and 12 late of 32 fails at times long
after the code has reached the lock level (the code's last 64 means within 0.005 level of it).
No transistor run shows that: its edge has a numerical floor of 1 to 3 ps (../shared known.md)
and its decisions scatter. (2) "Settled" was the edge after which the lock rule held at every
later edge of a 600-cycle record: one lapse of a few edges, hundreds of cycles on, moved the
start's figure there.

Fix (tandemrail/acqstudy.py): the model's detector decides with a seeded timing noise of 2 ps rms
(JITTER_PS), and a start has settled at the first edge from which the lock rule holds at 16
consecutive edges (HOLD); the level error studied is 0.15 level, 1.28 times the largest that
the held decks once measured (0.117 level, docs/runs/loop.md run 101), and the bench's
acquisition is the worst start's times 1.25 plus the logic's two entry edges. On the same run's
tuning path the worst start (-0.15 level, -780 ps) then settles after 50 cycles, the median
after 31: 65 cycles of acquisition (the bench of before: 72).
