# An AC-coupled self-biased input stage makes the output buffer ride the rail more, not less

Runs: build/dev/outbuf/ob.py (development script, schematic; models from
tandemrail.spice.write_header): the output buffer alone after two dcells of the ring on an ideal
VDDR (1.177 / 1.154 / 1.150 V at tt / ss / ff), driven by a 600 MHz differential pulse with 150 ps
edges, OUT into 0.3 pF, VDD through 1 ohm at the corner value -10 mV and +10 mV, 200 steps a
cycle. Variants from build/dev/outbuf/mkac.py: each tap through a 2.5 x 2.5 um cap_mim_m3_1 onto
an inverter (0.84 / 1.68 um) held at its own threshold by a res_high_po (w 0.69, l 350 um, about
1 Mohm) from its output, then the buffer's chain (0.84 -> 2.4 -> 7 -> 20 um NMOS, PMOS twice).

Seen (rise delay, its d/dVDD):

| variant (run folder) | tt 27 C | ss -40 C | ff 125 C |
|---|---|---|---|
| committed buffer, 0.42 um level-shifter loads (base) | 500 ps, -359 ps/V | 733 ps, -744 ps/V | 397 ps, -192 ps/V |
| AC-coupled, cross-coupled pair 0.84 / 1.68 um (ac1) | OUT never switches | | |
| AC-coupled, no cross-coupled pair (ac2) | 458 ps, -545 ps/V | 839 ps, -1465 ps/V | 311 ps, -214 ps/V |
| AC-coupled, cross-coupled pair 0.42 / 0.84 um (ac3) | 599 ps, -716 ps/V | 2549 ps, duty read as 146 % (edges lost) | 397 ps, -242 ps/V |

Cause: the coupled input swings only about +-0.4 V around the inverter's threshold (the tap's
VDDR swing divided by the coupling capacitor against the gate), so the first inverter works at a
small overdrive, where its current, and so its delay, depends most on VDD; a cross-coupled pair
of the same size as the input inverters latches against that small drive. The threshold itself
follows VDD, as intended, but that is not what sets the delay.

Fix: the variant was dropped; the committed DCVS level shifter was kept and its loads widened
(0.42 to 1.9 um), which trades the slow rise that speeds up with VDD against a pull-down that
slows with VDD (circuits/outbuf.spice's header; docs/failures/72 for its margin).
