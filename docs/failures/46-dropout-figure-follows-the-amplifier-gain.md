# 46: the dropout figure doubled at ff 125 C with the second pair on the short cascode

Block: ldo. Source: schematic; build/dev/regulator2/devreg.py (bench reg's run_all, seven points)
and drop.py (bench reg's dropout sweep with the inner nodes), ff 125 C, rail 1.89 V swept down.

Seen: run y_b (second input pair, MP1/MP2 at 160 uA) printed dropout_mv = 395.3 at ff 125 C
against 199.4 before, and 101.6 against 69.4 at tt 125 C. The sweep showed no pass device out of
saturation: VDDR fell slowly and evenly with the rail (0.939 V at 1.89 V, 0.929 V at 1.34 V, about
1 mV per 50 mV), while the previous version fell 0.938 to 0.929 V only by a 1.19 V rail.

Cause: the figure (the rail where VDDR is 10 mV low) is reached here by the amplifier's finite DC
gain as VG swings down with the rail, not by the pass device's headroom: VG moved 0.55 V for 10 mV
at FB, a gain of about 55, with the short cascodes' output resistance (docs/failures/45) shared by
twice the current.

Fix: the same MC1/MC2 L = 0.25 and MN3/MN4 L = 2: VDDR stays within 7 mV down to a 1.14 V rail at
ff 125 C (drop.py, runs d1, d3), and the committed version's dropout is in docs/regulator.md.
