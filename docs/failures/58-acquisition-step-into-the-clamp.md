# With the larger K, the acquisition's first steps ran into the level-2 clamp

Run: bench rtl (`python3 benches/rtl.py --out build/dev/model2/rtl_rate` and
build/dev/model2/rtl_dbg) on a copy of the tree with gaintrim's rate rule switched on
(KTRIM_RATE = 1, KTRIM_RATE_NUM = 40, KTRIM_BAND_OFS = 4, mdll_ctrl driving gaintrim's band),
RTL around the model's plant.

Seen: 22 cases, one failure: lock_low_gain, no lock within 40 us at 65 MHz on the low-gain table
(0.45 % a level). The trim counted 128 and 134 (d = 6, band 6), so K = round(400 / 6) = 67, held
at K_MAX = 63, and the preset came out on its margin, level 2.25 (code 36864: the target count
equals c_lo). With ACQ_SHIFT = 4 the first step was 1008 codes: the detector said early for the
first cycles while the tuning path settled from the trim's level 7 (the plant's pole at 2 MHz),
and the code reached the clamp, 32768, five cycles after the load; lockdet raised lol, the
sequencer recalibrated, met the same clamp and gave cal_fail. ACQ_SHIFT = 3 (504 codes) reached
the clamp after nine cycles, the same way. The gain-only rule's K = 13 (208 codes) had 20 steps
of room.

Cause: the acquisition's first step, K << ACQ_SHIFT, grew with K to a quarter of
PRESET_MARGIN_CODES, faster than the tuning path's settling allows near an end of the range.

Fix: ACQ_SHIFT = 2 with the rate rule (first step K x 4: 52 to 180 codes at the K of bench model's
six points, 252 at K_MAX): bench rtl on the copy then ran 22 cases with no failure
(build/dev/model2/rtl_rate2; lock_low_gain locked at 18.88 us with K = 63). The model's
lock time with ACQ_SHIFT = 2 was 16.5 to 26.5 us at the six points (what-if on run 8's records,
build/dev/model2/exp/e6.py; 17.4 to 27.9 us with ACQ_SHIFT = 4). The package now holds
ACQ_SHIFT = 2 with the rate rule, the trim's only rule.
