# The logic's latches at the symmetric start: no operating point at ss -40 C

Runs: bench osc at ss 1.71 V -40 C on the blocks of ca67263 (`signoff sim signoff/mdll.toml osc
--corner ss --at temp=-40 -j 1`, run folder build/dev/osccold/head_ss_-40), and development decks
of that run's first deck (osc_start) cut down to its operating point, in build/dev/osccold (not
committed): opdeck.py (the deck with the leaf blocks taken from git, block by block), op/ (each
deck and its log), mkcorner.py (the same deck at the other six points, write_header), gstep.py
(gmin stepped by hand), startcheck.py (the fix, at seven points and on four mixes of blocks). All
schematic.

Seen:
- osc_start at ss -40 C: Newton, dynamic and true gmin stepping and source stepping failed, and
  the bench refused ngspice's transient fallback (it ends with VDDR at 0.27 V, NBIAS at 0.09 V).
- Newton fails on its own at all seven points (tt 27 C, tt, ss and ff at -40 and 125 C), on the
  blocks of ca67263 and on those of 58e7cad. The stepping that does converge: ss -40 C none,
  ff -40 C source stepping, the other five dynamic gmin stepping. At ss -40 C with the blocks of
  58e7cad (op/c58e7cad) true gmin stepping converged (VDDR 1.27532 V, VCTRL 1.27576 V).
- No single change since 58e7cad is the cause. The blocks of 58e7cad with one block of ca67263
  converged: idac (MCX) by dynamic gmin, sel or div8 by true gmin. The blocks of ca67263 with one
  block of 58e7cad also converged (each by dynamic gmin). Only the three changes together fail.
  MCX (a MOS capacitor from VDD to the mirror gate) changes no DC value, so the outcome turns on
  how ngspice steps, not on a circuit's DC behaviour.
- At the symmetric point the ring's nodes sit at 0.52 to 0.57 V at every point, so the level
  shifters of sel (on D1P/D1N), div8 (D2P/D2N) and outbuf (TAPP/TAPN) get equal inputs. Each then
  has two latched DC states and a symmetric one, and the solutions pick any of them: at ss -40 C
  all three latched with LSN high (1.704 to 1.708 V); at ff -40 C sel latched with LSN low and
  div8 and outbuf symmetric (LSN = LSP = 1.025 and 1.103 V); at tt 27 C div8 latched with LSN low.
  Other nodes have no single DC value either: div8's dynamic nodes QB1..QB3 float at 1.139 V (its
  clock is low), bbpd's latch sits at its metastable point (Q1 = QB1 = 0.696 V), and sel's
  flip-flops keep whatever state their slave latches start in.
- Nodesets alone help only by luck: all ring nodes at 0.55 V made ss -40 C converge (true gmin),
  but failed at 0.50 V, and failed at ff -40 C with the idac of 58e7cad. A nodeset of the whole
  solution converges by Newton alone. Gmin stepped by hand (gstep.py, each step from the one
  before) reached the solution. It needed steps down to a factor of 1.06 (0.025 decade) near
  gmin = 5e-7, where the bias's start-up node falls (SU 0.63 -> 0.17 V), the ldo's VG swings and
  div8's clock sits at mid-rail.
- One development deck held only the three level shifters. At ss -40 C it landed on a state
  with sel's Q1 and Q2B high: SEL was high, the mux took the reference path, and the ring latched
  (FBP 1.2753 V, FBN 0 V). That is not the symmetric start.

Cause: the bench starts the ring from its symmetric DC point, as it must (docs/failures/48).
There the VDD logic that takes a ring tap gets equal inputs, so the operating point of the whole
MDLL has many solutions: each level shifter latched to either side or left symmetric, sel's
flip-flops in any state, div8's dynamic nodes floating. Whether ngspice's stepping lands on one
of them depends on details that do not change the DC circuit (MCX). At ss -40 C, where the
lvt inputs at 0.56 V are weakest, the blocks of ca67263 landed on none. The operating point had
already been marginal at every point: Newton never converged alone, and ff -40 C converged only
by source stepping.

Fix: the start begins from a known state (tandemrail/osc.py, START_LATCH and start_nodeset).
- A first deck of zero length, osc_op, is the start deck with eight nets held by .ic: the three
  level shifters latched (LSN at VDD, LSP at VSS) and sel's Q1 and Q2 at VSS, the state MODE = 0
  leaves them in, so that SEL is low.
- The start deck's .nodeset takes every node voltage of osc_op's operating point. The start
  deck's own operating point holds nothing.
- osc_op fails when it needs ngspice's fallback, or when a held net is missing from the netlist
  (a test checks that the names are inner nets of the committed cells).

The held state is a DC solution. From it the start deck converged by Newton alone at all seven
points, with every latch left inside its rail (div8's LSN 1.788 V at ff -40 C) and the ring
symmetric (FBP = FBN: 0.5594 V at ss -40 C, 0.5158 V at ff -40 C).
- osc_op converged at ss -40 C by true gmin stepping, at the six other points by dynamic gmin.
- It also converged at ss and ff -40 C on four other mixes of blocks: those of 58e7cad, and
  ca67263 with the idac, sel or div8 of 58e7cad.
- Cost: one deck of 4 to 16 s of CPU.

No circuit changed.
