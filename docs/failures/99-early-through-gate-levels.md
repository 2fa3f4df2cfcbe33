# The detector's decision reached the gear, the accumulator and the lock counts through several gate levels with 3 ns to the edge

Runs: the flow's synthesis and placement on copies (`make synth`, `make place` of the stock flow
with flow/config.mk, NUM_CORES=1, then OpenSTA / OpenROAD with flow/constraint.sdc, one Liberty at
a time, ideal clocks; synthesised and placed netlists, no routing), and Yosys's generic netlist
(tests/test_logic.py); docs/runs/rtl.md. Fixed in a3ee750.

Seen: `early` arrives 2.0 ns after the falling clk edge (the detector's resampler and its wire),
3 ns before the rising edge at 100 MHz. On the RTL of 699edf8 it reached seq's flips and gear, the
accumulator's code and lockdet's early count through up to seven cells of the generic netlist;
its worst setup slack at ss -40 C 1.60 V was -0.49 ns after the flow's synthesis and -0.86 ns
after placement (acc's code; seq's gear -0.62), -0.33 ns at ss 100 C. The routed flow had met it
only through its timing repair.

Cause: early entered each consumer's next-state logic at its leaves: the reversal `early != prev`
under seq's priority chain and the flips compare, the select of acc's step before its load, the
run's restart and the incrementer of lockdet's count. ABC, which sees every input arrive at 0,
folded early deeper still.

Fix (rtl/acc.sv, rtl/seq.sv, rtl/lockdet.sv): each register that early feeds has its next value
for early = 1 and for early = 0 formed from registers alone, and early selects last; the two
candidates carry (* keep *) so that synthesis leaves them apart. No cycle of latency; the logic is
the same edge for edge (10^6 random cycles against the old modules, no difference; bench rtl's
lines and per-edge log the same). Slack after the flow's placement +0.59 / +0.81 / +2.33 ns at ss
-40 C, ss 100 C, ff -40 C (a flop straight from the port: +1.85 at ss -40 C). Without keep the
flow's mapping folded early back in (-0.16 ns after synthesis). Registering early at the input
would have met with more margin at the cost of a cycle of loop latency on both tuning paths.
