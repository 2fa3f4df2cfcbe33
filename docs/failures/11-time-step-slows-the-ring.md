# The simulator's time step slows the ring

Runs: the band scan deck of the loop bench (build/dev/loop/base/calib_scan.sp, every block as
transistors, schematic, tt, 1.8 V, 27 C), once as the bench wrote it (maximum step 16 ps: 50
steps a cycle at 1.25 GHz) and once with the maximum step doubled to 32 ps (build/dev/loop/chk25);
each band's frequency read by `measure.settled_frequency` over the same spans.

Seen: with the coarser step every band ran slower, and the more so the fewer steps a cycle it had:

| Band (level 7) | 16 ps step | 32 ps step | Difference | Steps a cycle at 32 ps |
|---|---|---|---|---|
| 15 | 344.678 MHz | 344.448 MHz | -0.067 % | 91 |
| 10 | 426.492 MHz | 426.035 MHz | -0.107 % | 73 |
| 5 | 570.414 MHz | 569.256 MHz | -0.203 % | 55 |
| 0 | 830.361 MHz | 827.715 MHz | -0.319 % | 38 |

Cause: trapezoidal integration of the ring's edges with a bounded step lags a little each stage,
about as the square of the step over the period; it is the simulator's error, not the circuit's.
At 35 steps a cycle it is some 0.3 % of frequency, about 0.2 DAC level at tt (1.44 % a level).

Fix: the band scan (it only picks a band; bands lie 5 to 10 % apart) runs at 25 steps a cycle at
1.25 GHz. The static decks, whose frequencies set the DAC level by interpolation, run at the
closed loop's own step (Setup.steps_loop a cycle at 8 x fref), so that the static points and the
realigned decks carry the same error and the interpolated level holds in the loop; the dithered
rounds, at the loop's step too, correct what remains.
