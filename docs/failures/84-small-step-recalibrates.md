# A 0.1 % reference step dropped the locked loop into a recalibration

Runs: bench loop at tt, fref 80 MHz, on the tree of commit e41c8e6 (run folder
build/dev/runs/h_agree/tt80, spec/loop/tt_fref_mhz_80.0/trace.json, its ctrl_log: mdll_ctrl's
per-edge log; schematic); bench rtl's harness (cocotb on Icarus around tandemrail.model.Plant, the
default table, 1 ps of detector noise) with the same step, 80 MHz, seed 26, on the tree of commit
ea3c6fa (build/dev/runs/h_relock/before: the tree and a one-case module small_step_before) and, as
the case step_small_80mhz, on the working tree after it with the fix below
(build/dev/runs/h_relock/rtl).

Seen: the transistor loop locked (K = 15, preset 88688, 5.41 levels, start-up bypass with auto
restart) and tracked in S_TRACK up to the bench's +0.1 % reference step at 1.7279 us. The
detector said late from 1.6527 us on (the locked loop's own wander, six cycles before the step),
and the code rose by K a cycle: 0.1 % needs about 870 codes (720.9 Hz a code), some 58 cycles at
K. After 34 late decisions in a row, 27 cycles after the step, with the code at 87923 (405 codes
above the step's), the log reads state 5 -> 4 with the gear back at 2 (the edge of 2.0649 us), and
at the next edge the code jumped back to the preset, 88688: lockdet's run rule (LOL_RUN_CYCLES =
32 equal decisions in S_TRACK) had raised lol, and seq answered with auto_restart's recalibration,
with the bypass straight to S_ACQ with the preset loaded again and the blanking. In the product
the same loss goes through the band search and the gain trim: bench rtl's harness on ea3c6fa
raised lol 0.425 us after the same step, entered S_BAND 35 cycles after it and locked again
10.65 us after it (without the bias wait and the soft start of a cold start).

Cause: the run rule could not tell a reference that the loop still follows at K from a band that
cannot hold it. 32 cycles at K = 15 are 480 codes, about 0.054 % of the frequency at tt 80 MHz, so
every reference step or wander above some 0.05 % (one that takes longer than 32 cycles at K)
ended the clock for a recalibration. Only the accumulator at its clamp (levels 2 and 12) says that
the band is wrong.

Fix (rtl/lockdet.sv, rtl/seq.sv, rtl/mdll_ctrl.sv, tandemrail/model.py, tandemrail/cosim.py):
lockdet reports the two losses apart, run_evt for a run in tracking and clamp_evt for the clamp;
both raise lol and drop lock. On run_evt seq re-enters S_ACQ from the present code: the gear back
at ACQ_SHIFT and down after ACQ_FLIPS reversals a gear, no load of the preset, no blanking, the
modulator, the fine path and the clamp watch running on, the lock watch off until S_TRACK again;
this does not depend on auto_restart. Only clamp_evt restarts the calibration (auto_restart, with
CAL_RETRIES ending in S_FAIL as before). The state codes are unchanged (S_ACQ 4, S_TRACK 5): a
re-acquisition reads 5 -> 4 with the code going on. The step cases then found a second fault that
the recalibration on every run had masked: guard rose at the calibration's entry into S_ACQ, one
edge before the accumulator's load, and lockdet read the code of the last closed loop, which after
a recalibration on the clamp is the clamp, so the restart went to S_FAIL two edges into S_ACQ;
guard now rises at the first edge after the entry. tandemrail.model.LoopLogic (the bit-exact
copy) and cosim.gear_steps follow the rule, and run_acquisition and run_product_acquisition
end their lock windows at a re-acquisition; LoopLogic's start from the calibration now loads the
preset ACQ_BLANK + 1 edges, as the RTL does (it had stepped one edge early).

Result (bench rtl, the working tree after ea3c6fa): 29 cases, 0 failures. step_small_80mhz, the
same step and seed as above: one run, the re-acquisition from the present code, lock again 120
cycles (1.50 us) after the step, no state outside S_ACQ and S_TRACK, and LoopLogic bit for bit
on every edge from the loop's closing through the new lock. A +-3 % step re-acquires and locks
again within 566 cycles (80 MHz) and 317 cycles (50 MHz); a +15 % step at 80 MHz, beyond band 3,
re-acquires, reaches the clamp and recalibrates into band 2.

Left: bench loop has not been run with the fix. docs/failures/77 found the locked loop at K making
runs of its own of 20 to 55 decisions in the model at ss 80 MHz: where such a run reaches 32 the
loop now gears up instead of recalibrating, and 77 saw a gear-up on a run ring on the two-pole
tuning path. Here the gear goes up once a run and comes down after ACQ_FLIPS reversals a gear,
but nothing has measured it on the transistor loop.
