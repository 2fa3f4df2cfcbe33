# The sign-off run outlasted its time bounds on two cores

Runs: the project's CI on commit 1715f3a (two cores), and the loop bench of that commit at tt,
fref 80 MHz on the development machine (`signoff sim`, one core, one other run beside it).

Seen: CI ended SIGNOFF FAIL after 4811 s with the spec check failed. On the development machine the
same bench took 59 minutes: the open-loop calibration 5 minutes, two dithered rounds of 48 cycles
about 7 minutes each, and the closed loop of 200 cycles ran past the deck's own 2400 s time-out
after about 180 cycles ("ngspice on closed_loop.sp ran past 2400 s"), so the run exited with an
error. The earlier sign-off run, 6 runs on 8 cores, had taken 63 minutes; on two cores the six
runs queue in three waves.

Cause: every deck with d_cosim ran with trtol cut to 1 for the whole circuit (ngspice does this once
an XSPICE device is present), which took 2.4 times the time points of the open-loop decks (13,174
accepted and 5,448 rejected in 200 ns, against 7,175 and 685 with trtol 7); the calibration
simulated 1.25 us of open loop, and every realigned run spent up to 30 cycles capturing the
reference (docs/failures/07); and the decks carried time-outs in seconds of their own, which a
slower or busier machine passes.

Fix: `set xtrtol=7` in every deck (the time step stays bounded at 50 steps a ring cycle), KLU as the
solver, the calibration rebuilt from a 320 ns band scan, two 168 ns static decks and dithered
rounds of 32 cycles from an aligned release, a closed loop of 104 cycles, the blocks' static
control inputs held by bench sources instead of kit buffers, and no time-out in the bench's decks:
signoff's `minutes` alone bounds a stuck run. The CI command (`bash .ci/run` on a clean clone
of commit 94c098e, held to two cores of the development machine with taskset, empty HOME) then
ended SIGNOFF OPEN after 45 minutes, the tt 80 MHz run taking 16 of them, and on commit 4872597
after 56 minutes (ff 50 MHz, the longest run, 35 minutes): still over the 30 minutes that CI aims
at. The bench's `minutes` went to 100 after that run, so that a core 1.7 times slower than the
development machine's still finishes the longest run; the whole run stays under CI's 120 minutes
at that speed.
