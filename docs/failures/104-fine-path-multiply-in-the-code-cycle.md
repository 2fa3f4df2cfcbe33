# The fine path's multiply in the fine code's own cycle: setup missed by 9.55 ns

Runs: bench flow on the tree of 6a37c64 (the stock OpenROAD flow on sky130hd, 10 ns, ss 100 C and
ss -40 C 1.60 V and ff -40 C 1.95 V, 5 % derate; docs/logic.md, "The OpenROAD flow (bench
flow)"); the placed and routed logic.

Seen: setup slack -9.5525 ns, every failing endpoint in rtl/fine.sv: the fine code (-9.32 ns at ss
-40 C), the first section m1 (-3.14) and the second m2 (-2.26); dsm2's level -0.38 ns at ss -40 C.

Cause: the fine code had to change at the edge where the modulator's input register takes x, so
x's source mux, a 23-bit subtract, a 23 x 9 multiply of full adders, the final add and the clamp
lay in one 10 ns cycle (some 19 ns at ss -40 C). Each section was a subtract, a variable shift
and an add in series, feeding itself; dsm2 compared its input with its clamp before its add.
A first rewrite (the product registered, the sections as three operands into one add) still
missed in a synthesis estimate by 5 ns: the sections' shift amounts and masks were decoded from
the register fields s1, s2 (a subtract for 2^s - 1, a 7-bit compare into the add's carry) on
the path into the add.

Fix (rtl/fine.sv, rtl/dsm2.sv): the fine code one edge later, at the DAC level's edge: the
product (xs - m2) G is registered as three carry-save words, formed with no subtract from six
shifted terms of x and m2, and added and clamped (the clamp by its sign bits, no adder) at the next
edge; the gain as its three most significant signed digits (exact for the package's 120 and
144, within 2.9 % for any g); both sections kept in frames shifted by their s (y = m1 << s1, z =
m2 << s2), so that the shifts lie on registers ahead of one row of full adders and one add, with
the shifts' controls registered; dsm2's clamp as a carry-select beside its add, the rounding's
half inside the add. The model follows (tandemrail.model.FinePath; the tuning transfer loses
its e^{sT} on the fine term). Figures after the fix: docs/logic.md, "The OpenROAD flow (bench
flow)"; the model's: docs/runs/model.md, run 24.

Tried on the tree of 6a37c64 at the clock tree's stage (ss -40 C; the stock run there gave the fine
code -9.38, m1 -3.24, m2 -2.15, dsm2 -0.43 ns), none kept: synthesis mapped against the ss -40 C
Liberty (-9.48 / -3.74 / -2.28); the flow's arithmetic swapping (SWAP_ARITH_OPERATORS = 1,
OPENROAD_HIERARCHICAL = 1, no ADDER_MAP_FILE: -8.76 / -2.27 / -1.12 and new misses in gaintrim,
seq, acc and lockdet); the sections with no subtract ahead of their add and dsm2 with the
rounding's half in its error terms (bit-exact in Icarus; within the mapping's spread of about
1 ns); a register after d = xs - m2 alone (the fine code still -5.12 ns: multiply, final add and
clamp about 14.6 ns).

On the way to the fix (docs/logic.md, "The OpenROAD flow (bench flow)", the table of commits): the
gain's digits first counted serially from g in one cycle (a running count over nine positions:
-9.24 ns in the flow at the clock tree's stage, on a static field), then formed in two registered
steps; dsm2's history sum first registered as E (a second add after the level's add: -0.71 ns),
then kept as u = e + 512 so that one add serves both; the shifts' one-hot bit 0 first reset to 1
(a set flop, 1.48 ns clock-to-output), then kept inverted; the kit's four-input OR and NOR cells
(1.5 to 1.85 ns at ss -40 C) left out of the mapping.
