# The edge that loads the preset put the code of the last closed loop on the DAC and the fine path

Runs: bench rtl, `signoff sim signoff/mdll.toml rtl --out build/rtl5` on ae03da8 (the RTL of
e5f2a36 with the new cases; RTL, cocotb on Icarus around tandemrail.model.Plant), cases
recal_entry_at_preset and bypass_recal_entry_at_preset; fixed in 9313936 (build/rtl6) with
LoopLogic following in 2b941f7 (build/rtl7).

Seen: at the first edge of S_ACQ after the calibration the accumulator took its preset (70176,
4.28 levels) while the modulator's input register dsm_x took 7168 (level 7.0, the accumulator's
reset code) and the fine path saw the same value; after a restart on the clamp dsm_x read the
clamp's level 12 against the preset, and the fine code went to its top, 127. With the bypass a
start command's loading edge put the lock code (5216, 5.09 levels) there against the preset's
5.35. For one edge the DAC and the fine DAC carried the old loop's code into the new session.

Cause: mdll_ctrl chose the modulator's input as `loop_on ? msb`, the accumulator's top bits as
they stand before the edge. At a loading edge the accumulator takes the preset at that edge, so
msb still held the code before the load.

Fix (rtl/mdll_ctrl.sv): `loop_on ? (acc_load ? preset_use[17:4] : msb)`: at a loading edge the
modulator's input and the fine path take the code being loaded, so the DAC carries the preset
from the next edge. tandemrail.model.LoopLogic (with code0, the entry from the calibration) takes
dsm_x from the preset at its first edge. The harness's load_errors checks every loading edge of a
trace. tests/test_fine_loop.py's test_loop_logic_from_the_calibration_registers still asserts the
old first edge (e1 = (7, 64), dsm_x = 7 x 1024) and fails against it: the copy now gives (7, 0)
with dsm_x = preset >> 4, and level 5 at the second edge.
