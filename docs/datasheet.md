# tandemrail MDLL clock multiplier: datasheet

SKY130 (sky130A), 1.8 V rail (5 % either way), -40 to 125 C; 50-80 MHz reference, N = 8, 400-640 MHz
bit clock into 0.3 pF; reference-rate clock DIVOUT to the core. Architecture: docs/architecture.md.

Every figure names its source and the run that made it. "Schematic" means the transistor netlists
of circuits/ with junction areas and the estimated wire loads of docs/architecture.md; nothing here
comes from an extracted layout yet (the ring is not drawn yet), and nothing from the phase-domain
model yet (it is not built yet).

## Specification table

The table of every specification row, with its figure, source and status, is the README's
(Results), from the sign-off run named there.

## Closed loop on transistors (bench loop)

Run: `signoff run signoff/mdll.toml` on a clean clone of commit 4872597 (the CI command), bench loop,
tt (1.8 V, 27 C), fref 80 MHz, N = 8. Source: transistors, schematic; the digital filter
(rtl/acc, dsm2, therm) in ngspice's d_cosim on Icarus; integral step K = 16 counts of the 18-bit
accumulator (1/1024 of a DAC level); 104 reference cycles from the calibrated preset.

| Quantity | Value |
|---|---|
| Calibration: band, DAC preset | band 3; static points 658.37 MHz at level 7 and 620.50 MHz at level 3 gave level 5.060; realigned dithered rounds: edge error -42.5 ps at 5.060, then -4.1 ps at 4.823; preset 4.801 |
| Phase error at the first select pulse of the closed loop | -590 ps (feedback edge before the reference edge; removed by the first realigned edges) |
| Locked (the limits file's definition) | 1 |
| Mean ring-to-reference edge error, last 32 cycles | 4.85 ps (limit 10 ps) |
| Integral code span, last 32 cycles | 0.146 % of full scale |
| Early decisions, last 32 cycles | 27 of 32 |
| Reference spur at OUT, last 64 cycles | -28.54 dBc (the specification's -35 dBc is not met) |
| Power from the 1.8 V rail, last 64 cycles | 3.584 mW |

The start rings for about 15 cycles (the capture of the reference edge moves VDDR by up to about 6 mV),
and from cycle 20 the edge error stays within about +-12 ps (docs/plots/lock_transient_tt_80MHz.png); from
about cycle 60 to 95 the detector read early in every cycle with the edge error between 0 and
-12 ps, so the code was still stepping down slowly near the end of the run. The reference spur comes mostly
from the reference path being about 60-70 ps faster through the multiplexer than the ring's own
edge (docs/failures/06): the injected edge makes a phase step once every reference cycle.

The same sign-off run at tt, fref 50 MHz (400 MHz out, band 11) did not lock: the detector read
early in every cycle from cycle 11 while the ring's edge was 5 to 33 ps late at the multiplexer
inputs (mean 12.87 ps), spur -29.35 dBc, power 2.96 mW; at ff (1.89 V, -40 C), fref 50 MHz (band 1),
mean edge error 28.34 ps, spur -33.58 dBc, power 2.41 mW. That offset is the detector's aperture,
which follows the feedback edge's rate and VDDR (docs/failures/04). At ss no band reaches 400 MHz
(the slowest runs 442.5 MHz at level 7), 640 MHz falls in the gap between bands 8 and 7 (the DAC
tunes 0.4-0.5 % a level there against about 1.4 % at tt), and at ff no band reaches 640 MHz (the
fastest runs 478.1 MHz at level 11): VCTRL, a constant-gm current times a res_high_po resistor,
moves by about +-20 % with corner (the README's table, row lock).

Not simulated yet: the noise of any block (ngspice's devices are silent in transient; the random
jitter figures wait for the model and its .noise benches), mismatch, supply ripple, an extracted
layout.

## Tuning path (block-development bench benches/blocks/tune.py, schematic, tt)

Run: `python3 benches/blocks/tune.py --tests dc --load 0.7` on commit eed1ad0 (the idac's off cells
dumping into VDDR), tt, 0.7 mA ring stand-in at 1.15 V.

| Quantity | Value | Source |
|---|---|---|
| VCTRL against DAC level | 1.137 + 0.0057 L V (1.148 V at level 2, 1.206 V at level 12) | schematic, tt, 0.7 mA ring stand-in |
| VDDR - VCTRL | 6.0 to 6.9 mV over levels 0 to 14 at that load | same run |
| Current of bias, idac, lpf and ldo from VDD | 290 to 295 uA (levels 0 to 14) | same run |

## Ring (block-development bench benches/blocks/ring.py, schematic, ideal VDDR)

| Corner | Band 0 / 15 at VDDR 1.15 V | Current from VDDR at 1.15 V |
|---|---|---|
| tt 27 C | 768 / 315 MHz | 0.68 mA |
| ss 125 C | 731 / 286 MHz | |
| ff -40 C | 781 / 342 MHz | |

## Not yet in this datasheet

The regulator's own section (dropout, PSRR curve, load step, soft start: bench reg), the tuning
curves of every band at every corner (bench osc), the detector's offset over mismatch (bench
detector), the jitter, supply-jitter, bandwidth and lock-time figures (the phase-domain model), the
200-sample mismatch run and the finer ripple sweep: each is on the open list, signoff/pending.
