# The bang-bang loop's bandwidth follows the detector's jitter, and K from the trim is too small

Runs: run 5 of docs/runs/model.md (`signoff sim signoff/mdll.toml model --corner C --at
fref_mhz=F --out build/dev/model/simout`, every corner at 50 and 80 MHz, schematic, model; run
folders build/dev/model/runs/C_F with each run's recorded measurement, model_meas.pkl), and a
what-if on those records (the model alone, benches/model.py's run_model with the logic's KTRIM_NUM
and K_MAX changed; development script build/dev/model/whatif_all.py, not a bench).

Seen: bw_mhz 0.020 (tt 50) to 0.091 (ff 80) against the specification's 0.3 to 0.9 MHz, with the
gain trim's K = 4 or 5 (KTRIM_NUM = 80) and the detector's input jitter sigma_e 6.0 ps (ff 80) to
21.7 ps (tt 50). The same records with KTRIM_NUM = 320 (K 17 to 20): 0.099 to 0.478 MHz; with 640
(K 34 to 40): 0.225 (tt 50) to 1.211 MHz (ff 80). rj_ps moved by under 0.5 ps, lock_us by under
2.3 us, supply_dj_ps by up to 12 ps (ss 50: 22.8 -> 34.9 ps, a wider loop passing more of the
ripple near 1 MHz).

Cause: a bang-bang detector's gain is 1 / (sqrt(2 pi) sigma_e) (Section III's K_TDC, linearised at
the estimated jitter), so the integral loop's bandwidth is 2 K K_bb K_DCO / (2 pi f_out): the gain
trim makes K K_DCO / f_out the same everywhere (rtl/gaintrim.sv), but not sigma_e, which the tuning
path's noise sets and which spans 3.6 times over the corners here. KTRIM_NUM = 80 puts every corner
4 to 15 times below the range; no single KTRIM_NUM puts a 3.6 times spread of sigma_e inside the
specification's 3 times window.

Fix (the logic and the tuning path, not the model): a larger KTRIM_NUM (about 400 to 500 centres
these corners on the range, K_MAX = 63 allows it) and less spread of sigma_e over the corners (the
tuning path's noise, failure note 40); or a trim of the bang-bang gain itself (the logic can
measure the detector's decision statistics). The model computes the figure as the limits file
defines it.

Later (run 6 of docs/runs/model.md, the tree of aa55bc3): bw_mhz 0.036 to 0.129, detector jitter
4.8 ps (tt 80) to 12.7 ps (tt 50, ff 50); the same what-if (build/dev/model/whatif_run6.txt) gives
0.24 to 0.97 MHz with KTRIM_NUM = 420 and 0.29 to 1.11 MHz with 480. The jitter at 50 MHz is about
twice that at 80 MHz (eight slower ring cycles between realignments accumulate more of the tuning
path's noise), so a K that holds both rates inside 0.3 to 0.9 MHz needs the trim to know the
rate (the band search's band, or the count window, gives it) or less noise at 50 MHz; a larger K
also raised supply_dj_ps at tt 50 MHz from 26.1 to 31.5 ps.
