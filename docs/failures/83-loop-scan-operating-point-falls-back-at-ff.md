# The loop bench's first deck found no operating point at ff and ran ngspice's 10 us fallback

Runs: bench loop at ff 1.89 V -40 C, fref 80 MHz (docs/runs/loop.md run 90, build/dev/runs/main/
loop_ff80 of the development machine, the tree of commit 5729a61), and development decks made
from its calib_scan deck in build/dev/runs/main/ffprobe (schematic, signoff's header and settings).

Seen: calib_scan (300 ns) took over 34 minutes of CPU where the same deck takes 3 to 4 minutes at
tt and ss; runs 46, 59 and 60 had seen the ff scans (and once an ff slope deck) run 30 to 78
minutes. Its first 20 ns alone ran over 16 minutes: the log reads "Dynamic gmin stepping failed",
"True gmin stepping failed", "source stepping failed", "Transient op started". The deck set no
bound on ngspice's transient fallback, whose default is a 10 us transient of the whole mdll with
the ring oscillating in it, and did not check whether the fallback was used.

Cause: the scan is the loop bench's one deck that starts from an operating point (every later
deck continues an earlier one's state); at ff -40 C the whole mdll's operating point does not
converge from ngspice's own start. Bench osc met the same at its symmetric start
(docs/failures/75) and holds the logic's level shifters and sel's flip-flops in a known state
(START_LATCH) for its first operating point; the loop bench did not.

Fix (tandemrail/loopbench.py): deck calib_op, the scan's body with START_LATCH held by .ic,
converges (16 s of wall time at ff 80 MHz, dynamic gmin stepping); its node voltages are the scan
deck's .nodeset, whose operating point then converged at once (a 5 ns piece of the scan in 6.7 s,
155 accepted time points). Every loop deck now bounds the fallback (`optran 1 1 1 400p 20n 0`, as
bench osc) and fails when it was used (`check_op`).
