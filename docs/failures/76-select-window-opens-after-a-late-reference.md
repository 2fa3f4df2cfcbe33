# The held deck at ss 80 MHz lost the reference: the select pulse opened after its edge

Runs: bench loop at ss 80 MHz (1.71 V, 125 C), `signoff sim signoff/mdll.toml loop --corner ss
--at fref_mhz=80` in the CI command's run of b22fb0f (run record 29) and on the tree of that commit
with the tuning-path preset of docs/failures/74 (development folder build/dev/loop3/ss80); the
held deck's select line, reference and feedback edges read from its raw file (schematic).

Seen: calibration put band 1 at level 5.184 (1.31 % a level). In the held deck (realignment on,
step held at zero) VDDR fell from 1106.9 to about 1101.8 mV within five reference cycles of the
release while VCTRL stayed at 1100.5 mV: the regulator's offset over VCTRL is some 5 mV lower with
the multiplexer switching than in the static decks. The ring ran late by 0.7, 122, 177 and 228 ps at
the first four realignments. The select pulse opens about a quarter period minus sel's own delay
before the ring edge it brackets, here about 200 ps (at the first realignment: pulse from -201 to
+747 ps against the reference edge, the feedback edge at +1 ps). From the fourth realignment on the
pulse opened after the reference edge (+21, +50, ... +87 ps): the multiplexer then passed the
reference's level at the pulse's own rise, so the ring was realigned to its own select timing and
drifted free of the reference (the feedback edge +290 ps and later +660 to +870 ps). The bench read
the last eight pulses as covering an edge +0.51 ring periods from the nearest one, took it for a
whole-period mispairing, moved the release by one ring period, met the same again and stopped
(no figure).

Cause: in the design, the select window's capture range for a late ring is only about T/4 less
sel's delay (some 200 ps, 1.6 % of the reference period, at ss 125 C and 640 MHz), against more
than T/2 for an early one; at ss 80 MHz the realigned ring's offset from the static calibration is
larger than that. In the bench, the held deck (step zero) cannot pull the ring back, and its
retry took a lost capture for a mispairing.

Fix (bench): the held deck tells the two apart. Each select pulse is checked for the reference
edge inside it (`captured`); where the pulses lost the reference, the level is corrected by the
edge error of the last two pulses that still passed it (`capture_loss_error`), the release is
aligned again and the deck runs once more. Open (design): the window's asymmetry stays an open
item (design-select-window-late): a ring late by more than about 200 ps a reference cycle loses the
injection at ss 125 C until the integral path has brought it back.
