# The start-up bypass put the preset on the modulator in every loop-off state, the calibration's too

Runs: bench rtl on ae03da8 (build/rtl5; RTL, cocotb on Icarus around the model's plant), case
bypass_set_in_calibration; fixed in 3bed73b (build/rtl8).

Seen: with the bypass and a 6.0-level preset override written while the band search ran (S_BAND),
the band search counted at levels 6 and 7 and the gain trim at level 6 for both of its windows
(counts 130 and 130 against the plant's 122.28 and 141.79 at levels 2 and 12): d = 0, cal_fail.

Cause: mdll_ctrl's modulator input took `bypass ? preset` in every state outside S_ACQ and
S_TRACK, where its header and docs/logic.md say S_BIAS and S_FAIL; the sequencer goes to S_ACQ
from S_BIAS and S_SOFT with the bypass, but a bypass set later leaves S_BAND and S_TRIM running.

Fix (rtl/mdll_ctrl.sv): the preset outside the loop only with the bypass in S_BIAS or S_FAIL;
otherwise the calibration's level (MID_LEVEL, or the trim's level in S_TRIM). The case: band 3,
counts 122 / 142, levels 2 and 12 in the trim, the override loaded at S_ACQ, lock.
