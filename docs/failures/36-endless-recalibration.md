# A band the loop cannot hold was recalibrated for ever, with no cal_fail

Run: development sweep with bench rtl's harness (build/dev/logic/dbg/sweep_cases.py), tuning table
with 0.45 % a level, 57 MHz and 80 MHz, seed 12; RTL of commit f146553 with the fix of note 35.

Seen: neither locked nor raised cal_fail within 45 us. At 80 MHz, 640 MHz lies in the gap between
band 3 (643.8 MHz at level 2) and band 4 (623.0 MHz at level 12). The trim counted band 3 at 128 at
level 2, inside its one count of tolerance, so it passed; the loop ran into the clamp at level 2,
lockdet raised lol, and the sequencer recalibrated (cycle 1104). The second time the loop sat on the
clamp from cycle 1752 to the end of the run (3160 and later at level 2.000) in S_ACQ: lol was still
up from the first loss, and lockdet reported a loss only while lol was low, so no second event came.

Cause: two faults together. A loss was reported only once per lol, not once per closed-loop
session; and nothing limited the number of automatic recalibrations.

Fix: lockdet re-arms its loss report when guard falls (the sequencer leaving the closed loop), on
clear and on a new lock (rtl/lockdet.sv); the sequencer counts automatic restarts with no lock in
between and raises cal_fail at the second (CAL_RETRIES = 2, rtl/seq.sv). The sweep then ended in
S_FAIL with cal_fail at 21.93 us (80 MHz) and 30.78 us (57 MHz), lock never up; bench rtl's case
fail_band_gap checks the 80 MHz case (commit 9562a14).
