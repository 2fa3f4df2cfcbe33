# The closed loop was still slewing in the lock window

Runs: development deck `benches/dev/loop_dev.py --behavioural none --head` (every block as
transistors, schematic, tt, fref 80 MHz, K = 16, 40 cycles of acquisition before the 64-cycle lock
window): runs 3, 4 and 5 of docs/runs/loop.md (build/dev/loop/r1, r50, r2).

Seen: none locked under the row's definition, each for the same reason: over the last 32 cycles
before the reference step the detector said early 25, 26 and 25 times (the definition wants at
least 12 of each), although the mean |edge error| was 3.8 to 5.2 ps and settled (within 1 to 2.8 ps
of the 32 cycles before). The integral code fell at nearly one step a cycle from the release to
the step (run 3: 864 counts, 0.053 DAC level, from cycle 5 to cycle 90, after which the decisions
mixed; run 5: 1,088 counts by cycle 104 and still falling) with the edge error at -5 to -9 ps
while the detector's decisions balance near +1 ps (late from about +1 ps in run 5's trace).

Cause: the preset from the dithered rounds is 0.05 to 0.07 DAC level above the closed loop's
balance, and at K = 16 (1/1024 of a level a cycle) the loop needs some 50 to 70 cycles to slew that
far, more than the 40 of acquisition. Two parts of the tuning path set the residual, as the runs
show: (1) the post filter settles slowly from a static preset towards the dithered DAC's level:
in run 5's first round (realignment started without a phase step) VCTRL rose 1.1 mV and VDDR
0.8 mV over 24 cycles and the edge error drifted from -20 to -55 ps, still moving at the round's
end, so a round's mean error is not its settled error; (2) in the closed loop the edge error
moved only about 5 ps for 0.066 level of code over 100 cycles (run 5), less than half of the
static decks' 180 ps a level at 12.5 ns, so the code reaches balance late.

Later attempts (docs/runs/loop.md, runs 6 and 13, with the rounds below) came closer and missed
the same way: early 22 and 23 of 32, mean |edge error| 2.93 and 3.52 ps, settled against the 32
cycles before (3.87 and 4.66 ps), the code still falling from a preset some 0.03 level above the
balance; in each, the dithered round that set the preset read -9.2 and -2.7 ps at its level,
while the closed loop at about the same code read -5 ps for tens of cycles: the loop with K = 16
settles a few ps, some 0.02 level, away from where the held-code round reads zero.

Fix in the bench: the rounds start without the realignment's phase step (their reference moved by
the phase that calib_align left), the correction uses the round's last 8 cycles, and the next
preset is the round's last 2 cycles' voltages instead of the round's mean. Open: the post filter's
slow settling and the tuning path's low gain within the loop belong to lpf and ldo
(signoff/pending, rows lock and lock_typical); the bench's 40 cycles of acquisition are what the
specification's lock rows can afford in CI's time.
