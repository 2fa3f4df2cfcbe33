# A gear that shifts up on a run of equal decisions rang on the two-pole tuning path

Runs: model what-ifs of the acquisition (development folder build/dev/gear/exp: the phase-domain
model with the two-pole tuning path fitted by bench model at each point, presets 0.1, 0.2, 0.5 and 1
level off either way, K of 12 to 63, ss, tt and ff at 50 and 80 MHz), bench rtl
(build/dev/gear/rtl1) and bench model at ss 50 and tt 80 MHz (build/dev/gear/model1, model2), on a
working copy of the logic after 4784d93 with the gear below in rtl/seq.sv's S_ACQ, rtl/dfilt.sv
and tandemrail/model.py.

Tried: besides the gear's fall by one every ACQ_FLIPS = 4 reversals, a run of ACQ_RUN equal
decisions raises it by one, up to ACQ_SHIFT_MAX, and the acquisition ends only after ACQ_HOLD cycles
at gear 0 with no change. Meant for the transistor loop's slow slews after the gear has dropped in
the closing transient (docs/failures/74: 70 equal decisions in a row at 2K at ss 50 MHz).

Seen: every gear-up that moved the loop rang. From a crossing to the reversal the two-pole path
takes about 14 reference cycles at ss 50 MHz, so a slew at 8K overshoots some 0.12 level, and the
runs back raise the gear again; with runs of 8 to 24 some ss 50 and 80 MHz cases never left
acquisition (lock_us 31 to 410 us). The locked loop at K makes long runs of its own (the model's
tracking at ss 80 MHz: 20, 26 and 55 decisions at K 12, 8 and 42; 25 at tt 80 MHz), so a run
that cannot be the loop's own wander must be 64 or longer, and the hold then longer still (72). With
those (ACQ_SHIFT_MAX = 2: the gear-up only wins back the starting gear) bench rtl ran 22 cases
with no failure and lock_us rose at ss 50 MHz from 25.84 to 26.34 us; the end of acquisition came
later in every what-if row (for example ss 50 MHz, K 20, 0.2 level off: 123 -> 194 cycles; tt 80
MHz, K 12: 114 -> 192), and the slew of docs/failures/74 gained about 3 cycles.

Cause: on this tuning path (post filter and the regulator's reference filter, poles near 1 to 2
MHz, with the modulator's and the accumulator's registers) a run of equal decisions does not tell
a slew from the locked loop's own limit cycle, whose half period is about twice the path's delay
in reference cycles.

Kept: nothing; the logic stays as it was (ACQ_SHIFT 2, ACQ_FLIPS 4). The acquisition's length
rests on the tuning path's delay, which is where the next attempt goes (design-loop-acquisition).
