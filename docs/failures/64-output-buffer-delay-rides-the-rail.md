# The output buffer's delay rides the rail: a path to the output's timing that bench model left out

Runs: build/dev/supply/bypass.py CORNER TEMP VDDR BAND (development script, schematic; models from
tandemrail.spice.write_header): tandemrail/refpath.py's deck (xro on a bench VDDR through 1 ohm
with 4 x 61.2 um of MIM, MODE = 0 so that the ring runs free and the reference path carries REF,
the detector on FB and on the reference pair, the output buffer on the d3 tap into 0.3 pF, DIVOUT
into a clkbuf_4, REF from an ideal pulse through a clkbuf_2 on the separate rail VDDL), the leaves
of circuits/ at 99a2af8 (refbuf and outbuf of c7fa978), 10 reference cycles at 50 MHz, 40 ps steps,
run twice with VDD's source at its corner value and 10 mV above, VDDR and VDDL unchanged. Run
folders build/dev/supply/bp_tt (tt 27 C, VDDR 1.177 V, band 13), bp_ss (ss 125 C, 1.154 V, band 9),
bp_ff (ff -40 C, 1.150 V, band 15): the VDDR and band of bench model's 50 MHz operating points.

Seen (quasi-static sensitivities to VDD; the delays are well under a ripple period up to 50 MHz):

| point | reference path, REF's mid-edge to the reference pair's crossing | output buffer, TAPP - TAPN crossing to OUT at VDD/2 | 20 mVpp of ripple moves them by |
|---|---|---|---|
| tt 27 C | 1099.6 ps, -79 ps/V | 565.7 ps, -285 ps/V | 1.6 and 5.7 ps pp |
| ss 125 C | 1152.5 ps, -85 ps/V | 660.7 ps, -392 ps/V | 1.7 and 7.8 ps pp |
| ff -40 C | 1091.4 ps, -1 ps/V | 493.4 ps, -475 ps/V | 0.0 and 9.5 ps pp |

Both delays fall as VDD rises, so at one ripple frequency the output's edges move by up to 7.3
(tt), 9.5 (ss 125 C) and 9.5 ps pp (ff -40 C) against REF, whatever the loop does: the reference
edge that the ring takes in moves with the reference path's delay, and the detector, which compares
that edge with the ring's own, does not see it; OUT's delay after the ring does not enter the loop
at all.

Cause: bench model's supply transfer is that of the tuning path alone (tandemrail/blockmeas.py,
tuning_ac: bias, idac, lpf and ldo, with the ring as a resistor to a bench source on VDDR), and
its supply sweep moves only VDDR (tandemrail/model.py, supply_dj; docs/model.md, section 4, says
that the ring's direct sensitivity to VDD through its taps is not modelled). The output buffer
(circuits/outbuf.spice) restores the ring's VDDR swing to VDD through a DCVS level shifter whose
outputs rise through a minimum PMOS (130 to 260 ps, its header), whose current follows VDD; the
reference path's full-swing stage in refbuf runs on VDD too.

What it means for row supply_jitter: bench model's figures (docs/failures/63: 18.61 ps at tt
50 MHz on 99a2af8, 14.37 ps with the DAC's fix; 17.46 and 13.33 ps at ss, 20.51 and 16.02 ps at
ff) leave out this part; added in the worst phase they would read up to 25.9 / 21.7 ps (tt),
27.0 / 22.9 ps (ss) and 30.0 / 25.6 ps (ff). Not run: the two effects in one transient with a
ripple on the rail, which would give their true phase relation (a sum of peak-to-peak values is
an upper bound).

Fix (proposed, not tested): bench model to
add the output buffer's and the reference path's delay sensitivity to the supply sweep (two short
transients of the ring with its taps at VDD and VDD + 10 mV, about 70 s of CPU a corner here, or
one with both in the deck that measures the ring's bands); the output buffer to take its supply
dependence down (a level shifter whose pull-up does not rest on a minimum PMOS, or its first
stages on a quiet supply).

Later: both parts of the fix were made. Bench model measures the output buffer's and the reference
path's delay slopes at its corner and adds them to the supply sweep (commits 477bc45, 1229b2c;
docs/model.md, section 4), and circuits/outbuf.spice's level shifter takes the delay's slope from
-268 to +86 ps/V in the ring at tt 50 MHz (4a7bcf3; docs/failures/71, 72). The DAC's MOS capacitor
(docs/failures/63) is in circuits/idac.spice since 3b83122; bench model run 14 of docs/runs/model.md
gives the supply figures with all three.

