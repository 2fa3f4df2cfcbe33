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

Fix: none found. circuits/saff.spice keeps the flip-flop of commit a0a5622; the mismatch
candidates and their figures are in docs/runs/detector.md.
