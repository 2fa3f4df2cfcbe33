# 33: bench reg failed where a step of the ring's staircase stopped the ring

Bench: reg (tandemrail/regbench.py, ring_iv and operating_point). Source: schematic,
build/dev/regulator/run_f_ff_-40/ and run_f_ff_125/.

Seen: with the staircase 0.9, 1.05, 1.2, 1.35, 1.5 V the bench failed at ff -40 C: at 0.9 V the ring
made fewer than four edges in the step (0 Hz), so 400 MHz fell between a stopped step and 404 MHz
at 1.05 V and the bench stopped ("the ring's frequency does not rise with VDDR"); at ff 125 C the
ring ran 508 MHz at the lowest step, so 400 MHz lay below the staircase ("outside"). Both were
right to fail: neither point can be read without extrapolating.

Fix: the staircase 0.8, 0.95, 1.1, 1.3, 1.5 V, which bracketed 400 and 640 MHz in band 3 at every
corner and both temperature ends (the 0.8 V step stops the ring at -40 C, below both frequencies).
With the matched reference path of commit 0486d40 in xro the ring ran 408 MHz at 0.8 V at ff 125 C
and the bench failed there again ("outside", build/dev/regulator/corners_n.log). A staircase from
0.7 V then cost five minutes at ff -40 C, spent in ngspice's gmin and source stepping on the ring's
operating point at 0.7 V, and at 1.0 V the ring ran 396 MHz, just below 400 MHz with a stopped step
below it. The staircase is now 0.7, 0.85, 0.95, 1.05, 1.2, 1.35, 1.5 V with six measured cycles a
step (eight before), and its operating point is taken at 1.0 V before the first step.
