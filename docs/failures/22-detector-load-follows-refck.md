# The detector's input load follows REFCK, and the ring's period with it

Run: the xro development deck of tandemrail/refpath.py (schematic, tt 27 C, VDDR from a source
through 1 ohm with the regulator's 30 pF bypass, band 3, VDDR 1.17 V, ring about 720 MHz), MODE = 0
(the ring free-running, no select pulse), REF toggling; run folders
build/dev/refpath/runs/free_dev7_m0 (scratch, not kept).

Seen: with REF at 1/5.3 of the ring's rate the ring's period moved between 1383.6 and 1389.5 ps in
step with REF (about 6 ps peak to peak, half a reference period long and short in turn); with REF
at 1/8 of the ring's rate the same pattern locked to the reference cycle: four periods of 1389.4 ps,
four of 1383.6 ps. With the detector's clock input held at 0 V in the same deck (the development
deck's `--detector-clock 0`) the period stayed within 1383.0 to 1384.1 ps.

Cause: the first flip-flop's input pair (saff MNIP/MNIN, lvt W=2 L=0.3 on FBP/FBN) has its source
on the clocked tail. While REFCK is high the tail conducts, the pair's channels form and each ring
node carries about 5 fF more gate capacitance than while REFCK is low. The ring's last stage thus
runs slower for half of every reference period. The same holds for a flip-flop on the reference
pair (RP/RN).

Effect: a square-wave period modulation of +-3 ps at the reference rate walks the ring's phase by
up to 12 ps and back each reference cycle, whatever the reference path does: about -41 dBc of
reference spur at 545-640 MHz by itself (tandemrail.refpath.edge_spur_dbc on the same edge
pattern). It is also a candidate for the 14 ps discrepancy between the detector's block bench and
the loop (docs/failures/04).

Fix: open, in the detector (bbpd/saff): an input stage whose load on FBP/FBN (and RP/RN) does not
depend on the clock phase, e.g. a pair whose source node is held at one level in both clock phases,
or a small always-on buffer between the ring node and the sense stage.

Since: bbpd and saff of commits de38490 to 35b7437 (the first flip-flop compares the ring pair with
the reference pair through two pfet-input crossing comparators). With them, in the same deck at
the same point (run head_tt_27C_b3_1.17V on circuits/ at a625d17, MODE = 1) the ring's free
periods stayed within 1401.3 to 1402.6 ps, and the lock deck's edge spur was -59.1 dBc at the
multiplexer output and -57.4 dBc at OUT (run headL_tt_27C_b3_1.17V), against -39.1 / -39.2 dBc
with the earlier detector.
