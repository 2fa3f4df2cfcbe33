# The band scan split over two decks left the band deck unsettled at ss 80 MHz (fixed: the scan in one deck again, beside the DC table)

Run: bench loop of 67a3483, `LOOP_PROCS=1 signoff sim signoff/mdll.toml loop --corner ss --at
fref_mhz=80 -j 1` (docs/runs/loop.md run 109), 2026-12-21. The scan ran as two decks, bands 15
and 10 from one operating point, bands 0 and 5 from another (120 ns for each part's first band,
60 ns for its second), and the band deck continued the second part's ring into band 1 at level
7. It did not settle in its 120 ns or in either of its two continuations of 160 ns: the tail fit's
asymptote read 660.8, 665.5 and 658.6 MHz in turn (the record ending +0.41, -0.22 and +0.84 %
from it against 0.1 %), and the bench stopped with "calib_band_1 did not settle" after 448 s of
CPU. The split scan's band 0 read 722.3 MHz against the one deck's 729.6 (run 101 and run 113).

Cause: the ring of the scan's last part had run 180 ns from its operating point, where the one
deck's had run 300 ns through four bands; at ss 1.71 V 125 C the regulator's recovery from the
ring's start (some 0.6 us at its slowest, docs/failures/14) was still ringing at the band deck's
start, and three decks of 120 to 160 ns each read a different part of it. The same bench with
the scan in one deck (run 113, a copy of 67a3483's tree with SCAN_PARTS = 1) settled its band
deck in one continuation at 663.977 MHz (run 101: 664.144 MHz, also after one).

Fix (tandemrail/loopbench.py SCAN_PARTS = 1): the scan is one deck again, still run beside the
DC table; the band and slope decks still run side by side from its end. What the split saved is
little: at tt 80 MHz its two decks took 194 s of wall time side by side (run 108), the one deck
246 to 260 s of CPU (runs 64 and 100).
