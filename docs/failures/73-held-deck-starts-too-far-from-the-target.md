# The held deck started up to 1.65 levels from the target and was still moving at its end

Run: `bash .ci/run` on a clean clone of commit 8ca1c7f (8 cores, stopped 10 minutes in), bench
loop at tt 80, tt 50 and ss 50 MHz; and the development run build/dev/loop2/ci4/tt50 (schematic).

Seen: the calibration's settle decks end at the near level, an integer at least two levels from 7
(so that the two settle decks give the band's slope), and the held deck (the realigned deck with
the step held at zero, 320 ns) then dithers the DAC at the interpolated level: at tt 50 MHz the
near level was 5 and the target 6.650, at tt 80 MHz 5 and 5.752, at ss 50 MHz 5 and 4.922. The held
decks read the ring 215.0, 82.1 and 105.8 ps late over their last 8 cycles (early 0 or 1 of 8),
and moved the level by +0.64, +0.48 and +0.32: the tuning path was still on its way from the
static level to the dithered one. In build/dev/loop2/ci4/tt50 (target 5.346 from level 5) VCTRL
rose 1133.6 to 1136.3 mV over the held deck's 320 ns and the edge error fell 191 to 90 ps without
settling; the loop then started 0.37 level high and was still acquiring in its lock window (mean
edge error 14.03 ps, early 10, late 22).

Cause: the held deck's span (320 ns) was set for the regulator's recovery alone; the post filter
and the regulator's reference filter (its capacitors four times larger since 959f9b3) move VCTRL
more slowly than that, and the calibration no longer settled the ring near the target level
before the held deck.

Fix: where the interpolated level does not round to the near level, a third settle deck
(calib_final) settles the ring at the nearest integer level and the level is interpolated again
from it, so the held deck starts within half a level of the target; the held deck runs 600 ns.
