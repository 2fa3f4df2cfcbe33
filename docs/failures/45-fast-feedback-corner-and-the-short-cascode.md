# 45: the fast feedback corner cost the rejection until the cascode and the mirror were lengthened

Block: ldo. Source: schematic; build/dev/regulator2/dev.py at the seven points (tt 27 C; tt, ss,
ff at -40 and 125 C), the ring's equivalent at 640 MHz.

Seen: with the second input pair (gm2 = 2 gm1) the +-5 % recovery is set by RF CF (1 + gm2 /
gm1): RF L = 20 (about 20 ns) gave 116-217 ns with the least PSRR 37.16 dB (run y_b, seven points),
RF L = 10-12 gave 96-148 ns but 34.4-36.9 dB (runs z1-z4 at ss 125 C, ss -40 C, ff 125 C, tt 27 C),
and RF L = 10 with gm2 = 3 gm1, 106 ns and 36.8 dB at tt 27 C (w_m). A larger gm2 leaves less of a
step to decay but decays it more slowly, and from gm2 = 3 gm1 on the rejection at 100 kHz fell too
(36.05 dB, w_n). The same y_b printed a dropout of 395 mV at ff 125 C (199 mV before), see
docs/failures/46.

Cause: the cascodes MC1/MC2 at L = 0.15 have gm/gds of 6 to 11 (tables/gmid_pfet_01v8*.csv), and
with pair 2's current on the folding nodes their output resistance, with the mirror's, set the
amplifier's gain, which is what the rail rejection between the VDDR pole and RF CF's corner rests
on once FB carries VDDR there.

Fix: MC1/MC2 W=3 L=0.25, MN3/MN4 W=4 L=2: at RF L = 20 the least PSRR rose to 42.3-46.3 dB at the
seven points (run d3), and that margin paid for RF L = 5 (run e5: +-5 % recovery 50-82 ns, PSRR
at least 37.7 dB on the development decks; the committed version's figures are in
docs/regulator.md).
