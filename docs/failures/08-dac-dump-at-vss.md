# The DAC's mean current followed the modulator's switching activity

Runs: the loop bench (`signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80`), every
block as transistors, schematic, fref 80 MHz, K = 16, 128 closed-loop cycles, from the aligned
release and the reworked calibration (docs/failures/07); and an operating point of idac alone
(tt, four cells on) with the dump at VSS and at 1.17 V.

Seen, with the idac's off cells dumping into VSS: not locked (mean edge error 14.2 ps over the last
32 cycles, 23 early of 32). The calibration had left the edge error near 0 ps, but while the
modulator's pattern was busy ("4 6 4 6 ...", two cells changing side every cycle) the ring ran
slow, and where the code came near a whole level (5.01: "5 5 5 5 ...", no cell changing side) it
ran fast: the edge error went from about +6 ps to -34 ps within 12 cycles, with VDDR 1.2 mV higher,
while the integral code had moved by only 0.05 level. At 16 counts a cycle (1/1024 of a level) the
integral path needed about a hundred cycles to follow each such swing.

Cause: each cell's common source CS sat at IOUT (1.17 V) while steered to IOUT and at 0.79 V (a PMOS
|Vgs| above VSS) while dumped. Every change of side moved CS's capacitance (about 2.5 fF) by 0.38 V,
about 1 fC taken from or given to the dump instead of IOUT: a fifth of what a 0.38 uA cell delivers
in a reference cycle. The mean current into the post filter therefore depended on how often cells
changed side, which the second-order modulator's pattern sets, and not on the mean level alone.

Fix: the dump goes to a new idac port VDMP, tied in mdll to VDDR, which the replica-biased ldo holds
within about 10 mV of VCTRL; CS then sits at 1.17 and 1.18 V in the two states (operating point).
The next run locked: mean edge error 2.9 ps, code span 0.037 % of full scale, 14 early of 32, with
the decisions alternating in runs of about five cycles instead of runs of thirty and more.
