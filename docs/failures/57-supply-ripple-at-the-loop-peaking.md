# Supply ripple near 1 MHz, where the tuning path rejects least and the loop peaks

Runs: runs 8 to 10 of docs/runs/model.md (`signoff sim signoff/mdll.toml model --corner C --at
fref_mhz=F`, schematic, model estimate; run folders build/dev/model2/base, rate1 and rate36), and
what-ifs on run 8's recorded measurements (the model alone: the loop's latency, K and the tuning
path's supply transfer changed; development scripts in build/dev/model2/exp, not benches).

Seen: supply_dj_ps at 50 MHz 29.82 (tt), 22.39 (ss), 23.52 ps (ff) with the gain-only trim's
narrow loop (run 8, bw 0.04 MHz), and 41.04, 31.43, 30.84 ps with the trim that knows the rate
(run 9, bw 0.41 to 0.66 MHz); 39.18 and 30.13 ps at tt and ss with the rule's bandwidth lowered
to 0.34 and 0.51 MHz (run 10). At 80 MHz every run stays within 15.5 ps. The worst ripple sits at
0.96 to 1.6 MHz: there the tuning path's VDD -> VDDR transfer (bias, idac, lpf, ldo with the
ring's load, .ac) has its least rejection, 29.3 dB (tt 50, at 1.58 MHz), 30.4 dB (ss 50, 1.12
MHz), 33.8 dB (ff 50, 1.58 MHz), and the loop's error transfer |1 / (1 + L)| is 1.35 to 1.47
(run 9's loop): above its crossover the integral loop's phase lag (three reference cycles of
latency and the tuning path's four poles at 5 to 9 MHz) makes it add to the ripple instead of
taking it off. Without any loop (K -> 0) tt 50 MHz would still give 29 ps. At 50 MHz the same
frequency error builds up over eight ring cycles of 2.5 ns, 1.6 times longer than at 80 MHz.

What-ifs on run 8's records with run 9's K: the tuning path's supply transfer scaled by 0.8
(1.9 dB more rejection) gives 32.8 (tt), 25.1 (ss), 24.7 ps (ff) at 50 MHz; by 0.6 (4.4 dB) 24.6,
18.9, 18.5 ps. The lowest K that keeps the bandwidth row (0.3 MHz) gives about 38.5 ps at tt 50
and 27.7 ps at ss 50 and ff 50. Two cycles of latency instead of three (mdll_ctrl without the
modulator input's register) gives 39.3, 30.5, 30.0 ps; one cycle 38.9, 29.4, 28.9 ps.

Cause: the rail reaches VDDR with 29 to 34 dB of rejection near 1 to 1.6 MHz at the 50 MHz
operating points, and no integral loop whose bandwidth lies in the specification's 0.3 to 0.9 MHz
rejects ripple there; the loop's peaking adds 35 to 47 %.

Fix (the tuning path's blocks, not the logic): about 4.5 dB more supply rejection from 1 to
1.6 MHz at tt 50 MHz (band 13, VDDR of the preset level) and 2 dB at ss and ff 50 MHz, with
margin 6 dB and 3 dB; the regulator's loop, whose crossover sits near there, and the VCTRL path
from the bias and DAC mirrors are where the dip comes from (docs/failures/41). The model reads
the tuning path's transfer afresh in every run, so a regulator with more rejection there moves
the figure with no change to the model or the logic.
