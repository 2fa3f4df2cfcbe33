# The tail current sets how the comparator weighs the two halves

Runs: threshold sensitivities of bench detector (development mode, no mismatch, ss 125 C, band 7,
VDDR 1.2 V) to a 20 mV gate shift of each comparator pfet, saff variants with comparator pfets
W=12 L=0.15, mirrors 12 / 0.3, sense inputs nfet_01v8 4 / 0.3, and tail pfets (L=0.5) biased by a
W=1 L=0.5 diode fed by an nfet W=0.42 L=2 with its gate at VDD.

Seen (MPCA1 on the falling half / MPCA2 on the rising half, ps/mV; nominal threshold):
- tail W=12 (about 0.1 mA a comparator at ss): -0.063 / +0.239; +1.63 ps
- tail W=24: -0.087 / +0.177; +1.33 ps
- tail W=40: -0.112 / +0.150; +0.69 ps
- pfets W=16, tail W=80: -0.174 / +0.100; -1.15 ps
- no tail (the comparator of commit a0a5622 resized): -0.19 to -0.25 / +0.06 to +0.09
A weak tail turns the weighting the other way (the rising half leads); a strong one, or none, lets
the falling half lead (failure note 52). A weak mirror diode did the same as no tail, harder: with
pfets W=16 L=0.15 and a 4 / 0.6 mirror the rising half's pfet moved the threshold by +0.012 ps/mV
only, and the nominal threshold was -4.32 ps at ss.

Cause: with a current source at their sources the two pfets share one current, and the tail's
current against the pair's swing decides how far past the crossing the output switches.

Fix tried: pfets W=20 L=0.15 with a W=56 L=0.5 tail: -0.149 / +0.124 ps/mV at ss, nominal
-0.25 ps. That tail was in triode at several points (an operating point with both pairs at a 0.6 V
crossing: VSD 0.06 V against a vdsat of 0.30 V at ss -40 C, 0.13 against 0.35 V at tt -40 C: a
pfet at L=0.5 has a threshold near 0.95 V in gmid_pfet_01v8.csv), and its bias node, shared by
both comparators, carried one comparator's tail swing to the other: 3.4 mV peak-to-peak on a
static DP/DN pair at tt against 0.18 mV for the flip-flop of commit a0a5622. A tail of W=24
L=0.15 from a diode of W=1 L=0.15 per comparator (each its own nfet sink) stays in saturation but
at ss -40 C with a 0.6 V crossing (VSD 0.09 V, vdsat 0.18 V) and brings the static-pair kickback
back to 0.20 mV; with it the sensitivities at ss were -0.113 / +0.176 ps/mV (nominal -0.11 ps),
but its first 11 samples at ss spread from -22.39 to +15.14 ps: each tail now follows its own
bias diode (W=1 L=0.15, 15 mV sigma), whose mismatch the shared bias had made common to both.
The bias follows the corner (an nfet with its gate at VDD sets it: 0.13 to 0.52 mA a W=24 tail over
the corners and crossing levels); a bias from bias's NBIAS would hold it better but needs a port
on saff and bbpd. None of these is in circuits/ (failure note 55).
