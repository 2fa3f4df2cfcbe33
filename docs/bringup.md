# Bring-up of the closed loop: behavioural blocks first, then transistors one group at a time

Every run below is the development deck benches/dev/loop_dev.py (not a sign-off bench) at tt,
fref 80 MHz (640 MHz out), with the models from tandemrail.spice.write_header. "Behavioural" blocks
are the stand-ins of benches/dev/behavioural.spice; the others are the transistor netlists of
circuits/ (schematic, with junction areas and estimated wire loads). Figures are those of the lock
decision over the last 32 reference cycles (tandemrail/measure.py): the mean |feedback edge -
reference edge| at the multiplexer inputs, the integral code's span in % of full scale, and the
early and late decisions. K is the integral step in accumulator counts.

| Step | Transistor blocks | K, cycles | Locked | Mean edge error | Code span | Early / late | Note |
|---|---|---|---|---|---|---|---|
| 1 | none | 48, 200 | no | 22.3 ps | 0.57 % | 0 / 32 | limit cycle from the post filter's delay: docs/failures/01 |
| 2 | none | 16, 240 | no | 15.6 ps | 0.05 % | 13 / 19 | delta-sigma residue through a coarse DAC step: docs/failures/02 |
| 3 | none (DAC step 12 mV) | 16, 240 | yes | 6.4 ps | 0.05 % | 19 / 13 | |
| 4 | dcell, mux, bank | 16, 240 | yes | 9.6 ps | 0.03 % | 15 / 17 | behavioural reference buffer's REFCK leads REFP by 16 ps |
| 5 | ring + bias, idac, lpf, ldo | 16, 240 | no | 17.9 ps | 0.19 % | 0 / 32 | preset from static DAC levels: docs/failures/05 |
| 6 | ring + div8, sel, outbuf | 16, 240 | yes | 6.9 ps | 0.07 % | 21 / 11 | |
| 7 | ring + refbuf, saff (bbpd) | 16, 240 | no | 3.2 ps | 0.19 % | 32 / 0 | code still slewing at the end; detector trim: docs/failures/04 |
| 8 | all twelve leaves | 24, 300 (stopped at 178) | no | | | all early | reference path faster than feedback: docs/failures/06 |
| 9 | all twelve leaves | 16, 200 | yes | 6.3 ps | 0.12 % | 12 / 20 | preset from a realigned dithered run; spur -29.4 dBc, power 3.58 mW |

Steps 1 to 3 are the behavioural loop; steps 4 to 7 add one group of blocks each to the transistor
ring; step 9 is the whole mdll on transistors with the digital filter in d_cosim, as the sign-off
bench runs it. Between steps the DAC step (idac), the detector's trim (refbuf) and the loop bench's
calibration changed as the notes in docs/failures/ say; steps 4 to 7 ran before the last refbuf
trim and the realigned calibration round.

## After the bring-up: the sign-off bench itself

Two runs of the sign-off bench (`signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80`,
all twelve leaves as transistors, schematic, K = 16, 128 closed-loop cycles) with the calibration
rebuilt for CI's time (band scan, two static points, realigned dithered rounds from an aligned
release: docs/failures/07 and 09):

| Run | idac dump | Locked | Mean edge error | Code span | Early / late | Note |
|---|---|---|---|---|---|---|
| 10 | VSS | no | 14.16 ps | 0.140 % | 23 / 9 | the DAC's mean current followed the modulator's activity: docs/failures/08 |
| 11 | VDDR (port VDMP) | yes | 2.92 ps | 0.037 % | 14 / 18 | spur -28.35 dBc, power 3.584 mW |

The sign-off bench then went to 104 closed-loop cycles (run 11 had settled by cycle 20); the
README's table comes from the CI command's run after that.

## The lock row's present definition (since 5137cec)

The lock rows now judge the last 32 reference cycles before a 0.1 % reference step: at least 12
early and 12 late decisions (each decision paired with the reference edge it judged, one logic
edge later, as the resampling flip-flop passes it on), a mean |edge error| under 10 ps, and that
mean within 3 ps of the 32 cycles before. Development runs of the whole loop on transistors
(schematic, tt, fref 80 MHz, K = 16, the blocks of 9255eda; docs/runs/loop.md, runs 3 to 13):

| Run | Steps a ring cycle | Locked | Early / late (last 32) | Mean edge error | The 32 before | Note |
|---|---|---|---|---|---|---|
| 3 | 35 | no | 25 / 7 | 3.79 ps | 6.03 ps | the code still slewing down (0.053 level) until cycle 90: docs/failures/12 |
| 4 | 50 | no | 26 / 6 | 5.17 ps | 6.16 ps | the same; the acquisition transient within 35 ps of run 3's, the steady spread 2.3 against 3.2 ps rms |
| 5 | 35 | no | 25 / 7 | 4.22 ps | 7.03 ps | rounds without the realignment's phase step; still 0.07 level to slew |
| 6 | 35 | no | 22 / 10 | 2.93 ps | 3.87 ps | sign-off bench (`signoff sim`); rounds corrected from their last 8 cycles; agree_pct 7.14 % |
| 13 | 35 | no | 23 / 9 | 3.52 ps | 4.66 ps | static deck at level 7 from the scan's end |

In all three the detector's decisions follow the sign of the edge error at the multiplexer inputs
with a threshold near 0 to +1 ps (a few single cycles disagree: -11.1 ps read late in run 3), and
the decision that the bench pairs with each edge is the EARLY level seen after that edge's
resampling in every cycle of run 3's waveforms (checked against v(early) three quarters of a
period after each edge).

On the blocks after 15a6689 (regulator) and 0486d40 (matched reference path) the bench did not
reach a lock decision worth the name: at tt the regulator's recovery from the ring's start
outlasted the calibration's decks (docs/failures/13 and 14; run 12 ended with the ring 1.5 % fast
and every decision early), and at ss the ring ran free against the reference, its edge sweeping
through whole ring periods every 17 or 18 cycles (run 11).
