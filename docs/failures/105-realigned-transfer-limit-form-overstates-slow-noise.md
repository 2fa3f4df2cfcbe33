# The realigned transfer in its limit form read slow noise 1.16 dB high at N = 8

Run: bench model at the six points (`signoff sim signoff/mdll.toml model --corner C --at
fref_mhz=F -j 1`), and the model re-run on each point's saved block measurements before and after
the change (docs/runs/model.md run 24), schematic block measurements, model estimates,
2026-12-21.

Seen: a seeded Monte Carlo of edge times (2^22 edges; white and flicker ring noise at 1, 5 and
20 MHz, a supply tone at 0.1, 1 and 10 MHz) read the output jitter 0.884 to 0.914 times the
model's for white ring noise and 1.165 to 1.302 times for flicker: the model's H_RL was equation
(1) of "Clock Multiplication Techniques Using Digital MDLLs", Section III, the limit of many edges
a reference cycle, and failed the test's 6 % tolerance at every point.

Cause: with N = 8 output edges a cycle, each edge's phase is read from the injected edge, which
resets the accumulated phase; averaged over the N edges the in-band weight of slow noise is
(N - 1) / N of the limit form (-1.16 dB), and the ring's white noise near the multiples of fref
folds into the band (+0.39 dB). The limit form holds as N grows, not at 8.

Fix: the discrete form over the N edges (tandemrail/model.py: edge_mean, h_rl_edges,
h_ref_edges, realigned_psd with the folded terms; docs/model.md section 1), checked against the
closed form of a reset random walk (0.1 %) and the Monte Carlo (within 2.3 %). random_jitter fell
by 10.1 to 11.8 % at the six points (ff 50 MHz 5.2978 -> 4.7631 ps); supply_jitter, the bandwidth
and the lock time did not move, since they never used the limit form.
