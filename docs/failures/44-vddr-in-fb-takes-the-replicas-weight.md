# 44: seeing VDDR through the one input pair took the replica's weight and the rail rejection

Block: ldo. Source: schematic; build/dev/regulator2/dev.py (bench reg's decks on the ring's
equivalent at 640 MHz: +-5 % steps of the ring's current, the current from 0 to full, a 10 mV
VCTRL step, PSRR) and diag.py (.ac from the rail to the inner nodes), tt 27 C; variants written by
gen.py from the ldo of git HEAD 7d4db8a with the replica re-fitted (MPR m=23, replica pfet and nfet).

Seen: the regulator saw VDDR only below RF CF's corner (0.76 MHz), so a +-5 % step of the ring's
current took 606-634 ns to come within 0.4 mV (runs head, v_a). Adding a capacitor from VDDR into
FB beside CF (VREP), so that FB carries alpha VDDR + (1 - alpha) VREP at high frequency, with RF
shorter to match, shortened that to 84-123 ns, but the least PSRR from 100 kHz to 50 MHz fell
from 37.1 dB to 22.6-28.4 dB at 10 to 40 MHz (v_c alpha 0.75, 26.8 dB; v_g 27.9 dB; v_h with CF kept
at 2.1 pF and 6.3 pF from VDDR, 22.6 dB). Four times the amplifier's current did not restore it
(v_f, 28.4 dB): the input pair, four times as wide, coupled the folding node's ripple into VCF
(-40.6 to -30.9 dB from the rail at 10 MHz). A faster RF alone (L = 60, 30) also cost rejection
(34.9, 32.4 dB at about 5 MHz) and settled in 173-197 ns with 21-23 % overshoot to a VCTRL step.

Cause: the replica's feedback cancels the rail's ripple at VDDR because the replica pass device
and the main one see the same rail (matched ratio), independent of C_D; a VDDR term in the same
input has a loop gain that falls as 1 / f above the VDDR pole (C_D), and every part of FB given
to VDDR is taken from the replica, so the loop gain for the ripple above a few MHz fell by about
1 / (1 - alpha).

Fix: a second input pair for VDDR (M3 on VDDR, M4 on VB, VDDR low-passed by RB CB), summed into
the same folding nodes, so that VDDR's weight is added to the replica's instead of taken from it
(runs w_a.. in the same folder; docs/failures/45 for what that needed next).
