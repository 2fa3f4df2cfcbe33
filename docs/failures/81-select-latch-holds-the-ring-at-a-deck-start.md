# A continued deck's select latches started at their operating point and held the ring for 2 ns

Runs: bench loop at ss, fref 80 MHz (docs/runs/loop.md run 55, build/dev/loop/r55_ss80 of the
worktree it ran in), its slope deck and two continuations none of which settled; development
script build/dev/exp/stall.py (run 56's row): two decks continuing run 55's last slope-deck state
at level 5 in band 1, the first (30 ns) from the state as the bench kept it, the second (200 ns)
from the first one's end with the select line and the divider added to the state.

Seen: in run 55's slope deck the ring's first period was 4.0 ns (1.57 ns after it): from 1.0 to
3.0 ns every ring net sat still (MP low, FBP high), and the ring restarted at the first reference
edge through the multiplexer. With the ring's load gone for 2 ns, VDDR rose from 1097.9 to 1109.5
mV by 5 ns and took over 150 ns to come back; each continuation deck began the same way, so the
slope deck never settled (its records ended 0.81 % and 0.64 % from slowly drifting asymptotes).
In the first development deck SEL rose to 1.71 V in its first 3 ns and the first period was again
4.06 ns, VDDR 1108.6 mV at 5 ns; in the second, with SEL, SELB, DIVOUT and the inner nets of sel
and div8 in the state, SEL stayed at 3 mV, the first period was 1.59 ns and VDDR stayed within
1 mV.

Cause: the bench's running-ring state (tandemrail/loopbench.py, state_nodes) held the ring's nets,
its banks and the tuning path, not the select logic. At a deck's start ngspice solves every node
outside the initial conditions at its operating point; sel's latches are bistable there and may
come up with SEL high, and with MODE = 0 only a DIV edge, which a stopped ring does not make,
clears it: the multiplexer then passes the reference pair (low until the first reference edge,
some 3 ns in) in place of the ring's feedback.

Mended: state_nodes holds SEL, SELB, DIVOUT and the inner nets of sel and div8 (SELECT_NETS,
SELECT_CELLS), so every deck continued from another's end (settle decks, their continuations, the
held deck and the closed loop) starts with the select logic where the ring left it.

## Addendum: the same at the start of every deck continued from a realigned deck

Runs: bench loop at ss, fref 80 MHz (docs/runs/loop.md run 57), its align deck after calib_held;
development script build/dev/exp/idle_sel.py (run 58); bench loop at tt, fref 80 MHz on e41c8e6
(run 61, build/dev/runs/h_loop/r61_base_tt80), the align deck after calib_held and calib_held_1.

Seen: the mend above left the select logic in the state that a deck hands on, and a realigned deck
(MODE = 1) hands on an armed one: it ends at a reference edge, where a select pulse is due. In run
57 the align deck after the held deck fired a select pulse at 0.79-3.7 ns and held the ring (first
period 3.65 ns, VDDR 1112 -> 1120 mV). In run 61 (tt 80 MHz) the align deck after calib_held and
calib_held_1 itself (each continued from a held deck's end) had SEL at 1.84 V by 0.62 ns, a first
ring period of 3.58 and 3.46 ns (1.53 ns after it) and VDDR 1143.1 mV at the start, 1151.9 and
1151.3 mV at 3 ns, back to 1142.5 mV only by 20 ns; in calib_held_1 that pulse covered a ring edge
1917 ps before the reference edge, and the first pulses after the release read -124, +60 and
+80 ps. The closed loop, continued from the last
held deck's end, started the same way (SEL up at 0.62 ns, a first period of 3.58 ns, VDDR 1151.9 mV
at 3 ns). In run 58 the same realigned deck, with sel's and div8's
nodes taken from the last open-loop deck's end instead, fired its first select pulse at 24.1 ns,
after the release at 20.75 ns, with ring periods of 1547-1559 ps from the first.

Cause: at a realigned deck's end sel's latches and the divider are where a select pulse is about
to fire; a deck that starts from them (with the divider in reset until its own release and REF
low until its first edge) lets the pulse fire at once, and the multiplexer passes the reference
pair's low level in place of the ring's feedback.

Mended: the calibration keeps the select logic's nodes (loopbench.select_nodes: SELECT_NETS and
the inner nets of sel and div8) as the last open-loop deck (the slope deck) left them
(cal["select_idle_v"]); every state taken from a realigned deck's end for another deck (a held
deck's continuation and its align deck, and the closed loop and its align deck) takes those nodes
from there (loopbench.with_idle_select), every other node from the realigned deck's end.
tests/test_loopbench.py runs the held deck on synthetic records and checks that the align deck,
the continuation and the closed loop's start all carry the open-loop select logic. In run 62 (tt
80 MHz) the closed loop, continued from the held deck's end, started clean: SEL at most 4 mV over
its first 5 ns, its first ring periods 1552-1564 ps, its first select pulse at 27.2 ns after the
release at 23.9 ns.
