# The gain-only trim cannot hold the bandwidth at both reference rates

Runs: run 8 of docs/runs/model.md (`signoff sim signoff/mdll.toml model --corner C --at
fref_mhz=F --out build/dev/model2/base/C_F`, tt, ss and ff at 50 and 80 MHz, the tree of commit
7d4db8a; schematic, model estimate), and a what-if on those runs' recorded measurements (the model
alone, tandemrail.model's Loop and detector_sigma with K set by hand; development scripts
build/dev/model2/exp/e1.py and e4.py, not benches).

Seen: bw_mhz 0.037 (tt 50) to 0.098 MHz (tt 80) against the specification's 0.3 to 0.9 MHz, with
K = 4 or 5 (KTRIM_NUM = 80, d = 16 to 18 counts at every point). With K set by hand the bandwidth
at K = 20 is 0.58 (tt), 0.81 (ss), 0.46 MHz (ff) at 80 MHz and 0.16, 0.31, 0.19 MHz at 50 MHz: at
the same K x Kv the loop is 2.5 to 3.6 times narrower at 50 MHz. The detector's input jitter is
13.4 to 14.9 ps at 50 MHz against 5.5 to 6.4 ps at 80 MHz: the tuning path's noise, slow against
the reference, accumulates over a reference period that is 1.6 times longer, and a wider loop at
80 MHz takes more of it off. No K = round(NUM / d) puts all six inside the window: the best NUM
leaves the widest point 3.2 times the narrowest.

Cause: the bang-bang loop's bandwidth is 2 K Kv_count / (sqrt(2 pi) sigma_e) ("Clock Multiplication
Techniques Using Digital MDLLs", Section III, the detector linearised at its input jitter); the
trim held K x Kv, not K x Kv / sigma_e, and sigma_e grows faster than the reference period.

Fix: a trim that knows the reference rate from the band in use (rtl/gaintrim.sv, RATE = 1):
K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d). Over B = KTRIM_BAND_OFS from 0 to 20 and
every numerator, the what-if on run 8's records gives the widest margin for B = 3.5 to 5:
B = 4 with KTRIM_RATE_NUM = 40 puts the six points at 0.41 to 0.66 MHz (1.36 times inside both
ends); B = 0 (K proportional to the band) at best 0.21 to 1.27 MHz, B = 9 (K proportional to the
reference period alone) 0.38 to 0.73 MHz. Run 6's records (an earlier tree of the tuning path)
give the same B and 0.43 to 0.64 MHz. Run 9 of docs/runs/model.md (bench model on a copy of the
tree with the rule switched on) measured 0.41 to 0.66 MHz. The rule needs mdll_ctrl to drive
gaintrim's band input; mdll_ctrl does so since commit 9b3d94e, and the rule is now the trim's
only one (docs/logic.md).
