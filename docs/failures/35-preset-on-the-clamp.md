# The gain trim's preset landed on the accumulator's clamp

Run: bench rtl's harness (cocotb on Icarus, RTL around `tandemrail.model.Plant`), case
lock_low_gain in development: 65 MHz on a tuning table with 0.45 % a level (the default table's
level-7 frequencies), seed 9; RTL of commit f146553 (trace in build/dev/logic/dbg/low.json).

Seen: the trim counted 128 at level 2 and 134 at level 12 in band 6; with the target T = 128 equal
to the low count, the interpolated preset was exactly level 2.000, the accumulator's lower limit.
lockdet read the code at the clamp in the first cycle of acquisition (cycle 1081) as a loss of lock,
and the sequencer recalibrated (back in S_BAND at cycle 1084): lock came at 29.39 us from reset
release instead of about 19 us. The level the loop settled at was 2.78: one count of quantisation
is 1.7 levels at this gain.

Cause: the preset was allowed anywhere in 2..12, ends included, while the lock detector treats the
ends as a loop that cannot follow.

Fix: the preset is kept PRESET_MARGIN_CODES = 4096 (a quarter level) inside 2..12 (rtl/gaintrim.sv,
rtl/mdll_pkg.sv). The same case then locked at 19.18 us with no recalibration (commit 9562a14).
