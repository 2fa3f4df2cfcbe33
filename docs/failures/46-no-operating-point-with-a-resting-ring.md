# 46: no operating point at ff -40 C with the ring at rest on the faster regulator

Block: ldo. Source: schematic; build/dev/regulator2/ringstart.py (the ring, band 3, started from
bench loop's kick on the regulator; no idac in the deck), ff 1.89 V -40 C, VCTRL 1.104 V.

Seen: with the regulator of run e5 (second input pair, cascodes L = 0.25) the deck's operating
point did not come: the run had not ended after 26 minutes (rs_e5_ff_-40_b3, stopped), and a
0.2 us run of the same deck stopped at its 400 s bound with nothing written (op_fin_ff-40.log),
where the previous regulator finished the same 0.2 us run in 52 s (op_head_ff-40.log). With
.nodeset of VDDR, VREP, FB and VB at VCTRL the same deck ran in 192 s (rs_fp_ff_-40_b3), and the
ring's start there settled as at the other points.

Cause: at -40 C the kicked, resting ring draws almost nothing from VDDR (its PMOS below
threshold), so at DC the pass devices must carry nearly no current and VG must sit near VDD, at
the top of what the output stage can reach; the DC solution is then at the amplifier's edge and
Newton's iteration (and gmin and source stepping) does not find it from the default start. The
same kind of state held VDDR above VCTRL in the whole MDLL through the DAC's dump
(docs/failures/48).

Fix: a minimum load on VDDR in the regulator itself, MBL, 8 NBIAS copies (nfet_01v8 W=4 L=2,
40 uA) from VDDR to VSS, so that the pass devices always conduct: the 0.2 us deck ran in 65 s
(op_bl_ff-40.log) and the full start in 147 s without a nodeset (rs_g5_ff_-40_b3); it costs about
45 uW and leaves the recovery and the rejection as they were (run g5, pts_g5.log).
