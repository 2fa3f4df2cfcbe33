# Bang-bang limit cycle from the post filter's delay

Run: development deck benches/dev/loop_dev.py, every leaf behavioural, tt, fref 80 MHz, integral step
K = 48 accumulator counts, post filter with two poles near 0.4 MHz (400 ns group delay), 200
reference cycles.

Seen: not locked. The integral code ran as a triangle of about 4,400 counts (1.7 % of full scale)
with a period of about 170 reference cycles, and the ring-to-reference edge error swung by +-65 ps.

Cause: with realignment the detector sees the ring's accumulated period error over one reference
cycle, so the integral path is a first-order loop around a sign detector; its limit cycle grows as
the step K times the loop's delay in reference cycles ("Clock Multiplication Techniques Using
Digital MDLLs", Section IV-B, on limit cycles of the digital filter). 400 ns is 32 cycles.

Fix: the post filter's group delay brought to about 100 ns (1.65 MHz, second order) and K cut to 16;
the next run's code span was 0.05 % of full scale.
