# Runs of row detector_offset (bench detector)

Row detector_offset: offset_ps at most 5 ps in each of 30 mismatch samples at tt, ss and ff
(transistors). Every figure below is from the schematic with estimated wire loads, bench detector
(benches/detector.py, tandemrail/detbench.py): the data from a three-dcell ring-stage replica with
banks, the clock and reference pair from xro's reference path (refbuf, the mux and its loads cut
from circuits/xro.spice), VDDR from a source through 1 ohm. Skews are feedback minus reference
(differential crossings at the mux inputs); "threshold" is the signed skew at which the first
flip-flop decides early and late alike. The row is unmet.

| # | Date | Tree | Command | What | Figure |
|---|---|---|---|---|---|
| 1 | 2026-12-19 | 5137cec + bench files | `signoff sim signoff/mdll.toml detector --corner tt --samples 2` | the tree's bbpd/saff (first flip-flop on FBP/FBN clocked by REFCK) | tt sample 1: 11.28 ps, sample 2: 10.52 ps (threshold +11.28 / +10.52); 10-11 s a run |
| 2 | 2026-12-19 | 5137cec, dev copies | `python3 benches/detector.py --circuits build/dev/detector/circ` (sense stage with four inputs, REFCK clock) | the sign of (FB pair) - (REF pair) sampled at REFCK | tt b7 1.2 V, no mismatch: threshold +50.6 ps (docs/failures/25) |
| 3 | 2026-12-19 | 5137cec, dev copies | same, first flip-flop self-timed by its own level-shifted reference pair (two DCVS level shifters, lvt W=2 L=0.15 inputs, pfet 0.42 cross pair; four-input sense stage) | detector alone (--replica-ref): tt b7 1.2 V -0.68 ps, b0 1.35 V -0.62 ps, no mismatch; tt seed 1 +5.77 ps | with the tree's reference path (xro): b0 1.35 V -1.80 ps, b3 1.19 V -13.16 ps, b7 1.2 V -32.76 ps, b15 1.35 V -42.37 ps; with the reference path under development in xro (dcell copy with banks): 42.9 ps at b7 1.2 V |
| 3b | 2026-12-19 | 5137cec, dev copies | as 3 with the level shifters' inputs W=4 L=0.3 | mismatch | tt seed 1 (--replica-ref): +8.52 ps, worse than W=2 L=0.15 |
| 4 | 2026-12-19 | 5137cec, dev copies | two instances of outbuf as the pairs' level shifters | | outbuf's chain (level shifter and five inverters sized for 0.3 pF) delays each pair by about 450 ps at tt 1.2 V: abandoned before a figure |

What the runs say:
- The tree's first flip-flop sits 10.5-11.3 ps off at the bench's point (tt, band 7, 1.2 V), and
  its threshold follows band and VDDR (docs/failures/04).
- Comparing the two pairs in a self-timed flip-flop removes band and VDDR from the detector
  itself (attempt 3, --replica-ref: within 0.06 ps from band 0 / 1.35 V to band 7 / 1.2 V), but
  then the figure follows any difference in shape between the reference pair and the feedback pair
  at the mux inputs: the tree's REFP/REFN cross near 0.72 V with a sharp rising half, FBP/FBN near
  0.47 V (the dcell's pull-down is faster than its pull-up), and the level shifters time the rising
  halves. The row needs the reference pair shaped as the feedback pair (the same stage, bank and
  loads), and the mismatch of the self-timed flip-flop is still above 5 ps in one of the first
  seeds (+5.77 ps), so its level shifters' cross-coupled pfets and inverters need sizing for
  matching.
- Not run: ss and ff with mismatch, both temperature ends, for attempt 3; the self-timed design is
  not in circuits/ because at the loop's tt 80 MHz point it reads 13 ps off with the tree's
  reference path, where the trimmed tree design holds lock.
