# The closed loop started with its tuning path settled at the held deck's level, not the corrected one

Runs: bench loop in the CI command's run of b22fb0f (run record 29; its lock-transient plots of
tt 80, tt 50 and ss 50 MHz), then the same bench on the tree of that commit with the change below
(development folders build/dev/loop3/tt80, tt50, ss50, ff80, ff50; schematic).

Seen: the held deck (realignment on, step zero) corrected the level by its edge error: tt 80 MHz
6.176 -> 5.867, tt 50 MHz 6.749 -> 6.568, ss 50 MHz 4.922 -> 5.348. The closed loop then started
from the held deck's end, whose tuning path (VCTRL, the post filter, the regulator's reference
filter) was settled at the held level, with the accumulator at the corrected one. For some 12 to 20
reference cycles the ring ran at the old level while the tuning path moved: the edge error
started at -100 ps (tt 80, tt 50) and +130 ps (ss 50), the acquisition gear's 4K step drove the
code 0.07 to 0.1 level past the target, and the gear then dropped to 2K or K in the reversals that
followed, so that the code came back at 2K or K over the rest of the acquisition: at tt 80 MHz it
was still rising in the lock window (early 25, late 7), at ss 50 MHz still falling (early 1, late
31). At tt 50 MHz the code came back to within 0.01 level of the corrected level, which shows the
held deck's correction itself was right there.

Cause: the bench preset the loop's voltages from a deck settled at another level. The tuning
path's slowest node (the regulator's reference filter, four times larger since 959f9b3) needs
hundreds of nanoseconds to follow a change of level, about the length of the acquisition's first
gear.

Fix: the tuning path's change a level is taken from the last two settled static decks
(`tuning_gradient`, the two nearest the target level), and every realigned deck's initial
conditions have the tuning path's nodes moved along it from the level they were settled at to the
deck's own level (`shift_tuning`): the held deck from the last settle deck's integer level, the
closed loop from the held level to the corrected one. The ring's own nets are left as they were.
Result at ss 50 MHz (build/dev/loop3/ss50): the loop started at +50 ps instead of +130 ps and the
first gear's overshoot fell from 0.09 to 0.05 level, but the held deck's correction was 0.13 level
too large there (the lock level came out at 5.23 against 5.36), which the gear then slewed at 2K
for some 70 cycles: still not locked (early 15, late 17, but the mean edge error 9.54 ps against
25.53 ps in the 32 cycles before). That part is the acquisition gear's (design-loop-acquisition).
