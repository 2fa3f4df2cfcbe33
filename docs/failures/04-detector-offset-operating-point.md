# Detector offset trimmed away from the loop's operating point

Runs: benches/blocks/detector.py (schematic, tt, no mismatch) and the loop bench's calibration at tt,
fref 80 MHz.

Seen: the reference front end was first trimmed so that the first flip-flop's decision instant met
REFP's crossing at the multiplexer within 0.7 ps at band 7 and VDDR 1.2 V (a ring near 490 MHz). The
loop's calibration at 640 MHz chose band 3 at VDDR about 1.19 V, where the same trim gave -8.3 ps: a
static ring-to-reference error of 8 ps in lock, most of the 10 ps that the lock figure allows.

Cause: the sense stage's aperture follows the feedback edge's slope, which the band's capacitance
sets (band 0 -16 ps, band 15 +15 ps at 1.2 V), and its input level, which VDDR sets (+28 ps at
1.0 V, -12 ps at 1.35 V).

Fix: the trim (the drivers of the REFP stage, which load the node that REFCK is taken from) moved to
the operating point at 640 MHz: p 4.5 / n 2.25 um gives -1.2 ps at band 3, 1.19 V. Open: the
aperture's dependence on band and VDDR remains, so the 400 MHz point and the other corners need a
detector whose aperture does not follow the edge (signoff/pending, rows lock and
detector_offset).

Second finding (development deck benches/dev/loop_dev.py, ring and detector as transistors, tt,
fref 80 MHz): with p 4.5 / n 2.25 the loop ran into the threshold from below and stayed "early" up
to FB - REF = +10 ps. A run with the detector's input to the digital filter held at "early"
(a planted stimulus in a scratch copy of the deck, K = 48, so that the code swept the edge error
by about 0.6 ps a cycle) recorded the detector's own decisions against the measured edge error:
early below +10 ps, late above +17 ps. The block bench reads the same trim as -1.2 ps: it is about
14 ps early against the loop, for a reason not yet found (the bench holds SEL high and feeds FB from
a two-stage replica, where the loop switches SEL around the edge and FB comes from the ring).
Fix: the trim is set from the loop, p 3.4 / n 1.7, about 13 ps earlier by the bench's slope.
