# At tt 50 MHz the closed loop started with the reference edge outside the select window, and a double select pulse stopped the bench

Run: the CI command's run of ef1a163 (`bash .ci/run` on a clean clone, 2026-12-21 from
19:33), bench loop at tt 50 MHz (schematic), its run folder's closed_loop.raw read afterwards.

Seen: the calibration gave band 11, 1.900 % a level, DAC level 6.011, K 31; the alignment deck
moved the release by 3 ring periods to 39.5 ns, "leaving 1186 ps" between the feedback and the
reference edge at the first select pulse: nearly half a ring period (2.50 ns). From the first
pulse on, the select line rose every 21.00 to 21.04 ns where the reference edges came every
20.00 ns: each window opened some 1.5 ns after its reference edge (reference edge 63.136 ns,
window 64.66 to 65.23 ns), so the mux passed a reference that was already high, the feedback
edge waited (one ring period of 3.54 ns in eight of 2.46 to 2.53 ns) and the ring ran
uncaptured, its eight periods 21 ns. VDDR stayed at 1147.4 to 1147.6 mV until 230 ns, then rose
to 1175.3 mV at 245 ns and fell to 1139.8 mV at 300 ns; at 232.85 ns the select line pulsed
twice, 0.70 ns apart, the second pulse 10.1 ns long. The bench's select check (every interval
between select pulses within 10 % of the reference period) stopped the run: locked = 0, and no
spur, power or agreement figure. The run of the bench before (docs/runs/loop.md run 103, the held
deck's phase trim before the closed loop) started from +531 ps and locked.

Cause, as far as this run shows: the bench now starts the closed loop from the alignment deck's
phase, which may leave up to half a ring period; a reference edge that far from the ring's edge
falls outside the window that sel opens around the ring's edge, so the realignment does not
capture, and the model's acquisition study (which takes phase errors up to half a period as
captured) does not see it. The double pulse and the VDDR step at 230-245 ns were not traced
further (the fine path's fields for references below 65 MHz, written at the loop's start, are
one candidate; sel's window on a ring whose edges slide through it, design-select-lean, is
another).

Fix to try: the alignment's release chosen so that the first injected edge lies inside the
window's capture range (a quarter of a ring period, not a half), with the study's phase errors
drawn from the same range; and the select logic checked against a reference edge sliding
through its window (docs/runs/divsel.md's stress, at the loop's start). Not run this session.
