# A DCVS level shifter times a pair's rising half, not its differential crossing

Runs: bench detector's development mode, schematic, tt 27 C (and ss, ff), band 7, VDDR 1.2 V;
the candidate self-timed flip-flop of docs/runs/detector.md (attempt 4) and its variants.

Seen: with two identical pairs and no mismatch the candidate balanced within 0.32 ps at every corner,
temperature, band and VDDR run; but mismatch seed 2 balanced at -9.23 ps (tt), -10.65 ps (ss) and
-8.50 ps (ff), and at -9.22 ps with the flip-flop's devices half as wide: the flip-flop's own
mismatch does not set it. In that sample the feedback pair's rising half crossed VDDR/2 28.6 ps
after the pair's differential crossing and its falling half 17.6 ps before it; the reference pair's
halves did so at 22.8 and 13.8 ps. 4 fF added on the reference pair's rising half moved the
threshold by +3.9 ps, on its falling half by -1.1 ps. With the matched reference path under
development (a ring-swing stage and two dcell copies with banks) the threshold ran from -16.7 ps
(band 11, 1.1 V) to +18.4 ps (band 0, 1.0 V).

Cause: the shifter's node flips when the nfet on the rising half overcomes its pfet, a level on one
half; the row's skew is taken between differential crossings. Pairs whose halves are spread
differently (mismatch in the ring stages, or a reference path whose last stage is driven unlike
the ring's) then differ by that spread. A pfet-input second shifter on the falling half (attempt 6)
and a differential pair in place of the shifter (attempt 5) did not remove it (+12.7 ps, and
larger mismatch).

Fix: a pfet-input current-mirror comparator on each pair, whose pfets are in strong inversion at
the crossing level, and a sense stage that arbitrates between the two comparators with REFCK
leading both (circuits/saff.spice, commit de38490): 4 fF on the reference pair's rising half moved
the threshold by -0.25 ps and on its falling half by +0.26 ps; seed 2 gave +1.16 ps (detector
alone, development settings), and through the matched reference path the threshold stayed within
-0.7 to +2.9 ps over bands 0 to 15 and VDDR 1.0 to 1.35 V at tt (docs/runs/detector.md).
