# The preset override was loaded into the accumulator with no range check

Runs: bench rtl on ae03da8 (build/rtl5; RTL), case preset_override_range; tests/test_ctrl_log.py's
test_bypass_preset_clamped_to_the_range on 3bed73b's RTL; fixed in 699edf8 (build/rtl9).

Seen: the override 0x3FFFF (16.0 levels) was loaded as 262143 and 0x10 as 16, outside the
accumulator's range ACC_LO..ACC_HI (levels 2 to 12). There the accumulator's limit check and
lockdet's clamp watch (the code equal to ACC_LO or ACC_HI) no longer hold: the code can sit beyond
the clamp, the modulator clamps its input and the loop runs blind with no loss reported.

Cause: regs passed PRESET_OVR_LO / HI on as written, and acc takes its din as given (its header
leaves the range to the caller); the trim's own preset is kept inside by gaintrim.

Fix (rtl/regs.sv, rtl/mdll_ctrl.sv): the override is clamped, not rejected, to ACC_LO..ACC_HI
where it leaves the register block; mdll_ctrl clamps the parameter PRESET_OVR's reset value the
same way (PRESET_OVR_CL). The registers read back the bits written. Loads: 196623, 32768 and 87654
for 0x3FFFF, 0x10 and 87654; with the bypass parameters, PRESET_OVR 250000 and 100 reset the
accumulator at 196623 and 32768. An override at either end starts the loop on the clamp, which
lockdet reports.
