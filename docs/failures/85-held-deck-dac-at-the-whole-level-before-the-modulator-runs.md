# The held deck began with the DAC at the preset's whole level, and its continuations repeated that start

Runs: bench loop at tt, fref 80 MHz, `signoff sim signoff/mdll.toml loop --corner tt --at
fref_mhz=80` (docs/runs/loop.md run 61 on e41c8e6, run 62 on bb66711 with the d_cosim top of the
mend below; run folders build/dev/runs/h_loop/r61_base_tt80 and r62_tt80 of the worktree they ran in),
the held decks' saved tuning-path nodes and mdll_ctrl's per-edge logs (dlf_calib_held*_code.txt).

Seen: in run 61 the held deck (level 5.411, its tuning path at that level's DC solution) was not
flat after its 100 ns lead: the edge error went from 0 to +16.1 ps at the ninth cycle after the
release and back to -1.0 ps by the 24th, and its last 8 cycles read 2.3 ps against 11.2 ps
before them; the two continuations began the same way (8.4 -> 1.4 ps, then a mean still moving
by 6.3 ps), and the correction was read from the third deck as it stood: three held decks and two
align decks, 1041 s of CPU. Over the first 60 ns the DAC's output net fell from 1136.3 to
1134.6 mV, VCTRL from 1137.0 to 1135.7 mV, then VCF (the regulator's reference filter) to
1136.4 mV by 100 ns and VDDR from 1141.65 to 1140.96 mV by 150 ns, recovering over some 200 ns.
mdll_ctrl's log shows the DAC at level 5 from the deck's start to the edge at 65.7 ns, and the
modulator's levels (6, 5, 6, 5, 6, 4, 7, ...) only from there.

Cause: the controller's reset synchroniser holds its modulator in reset, at the preset's nearest
whole level (L_RST), until two reference edges after rst_n's release; the bench releases rst_n
some 1.5 reference periods into a realigned deck, and the d_cosim top held the same level before
the first edge. That is some five reference cycles 0.41 level short of the level at which the
deck's tuning path starts, a charge that the post filter and the regulator's reference filter
take some 300 ns to recover from. Every realigned deck (align, held, its continuations, the closed
loop) starts with the controller's reset, so a continuation repeats the transient instead of
passing it.

Mended: the bench's d_cosim top (tandemrail/sv/ctrl_start.sv) drives the DAC from the first clock
edge with a first-order modulator of the preset until mdll_ctrl's own modulator takes its first
step, so that the DAC's mean over those cycles is the preset's level (bench logic only: mdll_ctrl
is unchanged and its log is the same). In run 62 the DAC's output net rose to 1137.5-1138.2 mV and
settled at 1137.2 mV (the dithered DAC sits some 0.9 mV above the DC table's value), VCTRL rose
0.6 mV and settled 0.2 mV above its start, and the edge error went from 0 to -12 ps in some
125 ns, overshot to -16 ps until 200 ns and held -12 +- 1.5 ps to the deck's end: one deck of 42
cycles was flat (-12.51 ps over its last 8 cycles against -12.42 ps before them), 598 s of CPU.
The held deck's lead (loopbench.HELD_LEAD) is 200 ns, which covers that settling; the held
deck's flat test and its continuations are unchanged. tests/test_loopbench.py checks the top's
DAC levels before and after the controller's first step (tests/cases/tb_start_drive.sv, +dac).
At ff 50 MHz (run 63, on the tree with main merged) one held deck of 28 cycles was flat: +4.46 ps
over its last 8 cycles against +1.32 ps before them (the modulator's ripple moves the edge by
+-10 ps from cycle to cycle; no closing transient stood out of it), 960 s of CPU; and at tt
80 MHz the 34-cycle deck of run 64 read -12.42 ps against -12.81 ps, 437 s.
