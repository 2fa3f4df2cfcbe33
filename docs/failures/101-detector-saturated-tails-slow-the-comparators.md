# Tails saturated at ss -40 C leave the comparators a third of their current, and the threshold follows the pairs' shapes

Status: not kept. The detector in circuits/ is still the saff of before (MNBS's gate on VDD, tails in triode, the resampler with its comparator): the redesign below met row detector_offset by 6 fs at ss (4.994 ps against 5 ps) where the saff of before leaves 1.6 ps, so the open items design-saff-bias-on-rail, design-detector-cold and design-detector-power stay open with this attempt as their first. The circuits named below are those of the development tree described here, not of this repository's circuits/.

Runs: development copies of circuits/ with saff's tails biased from NBIAS (a copy of the bias
block's unit mirror, nfet W=4 L=2 m=2, into a pfet diode that both tails mirror), the resampler
rsaff, and bench detector's deck with the bias block; `python3 benches/detector.py --corner C
--level 7 --circuits DIR` (no mismatch, band 7, VDDR of the tuning path at DAC level 7, signoff's
simulator settings), `--seed S` for single samples (the same draws as signoff's sample S: seed
26 of one variant read -4.99 ps in both), and `signoff sim signoff/mdll.toml detector --corner ss
-j 1` or `-j 2` on copies of the tree with a variant in circuits/; operating points of saff alone
with all four inputs at one crossing level; schematic with estimated wire loads; 2026-12-21, on
the working tree that became dceb4aa. Run folders build/det1/ (not committed).

Seen:
- The headroom: the tail's VSD is VDD less the crossing less the comparator pfets' VSG. At ss
  1.71 V -40 C the pfets' |Vt| at L=0.15 is 0.93 V and the reference pair crosses at 0.499 V, so a
  tail of 160/1 saturates (VSD 0.168 against vdsat 0.133 V) only up to about 130 uA there, which
  is about 200 uA at tt with the constant-gm current's temperature law: a third of the former
  tails' 570 uA (in triode).
- First sizing (tails 160/1 at 20 : 1, mirrors 6/0.6 as before, no capacitor on ta): -3.84 ps at
  tt without mismatch (the former saff -0.59 ps at the same VDDR, 1.1544 V); --replica-ref (two
  identical pairs) -0.15 ps: the detector alone balances, its slower comparators answer the two
  pairs' different shapes.
- Every knob moved the threshold one way at ss 125 C and the other at tt and ff -40 C: mirror
  size (2/0.3: tt -1.61, ss -0.68, ff -3.05 ps; 2/0.6: +0.87, -4.16, -2.28; 1.5/0.6: +2.38,
  -5.18, +0.99), a MIM capacitor from ta/tb to VDD (with 2/0.3 mirrors, 7 x 7 um: -0.62, -1.72,
  -1.31; 10 x 10 um: +0.13, -2.22, -0.06), the tail current (28 : 1: -1.10, -1.85, -2.29) and wider
  comparator pfets (W=30 at 38 : 1: +0.67, -4.13, -1.26). The reference pair crosses 24 mV above
  the ring pair at tt and 53 mV above at ff but 21 mV below at ss, and their halves lie otherwise
  about the crossing (tt: the ring pair's rising half +40.3 / falling -24.2 ps from its crossing,
  the reference pair's +34.8 / -20.2; ss +23.1 / -17.5 against +29.5 / -22.9): a comparator that
  is slow against the edge reads the pairs' shapes and levels, not only their crossing.
- Mismatch, 30 samples at ss: mirrors 2/0.2 with 10 x 10 um: worst 5.735 ps (sample 26), the row
  missed; 2/0.3 with 7 x 7 um: 4.99 ps (sample 26), mean -0.94, sd 2.23 ps (the former saff: sd
  1.52, worst 3.39). Gate shifts at ss (2/0.3, 7 x 7 um; `--vt-shift DEVICE=10`): MPCA1 -0.20
  ps/mV, MPCA2 +0.10, MNCA3 -0.15, MNCA4 -0.10, MNIP +0.20 ps/mV; with the kit's sigmas the
  mirrors (0.65, 0.43 ps) and the sense input (0.62 ps) lead. Larger mirrors did not help the
  worst seeds (seed 30: 2/0.3 -4.21, 3/0.45 -4.73, 4/0.6 -5.49, 6/0.6 -7.28 ps): on those seeds
  the pairs' own mismatch dominates, and a slower comparator reads it more.
- Pfet cascodes (gate at VSS) between the comparator pfets and ca/ma, to take the pfets' drain
  capacitance off the output nodes: the mirrors' VGS (about 1.0 V at 100 uA in 2/0.3) leaves them
  and the comparator pfets in triode at 125 C, and 8 samples at ss already spread -3.97 to
  +4.54 ps. Dropped.
- Low-Vt comparator pfets (pfet_01v8_lvt, L >= 0.35): |Vt| 0.60 V at ss -40 C against 0.93 V,
  but a Pelgrom coefficient of 10.89 mV um against 5.856: not taken.

Cause: a saturated tail at ss -40 C bounds the comparators' current, and at a third of the former
current each comparator's output slews some three times slower past the sense input's threshold,
so the threshold depends on each pair's shape about its crossing (which differs between the
reference path and the ring, and from sample to sample) more than the former, fast comparators'.

Fix: mirrors 2/0.3 and a MIM capacitor from ta and tb to VDD, the balance of the knobs above over
tt, ss and ff. With 5 x 5 um (-1.11, -1.20, -2.05 ps without mismatch; commit 343f26c) the row
read 4.21 ps at tt and 4.49 ps at ss but missed at ff: 5.432 ps in sample 26 (`signoff sim
signoff/mdll.toml detector --corner C -j 2` of 343f26c). Sample 26 is the worst at every corner
and moves with every knob the way the nominal threshold does (at ff seed 26: sense inputs 4/0.15
-3.69 ps but ss -5.49; mirrors 1.5/0.3 -4.43 but ss -7.41; sense inputs 8/0.3 -6.17; mirrors
3/0.3 -6.46). 7 x 7 um balances it between ss and ff (-4.99 and -4.90 ps, tt -4.21 ps): the
sizes of 8e0e169. The margin against the 5 ps row is far smaller than the former saff's
(docs/runs/detector.md, 'The detector biased from NBIAS'); more would need faster comparators
at the ss -40 C headroom: wider comparator pfets (a larger load on the ring and the reference
pair, to be checked by bench ring), or a tail bias whose current rises faster with temperature
than the constant-gm current (the headroom binds at -40 C, the spread at 125 C).
