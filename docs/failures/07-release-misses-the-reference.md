# The divider's release left the select pulse far from the reference edge

Runs: the loop bench (`signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80`), every
block as transistors, schematic: the calibration's realigned round of the bench as it stood at
commit 1715f3a (48 cycles, code held at level 5.225), and the rounds of the reworked calibration.

Seen: with realignment on, the feedback-minus-reference edge error at the multiplexer inputs ran
through whole ring periods for the first 30 reference cycles (from -430 ps through -709, +730 and
on, about 180 ps a cycle) before it settled near -60 ps; in a 40-cycle round started the same way
it had not settled at all, and the round's "edge error" was a ramp.

Cause: the bench released the divider mid-way between two reference edges. The select pulse then
came about four ring periods away from every reference edge, and the multiplexer, instead of
replacing the ring's edge, only held its output at the reference's level for the pulse: that pulls
the ring towards the reference by a fraction of a period each cycle (about 0.13 T from the late
side, 0.38 T from the early side; sel's pulse spans -0.13 T to +0.38 T around the replaced edge),
so capture took up to about 30 cycles at 640 MHz, and the integral path saw meaningless decisions
meanwhile.

Fix: a four-cycle deck (calib_align) with the same start as the later runs shows which ring edge
the first select pulse takes; the release moves by the whole number of ring periods that puts the
pulse on the ring edge nearest a reference edge, and every round re-checks it. The loop still
starts with a phase error (whatever the ring's own phase leaves, up to half a ring period; -582 to
-666 ps in these runs), which the first one or two realigned edges remove. In the reworked round
the edge error settled within about 18 cycles. The product's start-up sequencer (not written yet)
must release the divider the same way, synchronously with the reference.
