# A noiseless detector at a whole-level lock point reads as a loss of lock

Run: development sweep with bench rtl's harness (build/dev/logic/dbg/sweep_cases.py), default
tuning table, 50 MHz, plant jitter 0 ps, seed 14; RTL of commit 9562a14.

Seen: lock at 25.05 us, then lost: 906 of the 1500 cycles after the lock were out of lock, and the
ring's mean frequency over the last 500 cycles was 9741 ppm off (a recalibration was running). The
lock point is band 11 at exactly level 7 (400.0 MHz on the default table), where the modulator's
input sits on a whole level and its output idles at 7; the phase error is then exactly zero and a
noiseless detector gives the same decision for up to 100 cycles in a row (trace
build/dev/logic/dbg/j0.json), over LOL_RUN_CYCLES = 32.

Cause: the run criterion of the loss of lock assumes a detector with timing noise, as every real
one has (flip-flop noise and the ring's jitter); a plant without noise has a dead zone at a whole
level.

Fix: none in the logic. With 0.2 ps of detector noise the same case held lock for all 1500 cycles
(at 50 and 80 MHz), and with 5 ps too; bench rtl runs the plant with 1 ps (its default). A loss
criterion that tolerated the dead zone would also be slower to see a real loss.
