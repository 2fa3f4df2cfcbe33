# The agreement at ff 50 MHz: the calibration's chord a level put the model's ring 7 % below the free-running ring at the lock level and 13 % below the run's own cycles (the model moved to the calibration's gain a volt and the DC table, x 1.078; the figure still misses: 25.00 %)

Runs (schematic; no new simulation): bench loop run 63 of docs/runs/loop.md (ff 50 MHz, commit
4852090's bench, `signoff sim signoff/mdll.toml loop --corner ff --at fref_mhz=50`), agree_pct
22.22 % against the row's 20 % (30.00 and 25.00 % at 0.9 and 1.1 x ring gain), and run 65 (tt
80 MHz, same tree), 0.00 %. Read again offline: their trace.json, closed_loop.raw (VDDR, the
edges), the calibration's decks (calib_band_15 and calib_slope_15 at ff, their raw files) and the
agreement's tuning-path decks (agree_dc, agree_ac, agree_fine_dc), with tandemrail.agree and
tandemrail.rawfile (development scripts over the module's functions; the figures of the fix
below from `python3 -m tandemrail.agree RUN_FOLDER`, run 20 of docs/runs/model.md). The
analysis below reads the ring's gain from the run's own closed-loop cycles ("the local gain");
that gain is a diagnosis, not the figure's source (Fix).

## Seen

After the step (+0.1 %, 20 ps at 50 MHz) both codes ramp by K = 49 a cycle. The run's first early
decision judged reference edge 13 after the step (its edge error -4.14 ps), the model's edge 19.
Up to edge 13 the two loops held the same codes, DAC levels and fine codes (the model's code
equals the run's at k = 0..13), so the model's edge errors over those cycles are an open-loop
prediction of the run's with the same inputs:

| edge after the step | 1 | 2 | 3 | 4 | 5 | 8 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|
| run (ps) | 14.4 | 27.0 | 28.3 | 23.3 | 16.8 | 15.5 | 14.3 | 9.7 | 11.5 | -4.1 |
| model, calibration's gain (ps) | 13.6 | 24.5 | 24.8 | 17.5 | 12.5 | 14.3 | 15.8 | 16.3 | 12.0 | 1.9 |
| model, the ring's local gain (ps) | 12.7 | 25.1 | 25.6 | 17.1 | 11.4 | 13.5 | 15.2 | 15.7 | 10.8 | -0.8 |

Over the 100 cycles before the step the run's edge error followed the model's with a slope of
1.20 (r 0.936, 3.15 ps rms apart): the run's loop answered the modulator's dither some 20 % more
than the model. Split by the run's own VDDR (its mean over each reference cycle, from
closed_loop.raw):

- The tuning path is not the cause. The run's VDDR a cycle against the model's (the fitted slow
  and fine paths, in volts through the decks' 5.353 mV a level): slope 1.027, r 0.972, 0.030 mV
  rms apart (some 2 ps of edge); after the step, at edge 13, +0.298 mV against the model's
  +0.307 mV. The 600-ohm stand-in of the fitted decks does not show: the ring-loaded VDDR of the
  calibration's decks is 1.15687 V at level 7 and 1.16694 V at level 9, the stand-in's DC table
  1.15659 and 1.16661 V. Split into paths, the slow path's part 1.17 and the fine path's 1.24 of
  the model's (one regression), no separate fine-path error.
- The ring's gain is. The run's edge error against its own VDDR: -66.8 ps a mV (1.336 +- 0.070
  GHz a volt over the 64 cycles before the step, r 0.925), against the model's 58.1 ps a mV. The
  model's Hz a level was the calibration's slope, 1.555 % a level, a chord over levels 7 and 9 of
  band 15 in free-running decks, while the loop locks at level 7.04 and realigns the ring every
  cycle. Three factors, from the same cycles:
  - VDDR a level at the lock level (the parabola through the tuning path's decks at levels 6, 7,
    8): 5.340 mV, against the chord's 5.037 mV (VDDR of the calibration's two decks; the DC table
    falls from 5.54 mV a level between 6 and 7 to 4.84 mV between 8 and 9): x 1.060;
  - the ring's free-running periods in the loop (the seven periods between the first ring edge
    after each reference edge and the judged edge): -54.4 ps a mV, 0.311 % a mV a period, against
    the chord's 0.309 % (1.555 % over 5.037 mV): x 1.007, the calibration's gain itself;
  - the realigned period (from the reference edge to the ring's first edge after it, through the
    multiplexer on VDDR): -10.9 ps a mV against a free period's -7.8: the cycle's edge error
    moves x 1.074 more than eight free periods.
  Together x 1.147: the model's ring was 13 % slow against the run's. At tt 80 MHz (run 65):
  VDDR a level x 1.059, the free periods 0.273 % a mV a period against the chord's 0.258 %
  (x 1.059), the realigned period +0.8 ps a mV against a free period's -4.3 (x 0.838): together
  0.939. A plain +10 % in the sensitivity did not find it because the figure is not monotonic in
  the gain (below).
- The detector is not the cause. Its decisions against the measured edge errors: 8 of 167 cycles
  at ff differ, all between -0.19 and +0.81 ps (the threshold near +0.6 ps of the measured edge;
  the early decisions 14, 25 and 26 after the step at +0.41, +0.57 and +0.81 ps); a constant
  offset enters the lock level that the comparison reads from the run's decisions (58 of 64
  agree), so the ideal detector carries it.
- What VDDR does not explain: 3.03 ps rms of the run's edge error (1.32 ps at tt 80 MHz; at ff
  2.50 ps of it in the seven free periods, 1.36 ps in the realigned one), white (lag-1
  correlation -0.16), not following the previous cycle's error (-0.04: the realignment
  erases it), the DAC level, its change, the fine code, its change, the previous cycle's VDDR or
  VDDR's weight over the cycle's halves (each |r| 0.21 or less, or the residual 3.00 ps or more).

## Why the figure is fragile at this point

At ff 50 MHz the step's mean edge error falls by about 1 ps a cycle (K = 49 counts a cycle,
0.003 level at 311 ps a level, with the fine path's lead), while the modulator's dither moves the
edge by +-10 ps from cycle to cycle. The code turns at the first cycle where dither and mean
cross zero, and then dithers on. A difference of 4 K out of the model's 18 K excursion is 22 %:
the row's 20 % allows a turn some 3 cycles off. With the gain right the crossing at edge 13 is
found, but the 3 ps of edge error that no model driven by VDDR reproduces decides the decisions
near zero after it. Measured on run 63 (the module's trajectory with its gain scaled):

- at 0.90 to 0.96 x the local gain 25.0 %, 0.97 to 1.01 x 12.5 %, 1.02 x 33.3 %, 1.03 to 1.09 x
  25.0 %, 1.10 x 12.5 %; the gain's standard error over 64 cycles is 5.2 %;
- the same slope by the model's VDDR as an instrument (guarding against the ring's current
  feeding back into VDDR) gives 1.383 GHz a volt, 1.190 x, where the figure reads 25.0 %;
- with 3.03 ps rms of Gaussian decision noise in the model (200 seeds), 41 % of the seeds read
  at or under 20 % at the local gain (median 25.0 %), 3 % at the calibration's slope.

The model's gain of the fix (the calibration's gain a volt and the DC table, below) is 0.939 x
the local gain, inside the first of those bands: 25.00 %. Even a model at the run's own ring
would read 12.5 to 33.3 % within the gain's standard error: a single run at this point is one
draw of that residual, and the next run (another select circuit) may read over 20 % with the
model right. The 50 MHz points, where the loop turns inside the 30 cycles, are
the ones where it matters; at 80 MHz the code rises for the whole window (run 65 reads 0.00 %
from 0.5 to 2.5 x its local gain).

## Fix (tandemrail/agree.py, loopbench.tuning_fit)

The model's ring runs at a gain from decks that are not the judged run's closed loop (the
specification's "the phase-domain model fed by this corner's block benches"): Hz a level = the
ring's free-running Hz a volt of VDDR from the calibration's open-loop settle decks
(`loopbench.calib_ring_gain`: calib_band_<b> and calib_slope_<b>'s settled frequencies, the
calibration's f_settle, against each deck's VDDR at the end of its record, the mean over its last
3 windows of 8 ring periods, `loopbench.settle_vddr`), times the tuning path's VDDR a level at
the lock level (`agree.volts_per_level_at`, the parabola through the DC table's three whole
levels about it). tuning_fit records the gain a volt in trace.json (tuning_fit's calib_ring);
a trace without it runs at the calibration's slope and says so. Of the three factors of Seen
this takes the first two (VDDR a level at the lock, and the free-running ring's gain a volt,
which the free periods in the loop matched to 1 % at ff 50 MHz, 6 % at tt 80 MHz) and leaves out the third: the
realigned period's own supply sensitivity (x 1.074 at ff 50 MHz and x 0.838 at tt 80 MHz in
runs 63 and 65's cycles), a property of the multiplexer and select path that no block bench
measures yet. The local gain (`agree.local_ring_gain` on `loopbench.cycle_vddr`'s VDDR a
reference cycle, the 64 cycles before the step) stays as a diagnostic: tuning_fit prints it and
trace.json's "agreement" keeps it as "diagnostic_closed_loop_gain", with its ratio to the
model's gain; it never enters the figure, since it is read from the run that the model is
judged against. The sensitivity stays at 0.9 and 1.1 x the model's gain.

Offline on the two runs (`python3 -m tandemrail.agree RUN_FOLDER`, their trace.json completed
from their folders' calibration.json, calibration decks, agree_dc decks and closed_loop.raw; the
completed copies in build/dev/runs/h_agree2/calib_r63_ff50 and calib_r65_tt80):

| run | model's gain | agree_pct | 0.9 x | 1.1 x | diagnostic: the run's own cycles |
|---|---|---|---|---|---|
| 63, ff 50 MHz | 6.703 MHz a level, 1.078 x the calibration's slope (1.2552 GHz a volt: 399.855 MHz at 1.15693 V, 412.387 MHz at 1.16691 V; 5.340 mV a level at the lock level 7.035) | **25.00** (a miss against 20 %) | 33.33 | 25.00 | 1.336 +- 0.070 GHz a volt, 1.065 x the model's |
| 65, tt 80 MHz | 12.513 MHz a level, 1.060 x (1.6498 GHz a volt: 658.835 MHz at 1.15293 V, 635.182 MHz at 1.13859 V; 7.585 mV a level at 5.344) | **0.00** | 0.00 | 0.00 | 1.462 +- 0.155 GHz a volt, 0.886 x the model's |

At ff 50 MHz this is the row's third recorded miss: run 63 of docs/runs/loop.md read 22.22 %
(the calibration's slope), run 96 25 % (the model of then); the model of this fix reads 25.00 %
on run 63's record. At the local gain (1.065 x the model's, 1.147 x the calibration's slope) the
module read 12.50 % (0.9 x: 25.00 %, 1.1 x: 12.50 %; commit 4ec9bc0); the 6.5 % between the
two gains is, within the local gain's 5.2 % standard error, the realigned period's supply
sensitivity (x 1.074), which the model leaves out, and which of the two figures a gain near
there gives is set by the 3 ps of edge error beyond VDDR (Why the figure is fragile).

## Left

- The realigned period's own supply sensitivity (x 1.074 a cycle's edge error against eight free
  periods at ff 50 MHz, x 0.838 at tt 80 MHz) is a property of the multiplexer and select path
  that no block bench measures yet; bench model's kv (a free-running ring) leaves it out as the
  calibration does. A block bench of the realigned period's delay against VDDR (the select
  path and multiplexer on a swept supply) would let the model take it from a block bench.
- The figure on a transistor run comes from the bench with this change (the next loop run at ff
  50 MHz); the offline figure above is this module's on run 63's records.
- The 3 ps of edge error beyond VDDR has no known source (candidates: VDDR's waveform within the
  ring's periods beyond its mean, the simulator's steps (41 ps median) at the edges, the
  realignment's load on the regulator). While it stays, the 50 MHz figures are draws: a figure
  over 20 % on a run whose model follows its ring, its VDDR and its logic would say that the
  row's 20 % sits below what a noiseless model resolves at that point, not that the model is
  wrong; with the realigned period left out the model does not yet follow its ring there.
