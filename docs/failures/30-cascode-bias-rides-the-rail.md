# 30: the amplifier's folding nodes rode the rail and carried it into the reference

Block: ldo (one-loop replica design, first cut). Source: schematic, .ac from the rail's source with
the ring's equivalent at 640 MHz on VDDR (0.761 mA, 2.446 mS at 1.172 V), tt 27 C;
build/dev/regulator/diag.py and bench reg's decks (build/dev/regulator/run_a_tt_27/).

Seen: PSRR from 100 kHz to 50 MHz at least 26.9 dB, at 5.4 MHz (28.1 dB at 3 MHz, 27.7 dB at
10 MHz). The transfer from the rail to the folded cascode's folding nodes F1/F2 was -1.3 dB and
-0.2 dB at every frequency, to the filtered reference VCF -30.9 dB at 3 MHz and -25.3 dB at 10 MHz,
and VDDR followed VCF there.

Cause: the cascode gates PCAS sat on a PMOS diode to VDD, so F1/F2 = PCAS + |VGS| followed the
rail; the input pair's gate-drain capacitance then injected the rail into VCF, whose source is the
reference filter's 350 kohm (RI1 + RI2).

Fix, first: PCAS from a diode to VSS, so that F1/F2 sat a fixed voltage above VSS, and the
reference filter's resistors three times smaller and its capacitors three times larger (the same
poles): VCF's transfer fell to -50.8 dB at 3 MHz and the least PSRR rose to 38.7 dB (tt 27 C,
run_d_tt_27). That bias cost headroom at the corners (failure note 32). Final: PCAS is the PMOS
mirror's gate PBC through 198 kohm with 2.1 pF to VSS, so it follows the rail at DC and is held to
VSS above 0.38 MHz (least PSRR 37.7 dB at tt 27 C, 36.7 to 39.1 dB at ss and ff, both temperature
ends, diag.py on ldo_m).
