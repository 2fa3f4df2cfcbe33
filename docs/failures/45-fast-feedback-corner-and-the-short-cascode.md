# 45: the fast feedback corner cost the rejection, and the dropout figure doubled, until the cascode and the mirror were lengthened

Block: ldo. Source: schematic; build/dev/regulator2/dev.py at the seven points (tt 27 C; tt, ss,
ff at -40 and 125 C), the ring's equivalent at 640 MHz.

Seen: with the second input pair (gm2 = 2 gm1) the +-5 % recovery is set by RF CF (1 + gm2 /
gm1): RF L = 20 (about 20 ns) gave 116-217 ns with the least PSRR 37.16 dB (run y_b, seven points),
RF L = 10-12 gave 96-148 ns but 34.4-36.9 dB (runs z1-z4 at ss 125 C, ss -40 C, ff 125 C, tt 27 C),
and RF L = 10 with gm2 = 3 gm1, 106 ns and 36.8 dB at tt 27 C (w_m). A larger gm2 leaves less of a
step to decay but decays it more slowly, and from gm2 = 3 gm1 on the rejection at 100 kHz fell too
(36.05 dB, w_n). The same y_b printed dropout_mv = 395.3 at ff 125 C against 199.4 before, and 101.6
against 69.4 at tt 125 C (devreg.py, bench reg's run_all). Its dropout sweep (drop.py, the inner
nodes) showed no pass device out of saturation: VDDR fell slowly and evenly with the rail (0.939 V
at 1.89 V, 0.929 V at 1.34 V, about 1 mV per 50 mV), while the previous version fell 0.938 to
0.929 V only by a 1.19 V rail: the figure was reached by the amplifier's finite DC gain (VG moved
0.55 V for 10 mV at FB, a gain of about 55), not by the pass device's headroom.

Cause: the cascodes MC1/MC2 at L = 0.15 have gm/gds of 6 to 11 (tables/gmid_pfet_01v8*.csv), and
with pair 2's current on the folding nodes their output resistance, with the mirror's, set the
amplifier's gain, which is what the rail rejection between the VDDR pole and RF CF's corner rests
on once FB carries VDDR there.

Fix: MC1/MC2 W=3 L=0.25, MN3/MN4 W=4 L=2: VDDR stays within 7 mV down to a 1.14 V rail at ff
125 C (drop.py, runs d1, d3); at RF L = 20 the least PSRR rose to 42.3-46.3 dB at the seven points
(run d3), and that margin paid for RF L = 5 (run e5: +-5 % recovery 50-82 ns, PSRR
at least 37.7 dB on the development decks; the committed version's figures are in
docs/regulator.md).
