# Bench reg's ring staircase at ff -40 C: its operating point failed once sel had a second level shifter (fixed: the logic's latches held)

Run: the CI command's run of 6dbb6ff (`bash .ci/run` on a clean clone, 2026-12-20), bench reg at ff
(1.89 V, -40 C), schematic. Its first deck, ring_iv (xro with bbpd and outbuf at the deck's top
level, VDDR a bench staircase from 0.7 V, band 3), logged dynamic gmin, true gmin and source
stepping failed and "Transient op started": ngspice's transient fallback for the operating point.
The deck was still in it past the bench's 30-minute bound, so bench reg gave no value at ff:
its rows (reg_dropout, reg_psrr, reg_load_step, reg_soft_start) are stretch rows with no limit,
so signoff noted them "not measured" at ff, and the spec check still ended OPEN. At tt and ss the same deck converged; the tree of
f4f08d4 (before d1bdcc5) had converged at ff too (its CI runs gave bench reg's ff figures).

Cause: d1bdcc5 gave sel a second level shifter, on the mux outputs. With the ring at rest its
taps are equal, and each level shifter from the ring's supply into VDD (sel's two, div8's,
outbuf's) is bistable with a symmetric state between them, the case of docs/failures/75 and 83;
the staircase's deck, unlike bench osc's and bench loop's first decks, held none of them, and one
level shifter more tipped the ff -40 C operating point out of Newton's reach.

Fix (a4a9693): ring_iv holds the latch state of bench loop and bench osc (tandemrail.loopbench's
START_LATCH, with xro and outbuf at the deck's top level: regbench.STAIR_LATCH) as .ic at its
operating point. A copy of the failing deck with them: true gmin stepping completed, and the
whole staircase took 141 s of CPU. `signoff sim
signoff/mdll.toml reg -j 3` on a4a9693 (build/dev/runs/s3/fin/reg): tt dropout 38.66 mV, least
PSRR 42.96 dB, load step 22.837 mV, soft start 4.415 us; ss 34.38 mV, 40.69 dB, 32.723 mV, 5.318
us; ff 55.78 mV, 42.69 dB, 16.894 mV, 3.523 us, the three corners in some 6 minutes of wall time.
