# The fine path's model sections slower than the fast corner's path: a bandwidth over 0.9 MHz

Runs: bench model at the six points on the tree with fdac and the fine path (docs/runs/model.md
run 19; schematic, model estimates), and what-ifs on those runs' block measurements.

Seen: with the fields 4 / 3 / 120 at 80 MHz (the two sections' poles near 0.8 and 1.6 MHz, chosen
in run 17's time-domain study because they locked ss 80 MHz most often), bw_mhz at ff 80 MHz was
1.054 against the specification's 0.9; tt 80 0.646, ss 80 0.362. Earlier, on the stand-in fdac,
4 / 3 / 144 had put tt 50 and ff 50 MHz at 1.12 and 1.52 MHz (run 18).

Cause: the fine path adds G (1 - M) to the slow path H. Where the model M is slower than the real
path (ff, whose slow path has its -3 dB at 1.47 MHz), 1 - M is still near 1 where H has already
risen to 1, so the tuning transfer T = H + G (1 - M) stands near 2 over a band below 1-2 MHz: the
loop gain is doubled there and the tracking response holds near -3 dB over a wide shelf, so the
-3 dB frequency moves far for a small change of gain (ff 80 MHz: 0.35 MHz at the old trim's K,
0.69 at 1.3 times it with the stand-in fdac, 1.05 with the measured one).

Fix: sections no slower than the fastest corner's path: 3 / 3 (poles near 1.6 MHz at 80 MHz) at
65 MHz and above, 2 / 2 (2.0 MHz at 50 MHz) below; the register is programmed for the reference
(rtl/mdll_pkg.sv). bw_mhz 0.356-0.705 at the six points by the same what-if. What it costs: ss 80
MHz's path (0.79 MHz) is slower than the model, so the fine path decays before the slow path
delivers and ss 80 MHz keeps part of its latency (run 17: 23-38 of 42 seeded starts locked by the
bench's window, against 33-39 with 4 / 3).
