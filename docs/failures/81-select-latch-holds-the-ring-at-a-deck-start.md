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
