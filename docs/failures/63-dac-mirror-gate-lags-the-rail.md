# The DAC's mirror gate lags the rail above 0.5 MHz: the largest path from VDD to VDDR near 1 MHz

Runs (schematic; development decks in build/dev/supply, models from tandemrail.spice.write_header,
one ngspice process at a time; docs/runs/supply.md lists every run):
- split.py: bench model's tuning_ac deck (bias, idac, lpf, ldo, the ring's equivalent on VDDR, the
  DAC at the operating level of bench model's 50 MHz runs: level 8 at tt 27 C and ss 125 C, 3 at
  ff -40 C, 9 at ss -40 C) with every block's VDD pin, and groups of devices inside a block, on a
  node of their own fed from VDD through a 0 V source that carries the AC drive, one at a time, the
  others quiet. The bias block is instantiated twice (one copy for the DAC's NBIAS, one for the
  regulator's) so that its two routes can be told apart. The sum of the parts equals the whole
  (the rail's own source, as the model drives it) to the 0.1 dB and degree shown at every point.
- diag_idac.py: the idac alone, IOUT and VDMP held by bench sources at VCTRL, NBIAS from a quiet
  bias copy: the rail's current into IOUT and VDD - PBD (PBD: the PMOS mirror's gate).
- verify.py: DC VCTRL at levels 2, 7, 12, supply current, the rail to VDDR and a current into the
  DAC's output to VDDR by .ac, and the start after BIASEN, at tt, ss and ff at -40 and 125 C.
- bench model on copies of the tree: `signoff sim signoff/mdll.toml model --corner C --at
  fref_mhz=F [--at temp=T] --out build/dev/supply/m_...` run in build/dev/supply/tree_head (commit
  99a2af8) and tree_fix (the same with the fix below), and on a copy of 409ae6a with
  build/dev/supply/fix_idac.diff applied (run folder m_final_tt50).

Where the model's transfer comes from: bench model reads the tuning path's supply transfer from its
own .ac (tandemrail/blockmeas.py, tuning_ac: bias, idac, lpf and ldo wired as in mdll, the dump
VDMP on VDDR, the ring as a resistor to a bench source on VDDR, the DAC's and enables' inputs from
bench sources through 1.5 kohm, v(VDDR) / v(VDD) after the rail's 1 ohm). bench reg's psrr_curve
(the regulator alone from a bench VCTRL) is run and printed beside it, not used. Nothing on the
ring's side of VDDR takes part (see docs/failures/64).

Seen, per block at 1 and 1.6 MHz (dB / degrees; the tables at 0.3, 1, 1.6 and 3 MHz are in
docs/runs/supply.md):

| point | whole | bias to idac | bias to ldo | idac (its mirror) | lpf | ldo (its pass devices / its amplifier's PMOS sources) |
|---|---|---|---|---|---|---|
| d2c71f1, tt 27 C | -30.5 / 14, -29.3 / -5 | -48.1, -49.8 | -73.8, -67.8 | -35.4, -33.5 (-35.3, -33.4) | none | -38.2, -36.0 (-36.9, -35.2 / -53.7, -53.1) |
| d2c71f1, ss 125 C | -30.3 / -4, -31.0 / -23 | -50.1, -54.5 | -73.4, -69.9 | -34.3, -34.5 (-34.2, -34.4) | none | -38.1, -37.1 (-36.6, -36.1 / -52.4, -52.9) |
| d2c71f1, ff -40 C | -34.3 / 6, -34.0 / -4 | -51.0, -52.8 | -79.6, -73.9 | -40.5, -39.3 (-40.4, -39.2) | none | -41.4, -40.8 (-40.3, -40.0 / -58.4, -59.1) |
| 99a2af8, tt 27 C | -35.5 / 0, -35.4 / -10 | -52.3, -54.9 | -74.9, -71.0 | -39.4, -38.7 (-39.3, -38.6) | none | -44.7, -43.4 (-42.0, -41.0 / -48.8, -47.3) |
| 99a2af8, ss 125 C | -34.6 / -12, -35.0 / -28 | -52.4, -56.1 | -73.3, -70.0 | -36.5, -36.4 (-36.4, -36.3) | none | -47.3, -45.3 (-40.2, -39.2 / -42.6, -41.9) |
| 99a2af8, ff -40 C | -36.5 / 4, -36.3 / -4 | -52.4, -54.2 | -76.4, -72.0 | -41.6, -40.5 (-41.5, -40.5) | none | -44.8, -43.8 (-43.0, -42.3 / -52.0, -50.2) |
| 99a2af8, ss -40 C | -31.9 / -3, -32.1 / -20 | -52.7, -55.9 | -75.3, -71.7 | -34.4, -34.2 (-34.3, -34.0) | none | -43.2, -41.7 (-42.7, -41.5 / -53.4, -49.0) |

The least rejection from 100 kHz to 50 MHz of the whole: 29.31 dB at 1.58 MHz (tt), 30.31 dB at
1.12 MHz (ss), 34.02 dB at 1.41 MHz (ff) on d2c71f1, the blocks of bench model's runs 9 to 12 (the
model's own deck read 29.3, 30.4 and 33.8 dB there, docs/failures/57); 35.35 (1.26 MHz), 34.60
(1.12 MHz), 36.27 dB (1.41 MHz) and 31.83 dB at ss -40 C (1.12 MHz) on 99a2af8, whose regulator
(112c64b) took its own path down by 3 to 9 dB. The post filter adds nothing (its VDD pin is not
connected inside). At 1 and 1.6 MHz the bias block reaches VDDR through the DAC's NBIAS at -48
to -56 dB and through the regulator's at -68 to -80 dB; the DAC's other devices on VDD (its
switches' bodies, its inverters) stay below -69 dB.

The DAC's path is its PMOS mirror. The idac alone at tt 27 C: VDD - PBD is -68.2 dB at 10 kHz,
-48.7 at 0.3 MHz, -42.4 at 1 MHz, -41.1 at 1.6 MHz and -40.0 dB at 10 MHz; the rail's current into
IOUT 2.4, 7.2, 14.4, 16.8 and 30.2 uA/V (run diag0; ss 125 C 16.8 uA/V at 1 MHz, ff -40 C 10.3).
With the segments' gates tied to VDD by an ideal offset (a development copy, dg_trk) the current
is 3.3 uA/V at 1 MHz and 4.7 at 1.6 MHz: 72 to 77 % of it is the gate's lag.

Cause: the diode MPD (8 segments on 10 uA, about 0.2 mS) holds PBD at VDD less its VSG only below
about 0.5 MHz, where the 134 segments' gate capacitance to VDD (about 29 pF) takes over; above
it PBD is a capacitive divider between that and the segments' gate-drain capacitance to their
drains, which sit at IOUT (about 0.3 pF; both values inferred from the 1 % plateau and from the
MOS capacitor runs below), so VDD - PBD settles near 1 % of the ripple. Every
segment's gm (about 2.4 mS at level 8, weak to moderate inversion) turns that into IOUT; 1 to
1.6 MHz lies just above that corner. The post filter, the regulator's reference filter and the
regulator pass it to VDDR as they pass the DAC's own signal (the ripple enters where the DAC's
current does, so no filter after IOUT can take it off without taking the tuning path's pole
with it). On d2c71f1 this path and the regulator's pass devices were of one size and in phase
(-35.3 and -36.9 dB at 1 MHz, tt); on 99a2af8 the DAC's path is the larger by 2.7 dB at tt,
3.8 dB at ss 125 C, 1.5 dB at ff -40 C and 8.4 dB at ss -40 C.

Tried on copies of the idac (runs in docs/runs/supply.md): longer segments of the same area
(W=4 L=8) halve the gate-drain capacitance but lower PBD to 0.50 V and, with the diode's gm
falling, made ss 125 C worse (22.5 against 19.4 uA/V at 1.6 MHz); W=2 L=16 left PBD at 0.2 V; a
diode branch four times stronger (MNI m=8, MPD m=32) took 2.2 dB off at 1.6 MHz and moved VCTRL by
0.7 to 2.6 mV; eight times stronger gained less (its larger cascode adds capacitance on PBD).

Fix (tested, not applied: build/dev/supply/fix_idac.diff against 409ae6a, which applies with
`patch -p1`): a MOS capacitor MCX from VDD to PBD in circuits/idac.spice (pfet_01v8 W=10 L=5 m=86,
4300 um2, about 36 pF; gate on PBD, source, drain and body on VDD, |VGS| 1.02 to 1.24 V at the
sign-off corners, inverted),
so that PBD follows the rail through the capacitive divider above the diode's corner; cw_PBD grows
to 73.7 fF for the 86 gate terminals. m = 40 and m = 170 gave 1.6 and 3.0 dB against 2.5 dB for
m = 86 at tt 27 C (d2c71f1's regulator).

Its effect (99a2af8 against the same with the fix, split.py runs s_new / s_fixn, verify.py runs
ver_new / ver_fixn):
- the DAC's path at 1 / 1.6 MHz: -39.3 / -38.6 to -42.6 / -42.6 dB (tt 27 C), -36.4 / -36.3 to
  -39.7 / -40.2 (ss 125 C), -41.5 / -40.5 to -44.6 / -44.5 (ff -40 C), -34.3 / -34.0 to
  -38.0 / -38.4 dB (ss -40 C);
- the whole at 0.3 / 1 / 1.6 / 3 MHz: tt 27 C -37.6 / -35.5 / -35.4 / -36.9 to -37.8 / -37.9 /
  -38.0 / -38.0 dB; ss 125 C -36.3 / -34.6 / -35.0 / -38.9 to -36.7 / -37.4 / -38.0 / -40.2;
  ff -40 C -39.0 / -36.5 / -36.3 / -37.1 to -39.0 / -38.6 / -38.8 / -38.5; ss -40 C -35.1 /
  -31.9 / -32.1 / -35.6 to -35.5 / -34.8 / -35.3 / -37.0;
- least rejection from 100 kHz to 50 MHz: 35.35 to 37.65 dB (tt 27 C), 34.60 to 36.03 (ss 125 C,
  now at 100 kHz), 36.27 to 38.30 (ff -40 C), 31.83 to 34.67 (ss -40 C); against d2c71f1, the
  blocks of runs 9 to 12, the gain at the worst point is 8.3, 5.7 and 4.3 dB at tt, ss and ff
  (docs/failures/57 asked for 4.5 dB at tt and 2 dB at ss and ff, with margin 6 and 3 dB);
- at the seven points of verify.py (tt 27 C and every corner at -40 and 125 C) the least
  rejection rises at six and falls by 0.12 dB at ff 125 C (41.25 to 41.13 dB, at 100 kHz); from
  6 to 8 MHz the rejection falls by up to 4.1 dB (tt 125 C, 55.8 to 51.7 dB), where it is 40 to
  56 dB and the DAC's path no longer cancels part of the regulator's: the curve is not "no worse"
  at every frequency, only at its least;
- no DC change: VCTRL at levels 2, 7 and 12 within 0.01 mV, the supply current of bias and idac
  within 0.1 uA at all seven points; the tuning path's -3 dB point within 0.02 MHz (2.06 to 3.87
  MHz), bench model's fit of it 3 poles at 5.75 to 5.78 MHz (tt 50 MHz);
- start: VCTRL within 1 mV of its end 2.6 to 3.5 us after BIASEN rises, against 1.1 to 2.4 us;
  the sequencer waits 32 + 400 reference cycles (5.4 us at 80 MHz) before the band search.

Bench model (model estimate; supply_dj_ps in ps, 99a2af8 -> with the fix): tt 50 MHz 18.611 ->
14.367 (worst at 0.958 MHz both; the copy of 409ae6a with the diff: 14.367), ss 50 MHz 17.461 ->
13.333, ff 50 MHz 20.508 -> 16.020, ss 50 MHz -40 C 32.153 -> 23.424, ff 50 MHz 125 C 6.827 ->
6.563, tt 80 MHz 11.012 -> 8.438, ss 80 MHz 9.816 -> 7.469, ff 80 MHz 12.208 -> 9.333. rj_ps, bw_mhz and lock_us moved by at most 0.08 ps, 0.011 MHz and
0.3 us. The row supply_jitter (at most 25 ps) is met at all six sign-off points on 99a2af8 alone;
ss at -40 C is where it is not (32.15 ps), and the fix brings that to 23.42 ps. These figures leave
out the rail's direct paths to the output's timing (docs/failures/64).
