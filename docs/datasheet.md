# tandemrail MDLL clock multiplier: datasheet

SKY130 (sky130A), 1.8 V rail (5 % either way), -40 to 125 C; 50-80 MHz reference, N = 8, 400-640 MHz
bit clock into 0.3 pF; reference-rate clock DIVOUT to the core. Architecture: docs/architecture.md.

Every figure names its source and the run that made it. "Schematic" means the transistor netlists
of circuits/ with junction areas and the estimated wire loads of docs/architecture.md; nothing here
comes from an extracted layout yet (the ring is not drawn yet), and nothing from the phase-domain
model yet (it is not built yet).

## Specification table

SPEC_TABLE

## Closed loop on transistors (bench loop)

LOOP_SECTION

## Tuning path (block-development bench benches/blocks/tune.py, schematic, tt)

| Quantity | Value | Source |
|---|---|---|
| VCTRL against DAC level | 1.137 + 0.0057 L V (1.148 V at level 2, 1.206 V at level 12) | schematic, tt, 0.7 mA ring stand-in |
| VDDR - VCTRL | within 6 mV over levels 0 to 14 at that load | same run |
| Current of bias, idac, lpf and ldo from VDD | about 300 uA | same run |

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
