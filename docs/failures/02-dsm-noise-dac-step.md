# Delta-sigma noise through a coarse DAC step

Run: development deck benches/dev/loop_dev.py, every leaf behavioural, tt, fref 80 MHz, K = 16, post
filter 1.65 MHz second order (36 dB at 40 MHz), DAC step 37.5 mV of VCTRL a level, 240 cycles.

Seen: not locked: the integral code settled (span 0.05 % of full scale), but the edge error stayed
noisy at +-20 to 37 ps, mean 15.6 ps over the last 32 cycles against the 10 ps of the lock figure.

Cause: the second-order modulator's shaped quantisation noise, about 0.7 level rms before the filter
and mostly near half the reference rate, leaks through 36 dB of filter. With a ring gain of 5.8 % of
frequency a DAC level, the residue moves each reference cycle's accumulated edge by tens of ps
(12.5 ns x 5.8 % x the residual level).

Fix: a finer DAC step. Bands give the range; the DAC needs only enough tuning in each band for the
specification's 20 % overlap of adjacent bands. With 12 mV a level (1.2 % of frequency a level in
the behavioural ring) the same deck locked: mean edge error 6.4 ps, code span 0.05 %, 19 early and 13
late decisions in the last 32 cycles. The transistor ring's gain (about 0.3 % of frequency a mV of
VDDR near 1.15 V, block bench benches/blocks/ring.py) sets the DAC step at about 5 mV a level.
