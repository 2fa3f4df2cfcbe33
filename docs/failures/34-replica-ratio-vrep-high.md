# 34: with too small a pass ratio the replica node rose to the rail at the top of the range

Block: ldo. Source: schematic; build/dev/regulator/vstep.py (VCTRL stepped by 10 mV, a ring-like
load on VDDR), ldo_i and ldo_j.

Seen: with the replica load (2 um of the ring's PMOS) and a pass ratio N = 164 / 24 = 6.8, VREP sat
54 mV above VDDR at tt 27 C, 640 MHz. At VCTRL = 1.5 V and ss -40 C (1.71 V rail, 1.75 mA load,
3.3 mS) the step in VDDR overshot by 216 % (10-90 % in 18 ns, 5 % settling 485 ns): the replica
pass device had left saturation, its gain fell, and the amplifier moved VG far enough to overdrive
the main pass device before the slow path through RF corrected it.

Cause: the replica draws less than the ring / N at equal voltage, so VREP settles above VDDR and
nearer the rail.

Fix: N = 164 / 20 = 8.2: VREP 3 mV above VDDR at tt 27 C and 28 mV at ss -40 C; the same step
overshoots by 21 % at ss -40 C (1.35 mA, 3.0 mS) and 11 % at tt 27 C.

With the ring of commit de38490 (the matched reference path draws from VDDR as well) VREP sits
50 mV above VDDR at tt 27 C and 70 mV at ss -40 C again, and the 1.5 V step at ss -40 C (1.45 mA,
3.0 mS) overshoots 31.5 %: the ratio wants about 9.6 (m=17) for that ring; not run yet.

What remains: the replica matches the running ring only to about 10 % (2 um of the ring's PMOS draws
the ring's current / 8.1 within -16 .. +14 % over the corners and temperatures, and the matched
reference path added to xro later draws from VDDR too), so a sudden change of the ring's current
first moves VDDR by the mismatch over the ring's conductance, and the slow path through RF takes it
out. Started from bench loop's kick (FBP 0 V, FBN 1 V: a static ring that draws nothing at the
operating point) at tt 27 C, VCTRL 1.173 V, VDDR fell by 48 mV within 100 ns and was still 5 mV low
at 1 us with RF L=420 (0.38 MHz); with RF L=210 (0.76 MHz) it fell by 42 mV and was back within
2 mV at 600 ns (build/dev/regulator/ringstart.py, ringstart_n.log). Presetting VREP and VDDR at the
operating point (.ic) took only 12 mV off the dip. A bench that starts the ring from a static
operating point must let VDDR settle for about 0.6 us, or judge the ring after it.
