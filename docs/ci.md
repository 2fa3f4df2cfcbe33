# The CI command's time: what it runs, in what order, and its budget

`bash .ci/run` installs what the project uses, then runs `make test`: pytest, then `signoff run`
whole on signoff/mdll.toml and signoff/xro.toml side by side (Makefile, `signoff`). It ends with
each bench's CPU (simulators and the bench's own Python), their sum and the whole command's wall
time, from the cpu.json that every bench leaves in its run folder (tandemrail/benchcpu.py).

## Order and priority
- signoff starts a configuration's bench runs in the order of the limits file's rows, one job a
  core (its -j, by default every core), and runs the faults last, after every spec run has ended.
  The locked limits list the closed loop's rows first and the flow's second, so the loop's six
  points and the flow start first.
- signoff/mdll.toml runs with -j 10 and signoff/xro.toml with -j 4 (Makefile, SIGNOFF_JOBS_mdll and
  SIGNOFF_JOBS_xro). The loop's six points hold six jobs for 30 to 80 minutes each: at one job a
  core (-j 8) the flow and one more job would share what is left, every other bench point waiting
  its turn behind them (seen in the first minutes of a CI command's run at the default -j, stopped).
  Memory bounds the rest: every ngspice process holds some 600 MB (the kit's models; 670 MB for
  the extracted ring), and a run at -j 12 and -j 8 held 23 processes and 15.2 GB of the machine's
  23 GB ten minutes in, before bench osc's three-deck phases; at -j 10 and -j 4 the worst case
  (6 x 3 loop processes early on, 3 x 3 of bench osc's, 4 of bench ring's and the flow's) stays
  under some 21 GB.
- Every bench but loop lowers its own scheduling priority (niceness 4, tandemrail/benchcpu.py):
  the loop's points are the longest chains (one ngspice process each through most of a run), and
  at equal priority the twelve to twenty processes that share the 8 cores early in the run would
  give each of them about half a core, stretching the longest chain's wall time by as much. At
  niceness 4 the other benches take what the loop's processes leave. It changes no figure: each
  bench's decks and counts are the same.
- A bench's bound (`minutes` in signoff/mdll.toml and signoff/xro.toml) is at least three times
  the longest wall time that bench showed in a whole CI command's run, where it has finished in
  one; it only stops a stuck run.

## The CI command's run of ef1a163 (2026-12-21, from 19:33, the 8-core machine, nothing else running)

`bash .ci/run` on a clean clone beside a copy of ../shared, an empty HOME: exit 0 after 5292 s
(88.2 minutes). pytest 69 s (657 passed); signoff/mdll.toml SIGNOFF OPEN in 5217 s (spec 4995 s,
faults 221 s after it); signoff/xro.toml SIGNOFF PASS in 2653 s beside it. The benches recorded
554.6 CPU-minutes (README, 'CI time', has the table); the loop's ff 50 MHz point, stopped at its
80-minute bound, left no record (some 65 CPU-minutes at about 0.8 of a core).

- The loop's six points started first (their run folders at 19:37), at niceness 0; each got some
  0.7 to 0.8 of a core while the flow's four threads and the other benches ran beside them at
  niceness 4. The points ended after 52 (tt 80 MHz) to 75 minutes (ff 80 MHz); ff 50 MHz at the
  bound.
- The flow ended last, after 83.2 minutes of wall time (detailed routing 44.5 minutes of it), and
  set the end of the spec check; the faults then took 221 s.
- Memory stayed under some 12 GB of the 23 GB at -j 10 and -j 4.
- Against the budget (420 CPU-minutes, 60 minutes): over in both (signoff/pending ci-budget). The
  bounds after this run: each bench's at least three times its longest wall time here, but for
  loop (80 minutes) and flow (120 minutes), whose three times are more than CI's 120 minutes; their
  comments in signoff/mdll.toml say so.
