# The regulator's recovery from the ring's start outlasts the calibration decks

Runs: `benches/dev/loop_dev.py --behavioural none --head` at tt, fref 80 MHz, on HEAD after the
regulator commits 15a6689 and 2cb481e (build/dev/loop/r4 at aa55bc3, build/dev/loop/r5 with the
static decks preset from the band scan's end).

Seen: in the band scan (level 7, 300 ns) VDDR fell from 1148.8 mV to 1104.1 mV within 75 ns of the
ring's start and was still rising at the deck's end (1150.7 mV at 300 ns); the static deck of band 3
at level 7, started from the operating point, ran 693.5, 662.0, 645.9, 640.5, 640.4, 642.9 ... and
676.3 MHz in windows of 16 cycles up to 378 ns (VDDR 1124 to 1144 mV with VCTRL held at 1172.1 mV)
and never settled to 0.1 %: run r4 stopped with "calib_static_3a_long_long did not settle in
378 ns". Started from the scan's end state instead (r5), the same deck still crept from 679.1 to
692.7 MHz over 160 ns (VDDR 1147 to 1155 mV).

Cause: the bench's decks start from an operating point in which the kicked ring is static and
draws no current; the regulator of 15a6689 follows the running ring's current through its replica
only to about 10 % and takes the rest out through its RF CF blend, some 0.2 us a time constant
(the ldo header gives 42 mV within 100 ns, back within 2 mV at 600 ns). The bench's settle
checks find this and refuse to read a frequency that is still moving, as they should; the
calibration's decks are 120 to 378 ns long, which the regulator does not fit.

Fix: none in the bench yet that keeps CI's time (a settled start would need about 1 us of open
loop for each static point). The static decks now start from the scan's end; the settle checks
stay. The regulator's start needs to follow the ring's running current within the calibration's
spans, or the bench a settled preset of the regulator's slow nodes (signoff/pending, rows lock and
lock_typical).
