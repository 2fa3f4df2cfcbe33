# A four-input sense stage clocked by REFCK decided before the reference edge moved

Runs: bench detector's development mode (benches/detector.py, tandemrail/detbench.py), schematic,
tt 27 C, band 7, VDDR 1.2 V, no mismatch; development copies of saff and bbpd in the detector run
folder (not in circuits/). Tree at commit 5137cec.

Seen: a sense stage with both pairs on its input devices (DP and RN on one side, DN and RP on the
other: the sign of (FB pair) - (REF pair)), clocked by REFCK as the tree's first flip-flop is,
balanced at a skew of +50.6 ps (feedback 50.6 ps after the reference). REFCK's 50 % point came at
0.547 ns and the REFP/REFN crossing at 0.641 ns: the stage decided while the reference pair had
not yet moved, so it answered "has the feedback edge started?" and not "which pair leads?".

Cause: the comparison of two pairs is independent of the sampling instant only while both pairs
are in transition; REFCK is timed by the VDD-domain front end, about 95 ps before the reference
crossing here, and the matched reference path being built (a ring-swing stage and a dcell copy
in xro) moves the crossing later still.

Fix tried: the first flip-flop clocked by its own reference pair, through two identical DCVS level
shifters (one per pair) inside the flip-flop, the sense stage comparing the two level-shifted
pairs (docs/runs/detector.md, attempt 3). Its threshold with two identical pairs (bench option
--replica-ref) was -0.68 ps at band 7 / 1.2 V and -0.62 ps at band 0 / 1.35 V: it no longer
follows band or VDDR. Not in circuits/: with the tree's reference pair (REFP from a stage driven
at 1.8 V, no bank) its threshold follows the pair-shape difference instead (-1.8 ps at band 0 /
1.35 V, -32.8 ps at band 7 / 1.2 V, -42.4 ps at band 15 / 1.35 V), and at the loop's locking point
(band 3, 1.19 V) it reads -13.2 ps, where the tree's trimmed flip-flop holds lock at tt 80 MHz.

Another slip met on the way: a port named RB on saff joined the sense node of the same name (the
flip-flop never decided); the added ports are named DR/DRB.
