# VCTRL from a constant-gm current through a resistor moves against the ring

Runs: ring core with an ideal VDDR (the ring block bench at commit b1cf784, HEAD dcell, mux and
bank; bands 0 and 15, VDDR 0.85 to 1.55 V in 0.1 V steps, at tt, ss 1.71 V and ff 1.89 V, each at
-40 C and 125 C; run folder build/dev/tuning/ring, summaries build/dev/tuning/sweep1_*.txt), and
the DC operating point of bias and idac at commit b1cf784 (build/dev/tuning/cand/idacI_*.sp).
Schematic with junction areas and estimated wire loads.

Seen: the VDDR at which band 0 runs at 800 MHz and band 15 at 350 MHz is 1.239 / 1.267 V at tt
-40 C and 1.094 / 1.101 V at tt 125 C; 1.330 / 1.397 V at ss -40 C, 1.201 / 1.252 V at ss 125 C;
1.158 / 1.158 V at ff -40 C, 0.998 / 0.970 V at ff 125 C. The ring, running from well below 1.8 V,
gets faster with temperature at a fixed supply (the threshold voltages fall faster than the
mobility): it needs a supply that falls about 0.9 mV/K, about 0.1 V higher at ss and lower at ff.
The first cut's VCTRL was the DAC's whole current (constant-gm base 75 uA and 0.38 uA a level)
through a 15 kohm res_high_po: the base measured 62.7 uA at tt -40 C, 75.7 uA at 27 C and
93.4 uA at 125 C (53.1 uA at ss -40 C, 116.5 uA at ff 125 C), so VCTRL rose with temperature and
did not follow process; the range rows at ss -40 C and ff 125 C, where process and temperature do
not cancel, ran the ring far off (the closed-loop runs had no band reaching 400 MHz at ss and the
fastest band at 478 MHz at ff, signoff/pending at b1cf784).

Cause: a constant-gm current times a matched resistor cancels the resistor's process spread but
keeps the current's rise with temperature; the ring's speed at a fixed supply follows the devices'
thresholds, which that voltage does not carry.

Fix: lpf's current-to-voltage element is an nfet_01v8_lvt Vgs multiplier (VCTRL about 2.05 VGS of
a weakly inverted device, circuits/lpf.spice), chosen by comparing candidate loads' DC VCTRL at the
six points against the ring's need (build/dev/tuning/cand/, fits in build/dev/tuning/fit.py): at
level 7 it sits within -80 to +20 mV of the need at the six points (dev runs dcv.py on
build/dev/tuning/v4), against about -320 mV (tt -40 C) for the first cut. The DAC's cells are five
matched segments each (circuits/idac.spice), so its step rides on the multiplier's slope and grows
with temperature as the ring's gain per mV falls. The remaining error is process: the need moves
by about +-0.1 V from tt to ss or ff, two VGS of an NMOS by about +-0.07 V.
