# The crossing comparator weighs the falling half: a slower comparator follows the pairs' shapes

Runs (schematic, bench detector, band 7, VDDR 1.2 V, ss 125 C): `signoff sim signoff/mdll.toml
detector --corner ss --samples 30` on copies of the tree of 2026-12-19 (commit 7d4db8a) with
saff's comparators resized, and the same samples with bbpd's first flip-flop taking the two pairs
the other way round (the ring pair on the reference pair's comparator; the decision read from QB).
A sample's threshold with the pairs swapped keeps the part that follows the pairs' shapes and
turns the sign of the flip-flop's own part, so half the sum and half the difference of the two
runs split each sample into the two parts.

Seen:
- saff of commit a0a5622 (comparator pfets W=6 L=0.15, mirrors 12 / 0.3, lvt sense inputs
  2 / 0.15): mean -0.92 ps, standard deviation 2.60 ps, worst 7.90 ps (sample 28); flip-flop's
  own part sd 2.47 ps, the pairs' part mean -1.17 ps, sd 0.55 ps.
- Pfets W=16 L=0.3 (four times the area), mirrors 8 / 0.6, sense inputs nfet_01v8 4 / 0.3: the
  flip-flop's own part fell to sd 1.19 ps, but the pairs' part rose to mean -2.49 ps, sd 1.16 ps:
  mean -2.30, sd 1.72, worst 6.84 ps (sample 22), two samples above 5 ps.
- Threshold sensitivities to each device's threshold voltage (a dc source in series with the
  gate, 20 mV, no mismatch, ss 125 C): the pfet whose gate is the falling half of the sampled edge
  (MPCA1, gate DB, drain on the comparator output ca) moves the threshold by -0.163 ps/mV in the
  first saff and -0.249 ps/mV in the larger one; the pfet on the rising half (MPCA2, through the
  mirror) +0.088 and +0.087 ps/mV. Their sum, the threshold's response to a common shift of the
  pair's levels, doubled (-0.075 to -0.162 ps/mV), and the pairs' part doubled with it.

Cause: the comparator's output rises once the pfet that the falling half turns on outruns the
mirror of the other one, well after the crossing, so its instant follows the falling half more
than the rising one. The ring pair (replica stages) and the reference pair (reference path) are
shaped differently at ss (and each by its own mismatch), and a comparator that weighs the halves
unequally turns that into skew. A slower comparator (longer input devices) trips later and
weighs them more unequally.

Fix tried: a current source at the input pair's sources (a tail pfet biased by a diode, one per
comparator), so that the two pfets share one current and a rise of one half and a fall of the
other move the output alike. With pfets W=20 L=0.15 and a W=56 L=0.5 tail the two sensitivities
at ss were -0.149 and +0.124 ps/mV, and 30 samples at each corner held within 3.48 ps (ss), 2.12
(tt) and 1.75 ps (ff); but the tail's current sets the balance (failure note 54), and the larger
input devices and the tail move the threshold at VDDR 1.0 V by up to 7 ps (failure note 55), so
that saff is not in circuits/ (docs/runs/detector.md). Not fixed: circuits/saff.spice keeps the
flip-flop of commit a0a5622. A tail pfet with its gate at VSS (W=8 L=0.15) is a switch in triode
and changed nothing (-0.263 / +0.088 ps/mV).
