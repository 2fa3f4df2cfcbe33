# The regulator's trim winds up while the ring sits at an operating point

Runs: bench osc's level deck (tandemrail/osc.py before commit acd30d8) at tt 27 C, level 2, band 0,
started three ways (development runs build/dev/tuning/start_op, start2_kick_tt_27_l2,
start2_fb0_tt_27_l2; schematic, ldo and ring from HEAD, tuning path of build/dev/tuning/v4).

Seen: with every ring node held at 0 V for the operating point, VDDR rose to 1.57 V after the
release and the first bands ran at 1.1 to 1.5 GHz (about 400 ns to recover); from the plain DC
operating point (the ring at its metastable point, both halves equal) VDDR sat at 1.239 V at the
operating point, fell to 0.87 V once the ring ran and recovered only after about 350 ns; with FBP
and FBN held at 0 V it overshot to 1.40 V and was still 0.8 % slow after 300 ns. With the loop
bench's kick (FBP at 0, FBN at 1.0 V) VDDR started at 1.150 V and the frequency was within 0.2 %
after about 70 ns.

Cause: the ldo's trim integrator (about 0.8 uA into 0.39 pF) is what supplies most of a running
ring's current beyond the replica; at an operating point whose ring current differs from the
running one it rests at a rail, and it slews back at about 2 V/us. Only the kick's operating point
draws about the running ring's current.

Fix: the level decks start from the kick's operating point with 120 ns before band 0, and a
settle check (measure.settled_frequency) judges every band; the symmetric start is a separate
80 ns deck from the plain operating point, judged by the differential swing alone (the ring is
slow while VDDR recovers, but its halves must separate). The regulator's slow recovery from a
load step is the regulator's property; bench reg reports its load step.
