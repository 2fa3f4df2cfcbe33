# 91: fdac's switches put femtocoulombs on IFB at each change of side

Block: fdac. Source: schematic; development decks of build/dev/fdac (bias, ldo and fdac, IFB
held at 1.1 V, tt 27 C), the charge into IFB at the code change 63 <-> 64 (every bit changes side).

Seen: with an earlier cut's drivers and no dummy devices, the change 63 -> 64 put +1.8 fC and
64 -> 63 -3.8 fC on IFB: about 350 and 730 LSB-ns (one LSB held one nanosecond is 5.2 aC).

Cause: each switch's gate overlap and half its channel charge go onto Y (IFB's side) or Z as its
gate moves, and while G and GB do not cross together a bit's common source CSk is disturbed.

Fix (circuits/fdac.spice, 79a8546): X1 (F -> N) and a pass gate (F -> M) feed X2 (N -> G) and X3
(M -> GB), equal paths, so that G and GB cross within 10-50 ps; half-size dummies (nfet W=0.42
L=0.15, source on drain) on Y (gate GB) and on Z (gate G) take up the switches' overlap and half
channel: +0.02 / -0.00 fC at 63 <-> 64.
