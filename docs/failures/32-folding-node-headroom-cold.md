# 32: the folded cascode lost its headroom at 1.71 V and -40 C

Block: ldo. Source: schematic, bench reg's decks; build/dev/regulator/run_f_ss_-40/ and diag.py.

Seen: at ss -40 C (1.71 V rail, VDDR 1.351 V for the ring at 640 MHz) the least PSRR was 26.4 dB
(29.0 dB at 1 MHz) against 38.7 dB at tt 27 C, with the folding nodes at 1.52 V (0.19 V below the
rail). Raising the amplifier's current to 80 uA with the first cut's cascodes (W=2 L=0.15, one copy)
pushed F1 to 1.60 V even at tt 27 C and the least PSRR fell to 27.2 dB: the PMOS sources MP1/MP2
went into triode and the amplifier's gain collapsed.

Cause: F1/F2 = PCAS + |VGS(MC)|, both largest at -40 C on the slow corner; the PMOS sources need
about 0.2 V below the rail.

First fix: cascodes MC1/MC2 sixteen copies (1.25 uA/um, |VGS| near threshold) and the PCAS diode
wider and shorter (lvt W=16 L=0.5): F1 at 1.49 V at ss -40 C and 1.31 V at tt 27 C; least PSRR
37.5 dB (ss -40 C) and 38.3 dB (tt 27 C). But a PCAS fixed against VSS cannot suit both ends: at
ff 125 C (VDDR 0.98 V, the pass device's gate at 1.10 V) F2 fell to 1.08 V, below VG, the cascode
MC2 left saturation and the least PSRR was 33.05 dB (3.2 MHz); and the dropout came from this node
(the amplifier, not the pass device, left regulation first as the rail fell): 197 mV at ss -40 C,
224 mV at tt 27 C, 272 mV at ff 125 C (run_k_*).

Final fix: PCAS is PBC (the PMOS sources' gate, a diode to VDD) low-passed to VSS (198 kohm,
2.1 pF): at DC F1/F2 sit about 0.35 V below the rail at every corner and move with it, and above
0.38 MHz PCAS is quiet (failure note 30).
