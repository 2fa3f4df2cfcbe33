# 90: the regulator's reference filter at a quarter of its capacitance let the modulator's steps reach the ring edge at 50 MHz

Block: ldo, in the closed loop. Source: schematic. Runs: bench loop at tt, fref 50 MHz, on
10ca8d4 with the regulator of 112c64b (docs/runs/loop.md run 23, build/dev/loop2/tt50); bench reg
at tt, ss and ff (the corners' own temperatures) with the capacitors four times larger (working
tree of 959f9b3, build/dev/loop2/ci4/reg_C, docs/regulator.md); build/dev/regulator/diag.py (.ac
from the rail to the inner nodes, tt 27 C).

Seen: with the reference filter's CI1 MIM 10.7 um and CI2 7.27 um (about 0.24 and 0.11 pF; each
section alone near 17 and 18 MHz) the loop at tt 50 MHz dithered (early 15, late 17) but its mean
edge error in the lock window was 12.09 ps against the locked row's 10 ps: the edge error swung
by +-15 to 20 ps from cycle to cycle with a period of about four cycles.

Cause: at fref 50 MHz the modulator's shaped error lies at 12.5 to 25 MHz. The regulator of
112c64b follows VCTRL up to 5.6-10 MHz (-3 dB, docs/runs/reg.md run 29), so the post filter and the
reference filter are all that take that error down, and at a quarter size the reference filter
hardly did.

Fix (959f9b3): CI1 21.4 um (0.92 pF) and CI2 14.54 um (0.42 pF), four times the capacitance, with
RI1 and RI2 unchanged: the two coupled sections' poles near 2.3 and 9.1 MHz (from the nominal R
and C, an estimate; the 4.4 / 4.8 MHz of the commit message are each section taken alone). VCF's
impedance is also what the rail rejection at 3-30 MHz rests on (diag.py): bench reg's least PSRR
went from 39.30 to 43.12 dB at tt and from 38.35 to 42.53 dB at ff, and read 41.06 dB at ss
(41.20 before); soft start 4.427 / 5.337 / 3.530 us at tt / ss / ff (4.378 / 5.273 / 3.494
before); dropout and load step within 0.3 mV. The slower tuning path then held the loop's start
longer (run 27, docs/failures/73); tt 50 MHz locked on 3fb847b (run 41). The reverse trial, back
to a quarter, is docs/failures/78.
