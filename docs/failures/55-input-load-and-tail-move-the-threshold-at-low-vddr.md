# Larger comparator inputs and a tail move the threshold at VDDR 1.0 V

Runs: bench detector's development mode, no mismatch, `--ref-high-ns 4` (failure note 53),
bands 0, 7 and 15 at VDDR 1.0, 1.2 and 1.35 V, tt, ss and ff at -40 C and 125 C, saff variants in
copies of circuits/ (tree of commit 7d4db8a otherwise).

Seen (threshold in ps; the flip-flop of commit a0a5622 first, then the tail-fed variant with pfets
W=20 L=0.15, W=56 L=0.5 tail, mirrors 6 / 0.6, sense inputs nfet_01v8 4 / 0.3):
- tt -40 C: band 7 at 1.2 V +0.81 / -1.94; band 7 at 1.0 V -1.00 / -6.46
- tt 125 C: band 7 at 1.2 V -0.88 / -1.38; band 0 at 1.0 V +0.27 / -5.55
- ff 125 C: band 7 at 1.2 V -0.65 / -1.64; band 0 at 1.0 V -0.73 / -6.04
- ss -40 C: band 0 at 1.0 V -31.97 / -33.32 (both: the pairs at that point, not the flip-flop)
At 1.2 and 1.35 V the tail-fed variant stayed within about 2 ps of its band-7, 1.2 V value except
at ss -40 C, where that value (-3.17 ps) stood apart from the other points (-1.36 to +0.56 ps).
Taken apart at tt -40 C, band 7, 1.0 V: the a0a5622 flip-flop with only its sense inputs made
nfet_01v8 4 / 0.3 gave -3.76 ps; with only four dummy pfet gates (W=14 L=0.15, source, drain and
body at VDD) added on D, DB, DR and DRB, -3.19 ps; every tail-fed variant, with lvt 2 / 0.15 or
4 / 0.3 sense inputs and pfets of W=12 or W=20, -6.2 to -9.0 ps; the tail-less variant with pfets
W=16 L=0.3 -5.67 ps.

Cause (in part): at VDDR 1.0 V the pairs are slower and their halves shaped less alike between
the ring-stage replica and the reference path; a heavier, state-dependent gate load on the pins
(the pfet gate is inverted while its pin is low and near its threshold while the pin is at 1.0 V)
shapes the halves further apart, and a tail sized to balance the halves at 1.2 V no longer
balances them at 1.0 V (at tt 125 C, band 0, 1.0 V: -0.146 / +0.074 ps/mV for the falling and
rising half's pfets). Not isolated further.

The tail's current moves the tail-fed variant's threshold in opposite ways at the two
temperature ends (tail W=32, 44, 56, 72, 100 at L=0.5; tt, no mismatch; ps):
- -40 C band 7 1.2 V: -3.66, -2.78, -1.94, -0.97, +0.44; 1.0 V: -10.29, -8.55, -6.46, -3.60, +0.74
- 125 C band 7 1.2 V: -0.13, -0.90, -1.38, -1.86, -2.86; band 0 1.0 V: -3.79, -4.61, -5.55, -7.90, -11.20
Cold it wants about three times the current that it wants hot. The bias (a diode fed by an nfet
with its gate at VDD, in triode) gives about the same current at both ends (0.62 mA at -40 C,
0.58 mA at 125 C, tt, W=56, a 0.4 V crossing), so no single size serves both; a bias that falls
with temperature by about three times over -40 to 125 C (a threshold-referenced current, or one
taken from bias's NBIAS through a new port) is the next thing to try. Not built.

Fix: none found. circuits/saff.spice keeps the flip-flop of commit a0a5622; the mismatch
candidates and their figures are in docs/runs/detector.md.
