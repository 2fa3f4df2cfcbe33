# Runs of row detector_offset (bench detector)

Row detector_offset: offset_ps at most 5 ps in each of 30 mismatch samples at tt, ss and ff
(transistors). Every figure here is from the schematic with estimated wire loads, bench detector
(benches/detector.py, tandemrail/detbench.py): the data pair from a three-dcell ring-stage replica
with banks, the clock and the reference pair from xro's reference path (every instance of
circuits/xro.spice joined to REF, with the mux and its loads), VDDR from a source through 1 ohm.
A skew is feedback minus reference (differential crossings at the mux inputs); "threshold" is the
signed skew at which the first flip-flop decides early and late alike. "--replica-ref" takes the
reference pair from a second copy of the replica instead: the two pairs then differ only in time
(and in their own mismatch), which measures the detector alone. With the sizes of the last section every sample run here holds (16 at ss, 8 at tt and ff); the
30-sample sign-off run was not run here.

## The earlier flip-flop (first flip-flop on FBP/FBN, clocked by REFCK; in circuits/ until de38490)

| Date | Tree | Command | Figure |
|---|---|---|---|
| 2026-12-19 | 9255eda | `signoff sim signoff/mdll.toml detector --corner tt --samples 2` | 11.28, 10.52 ps |
| 2026-12-19 | 3467665 | `signoff sim signoff/mdll.toml detector --corner tt --samples 3` (and ss, ff) | tt 10.44 to 15.20 ps, ss 6.84 to 13.10 ps, ff 7.13 to 11.55 ps (3 samples each) |
| 2026-12-19 | 3467665 | `python3 benches/detector.py --band B --vddr V` (tt, no mismatch) | b3 1.19 V +0.52 ps, b7 1.2 V +11.28 ps, b11 1.1 V +45.11 ps, b15 1.0 V +101.96 ps |

Its threshold follows band and VDDR (docs/failures/04): the REFCK edge plus the sense stage's
aperture against the ring pair's slope. Band 3 at 1.19 V is where the loop locks at tt 80 MHz
with it; band 11 at 1.1 V (400 MHz) is 45 ps off. Time per run: 6 to 8 s alone on one core,
14 to 16 s with three samples in parallel on the shared machine.

## Attempts at a first flip-flop whose threshold does not follow band or VDDR

Development copies of saff and bbpd in build/dev/detector (the files of the last one are in the
section below); every run on tree 9255eda or 3467665 with those copies.

1. Four-input sense stage (DP and RN on one side, DN and RP on the other), clocked by REFCK: tt b7
   1.2 V +50.6 ps: it decided before the reference pair moved (docs/failures/25).
2. The two instances of outbuf as the pairs' level shifters: about 450 ps of delay at tt 1.2 V
   (a chain sized for 0.3 pF); abandoned before a figure.
3. Self-timed: two identical DCVS level shifters inside saff (one on each pair), the sense stage
   comparing their outputs, clocked by the reference shifter's own edge (RO). With inverters
   between shifters and sense stage (p 0.84 / n 0.42, W=2 L=0.15 lvt inputs, 0.42 pfets):
   --replica-ref tt b7 1.2 V -0.68 ps, b0 1.35 V -0.62 ps; mismatch seeds 1-5: +5.77, -3.71,
   +4.53, -11.73, -7.98 ps. Wider inputs (W=4 L=0.3) and pfets (0.84/0.3): seeds 1-4 +9.77,
   -3.47, +7.01, -15.23 ps. Slow inverters (p 0.42 / n 0.42) into W=4 L=0.3 sense inputs: seeds
   1-5 -2.70, -0.22, -0.47, -13.98, +0.76 ps; seed 4 was the lan-to-A inverter's delay mismatch
   (docs/failures/26).
4. As 3 with the sense stage on the shifters' own nodes (no inverters), shifter nfet lvt W=8
   L=0.15 and pfet W=2 L=0.15, sense inputs W=4 L=0.3 (the candidate below): see the table.
5. A pfet differential pair with a grounded-gate tail and cross-coupled nfet loads in place of
   the DCVS (it steers at the differential crossing): nominal -3.21 ps, seeds 2, 1, 3, 5: +0.28,
   +14.28, +55.34, -40.73 ps, seed 4 beyond the window: the loads' hysteresis and its mismatch.
   With diode loads and a weak cross pair it no longer decided inside the window.
6. As 4 with a second, pfet-input DCVS on each pair (timed by the falling half) feeding four more
   sense inputs: nominal -1.06 ps, seed 2 +12.71 ps. As 4 with a 0.5 um shifter pfet: nominal
   -0.08 ps, seeds 2 and 4 -13.13 and +1.41 ps.

7. A current-mirror comparator per pair half in place of the DCVS (nfet lvt W=2 inputs, pfet
   mirror W=2): nominal -0.59 ps, seeds 2, 4, 1: -22.62, -5.59, -0.85 ps; it still answered the
   rising half (4 fF on REFP +4.3 ps, on REFN -1.0 ps): at the crossing level (about 0.45 V) the
   lvt inputs are in weak inversion and the output moves only once the rising half is high.
8. A pfet-input current-mirror comparator (pfet W=2 L=0.3 inputs, nfet W=2 mirrors), which works
   in strong inversion at the crossing and answers both halves alike (4 fF on REFP +1.0 ps, on
   REFN +0.5 ps, against +3.9 / -1.1 ps for the candidate): nominal -5.83 ps, but seeds 2 and 4
   +40.87 and +59.70 ps; with the clock taken from its fast output, nominal -3.33 ps, seed 2
   +17.40 ps (the two comparators' delays, about 120 ps after the crossing, 9.9 ps apart), seed 4
   beyond the window. Its delay is too long for its mismatch.

Candidate (attempt 4), threshold in ps:

| Bench mode | Corner, temperature | Points | Threshold |
|---|---|---|---|
| --replica-ref, no mismatch | tt 27 C | b7 1.2 V, b15 1.0 V, b0 1.35 V, b11 1.1 V | -0.24, -0.09, -0.07, -0.26 |
| --replica-ref, no mismatch | ss 125 C / ss -40 C | b7 1.2, b15 1.0, b0 1.35 | -0.11, -0.15, +0.03 / -0.08, (no run: the replica's edge did not cross inside the run), +0.01 |
| --replica-ref, no mismatch | ff -40 C / ff 125 C | b7 1.2, b15 1.0, b0 1.35 | -0.27, -0.32, -0.12 / -0.29, -0.30, -0.19 |
| --replica-ref, seeds 2, 1, 3, 4, 5, 6, 7 | tt 27 C | b7 1.2 | -9.23, -1.72, -2.48, -0.75, +2.24, -0.75, +1.02 |
| --replica-ref, seeds 1, 2, 3 | ss 125 C | b7 1.2 | -2.36, -10.65, -0.59 |
| --replica-ref, seeds 1, 2, 3 | ff -40 C | b7 1.2 | -1.55, -8.50, -3.46 |
| xro, tree's reference path (3467665) | tt 27 C | b3 1.19, b11 1.1 | -7.03, -64.49 |
| xro, the matched reference path under development (its files copied from the reference-path run folder) | tt 27 C | b7 1.2, b3 1.19, b0 1.35, b15 1.35, b0 1.0, b11 1.1 | -1.16, +6.23, +5.82, -11.61, +18.36, -16.73 |
| same path, the tree's flip-flop | tt 27 C | b7 1.2, b3 1.19, b11 1.1 | -45.75, -8.72, beyond -127 |
| xro, a later version of that path (three dcell copies) | tt 27 C | b3 1.19, b0 1.0, b7 1.2, b15 1.35, b11 1.1 | -0.21, +0.56, -5.30, -10.42, -18.78 |
| same later path, `signoff sim ... --corner tt --samples 10` on a copy of the tree | tt 27 C | b7 1.2, samples 1-10 | offset 1.09 to 13.86 ps (sigma 4.03), 6 of 10 above 5 ps; 15-21 s a run, two at a time |
| same later path, the tree's flip-flop | tt 27 C | b3 1.19, b7 1.2, b11 1.1 | -34.50, beyond -127, beyond -127 |

What the runs say:
- The candidate's threshold with two identical pairs stays within 0.32 ps over tt, ss and ff, both
  temperature ends, bands 0 to 15 and VDDR 1.0 to 1.35 V: the decision no longer follows band,
  VDDR or REFCK's timing.
- What is left is (a) the shape of each pair: a level shifter times mostly the rising half, so a
  reference pair shaped unlike the feedback pair moves the threshold (4 fF added on REFP: +3.9 ps,
  on REFN: -1.1 ps, --replica-ref tt b7 1.2 V; the matched path under development: -17 to +18 ps
  over bands and VDDR), and (b) mismatch. One of the seeds (2) sits near -9 to -11 ps at every
  corner with every sizing of the flip-flop, the same to 0.01 ps when only the flip-flop's sizes
  changed: it comes from the replica stages' mismatch (the pair shapes of that sample: the feedback
  pair's rising half 5.8 ps later and its falling half 3.8 ps earlier against its crossing than the
  reference pair's), the same mechanism as (a) (docs/failures/27).
- With the later reference path the candidate's threshold follows the difference in how far each
  pair's rising half lags its crossing (crossing of VDDR/2 minus the differential crossing,
  feedback / reference): b3 1.19 V +23.3 / +24.9 ps (threshold -0.2 ps), b7 1.2 V +27.6 / +23.4
  (-5.3), b15 1.35 V +22.5 / +12.0 (-10.4), b11 1.1 V +49.2 / +29.5 ps (-18.8): about one to one.
  The multiplexer's inverters answer the rising half as well, so matching the halves, not only the
  crossings, is what the reference path needs for both the detector and the injected edge.
- Not put in circuits/ (attempt 9 was): with the reference path of the time the candidate read -7.0 ps at the loop's tt 80
  MHz point (band 3, 1.19 V), where the tree's flip-flop holds lock at +0.5 ps. With the matched
  reference path it is better than the tree's flip-flop at every point run (-1.2 against -45.8 ps
  at b7 1.2 V, +6.2 against -8.7 ps at b3 1.19 V, -16.7 ps against beyond -127 ps at b11 1.1 V).
- Not run: the candidate's 30-sample runs; ss at -40 C, band 15, 1.0 V (the bench's run is too
  short there); the closed loop with it.

## Attempt 9, in circuits/ since de38490: crossing comparators and an arbiter

saff (circuits/saff.spice): a pfet-input current-mirror comparator on each pair (pfets W=4 L=0.3,
nfet mirrors W=4 L=0.3) whose output rises at the pair's differential crossing; a two-input sense
stage clocked by REFCK, which leads both comparators, so it arbitrates which pair crossed first.
bbpd: the first flip-flop on DP/DN against RP/RN, the resampler on Q1/QB1 against QB1/Q1.

Development settings (before docs/failures/28; seeds are not signoff's samples):

| Bench mode | Corner, temperature | Points | Threshold (ps) |
|---|---|---|---|
| --replica-ref, no mismatch | tt 27 C | b7 1.2, b15 1.0, b0 1.35 | -0.06, -0.10, -0.06 |
| --replica-ref, no mismatch | ss 125 C / ss -40 C | b7 1.2, b15 1.0, b0 1.35 | -0.09, -0.16, -0.15 / -0.08, (not run: the replica's edge did not cross in the run), -0.06 |
| --replica-ref, no mismatch | ff -40 C / ff 125 C | b7 1.2, b15 1.0, b0 1.35 | -0.27, -0.08, -0.14 / -0.05, -0.05, -0.09 |
| --replica-ref, seeds 5, 3, 1, 2, 4 | tt 27 C | b7 1.2 | +0.70, -0.58, -0.08, +1.16, -0.34 (W=2 L=0.15 comparators: +5.63, -3.57, +2.37, +1.93, +2.41) |
| --replica-ref, seeds 1-4 | ss 125 C / ff -40 C | b7 1.2 | -0.36, +2.39, -0.12, -0.63 / -0.25, +0.48, -0.73, -0.27 |
| --replica-ref, 4 fF on REFP / on REFN | tt 27 C | b7 1.2 | -0.34 / +0.17 (nominal -0.06): the pairs' shapes barely matter |
| xro (the tree's path, 0486d40), no mismatch | tt 27 C | b3 1.19, b7 1.2, b11 1.1, b0 1.0, b15 1.35 | -0.70, +0.43, +2.74, +0.00, +2.85 |
| xro, no mismatch | ff -40 C / ff 125 C | b0 1.35 | -0.51 / -1.53 (REFCK lags the reference crossing by 24 / 38 ps there, inside the comparators' delay) |
| xro, the earlier flip-flop | tt 27 C | b3 1.19, b7 1.2, b11 1.1 | -34.50, beyond -127, beyond -127 (the sign-off bench printed no figure) |

With signoff's settings (`signoff sim signoff/mdll.toml detector --corner C --samples 4` on
de38490, or the development mode after docs/failures/28), xro path, band 7, VDDR 1.2 V:

| Corner | No mismatch | Samples 1-4 | Figure (magnitude, worst) |
|---|---|---|---|
| tt 27 C | +0.36 | -3.66, +1.10, +2.88, -0.38 | 3.66 ps: met in these 4 |
| ss 125 C | -2.37 | -7.83, -1.12, +0.40, -3.91 | 7.83 ps: missed in sample 1 |
| ff -40 C | +1.02 | -2.00, +1.51, +3.23, +0.74 | 3.23 ps: met in these 4 |

Time per run: 17 to 21 s alone on one core of the shared machine, 19 to 28 s with four samples on
two cores, with a 2 ns reference pulse and an 8 ps maximum step; with a 1.5 ns pulse and a 10 ps
step (commit after a1069fe) 13.4 s (tt), 14.9 s (ss), 15.3 s (ff) alone, and the same thresholds
within 0.03 ps (tt +0.35, ss -2.36, ff +0.99; ss sample 1 -7.86 ps); the budget is 15 s. Not run here: the 30-sample runs at each corner (those are
the sign-off run's: the README's table gives them); the closed loop with this flip-flop.

ss sample 1 (-7.83 ps) taken apart with the same deck: with the two pairs swapped between the
comparators (and the decision read the other way) it balanced at +1.94 ps, so about -4.9 ps is
the flip-flop's own and about -2.9 ps follows the pairs (the reference pair's halves 21.2 / -18.5
ps from its crossing against 15.2 / -12.9 ps for the feedback pair in that sample). Wider sense
inputs (W=4 L=0.3) gave -8.59 ps, a latch twice as wide -5.82 ps, comparators twice as wide -7.33
ps, shorter comparator devices -6.13 ps: no one device sets it.

The replica's length (development mode with signoff's settings, xro path, band 7, VDDR 1.2 V, no
mismatch; the bench keeps three stages): three dcells tt +0.35, ss -2.36, ff +0.99 ps; four dcells
tt -2.67, ss -3.27, ff -2.10 ps; five dcells tt -0.51, ss -2.61 ps. An odd count keeps the last
stages' edges in the ring's order, and three and five agree within 0.9 ps. The ss residual at no
mismatch (-2.4 ps) follows the pairs, not the flip-flop: with the pairs swapped between the
comparators it is -2.36 ps as well (at tt +0.60 against +0.35 ps). At ss the reference pair
crosses at 0.519 V with its halves 17.9 / -15.5 ps from the crossing, the feedback pair at 0.542 V
with 13.0 / -10.9 ps (tt: 0.488 V 24.4 / -14.9 against 0.466 V 28.6 / -18.0; ff: 0.483 V 25.1 /
-12.4 against 0.432 V 33.8 / -17.8): the comparators' delay follows the crossing level by about
0.1 ps a mV at ss.

Eight samples a corner (`signoff sim signoff/mdll.toml detector --corner C --samples 8`, commit
c0d40c1, two cores): tt 0.338 to 4.407 ps (sigma 1.51), met in all 8; ss 0.405 to 7.864 ps
(sigma 2.38), sample 1 above 5 ps; ff -2.26, +1.47, +3.27, +0.72, +1.95, +4.25, +1.75, +1.03 ps
(0.72 to 4.25, sigma 1.17), met in all 8. 14.8 to 18.6 s a run, two at a time.

Static current of bbpd (operating points, development header with signoff's settings): first
flip-flop 0.54 mA (ss 0.45, ff 0.67 mA), resampler 0.27 mA (ss 0.22, ff 0.34 mA), about 1.5 mW at
tt, against none for the earlier flip-flop (row power: 3.58 mW measured with it). The resampler
needs no comparators (its inputs are at the rails); a cell without them would save 0.27 mA but is
a second leaf, not done.

## Latch and comparators resized (circuits/saff.spice after commit 5676d51)

Variants of attempt 9 in a copy of the tree, `signoff sim signoff/mdll.toml detector --corner C
--samples 8` (signoff's settings, xro path, band 7, VDDR 1.2 V), worst sample's magnitude:

| Comparators (pfet, nfet mirror) | Latch nfet / pfet | tt | ss | ff |
|---|---|---|---|---|
| W=4 L=0.3 | 1 / 0.84 | 4.41 (sigma 1.51) | 7.86 (sigma 2.38) | 4.25 (sigma 1.17) |
| W=4 L=0.15 | 4 / 3.36 | 5.16 (sigma 1.31) | 5.13 (sigma 1.51) | 4.49 (sigma 1.24) |
| W=6 L=0.15 | 4 / 3.36 | 3.90 (sigma 1.04), 0.63 to 3.90 | 3.89 (sigma 1.29), 0.59 to 3.89 | 3.99 (sigma 1.08), 0.73 to 3.99 |

The last one, no mismatch: tt +0.35, ss -0.86, ff +0.73 ps; at tt b3 1.19 V -0.12, b11 1.1 V
+1.64, b0 1.0 V -0.15, b15 1.35 V +1.68 ps; ff -40 C b0 1.35 V -0.18 ps. Static current of bbpd:
first flip-flop 1.65 mA (ss 1.33, ff 2.16), resampler 0.82 mA (ss 0.66, ff 1.06): about 4.4 mW
at tt, three times the W=4 L=0.3 comparators'. Row power (12 mW) had 3.58 mW measured with the
earlier flip-flop; the loop has not been run with this one. Planted fault
(tests/faults/detector_comparator_mirror_narrow.patch, MNCA4 6 to 4 um): +17.13 ps at tt, +20.67
ps at ss, +17.26 ps at ff (no mismatch), against 5 ps.

Then 16 samples at ss (same command, `--samples 16`):

| Comparators: pfet / nfet mirror | Latch nfet / pfet | ss, 16 samples | tt, 8 | ff, 8 |
|---|---|---|---|---|
| 6 / 0.15, 6 / 0.15 | 4 / 3.36 | 0.37 to 6.89 (sigma 1.98), samples 11 (-6.89) and 14 (+5.91) above 5 | see above | see above |
| 8 / 0.15, 8 / 0.15 | 6 / 5 | 0.13 to 5.88 (sigma 1.73), sample 11 -5.88 | | |
| 6 / 0.15, 12 / 0.3 (in circuits/) | 6 / 5 | 0.35 to 4.89 (sigma 1.24) | 0.09 to 2.38 (sigma 0.96) | 0.04 to 2.24 (sigma 0.87) |

ss sample 11 with the 8 / 0.15 comparators, taken apart with the pairs swapped between the
comparators: -5.88 and +4.38 ps, so -5.13 ps was the flip-flop's own; on that sample the sense
inputs at W=6 gave -5.88 ps again (they do not set it), pfets 12 / 0.3 -6.35 ps, nfet mirrors
12 / 0.3 -4.14 ps: the mirrors' matching was the largest part.

In circuits/, no mismatch: tt +0.10, ss -1.11, ff +0.24 ps; ss at -40 C +2.17 ps (the earlier
sizes: +3.32); tt b11 1.1 V +1.14 ps; ff -40 C b0 1.35 V -0.17 ps. Other points and temperatures
with these sizes were not run (the earlier sizes: tt -40 C +1.57, tt 125 C -0.88, ff 125 C -0.90
ps, and at ss -40 C seeds 1 and 2 +0.25 and +0.98 ps, ff 125 C seeds 1 and 2 -2.10 and -2.13 ps).
Static current of bbpd: first flip-flop 1.69 mA (ss 1.38, ff 2.13), resampler 0.84 mA (ss 0.68,
ff 1.04): about 4.6 mW at tt. Planted fault (MNCA4 12 to 8 um): +21.61 ps at tt, +26.17 ps at
ss, +19.04 ps at ff (no mismatch). Time per run 8 to 12 s alone, 12 to 17 s two at a time.

## Mismatch: which devices set it, and attempts at the 30-sample row (2026-12-19)

All on the schematic with estimated wire loads, band 7 and VDDR 1.2 V unless a point is named.
"30 samples" is `signoff sim signoff/mdll.toml detector --corner C --samples 30 -j 2` in a copy of
the tree at commit 7d4db8a (the blocks this bench takes as committed) with the saff variant in
its circuits/ (run folders build/dev/detector2/mc/, not committed). mean and sd are of the signed
thresholds; signoff's own sigma is of the magnitudes. The variants' device order differs from
circuits/ where devices were added, so their samples are other draws of the same seeds.

**Row as committed (saff of commit a0a5622), 30 samples at ss:** mean -0.92 ps, sd 2.60 ps
(signoff: 0.121 to 7.897 ps, sigma 1.86), samples 22 (-7.13 ps) and 28 (-7.90 ps) above 5 ps.

**Which devices.** `python3 benches/detector.py --corner C --vt-shift DEVICE=MV` (development
mode, no mismatch) puts a dc source in series with one device's gate; the threshold's shift per mV
is that device's sensitivity to its threshold voltage, and times the kit's Pelgrom sigma
(sw_mm_vth0 / sqrt(W L mult): pfet_01v8 5.856, nfet_01v8 3.356, nfet_01v8_lvt 5.456 mV um, the
only mismatch term of these models) it is the device's part of the flip-flop's own sigma. For
saff of a0a5622 (10 mV at tt, 20 mV at ss; 0.25 ps resolution):

| Device | Size | tt ps/mV | ss ps/mV | sigma Vt (mV) | ss part (ps) |
|---|---|---|---|---|---|
| MPCA1, MPCB1 (pfet on the falling half, drain on ca / cb) | 6 / 0.15 | -0.125, +0.101 | -0.163, +0.177 | 6.17 | 1.00, 1.10 |
| MPCA2, MPCB2 (pfet on the rising half, into the mirror) | 6 / 0.15 | +0.075, -0.075 | +0.088, -0.088 | 6.17 | 0.55, 0.54 |
| MNIP, MNIN (sense inputs, lvt) | 2 / 0.15 | +0.050, -0.075 | +0.076, -0.075 | 9.96 | 0.75, 0.75 |
| MNCA3/4, MNCB3/4 (mirrors) | 12 / 0.3 | 0.22 to 0.25 | 0.26 to 0.30 | 1.77 | 0.46 to 0.53 |
| MNXS, MNXR (latch nfets) | 6 / 0.15 | +0.025, -0.050 | +0.063, -0.051 | 3.54 | 0.22, 0.18 |
| every other device | | 0.000 | within 0.001 | | |

Root sum of squares: 1.71 ps (tt), 2.23 ps (ss). The rest of the row's spread follows the two
pairs: swapping them between the comparators (bbpd's first flip-flop on RP/RN as D/DB and DP/DN as
DR/DRB, the decision read from QB) keeps the pairs' part of each sample and turns the sign of the
flip-flop's own part. At ss: own part sd 2.47 ps, pairs' part mean -1.17, sd 0.55 ps
(docs/failures/52).

**Attempts** (sensitivity screens at ss, then 30 samples):

| # | saff variant | ss screen: own sigma, nominal | 30 samples | Other checks |
|---|---|---|---|---|
| 1 | sense inputs nfet_01v8 4 / 0.3 | 2.12 ps, -1.12 ps | not run | |
| 2 | pfets 12 / 0.3, mirrors 12 / 0.3, sense as 1 | 1.53, -2.33 | not run | |
| 3 | pfets 12 / 0.3, mirrors 6 / 0.6 (lower gm/ID halves the mirrors' part) | 1.33, -2.33 | not run | static current 1.23 mA (tt, first flip-flop, pairs at rest) |
| 4 | pfets 16 / 0.3, mirrors 8 / 0.6, sense as 1 | 1.18, -2.32 | ss: mean -2.30, sd 1.72, worst 6.84 (sample 22), 2 above 5 ps | own part sd 1.19, pairs' part mean -2.49 sd 1.16: the larger, slower comparator weighs the falling half more (-0.249 / +0.087 ps/mV) |
| 5 | 4 with a tail pfet 56 / 0.5 per comparator, one shared bias (diode 1 / 0.5, nfet sink 0.42 / 2), pfets 20 / 0.15, mirrors 6 / 0.6 | 1.38, -0.25 (-0.149 / +0.124 ps/mV) | tt: mean -0.58 sd 0.83 worst 2.12; ss: -0.42, 1.27, 3.48; ff: -0.64, 0.59, 1.75 ps; none above 5 (signoff sigma 0.553 / 0.862 / 0.456) | VDDR 1.0 V off by up to 4.5 ps (33 ps at ss -40 C band 0, as committed: -32 ps); static-pair kickback 3.4 mV pp against 0.18; tail in triode at -40 C |
| 6 | 5 with a tail 24 / 0.15 and its own bias for each comparator (diode 1 / 0.15, sink 0.42 / 2) | -0.11 (-0.113 / +0.176 ps/mV) | ss, first 11 samples (run stopped): +0.12, +10.12, +1.37, -12.89, -7.35, -13.37, -3.65, -16.13, -22.39, -16.37, +15.14 ps: each tail's current now follows its own small bias devices (a W=1 L=0.15 diode: 15 mV sigma), unlike the shared bias of 5, where their mismatch is common to both tails | kickback 0.20 / 0.61 mV (as committed 0.18 / 0.58); static current 0.75 mA (tt, at rest; as committed 1.69); tt -40 C band 7 1.0 V -8.98 ps, tt 125 C band 0 1.0 V -5.07, ff 125 C band 0 1.0 V -5.79 |

Other screens at ss (nominal, falling / rising half's pfet in ps/mV): pfets 8 / 0.3 own sigma
1.96; pfets 6 / 0.6 no threshold in the window (too slow); pfets 12 / 0.4 1.42; mirrors 6 / 0.8
1.39; sense nfet 2 / 0.3 1.45; mirror 12 / 0.3 or 4 / 0.3 with pfets 16 / 0.3: -2.07 and -1.82;
pfets 8 / 0.15: -1.86; lvt sense 4 / 0.3: -2.32; pfets 16 / 0.15 with a 4 / 0.6 mirror: -4.32
(+0.012 ps/mV on the rising half); the a0a5622 flip-flop with mirrors 6 / 0.6 and lvt sense
4 / 0.3: -2.12 ps, tt 125 C band 0 1.0 V -8.21 ps; tails 12, 24, 40 and 80 / 0.5: failure
note 54; variant 5 with sense inputs 8 / 0.3: own sigma 1.34 ps.

Variant 5 over bands and VDDR (no mismatch, `--ref-high-ns 4`, docs/failures/53), threshold in ps:

| Corner | b7 1.2 | b0 1.0 | b0 1.2 | b0 1.35 | b7 1.0 | b7 1.35 | b15 1.0 | b15 1.2 | b15 1.35 |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | -1.94 | -2.69 | -0.40 | -0.51 | -6.46 | -1.08 | no figure | -0.94 | -0.39 |
| tt 125 C | -1.38 | -5.55 | -3.09 | -1.21 | -2.50 | -0.89 | +0.44 | -0.02 | -0.34 |
| ss -40 C | -3.17 | -33.32 | -1.10 | -0.82 | no figure | -1.36 | no figure | -0.48 | +0.56 |
| ss 125 C | -0.25 | -3.26 | -1.22 | +0.35 | -0.77 | -0.45 | +0.70 | -0.16 | -0.65 |
| ff -40 C | -0.53 | -0.35 | -0.17 | -0.38 | -0.60 | -0.58 | +0.73 | -0.41 | -0.40 |
| ff 125 C | -1.64 | -6.04 | -3.32 | -1.90 | -3.60 | -1.15 | -0.46 | -0.28 | -0.30 |

("no figure": the bench's bisection found no early decision in its window.) The flip-flop as
committed at the VDDR 1.0 V points, same bench: tt -40 C b7 1.2 +0.81, b0 1.0 -0.59, b7 1.0
-1.00; tt 125 C -0.88, +0.27, -1.06, b15 1.0 +0.13; ss -40 C +2.30, -31.97; ss 125 C -1.11, +1.71,
-0.80, +1.45; ff -40 C +0.24, -0.12, +1.49, +4.25; ff 125 C -0.65, -0.73, -1.16, -0.49 ps; and at
b0 1.2, b0 1.35, b7 1.35, b15 1.2, b15 1.35: tt -40 C -0.21, -0.18, +0.79, +3.48, +3.15; tt 125 C
-0.26, -0.75, -0.88, -0.23, -0.27; ss -40 C -0.16, -0.22, +2.63, +7.36, +6.90; ss 125 C -0.46,
-1.82, -1.30, +0.71, +0.27; ff -40 C -0.10, -0.17, +0.15, +1.85, +1.32; ff 125 C -0.30, -0.45,
-0.65, -0.27, -0.28 ps. Counting the points with a figure that lie more than 2 ps from their
corner's band-7, 1.2 V value: 10 of 49 for the committed flip-flop (band 15 at -40 C, VDDR 1.0 V
at ss 125 C and ff -40 C, and ss -40 C, whose band-7, 1.2 V value +2.30 ps stands apart), 9 of 51
for variant 5 (VDDR 1.0 V at bands 0 and 7, and ss -40 C, whose value -3.17 ps stands apart):
neither holds +-2 ps everywhere; the committed one misses at band 15 when cold (up to +7.36 ps),
variant 5 at VDDR 1.0 V (up to -6.46 ps).

The kit's pfet_01v8 has a threshold of 0.666 V at L=0.15 but 0.913 V at L=0.3 and 0.956 V at
L=0.5 (gmid_pfet_01v8.csv, tt 27 C, |VGS| 1.2 V; ss 125 C: 0.531, 0.767, 0.806 V): a comparator
pfet at L=0.3 has little overdrive at the crossing (VSG about 1.3 V) and is slow, which is why
attempt 4 weighs the halves so unequally, and a long tail pfet needs about 1.5 V of VSG, which
starves it at -40 C.

Planted fault on the committed saff (tests/faults/detector_comparator_mirror_narrow.patch applied
to a copy of the tree, `patch -p1`; development mode, tt, no mismatch): threshold +21.61 ps
against +0.10 ps clean, as recorded before.

Variant 5 with a cap_mim_m3_1 of 22 x 22 um from its bias node to VDD: static-pair kickback
0.87 / 1.01 mV at tt (10 x 10 um: 2.15 / 2.12 mV; without: 3.41 / 3.25; committed 0.18 / 0.58):
the shared bias node is most of the path, not all of it. Not run further.

Why variants 5 and 6 are not in circuits/: they meet the row at its point (band 7, 1.2 V) but
move the threshold at VDDR 1.0 V by 4 to 7 ps from its band-7, 1.2 V value, where the committed
flip-flop moves by 1.2 to 2.8 ps (4.0 ps at ff -40 C band 15; it misses at band 15 when cold
instead) (docs/failures/55), variant 5 also kicks the static pair twenty times harder and starves its
tail at -40 C (docs/failures/54), and both load DP/DN and RP/RN with a W=20 gate instead of W=6
(variant 5: the reference pair's crossing 12.6 ps later at tt, 934.0 against 921.4 ps after the
REF source's edge; 14.8 ps at ss, 11.7 ps at ff). Status of
the row before commit 0b73ef7 (next section): unmet with the flip-flop of a0a5622 (2 of 30 samples above 5 ps at ss, 7.90 ps worst);
best figure of the attempts, variant 5: 3.48 ps worst, sd 1.27 ps at ss.

Time per run (`signoff sim ... --samples 30 -j 2`, two at a time on the shared machine): 11.2 s a
sample at ss for variant 5 (12.6 s for the committed flip-flop), 13.1 s on average over its 90
samples, 22.2 s the longest.

## The tail-fed variant in circuits/ since 0b73ef7 (attempt 5 with a bias capacitor)

saff as attempt 5 (comparator pfets W=20 L=0.15, a tail pfet W=56 L=0.5 per comparator from one
shared bias, mirrors 6 / 0.6, sense inputs nfet_01v8 4 / 0.3) with a cap_mim_m3_1 of 22 x 22 um
(about 0.99 pF) from the bias node pb to VDD, placed after the transistors in the file so that the
transistors' mismatch draws are attempt 5's. All on the schematic with estimated wire loads. Run
folder build/dev/detector3 (not committed); the copies of the tree are of commit a7c6927 with the
variant in their circuits/.

| Date | Tree | Command | What changed | Figure |
|---|---|---|---|---|
| 2026-12-19 | a7c6927 + variant | operating point, both pairs at 0.45 / 0.6 V, CK low (every corner, -40 and 125 C) | attempt 5 as recorded | tail VSD against vdsat: tt -40 C 0.211 / 0.128 V against 0.354; ss -40 C 0.137 / 0.062 against 0.304; ff -40 C 0.291 / 0.205 against 0.403; 125 C 0.362 to 0.474 V against 0.355 to 0.448 V at 0.45 V (0.254 to 0.408 V at 0.6 V): in triode when cold |
| 2026-12-19 | a7c6927 + variant | the same, crossing 0.45 / 0.52 V | tails and bias diode m=8 (same 56 : 1 ratio), the MIM capacitor | tt -40 C 0.179 / 0.128 against 0.136 V; ss -40 C 0.106 / 0.068 against 0.116 V; ff -40 C 0.254 / 0.202 against 0.157 V: saturated at tt and ff -40 C at 0.45 V, not at ss -40 C |
| 2026-12-19 | a7c6927 + variant | `signoff sim signoff/mdll.toml detector --corner C --samples 30 -j 2` (mc/v8_C) | m=8 tails, the MIM capacitor | tt mean -0.44 sd 1.12 worst 3.90 ps, none above 5; ss mean -0.61 sd 1.78 worst 5.85 ps (sample 11), one above 5; ff stopped after 4 samples (worst 0.91): not taken (docs/failures/69) |
| 2026-12-19 | a7c6927 + variant | the same (mc/v5c_C) | m=1 tails, the MIM capacitor | tt 0.037 to 2.165 ps (mean -0.60, sd 0.83, signoff sigma 0.565); ss 0.102 to 3.334 ps (mean -0.36, sd 1.21, sigma 0.817); ff 0.039 to 1.794 ps (mean -0.70, sd 0.58, sigma 0.449): all 90 within 5 ps |

The row detector_offset is met by this saff in these 90 samples (the sign-off run's own 30-sample
runs were not run here). Time per sample (the bisection's own count, two at a time on the shared
machine with the other designs' runs): tt 10.8 to 20.0 s (mean 14.5), ss 9.9 to 15.9 s (mean
11.9), ff 12.9 to 21.1 s (mean 17.4); 30 samples at one corner took 4 to 5 minutes on two cores.

The tail at -40 C: it works in triode at every corner when cold (table above). The comparator
pfets need about 1.1 V of VSG at -40 C; with the crossing at 0.45 to 0.55 V and VDD 1.71 V at ss
that leaves 0.06 to 0.14 V across the tail, under the vdsat of any tail that carries its 0.4 to
0.6 mA at a usable width. The m=8 tail came closest and moved the ss samples past 5 ps, so the
committed tail is m=1 and its triode region when cold is written in the circuit's header.

Threshold without mismatch over bands and VDDR (`python3 benches/detector.py --corner C --temp T
--band B --vddr V --ref-high-ns 4` with this saff in a copy of circuits/, two at a time; run
folder build/dev/detector3/runs), ps:

| Corner | b7 1.2 | b0 1.0 | b0 1.2 | b0 1.35 | b7 1.0 | b7 1.35 | b15 1.0 | b15 1.2 | b15 1.35 | max from b7 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | -1.80 | -2.77 | -0.39 | -0.48 | -6.52 | -1.05 | no figure | -0.86 | -0.18 | 4.72 |
| tt +125 C | -1.35 | -5.75 | -3.10 | -0.97 | -2.52 | -0.86 | +0.42 | +0.01 | -0.28 | 4.40 |
| ss -40 C | -2.88 | -33.46 | -1.13 | -0.97 | no figure | -0.99 | no figure | +0.22 | +1.33 | 30.58 |
| ss +125 C | -0.39 | -3.13 | -1.22 | +0.37 | -0.51 | -0.58 | +0.72 | -0.30 | -0.52 | 2.74 |
| ff -40 C | -0.56 | -0.52 | -0.17 | -0.21 | -0.82 | -0.65 | +0.43 | -0.47 | -0.24 | 0.99 |
| ff +125 C | -1.63 | -6.02 | -3.32 | -1.90 | -3.61 | -1.14 | -0.48 | -0.27 | -0.28 | 4.39 |

("no figure": the bench's bisection found no early decision in its window; "max from b7 1.2":
the largest distance of a point with a figure from the corner's band-7, 1.2 V value.) Within
0.30 ps of attempt 5 without the capacitor (table above) at every point but those of ss -40 C
(up to 0.77 ps there, band 15 1.35 V: +1.33 against +0.56 ps). At VDDR 1.2 and 1.35 V every point lies within 2.0 ps of its band-7, 1.2 V
value except ss -40 C band 15 (3.10 and 4.21 ps); at VDDR 1.0 V the threshold moves by up to 4.72
ps (tt -40 C band 7), and at ss -40 C band 0 1.0 V it is -33.46 ps, as the flip-flop of a0a5622
(-31.97 ps): that point is set by the pairs. Unchanged from attempt 5: the VDDR 1.0 V points
remain the variant's weak side (docs/failures/55); the committed flip-flop before it missed at
band 15 when cold instead (up to +7.36 ps).

Kickback and input load (build/dev/detector3/kick.py: bench detector's deck with the replica's
edge moved past the run, DP/DN static while REFCK rises and both flip-flops decide; peak-to-peak
of DP and DN - VDDR): tt 0.87 / 1.01 mV, ss 125 C 0.40 / 0.66 mV, ff -40 C 0.96 / 1.36 mV;
attempt 5 without the capacitor at tt 3.41 / 3.25 mV; the flip-flop of a0a5622 0.18 / 0.58 mV.
The reference pair's crossing 934.04 ps after the REF source's edge at tt (ss 1102.68, ff
814.61 ps), against 921.4 ps with the W=6 gates of a0a5622: the W=20 gates delay both pairs alike.

Static current (operating points, same script): first flip-flop in the four rest states of its
pairs (VDDR 1.2 V halves) 1.211, 0.624, 0.629, 0.048 mA at tt (mean 0.63; ss mean 0.43, ff 0.92),
resampler 0.61 mA (ss 0.41, ff 0.89): about 1.24 mA, 2.2 mW for bbpd at tt, against 1.69 + 0.84
mA (4.6 mW) for the flip-flop of a0a5622.

Planted fault (tests/faults/detector_comparator_mirror_narrow.patch, MNCA4 6 to 4 um, applied
with `patch -p1` to a copy of the tree of commit 0b73ef7; development mode, tt 27 C, no
mismatch): threshold +17.54 ps against -0.46 ps clean (8.8 and 11.1 s a run).

Not run: the closed loop and bench model with this saff (the model bench reads the comparators'
input devices xmpca1/2, xmpcb1/2 at their crossing; their currents now come from the tails); the
30-sample runs at -40 C and 125 C other than the sign-off pairings.

## With the select window timed from the mux outputs (d1bdcc5)

The detector bench's cut of xro (detbench.refpath_cut) carries sel as a load of the mux outputs;
d1bdcc5 gave sel a second level shifter on those outputs in place of the mux's dummy tap gates
(docs/failures/87).

| Date | Tree | Command | Figure |
|---|---|---|---|
| 2026-12-20 | d1bdcc5 (branch sel2) | `signoff sim` of a development copy of signoff/mdll.toml (the loop bound raised, nothing else), `detector -j 2`, 3 corners x 30 mismatch samples (run folder build/dev/runs/s3/sel2/det), 8 to 13 simulations on the 8 cores | tt 0.05 to 2.154 ps (signoff sigma 0.57), ss 0.087 to 3.35 ps (sigma 0.779, worst sample 25), ff 0.003 to 1.787 ps (sigma 0.477): the row detector_offset met, at most 5 ps; the same seeds on the sel of before read 2.165 / 3.334 / 1.794 ps (a7c6927 + variant, above, and the CI command's run of d510f8d) |

## VDDR from the tuning path (bench detector's point: band 7, DAC level 7), 2026-12-20

Before this, bench detector held VDDR at 1.2 V from a bench source through 1 ohm at every corner.
That level lies above the tuning path's range at tt: VDDR at DAC levels 0 to 14 is 1.088 to 1.191 V
at tt with the ring's 640 MHz load (bench reg's levels_dc on commit 36139a4, `signoff sim
signoff/mdll.toml reg --corner tt`). The bench now takes band 7 and DAC level 7 (the middle of the
loop's levels 2 to 12). It runs one operating point of the tuning path at that level (bias, idac,
lpf, ldo and fdac at the fine path's zero, as in mdll; tandemrail/detbench.py tuning_vddr, about
2 s) and holds that VDDR by the bench source in the bisection's deck. Each mismatch sample draws
the tuning path's mismatch as well, so VDDR differs from sample to sample (printed).

**The regulator in the deck: an A/B at tt** (development runs, `python3 benches/detector.py
--corner tt --level 7 --regulated --seed S` against `--vddr V --seed S`, where V is the regulated
run's VDDR; commit 36139a4, in which the regulated deck's tuning-path instances came before the
detector's; run folder build/dev/runs/h_neigh/ab_det, one simulation beside the bench runs):

| seed | VDDR (regulated) | threshold, tuning path in the deck | threshold, bench source at that VDDR | CPU of the bisection |
|---|---|---|---|---|
| 0 (no mismatch) | 1.1544 V | -0.48 ps | -0.59 ps | 130.3 s against 36.2 s |
| 3 | 1.1593 V | -0.68 ps | -1.59 ps | 116.1 s against 39.4 s |

Without mismatch the regulator moves the threshold by 0.11 ps, under the bisection's 0.25 ps
bracket: the offset is the flip-flop pair's, and a regulated VDDR shifts it by its DC level. The
seed-3 pair differs by 0.91 ps, but in that commit the two decks did not give the same mismatch
to the same devices. The kit draws mismatch in instance order, and the regulated deck put some
hundred tuning-path devices ahead of the detector's. Commit 8183b4d puts them last; the seed-3
pair was not re-run after that. The bench-source deck at seed 3 gave the sign-off run's sample 3
to the digit (1.1593 V, -1.59 ps, table below). The regulated deck costs 3.2 to 3.6 times the
CPU, which would put the 90-sample run at about three CPU-hours. So the regulator stays out of
the bisection's deck, and its DC level is in it.

**Sign-off run on the tuning path's VDDR** (commit bd76879; `signoff sim signoff/mdll.toml detector
-j 1` for tt and ss and `... --corner ff -j 1` beside it (two simulations at a time on the shared
machine); run folders build/dev/runs/h_neigh/after_det and after_det_ff; schematic with estimated wire
loads):

| corner | samples | offset_ps (magnitude) | signed threshold | VDDR (tuning path, level 7) | bisection's own time a sample | above 5 ps |
|---|---|---|---|---|---|---|
| tt 27 C | 30 | 0.053 to 2.098 ps (sample 10) | mean -0.07, sd 1.04 ps | 1.1422 to 1.1653 V | 31.4 to 51.6 s (mean 45.4) | none |
| ss 125 C | 30 (29 + 1) | 0.176 to 3.416 ps (sample 25) | mean +0.30, sd 1.48 ps | 1.1129 to 1.1365 V | 29.3 to 46.5 s (mean 37.7) | none |
| ff -40 C | 30 | 0.002 to 1.954 ps (sample 10) | mean -0.36, sd 0.77 ps | 1.1461 to 1.1682 V | 37.1 to 65.9 s (mean 50.7) | none |

The ff run took 25:40 of wall time and 1507 s of user CPU for its 30 samples (`/usr/bin/time`),
about 50 s a sample with signoff's own work; one sample stays far inside the bench's 20-minute
bound. In the ss run sample 30 stopped; its seed run alone read 2.368 ps (the 30th entry of that row). The row detector_offset (at most 5 ps in every sample) is met at every corner.

Before this change (VDDR 1.2 V from the bench source, the same flip-flop; the record above, a7c6927
with the saff of 0b73ef7, mc/v5c_C): tt 0.037 to 2.165 ps, ss 0.102 to 3.334 ps, ff 0.039 to
1.794 ps, all 90 within 5 ps. That run was not repeated on commit dfaf04c.

## The tuning path's VDDR on main (commit f15fa39), 2026-12-21

The change above applied on main as commit f15fa39. Command: `signoff sim signoff/mdll.toml
detector --corner C -j 1 --out build/dev/runs/h_neigh2/det_C` for C = ss, tt, ff, 30 mismatch samples
each, on a copy of f15fa39's files (build/dev/runs/h_neigh2/tree_a), two other simulations of this
campaign and two to four of other work beside it on the 8-core machine; schematic with estimated
wire loads. CPU is user + system of the whole command (`/usr/bin/time -v`); a sample's wall time
is from the run's own records (the samples run one after another).

| corner | samples | offset_ps (magnitude) | signed threshold | VDDR (tuning path, level 7) | bisection's own time a sample | wall a sample | above 5 ps | wall, CPU of the 30 |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 30 | 0.053 to 2.098 ps (sample 10), signoff's sigma 0.61 | mean -0.07, sd 1.04 ps | 1.1422 to 1.1653 V | 23.6 to 45.3 s (mean 32.4) | 24 to 46 s | none | 16:30, 16.5 CPU-minutes |
| ss 125 C | 30 | 0.176 to 3.416 ps (sample 25), sigma 0.78 | mean +0.30, sd 1.48 ps | 1.1129 to 1.1365 V | 20.9 to 35.1 s (mean 27.0) | 21 to 36 s | none | 13:48, 13.8 CPU-minutes |
| ff -40 C | 30 | 0.002 to 1.954 ps (sample 10), sigma 0.517 | mean -0.36, sd 0.77 ps | 1.1461 to 1.1682 V | 30.1 to 59.4 s (mean 41.6) | 31 to 60 s | none | 21:07, 21.1 CPU-minutes |

The row detector_offset (at most 5 ps in every sample) is met at every corner. The figures equal
the development run of bd76879 above to the digit, ss's sample 30 included (2.368 ps in its own
run there). Before the change (VDDR 1.2 V from a bench source; the CI command's run of 6dbb6ff,
README): worst 2.154 ps at tt, 3.350 at ss, 1.787 at ff, all 90 within 5 ps. The tuning path's
VDDR at level 7 lies 32 to 87 mV under 1.2 V; the worst of 30 moves by -0.06 ps at tt, +0.07 at ss
and +0.17 at ff.

**The regulator's A/B with mismatch, after 8183b4d** (the regulated deck's tuning-path instances
after the detector's, so the detector's devices draw the same mismatch in both decks): `python3
benches/detector.py --corner tt --level 7 --regulated --seed 3 --run build/dev/runs/h_neigh2/ab_det`,
then `... --corner tt --vddr 1.1577 --seed 3` at the VDDR that the regulated deck printed (copy of
f15fa39, development runs with signoff's simulator settings, one simulation beside bench
detector's ff run):

| seed | VDDR | threshold, tuning path in the deck | threshold, bench source at that VDDR | CPU of the command |
|---|---|---|---|---|
| 3 | 1.1577 V (regulated deck) | -1.54 ps (bisection 71.5 s) | -1.58 ps (bisection 32.0 s) | 72.0 s against 32.9 s |

The pair differs by 0.04 ps, under the bisection's 0.25 ps bracket (0.91 ps before 8183b4d, when
the two decks gave the detector's devices different mismatch). The sign-off run's sample 3, on
the tuning path's own operating point (1.1593 V; its separate deck draws the tuning path's devices
in another order), read -1.59 ps. With the 0.11 ps of seed 0 above, the regulator in the deck
moves the threshold by less than the bracket, at 2.2 to 3.6 times the CPU: the bench keeps it out
of the bisection's deck.

On 6efcab8 (`signoff sim signoff/mdll.toml reg detector model --corner ff -j 3 --out
build/dev/runs/h_neigh2/confirm_ff`, samples three at a time) ff gave 0.002 to 1.954 ps again, 47 to
64 s of wall time a sample. The longest sample of this bench on record is 71 s (the bd76879 run at ff, bisection 65.9 s,
with signoff's work); its bound in signoff/mdll.toml, 2.5 minutes, is about twice that.

The planted fault detector_comparator_mirror_narrow (tests/faults/, listed in signoff/mdll.toml)
on the tuning path's VDDR: `signoff sim signoff/mdll.toml detector --corner ss --samples 2 -j 1
--out build/dev/runs/h_neigh2/fault_det_ss` on a copy of f15fa39 with the patch applied: 29.43 ps
(sample 1, VDDR 1.1183 V) and 26.152 ps (sample 2), the row missed as it must be (29.635 ps at ss
in the CI command's run of 6dbb6ff, VDDR 1.2 V); 42 and 44 s of wall time a sample.

## The search: a centring run and 4 to 9 steps (commit d3a92e7), 2026-12-21

Bench detector as tandemrail/detbench.py's header describes it: a centring run (tsk = 0, to REF's
fall) gives the centre and REFCK's rise; one full transient a step at u = 0, then u = 1, 2, 4,
8 ps on the side that EARLY points to until a decision flips, then halvings to a 0.25 ps bracket,
every u on a 0.25 ps grid about the centre; no flip up to 8 ps prints the outermost step's skew
as a lower bound (refused under 7 ps). Each step is read 0.25 ns after REFCK's rise plus REF's high
time (REFCKB's rise and REFCK's fall checked to come 50 ps or more before it), REF rises at the
run's start, time steps of at most 12.5 ps, every transient's operating point straight to gmin
stepping (`option noopiter`), the tuning path's in gmin steps of 3. Schematic with estimated wire
loads throughout; run folders under runs/h_det/ outside the repository.

**What a sample costs** (Newton iterations and time points of the search deck from its own
`rusage`; the bench before this one, commit 6a37c64, ran ten 3 ns transients at 10 ps, a centring
run and 9 bisection steps over +-64 ps; its counts are from its decks rerun with `rusage` appended,
two samples a corner):

| corner | 6a37c64: time points, iterations | d3a92e7, 30 samples: steps, time points, iterations (mean; range) |
|---|---|---|
| tt 27 C | 3320; 13537, 13603 | 4.77 (4 to 7); 1212; 5192 (4344 to 7360) |
| ss 125 C | 3320; 12784, 12893 | 4.97 (4 to 7); 1341; 5400 (4341 to 7637) |
| ff -40 C | 3320; 19472, 16991 | 4.43 (4 to 7); 1093; 7318 (5995 to 11808) |

A transient's operating point takes about 98 iterations at tt, 73 at ss and 665 at ff in gmin
stepping. The direct attempt before it, which `option noopiter` skips, failed after its 100
iterations in 159 of the CI command's 180 search decks (its 90 samples and the planted fault's
90); on the deck of 6a37c64's tt sample 1 the option gave the same waveforms to the last digit in
all ten transients. In the other 21 decks the direct attempt converged; the 9 healthy samples
among them moved by 0.02 ps at most in the 10 ps runs below. The tuning path's operating
point took 592 iterations in gmin steps of 10 and 338 in steps of 3, to the same VDDR to 10 digits
(tt, ss, ff samples 1 and 25); every sample's VDDR below equals the CI command's to the printed 0.1
mV.

**CPU, paired** (runs/h_det/bench/bench3.sh: the two ngspice runs of a sample, the tuning path
and the search deck, as `signoff sim` wrote them, with signoff's .spiceinit; the bench of 6a37c64
and this one in turn, one simulation at a time, three rounds, user + system time; other work on
the shared machine made one deck's CPU vary by up to 1.5 times between rounds):

| sample | steps | 6a37c64 (s) | d3a92e7 (s) | ratio, mean of the rounds |
|---|---|---|---|---|
| tt 1 | 5 | 33.7, 32.1, 27.7 | 16.6, 13.3, 16.8 | 0.50 |
| tt 2 | 7 | 33.6, 34.2, 36.0 | 16.6, 19.3, 19.3 | 0.53 |
| ss 1 | 4 | 35.5, 36.2, 32.9 | 15.8, 12.2, 15.0 | 0.41 |
| ss 25 | 7 | 31.8, 29.2, 37.0 | 21.5, 16.8, 20.7 | 0.60 |
| ff 1 | 4 | 46.5, 34.1, 52.6 | 22.4, 15.9, 21.1 | 0.45 |
| ff 10 | 7 | 39.6, 39.2, 42.9 | 25.4, 19.9, 29.7 | 0.62 |

A sample's CPU grows with its steps, on a fixed part that both benches share (parsing both decks,
the tuning path). Taken at each corner's mean iterations (the table above, linear between the
corner's two samples) a sample costs 15.2 s against 32.9 s at tt (0.46),
16.2 against 33.7 at ss (0.48) and 19.9 against 42.5 at ff (0.47): about 0.47 of the bench of
6a37c64 over the three corners. The planted fault's samples take 5 steps each.

**A/B against the CI command's run** (`signoff sim signoff/mdll.toml detector --corner C -j 1
--out runs/h_det/v5_C` for C = tt, ss, ff on a copy of d3a92e7's files, runs/h_det/tree_v5, two
corners at a time; the CI command's run of 9f5f376, its clean clone's build/signoff/mdll/spec/detector):

| corner | offset_ps (magnitude) | worst, CI command's run | signed mean, sd | shift from the CI command's run: largest, mean, samples over 0.125 ps | brackets | wall a sample |
|---|---|---|---|---|---|---|
| tt 27 C | 0.000 to 2.30 ps (sample 10) | 2.10 ps (sample 10) | -0.09, 1.03 ps | 0.20 ps (sample 17), -0.017, 7 | 0.25 to 0.27 ps | 11.9 to 22.4 s |
| ss 125 C | 0.020 to 3.39 ps (sample 25) | 3.42 ps (sample 25) | +0.28, 1.52 ps | 0.21 ps (sample 10), -0.017, 12 | 0.24 to 0.26 ps | 11.4 to 26.0 s |
| ff -40 C | 0.030 to 1.89 ps (sample 2) | 1.95 ps (sample 10) | -0.32, 0.77 ps | 0.23 ps (sample 22), +0.036, 10 | 0.23 to 0.26 ps | 15.3 to 29.8 s |

The row detector_offset (at most 5 ps in every sample) is met at every corner. Every one of the 90
thresholds lies within 0.25 ps of the CI command's: each reading is the midpoint of a 0.25 ps
bracket, the search's grid sits where this run's centre puts it (besides the 50 ps that REF
moved, the 12.5 ps step moved the centres by -0.4 to +0.6 ps against the 10 ps runs below), and
two brackets that hold the same threshold have midpoints up to one bracket apart. The mean shifts
(under 0.04 ps) show no bias. The same search at 10 ps steps (REF and the run 50 ps later than
here; runs/h_det/v3_C, a working tree of this branch before d3a92e7) read 89 of the 90
thresholds within 0.25 ps of the CI command's and ss sample 13 0.26 ps off it: there the step
next to the threshold left the first flip-flop undecided when the resampler took it (Q1 - QB1
-9 mV at REFCKB's rise), EARLY disagreed with Q1, the step counted as unresolved and the bracket
widened to 1.24 ps; at 12.5 ps that sample reads -1.00 ps in a 0.25 ps bracket (CI command's
run -0.82 ps). Between the two time steps the thresholds moved by -0.011, -0.029 and +0.030 ps
on average (tt, ss, ff).

The longest sample of the search on record took 34.5 s (ff sample 14, a run of the search with REF
50 ps later, runs/h_det/v4_ff, beside one other run of it); the bench's bound in
signoff/mdll.toml, 1.2 minutes, is about twice that.

**The planted fault** (tests/faults/detector_comparator_mirror_narrow.patch applied to a copy of
d3a92e7's files, runs/h_det/faultcopy_v5; `signoff sim signoff/mdll.toml detector --corner ff -j
1 --out runs/h_det/fault_v5_ff`): every one of the 30 samples found no flip within 8 ps of the
centre and printed its lower bound, 8.14 to 9.00 ps, and signoff reported the row missed (30
outside, at most 5 ps); 5 steps and 15 to 29 s a sample. The CI command's run read the fault's
thresholds at 12.33 to 15.31 ps at ff, 16.90 to 20.89 at tt and 26.15 to 32.16 at ss, all beyond
this search's window.

**Measured and left out.** Device bypass (`option bypass=1`): 15 to 18 % less CPU a transient,
but at ff the operating point's gmin stepping failed and true gmin stepping settled on a state
with every pair at mid-rail (REFCK at 0.87 V at t = 0), and 20 of ff's 30 samples then found no
threshold. ngspice's `stop` and `resume` (to change an option within a transient, or to share
the operating point): the resumed transient stopped with "Too many iterations without
convergence". A shared operating point: ngspice clears the solution before each transient's
operating point (CKTic), and snsave/snload reparse the deck. Gmin steps of 3 in the search
deck's operating point: 464 in place of 665 iterations at ff but 25 to 35 more at tt and ss, and
node voltages 0.1 mV off the default's. A 20 ps centring run: its centre 1.4 ps off the 10 ps
one's. Time steps of 15 ps: a fifth fewer iterations, thresholds within 0.16 ps of the 10 ps
runs' on four samples (the fifth, ss sample 13, is the 1.24 ps bracket above); left at the
12.5 ps that the project takes for timing. Other first offsets and
doublings (1, 2, 3, 4, 8 or 0.5, 1, 2, 4, 8 ps, counted on the CI command's thresholds): none
saves more than 0.16 steps a sample, and each costs the planted fault one more step.

## The detector biased from NBIAS (a development tree, 2026-12-21): tried, not kept

Not kept: circuits/ still holds the saff of before. The redesign met row detector_offset by 6 fs at ss (4.994 ps against 5 ps, the saff of before 3.388 ps), too little margin for a binding row; the commits named below are of that development tree and are not in this repository's history. docs/failures/101 says why the margin went.

saff as its header (circuits/saff.spice) now describes it: the comparator pfets unchanged (W=20
L=0.15, the same load on FBP/FBN and on the reference pair), their tails pfet 20/1 m=8 mirrored
20 : 1 from a diode 8/1 that MNBS, a copy of the bias block's unit mirror (nfet 4/2 m=2, gate
NBIAS), feeds; mirrors nfet 2/0.3; a MIM capacitor from each tail node to VDD (5 x 5 um in
343f26c, 7 x 7 um from 8e0e169). The resampler is rsaff (circuits/rsaff.spice): saff's sense
stage, latch and drivers with Q1/QB1 on its sense inputs (nfet 2/0.15), no comparator and no
bias. bbpd passes NBIAS to the first flip-flop; mdll and every deck that builds bbpd feed it from
the bias block. The search, its point (band 7, DAC level 7) and its figure are as in the section
above. Schematic with estimated wire loads throughout; run folders under build/det1, build/det2
and build/det3 (not committed). How the sizes were reached, and why the margin is small:
docs/failures/101.

**The row** (`signoff sim signoff/mdll.toml detector --corner C -j 2 --out build/detN/C` for each
corner in turn, on a git worktree of the commit named; beside other work on the 8-core machine,
load 8 to 14; CPU is user + system of the command, `/usr/bin/time`; offset_ps as signoff prints
it, least to worst and sigma of the magnitudes; the signed mean and sd from the bench's lines):

| tree | corner | offset_ps | signed mean, sd | wall, CPU of the 30 |
|---|---|---|---|---|
| 343f26c (5 x 5 um) | tt 27 C | 0.04 to 4.21 ps (sample 26), sigma 1.11: met | -0.39, 1.74 ps | 4:43, 387.7 s |
| 343f26c | ss 125 C | 0.205 to 4.49 ps (sample 26), sigma 1.21: met | -0.53, 2.10 ps | 3:39, 313.3 s |
| 343f26c | ff -40 C | 0.082 to 5.432 ps (sample 26), sigma 1.26: missed, 1 of 30 above 5 ps | -1.53, 1.63 ps | 5:11, 516.4 s |
| 8e0e169 (7 x 7 um) | tt 27 C | 0.034 to 4.206 ps (sample 26), sigma 1.16: met | +0.02, 1.82 ps | 2:52, 330.6 s |
| 8e0e169 | ss 125 C | 0.068 to 4.994 ps (sample 26), sigma 1.27: met | -0.95, 2.23 ps | 2:38, 307.1 s |
| 8e0e169 | ff -40 C | 0.024 to 4.905 ps (sample 26), sigma 1.13: met | -0.73, 1.71 ps | 3:15, 379.0 s |
| before: the CI command's run of 76aed7b | tt / ss / ff | worst 2.295 / 3.388 / 1.892 ps | -0.085, 1.028 / +0.279, 1.521 / -0.320, 0.766 ps | |

With 7 x 7 um the row detector_offset (at most 5 ps in every sample) is met at every corner, with
far less margin than before: 4.21, 4.99 and 4.91 ps against 2.30, 3.39 and 1.89 ps, and sample 26
the worst at every corner (with 5 x 5 um it missed at ff). The slower comparators
(docs/failures/101) answer each pair's shape about its crossing, so the pairs' own mismatch (the
replica's and the reference path's) weighs more. The ss run of 8e0e169 repeats, in 29 of 30 samples
to the printed 0.01 ps, a run of the same sizes before the tail nodes' wire loads were recounted
(3.5 to 3.8 fF; build/det1/mc_s2c7_ss, `signoff sim ... --corner ss -j 1` on a copy of the working
tree): sample 24 read -0.25 against +0.00 ps.

**Threshold without mismatch** (`python3 benches/detector.py --corner C [--temp T] --level 7
--circuits DIR`, development mode with signoff's simulator settings, VDDR of the tuning path at DAC
level 7, which rises when cold; DIR the circuits of a git worktree of 8e0e169, and for the former
saff the same command in a git worktree of e5f2a36, this branch's base; threshold skew in ps):

| corner, temperature | VDDR (tuning path, level 7) | 8e0e169 | e5f2a36 (former saff) |
|---|---|---|---|
| tt 27 C | 1.1544 V | -0.62 | -0.66 |
| ss 125 C | 1.1253 V | -1.71 | -0.45 |
| ff -40 C | 1.1579 V | -1.31 | -0.88 |
| tt -40 C | 1.2321 V | -2.02 | -1.68 |
| tt 125 C | 1.0540 V | -2.95 | -1.93 |
| ss -40 C | 1.3125 V | -3.48 | -1.39 |
| ff 125 C | 0.9937 V | -3.98 | -3.72 |

At the other temperature ends of ss and ff the threshold lies 1.8 and 2.7 ps farther out than at
their sign-off temperatures (the former saff: 0.9 and 2.8 ps); those ends have no mismatch row,
and with the row's spread (sd 1.7 to 2.2 ps) a 30-sample run there would likely pass 5 ps in
some samples: not run. The other bands and VDDR 1.0 to 1.35 V (the table of 'The tail-fed
variant' above) were not run with this saff.

**The tails' headroom** (operating points of saff alone, all four inputs at 0.50 V, the reference
pair's crossing at ss -40 C and the highest of either pair at any sign-off point, CK low, the
bias block in the deck, development header; tail VSD / vdsat in V, tail current):

| corner | tail VSD / vdsat | tail current | comparator pfet VSD / vdsat | MNBS current |
|---|---|---|---|---|
| ss 1.71 V -40 C | 0.168 / 0.133 (at 0.43 V, the ring pair's crossing there: 0.230 / 0.133) | 132 uA | 0.565 / 0.119 | 7.45 uA |
| ss 1.71 V 125 C | 0.410 / 0.219 | 211 uA | 0.232 / 0.208 | 11.15 uA |
| tt 1.8 V 27 C | 0.397 / 0.180 | 199 uA | 0.386 / 0.164 | 10.68 uA |
| tt 1.8 V -40 C | 0.295 / 0.142 | 161 uA | 0.525 / 0.127 | 8.83 uA |
| ff 1.89 V -40 C | 0.428 / 0.155 | 201 uA | 0.473 / 0.137 | 10.94 uA |
| ff 1.89 V 125 C | 0.620 / 0.256 | 315 uA | 0.155 / 0.259 (triode) | 16.55 uA |

Every tail is saturated at the crossing, ss 1.71 V at both temperature ends included; MNBS runs
at VDS 0.44 to 0.78 V against a vdsat of 0.10 to 0.21 V (the former MNBS, gate at VDD: 0.38 V
against 0.93 V at tt, in deep triode, 15.9 uA, 10.3 to 24.2 uA over the corners). At ff 125 C
the comparator pfets themselves leave saturation at the balanced point (the mirrors' VGS, 1.1 V
at 157 uA in 2/0.3, sets their drains); the crossing's timing there was not run with mismatch.
The former tails at the same inputs: tt 0.265 / 0.379 V, ss -40 C 0.108 / 0.304 V, triode at
every point (before this change, the same script).

**Static current of bbpd** (operating points, bbpd on its own VDD source, CK low and CKB high,
each pair at rest in its four states at the tuning path's VDDR, the bias block on another source;
mean of the four states): tt 0.235 mA (0.42 mW), ss 125 C 0.264 mA (0.45 mW), ff -40 C 0.345 mA
(0.65 mW); ss -40 C 0.146, tt -40 C 0.185, tt 125 C 0.387, ff 125 C 0.586 mA. Before: 1.24 mA at
tt (2.2 mW; first flip-flop 0.63, resampler 0.61 mA), 0.84 at ss, 1.81 mA at ff (the records
above). rsaff draws no static current; MNBS takes two unit copies (about 10.7 uA at tt) from the
bias block's NBIAS.

**The planted fault** (tests/faults/detector_comparator_mirror_narrow.patch, rewritten for the
new mirror: MNCA4 2 um to 1.34 um at L=0.3), applied with `git apply` to a git worktree of
0355285: `signoff sim signoff/mdll.toml detector --corner tt --samples 6 -j 2` read +5.60 to
+8.50 ps (samples 1 to 6, all six above 5 ps: the row missed, as it must be; 61.8 s of wall time,
119.2 s of CPU), and the development bench without mismatch +6.62 ps against -0.62 ps clean. The
same slip moved the former saff by 18 ps (6 to 4 um); here it moves the threshold by 7.2 ps, so
at tt a sample of the patched tree can fall under 5 ps, but signoff's fault needs only the row to
fail, which the six samples already do. The 30-sample fault run and the other corners were not
run.

**Not run**: the 30-sample row at the other temperature ends; the closed loop (bench loop) and
bench model with this detector (bench model reads the comparator pfets' gm and current at the
pairs' crossing from saff's operating point, tandemrail/blockmeas.py detector_pair, which now
has the bias block in its deck); bench ring on the drawn ring with the new loads (the comparator
pfets on FBP/FBN are unchanged; rsaff no longer loads Q1/QB1 with comparator gates, which is off
the ring); the loop deck's Newton statistics (the ring-side devices are the same: comparator A's
pfets, mirror and tail node, now with a MIM capacitor on ta; the resampler's two comparators,
which switched at the reference rate, are gone); kickback onto a static pair.
