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
