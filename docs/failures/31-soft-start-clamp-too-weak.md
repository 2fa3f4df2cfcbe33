# 31: the soft-start clamp could not hold the reference at 0 at ss -40 C

Block: ldo. Source: schematic, bench reg's soft-start deck (EN rising at 1 us through the bench's
buffer-size source, resistor drawing the ring's 640 MHz current at the setting);
build/dev/regulator/run_f_*, run_j_ss_-40/ and ssonly.py.

Seen: with the reference filter's resistors made three times smaller (failure note 30) and the
first cut's clamp (MCL nfet W=0.42 L=1, RCL L=107), EN to 90 % of VDDR took 0.18 us (tt -40 C),
0.07 us (ss -40 C) and 0.12 us (ss 125 C) instead of about 4 us. While disabled VCF sat at 0.895 V
(ss 125 C), and the gate VG at 1.255 V rather than VDD: the amplifier's 40 uA output mirror
overpowered MOFF (pfet W=1), so at enable VDDR jumped to 1.31 V and fell back. With MOFF m=8 and a
stronger standard nfet clamp (W=2 L=0.5, RCL L=50) the hot corners ramped (5.2-5.5 us) but at
ss -40 C VCF still sat at 0.94 V while disabled (SRB precharges to only 0.85 V there and the nfet's
threshold is highest) and VDDR overshot to 1.24 V at enable (90 % at 0.26 us).

Cause: the clamp's current, (SRB - Vt) / RCL, must pull VCTRL / (RI1 + RI2) out of the reference
filter (up to 13 uA); at ss -40 C the precharged gate leaves a standard nfet almost no overdrive.

Fix: MCL as nfet_01v8_lvt W=2 L=0.5 with RCL L=70 (about 33 kohm), CSS 26 um, MOFF pfet W=1 m=8.
VCF is held within 5 mV of VSS while disabled at ss -40 C and EN to 90 % takes 3.4 to 5.1 us at
every corner and both temperature ends, at most 4 mV above the final value (ssonly.py, ldo_k).
