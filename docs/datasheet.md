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

Run: `signoff run signoff/mdll.toml` on a clean clone of commit 5e88eb0 (the CI command), bench loop,
tt (1.8 V, 27 C), fref 80 MHz, N = 8. Source: transistors, schematic; the digital filter
(rtl/acc, dsm2, therm) in ngspice's d_cosim on Icarus; integral step K = 16 counts of the 18-bit
accumulator (1/1024 of a DAC level); 200 reference cycles.

| Quantity | Value |
|---|---|
| Calibration: band, DAC preset | band 3; static scan gave level 6.153, the dithered free-running round 5.225 (648.45 MHz at 6.153), the realigned round 4.830 (edge error -69.4 ps at 5.225) |
| Locked (the limits file's definition) | 1 |
| Mean ring-to-reference edge error, last 32 cycles | 8.24 ps (limit 10 ps: thin margin) |
| Integral code span, last 32 cycles | 0.116 % of full scale |
| Early decisions, last 32 cycles | 26 of 32 |
| Reference spur at OUT, last 64 cycles | -28.84 dBc (the specification's -35 dBc is not met) |
| Power from the 1.8 V rail, last 64 cycles | 3.585 mW |

The integral code settles into a bang-bang limit cycle of about +-0.01 DAC level, with the edge
error inside +-20 ps after cycle 55 (docs/plots/lock_transient_tt_80MHz.png). The reference spur
comes mostly from the reference path being about 60-70 ps faster through the multiplexer than the
ring's own edge (docs/failures/06): the loop runs the ring slow to meet it, and the injected edge
makes a phase step once every reference cycle. The same run found no band that holds 640 MHz between DAC
levels 2 and 12 at the slow and fast corners, nor 400 MHz at the slow corner, because VCTRL (a
constant-gm current times a res_high_po resistor) moves by about +-20 % with corner and the DAC's
cells run out of headroom at the slow corner (the README's table, row lock).

The same sign-off run at tt, fref 50 MHz (400 MHz out, band 11) settled with a static +24.5 ps edge
error (locked = 0: over 10 ps), spur -28.51 dBc, power 2.97 mW; at ff (1.89 V, -40 C), fref 50 MHz
(band 1), +31.3 ps, spur -32.50 dBc, power 2.41 mW. The static error is the detector's aperture,
which follows the feedback edge's rate and VDDR (docs/failures/04), and was trimmed at the tt
640 MHz point only.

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
