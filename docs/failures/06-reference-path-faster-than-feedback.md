# The reference edge crosses the multiplexer faster than the ring's own edge

Run: development deck benches/dev/loop_dev.py, every block as transistors, tt, fref 80 MHz, the
calibration's dithered run with realignment on and the integral code held (level 5.174, where the
free-running ring was at 640.1 MHz).

Seen: every reference cycle the ring's feedback edge came 58 ps before the reference edge at the
multiplexer inputs, although the free-running ring was at 8 x fref. Earlier closed loops, preset
from the free-running frequency alone, spent their whole 200 to 300 cycles slewing the code down
(always "early") and did not lock.

Cause: REFP/REFN come from a stage driven at 1.8 V, so their edges are sharper than the ring's;
the multiplexer's output answers a sharp input edge sooner after its crossing, so the injected edge
leaves the multiplexer about 58 ps "early" against a ring edge, and the loop has to run the ring
0.46 % slow to meet the reference. The specification asks for reference and feedback paths matched
in delay ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-D, on the matched
reference path); this path is not yet matched.

Fix, for lock: the calibration's last round now runs with realignment on and the code held, and
moves the preset by the measured edge error over the tuning slope (preset level 4.844 in this run).
Open: the mismatch itself, which costs a phase step every reference cycle (the reference spur) and
moves with corner; the reference stage needs ring-like edges (signoff/pending, rows lock and
ref_spur).
