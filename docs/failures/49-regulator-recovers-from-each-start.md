# Every deck of bench osc started the regulator afresh, and its figures were read mid-recovery

Runs: development decks in build/dev/osc2 on the circuits of commit 6c23e87 with the ldo of
7199ea8 (the committed ldo until 112c64b; longrun.py, vrep.py and the bench's chain, run folders
long_ff_-40_snap_sink, long_ss_-40_snap_sink, vrep_ff_-40, r2_ss_-40), and the bench as it was
(docs/runs/osc.md, run 9); schematic, models from tandemrail.spice.write_header with signoff's
simulator settings.

Seen: each of the bench's decks (the symmetric start and one for each level) started from a DC
operating point, and gave the regulator 120 ns before band 0 and 10 ring cycles a band after it.
At a DC point the regulator's replica branch carries the resting ring's small current, so its node
VREP sits far below where the running ring holds it, and the ldo of 7199ea8 moved it there only
through its slow path (RF CF, about 0.2 us):
- ff 1.89 V -40 C, level 2, band 0, from the symmetric operating point (with the dump sink of
  docs/failures/48): VREP 0.85 V at the start against 1.20 V running; VDDR fell from 1.110 V to
  0.916 V at 100 ns (VCTRL 1.148 V) and was still 8 mV low at 575 ns (band 0 899 MHz against about
  920 MHz settled).
- ss 1.71 V -40 C, level 2, band 15: VREP 0.97 V against 1.34 V; VDDR 1.006 V at 200 ns and
  1.243 V at 575 ns against VCTRL 1.304 V. In the bench's chain (r2_ss_-40) band 0 at level 2
  settled (three 40 ns windows within 0.1 %) only after 1400 ns, at 806.7 MHz.
- At the points that gave figures, the old bench read its bands while VDDR was still recovering:
  tt -40 C, level 2, VDDR 1.1853 to 1.2088 V against VCTRL 1.2228 V (run 9); its 3-cycle windows
  within 0.5 % cannot see a drift with a 0.2 us time constant.
- Presetting VREP to VCTRL + 30 mV at the operating point (.ic, ff -40 C) cut the dip to 28 mV
  (VDDR 1.119 V at 80 ns) and left 4 mV at 380 ns; with VCTRL + 50 mV the operating point did not
  converge (ngspice's transient fallback), so the preset is not used.

Cause: a start from rest costs the regulator a full recovery in every deck, about 1 to 1.4 us at
the cold corners with the ldo of 7199ea8; the bench neither waited for it nor judged it.

Fix (tandemrail/osc.py): the run is one chain of decks. Only the first starts from the operating
point (the symmetric start, judged there); every later deck continues the ring and the tuning path
of the deck before (bench loop's state_nodes as initial conditions). The start, and each change of
DAC level, is continued in decks of 200 ns until windows of 40 ns agree within 0.1 %, before any
band is read. The regulator of commit 112c64b (second input pair on VDDR) takes the ring's start
within 2 mV in 63-78 ns (circuits/ldo.spice), so the settle decks now end after one or two decks;
the bench still judges each one instead of assuming it.
