# The loop bench saved a reference-pair vector that no longer existed

Run: development deck `benches/dev/loop_dev.py --behavioural none` (every block as transistors,
schematic, tt, fref 80 MHz, K = 16) with the loop bench as committed at b1cf784, run folder
build/dev/loop/base.

Seen: the band scan (band 15 344.5 MHz, band 10 426.4 MHz, band 5 570.5 MHz, band 0 830.0 MHz at
level 7) and the two static decks of band 3 (658.37 MHz at level 7, 620.49 MHz at level 3) ran;
the first realigned deck, calib_align, then stopped with "vector xmdll.xro.refp is not available
or has zero length" and "Error during 'write': no writable vector found": the bench exited with an
error before any figure.

Cause: commit 78b3a27 moved the multiplexer's reference pair out of xro onto its ports REFP/REFN,
which mdll wires to its nets RFP/RFN (so that the detector's bbpd takes the same pair). Inside xro
the pair is a port, not a net of its own, so `v(xmdll.xro.refp)` names nothing; the bench still
saved and read that name.

Fix: the bench names the pair once (`loopbench.REFP_V`, `REFN_V` = v(xmdll.rfp), v(xmdll.rfn)) and
every deck and measurement takes it from there; the synthetic run of tests/test_loopbench.py uses
the same names.
