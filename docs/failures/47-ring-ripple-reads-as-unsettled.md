# 47: the ring's own ripple on VDDR read as an unsettled start

Block: ldo (its recovery measurement). Source: schematic; build/dev/regulator2/ringstart.py (the
multiplexed ring, band 3, started from bench loop's kick on the regulator, 0.6 us, 30 ps steps),
ldo of run y_b, tt 27 C and tt -40 C.

Seen: read on the raw VDDR, the start came within 2 mV of its final value only after 472 ns at
tt 27 C, and not within 600 ns at tt -40 C ("still 2.013 mV from its final value at 597 ns"),
while the same waveform sampled every 50 ns was within 2 mV from about 150 ns on. VDDR carries
the ring's charge pulses and the reference path's 80 MHz switching on C_D: about +-2 mV around
its mean at tt -40 C.

Cause: a settling time taken on the raw supply measures that ripple, not the regulator's
recovery, and its last excursion beyond the tolerance falls anywhere in the run.

Fix: the recovery is read on VDDR averaged over one reference cycle (12.5 ns at 80 MHz, about 8
ring cycles at 640 MHz; tandemrail.regbench.window_mean, then settling_time, both with
known-answer tests): within 2 mV after 159-195 ns for y_b at the five points run, and the
committed version's figures in docs/regulator.md. The raw dip is given beside it.
