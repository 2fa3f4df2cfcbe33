# Regulator (ldo): the datasheet's regulator section

The ring's supply VDDR comes from a replica-biased regulator (circuits/ldo.spice; "Clock
Multiplication Techniques Using Digital MDLLs", Section IV-E, Fig. 13): a unity follower of VCTRL,
one loop, one folded-cascode amplifier with two input pairs, about 123 pF on VDDR, a 40 uA minimum load,
soft start on EN and VDDR pulled to VSS when EN = 0. Pair 1 takes FB, which carries VDDR up to about 30 MHz (RF CF)
and above that a replica of the ring's load that carries 1/7.13 of the ring's current (the pass
device matched to the replica's); pair 2 takes VDDR against VDDR low-passed (RB CB), so that the
loop sees VDDR itself without taking weight from the replica, whose feedback cancels the rail's
ripple. The circuit file's header gives every size and its reason. Every figure below is from the
**schematic** (transistor netlists with junction areas and the estimated wire loads of
docs/architecture.md); nothing here is from an extracted layout (the regulator is not drawn) or
from the model.

## How the figures are made (bench reg)

Bench reg (benches/reg.py, tandemrail/regbench.py) holds the regulator with the bias block that
feeds its NBIAS and VDD from its source through 1 ohm. Since f15fa39 its VCTRL comes from the
tuning path as in mdll (idac at one DAC level into lpf, fdac at the fine path's zero on FB): the
level whose VDDR lies nearest the ring's 640 MHz point; until then VCTRL was a bench source at
that point, and the sections below that name no later run are of that bench. Its load is the
ring's equivalent, measured in the same run on the ring itself: the multiplexed ring (xro, MODE = 0,
band 3, with the detector and the output buffer on its taps) runs from a bench source on VDDR
stepped through 0.7, 0.85, 0.95, 1.05, 1.2, 1.35 and 1.5 V; at each step the bench reads the ring
frequency and its mean current, and at 640 MHz (and 400 MHz) it takes the VDDR the ring needs, its
current and its slope dI/dV. The regulator then drives a resistor 1/g to a bench source at V - I/g
(the ring's current at its VDDR, the ring's change of current with VDDR around it). The
equivalent leaves out the ring's own capacitance on VDDR, which would help at high frequency: the
PSRR is a lower bound in that respect.

At one VDDR the present ring's current moves with the band by more than the earlier ring's did
(its reference path's four dcell copies and their banks are on VDDR): band 15 draws 6 to 9 % more
than band 0 at tt and ff 125 C, 5 to 24 % more at tt and ss -40 C (bench reg's staircase at 0.95,
1.05, 1.15, 1.25 and 1.4 V, bands 0 and 15, the ring of git HEAD 7d4db8a; build/dev/regulator2/
iv.py, iv_<corner>_<temp>_b<band>/iv.json). Band 3 stands for the ring in the figures; the band's
change is one of the steps that the recovery figures below cover.

- dropout_mv: rail minus VDDR where VDDR has fallen 10 mV below its setting (DC sweep of the rail
  from the corner's voltage down), ring load at 640 MHz.
- psrr_worst_db: the least of -20 log10 |v(VDDR) / v(VDD)| from 100 kHz to 50 MHz (.ac, 20 points
  a decade, ring load at 640 MHz); the curve goes to $SIGNOFF_DIR/psrr.csv.
- load_step_mv: the largest excursion of VDDR after the load steps (1 ns edges) from the ring's
  400 MHz current to its 640 MHz current at the 640 MHz VDDR and back, with the 640 MHz slope.
- soft_start_us: from EN's rising edge (through the bench's buffer-size source, 100 ps edge) to
  VDDR at 90 % of its final value, a resistor drawing the 640 MHz current at the setting on VDDR.

Besides the figures, bench reg prints the recovery line (not a figure): the ring's equivalent at
its 640 MHz point stepped 5 % up and back (1 ns edges, 0.5 ns time step cap), and the time for
VDDR to come within 0.4 mV of its final value after each step.

## This version: VCTRL from the tuning path (f15fa39)

`signoff sim signoff/mdll.toml reg --corner C` on f15fa39 (docs/runs/reg.md runs 40-42; schematic,
the corners' own temperatures). The dropout is now the whole tuning path's: VDDR falls 10 mV below
its setting where idac's cells run out of headroom (docs/runs/reg.md), 220 to 260 mV before the regulator
alone did; the least PSRR is the rail's path through idac, lpf and the regulator together, as
bench model's supply sweep takes it.

| Corner | DAC level (VCTRL, VDDR) | Dropout | Least PSRR (at) | Load step | Soft start | Recovery (up / down) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 5 (1.1341 V, 1.1386 V) | 261.96 mV | 38.19 dB (323 kHz) | 23.011 mV | 4.683 us | 61.0 / 61.3 ns |
| ss, 1.71 V, 125 C | 14, the top (1.1664 V, 1.1726 V) | 256.98 mV | 36.14 dB (100 kHz) | 33.541 mV | 5.729 us | 80.7 / 81.2 ns |
| ff, 1.89 V, -40 C | 1 (1.1114 V, 1.1153 V) | 315.12 mV | 38.82 dB (459 kHz) | 16.986 mV | 3.700 us | 47.6 / 47.8 ns |

At ss 125 C band 3, the band that stands for the ring here, reaches only 619.4 MHz at the top
level (VDDR 17.1 mV below its 640 MHz point); the loop picks a faster band there (band 1 at ss
80 MHz, docs/runs/loop.md run 101). The other temperature ends were not run on this bench.

## The reference filter's capacitors (an earlier bench: VCTRL from a bench source)

The table below was made with the reference filter's capacitors of a quarter of the present ones
(CI1 0.24 pF, CI2 0.11 pF). With the present ones (CI1 0.92 pF, CI2 0.42 pF: the circuit file's
header gives the reason, the modulator's error reaching the ring edge at 50 MHz), `signoff sim
signoff/mdll.toml reg --corner C --out build/dev/loop2/ci4/reg_C` on the working tree (the
corners' own temperatures) gave, schematic:

| Corner | Dropout | Least PSRR | Load step | Soft start |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 36.04 mV | 43.12 dB | 22.104 mV | 4.427 us |
| ss, 1.71 V, 125 C | 32.39 mV | 41.06 dB | 30.371 mV | 5.337 us |
| ff, 1.89 V, -40 C | 55.19 mV | 42.53 dB | 16.196 mV | 3.530 us |

The other temperature ends were not rerun with these capacitors; the table below stands for them
with the smaller ones.

## The fine current DAC on FB (an earlier bench: VCTRL from a bench source)

FB is now ldo's last port, and bench reg's regulator decks carry fdac (circuits/fdac.spice) on it
at code 64, the fine path's zero, as mdll does: its bleed and code 64 sink 1.45 uA from FB at
tt 27 C, which sets VDDR 4.2 mV above VCTRL (2.9 to 6.6 mV over the seven points). `signoff sim
signoff/mdll.toml reg --corner C --out build/dev/fdac/reg_C` on the working tree (the corners' own
temperatures; the ring's staircase of the present blocks: 1.1406 V, 0.807 mA at 640 MHz at tt,
1.1912 V, 0.941 mA at ss) printed, schematic:

| Corner | Dropout | Least PSRR | Load step | Soft start | Recovery (up / down) | VDDR - VCTRL |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 38.38 mV | 42.96 dB (100 kHz) | 22.889 mV | 4.415 us | 60.8 / 61.1 ns | +4.5 mV |
| ss, 1.71 V, 125 C | 34.28 mV | 40.70 dB (50 MHz) | 32.814 mV | 5.317 us | 79.6 / 80.0 ns | +6.1 mV |

The same bench's decks with fdac taken off FB (development runs on the kit's headers,
build/dev/fdac/reg_nofdac.py): tt 27 C 35.86 mV, 43.15 dB, 23.027 mV, 4.419 us; ss 125 C
33.06 mV, 41.03 dB, 32.913 mV, 5.315 us, against 38.38 mV, 42.96 dB, 22.889 mV, 4.415 us and
34.60 mV, 40.78 dB, 32.716 mV, 5.309 us with it. fdac costs 1.5 to 2.5 mV of dropout (VDDR sits
higher by its offset) and 0.2 to 0.25 dB of the least PSRR; the load step and the soft start do
not move. The differences from the table above (load step 22.1 / 30.4 mV, dropout 36.0 / 32.4 mV)
are not fdac's, since the decks without it show them too: the ring's staircase has moved since
that table (at tt 1.1406 V, 0.807 mA against 1.1273 V, 0.771 mA). fdac's own figures (its step,
bandwidth, the charge of a code change, its supply and noise paths at every point) are in its
circuit file's header.

## Figures at every corner and both temperature ends

Runs: bench reg's own decks (tandemrail.regbench.run_all) on headers from
tandemrail.spice.write_header at each corner's process, rail and passives, at -40 C and 125 C
besides the corner's own temperature, with the committed regulator and the other leaves and the
parents of git HEAD 7d4db8a (build/dev/regulator2/devreg.py, reg_g5_<corner>_<temp>/, 52 to 79 s
a point on a shared machine). The ring's VDDR and current at 640 MHz come from the same runs.

| Corner, rail, temperature | VDDR at 640 MHz (ring) | VDDR - VCTRL | Dropout | Least PSRR (at) | PSRR 1 / 10 / 50 MHz | Load step 400 <-> 640 MHz (up / down) | Soft start, EN to 90 % (overshoot) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.1273 V | +0.4 mV | 36.0 mV | 39.30 dB (6.81 MHz) | 46.0 / 40.9 / 44.5 dB | 21.8 mV (-21.8 / +20.6) | 4.38 us (0.00 mV) |
| tt, 1.8 V, -40 C | 1.2044 V | -0.5 mV | 35.7 mV | 38.42 dB (6.81 MHz) | 44.9 / 39.6 / 45.4 dB | 17.9 mV (-17.9 / +16.9) | 3.99 us (0.00 mV) |
| tt, 1.8 V, 125 C | 1.0426 V | +2.0 mV | 34.5 mV | 42.97 dB (50.00 MHz) | 60.7 / 46.9 / 43.0 dB | 24.0 mV (-24.0 / +22.6) | 4.75 us (0.00 mV) |
| ss, 1.71 V, -40 C | 1.3247 V | -1.3 mV | 28.2 mV | 37.93 dB (6.06 MHz) | 44.3 / 40.0 / 41.7 dB | 22.6 mV (-22.6 / +21.4) | 3.55 us (0.00 mV) |
| ss, 1.71 V, 125 C | 1.1735 V | +1.0 mV | 32.7 mV | 41.16 dB (5.39 MHz) | 49.0 / 44.6 / 41.3 dB | 30.0 mV (-30.0 / +28.2) | 5.26 us (0.04 mV) |
| ff, 1.89 V, -40 C | 1.1030 V | +0.2 mV | 55.4 mV | 38.59 dB (8.61 MHz) | 45.7 / 38.9 / 48.4 dB | 16.1 mV (-16.1 / +15.3) | 3.50 us (0.00 mV) |
| ff, 1.89 V, 125 C | 0.9345 V | +3.0 mV | 39.9 mV | 43.78 dB (50.00 MHz) | 46.4 / 47.3 / 43.8 dB | 20.3 mV (-20.3 / +19.2) | 3.79 us (0.00 mV) |

Ring at 640 MHz (band 3, same runs): 0.771 mA, 2.62 mS at 1.127 V (tt 27 C); 0.938 mA, 2.80 mS
at 1.325 V (ss -40 C); 0.640 mA, 2.37 mS at 0.935 V (ff 125 C). The previous regulator (commit
7199ea8) in the same bench: least PSRR 37.06 (ss 125 C) to 39.00 dB, dropout 34.1 to 199.4 mV,
load step 69.5 to 136.1 mV, soft start 3.58 to 5.39 us (docs/runs/reg.md run 11). Point by point
every column above is that or better, except the least PSRR at ff -40 C (38.59 against 39.00 dB);
the least over all points rose from 37.06 to 37.93 dB.

The sign-off command, `signoff sim signoff/mdll.toml reg --corner C` on the working tree with the
committed regulator (the corners' own temperatures; a shared machine, one core a run): tt 27 C
dropout 36.04 mV, PSRR 39.30 dB, load step 21.829 mV, soft start 4.378 us, recovery line 62.3 /
62.6 ns (81 s, 77 s of CPU); ss 125 C 32.39 mV, 41.20 dB, 29.955 mV, 5.273 us, 81.5 / 81.9 ns
(82 s, 73 s of CPU); ff -40 C 55.07 mV, 38.35 dB, 15.998 mV, 3.494 us, 48.5 / 48.8 ns (109 s,
105 s of CPU). The recovery line is the time for VDDR to come within 0.4 mV after the +5 % step
and after the step back (build/signoff/mdll.sim.reg/spec/reg/<corner>/command.log).

## PSRR curve

![PSRR from 100 kHz to 50 MHz of the tuning path with this regulator, tt, ss and ff](plots/psrr_tuning_path.png)

docs/plots/psrr_tuning_path.png: the rail's transfer to VDDR through the whole tuning path (bias,
idac at the DAC level nearest the ring's 640 MHz point, lpf, this regulator, fdac at the fine
path's zero; the ring's stand-in as the load), bench reg on the schematic in the CI command's run
of 9f5f376 at tt 1.8 V 27 C, ss 1.71 V 125 C and ff 1.89 V -40 C (build/signoff/mdll/spec/reg/
<corner>/psrr.csv of that run; `python3 -m tandemrail.psrrplot OUT_PNG RUN_DIR TITLE` draws it).
Its least over 100 kHz to 50 MHz is 38.19 dB at tt (0.323 MHz), 36.14 dB at ss (0.1 MHz) and
38.82 dB at ff (0.459 MHz), at the band's low end, where the rail reaches VDDR through idac and lpf
as well as through the regulator; it peaks at 55.76 dB (tt, 17.4 MHz), 62.12 dB (ss, 12.2 MHz) and
52.56 dB (ff, 22.0 MHz) and reads 43.43, 40.79 and 46.18 dB at 50 MHz. The
regulator alone (VCTRL from a bench source) is the curve of the runs above; the plot of the
previous regulator (commit 7199ea8) is gone with it.

## Recovery after a change of the ring's current, and stability

These are datasheet lines, not limit rows; bench reg does not print them as figures. All are from
the schematic.

| Event | Measure | This regulator | Previous (7199ea8 / git HEAD 7d4db8a) |
|---|---|---|---|
| Ring's current steps +-5 % (a band change or a few DAC levels), 640 MHz load | VDDR within 0.4 mV of its final value | 49 to 83 ns (peak 1.8 to 2.9 mV) | 530 to 790 ns (peak 8.1 to 13.8 mV) |
| The same at the 400 MHz load | VDDR within 0.4 mV | 49 to 84 ns (peak 1.2 to 1.9 mV) | not run |
| The ring started from bench loop's kick (the ring itself on the regulator, VCTRL at the 640 MHz VDDR) | VDDR, averaged over a reference cycle, within 2 mV / 0.4 mV of its final value | 58 to 77 ns / 96 to 145 ns (raw dip 7.1 to 14.3 mV); band 15 at tt 27 C (320 MHz, the regulator of commit 112c64b, without the minimum load): 72 / 143 ns | tt 27 C: not within 2 mV by 600 ns (raw dip 48.9 mV) |
| The ring's equivalent stepped from no current to the full current (the current at a fixed VDDR, harsher than the ring) | VDDR within 2 mV | 114 to 182 ns (dip 55 to 91 mV; from the minimum load's 40 uA) | tt 27 C 1169 ns, ss 125 C 1498 ns (dip 263, 358 mV) |
| 10 mV step of VCTRL (1 ns edge), 640 MHz load | overshoot; 5 % settling | 1.5 to 8.0 %; 72 to 108 ns | 12.0 % (tt 27 C), 16.5 % (ss 125 C); 370, 512 ns |
| The same at the 400 MHz load | overshoot; 5 % settling | 3.3 to 11.1 %; 72 to 136 ns | not run |
| The same at 0.05 mA, 0.6 mS, 0.9 V (lighter than any ring load) | overshoot | 16.3 to 24.0 % (seven points) | 26 to 37 % (docs/runs/reg.md; tt 27 C, ss and ff -40 C) |

Runs: build/dev/regulator2/dev.py (bench reg's regulator deck with the ring's equivalent of
ops.json, the ring's 640 and 400 MHz points at each corner and temperature; steps at 3, 4 and
5 us after a 3 us settle, 0.1 ns step cap; the +-5 % step moves the equivalent's source by
0.05 I / g, so the ring's current changes by 5 % at a fixed VDDR), pts_g5.log, checks_g5.log and
dev_g5_<corner>_<temp>_<640|400|light>/; the previous regulator: pts_head.log. The ring's start:
ringstart.py (xro band 3, bbpd and outbuf on its taps, REF at 80 MHz, MODE = 0, .ic FBP 0 V and
FBN 1 V as bench loop kicks it, 0.6 us, 30 ps steps), rs_g5_<corner>_<temp>.log and
rs_g5_<corner>_<temp>_b3/post.json; settling is read on VDDR averaged over one reference cycle
(tandemrail.regbench.window_mean and settling_time), because the ring's charge pulses and the
reference path's 80 MHz switching leave about +-2 mV of ripple on the raw VDDR (docs/failures/47).

VCTRL to VDDR (.ac, the ring's equivalent at 640 MHz; build/dev/regulator2/vtf.py, checks_g5.log): -3 dB at
7.9 MHz (tt 27 C), 5.6 MHz (ss 125 C), 10.0 MHz (ff -40 C) with no peaking, phase -14, -19 and
-11 degrees at 1 MHz; the previous regulator had -3 dB at 5.0, 4.0 and 5.0 MHz with 0.95, 1.39
and 0.17 dB of peaking near 1 MHz (-17, -21, -16 degrees at 1 MHz). The tuning path (lpf, then
this follower) sees less of the regulator's lag than before.

At the top of the ring's range at ss -40 C on 1.71 V (bench equivalents of 1.28 mA, 3.2 mS at
1.4 V and 1.45 mA, 3.0 mS at 1.5 V; dev.py top14, top15, checks_g5.log): the +-5 % step settles
in 68 ns at both, a VCTRL step overshoots 0.8 and 0.6 %, and the least PSRR is 38.07 dB at 1.4 V
and 31.09 dB at 1.5 V (7.7 MHz; 0.21 V across the pass device, beyond the 1.33-1.40 V that the ring needs there),
where the previous regulator had 608 ns, 31.5 % and 17.62 dB at 1.5 V.

Why the recovery is fast now, and where its limit lies: after a step dI of the ring's current the
loop first holds gm1 VREP + gm2 VDDR, leaving gm1 / (gm1 + gm2) = 1/3 of dI / g_ring on VDDR, and
that rest decays with RF CF (1 + gm2 / gm1), about 15 ns with RF CF about 5 ns (circuit header).
A faster RF CF and a larger gm2 each trade against the rail rejection between the VDDR pole and
RF CF's corner, which rests on the amplifier's gain there; the present sizes leave the least PSRR
0.9 dB above 37 dB at ss -40 C (docs/failures/44, 45).

## Replica and pass ratio

The replica is fitted to the ring as it is now (xro with the reference path's four dcell copies
on VDDR): bench reg's staircase (ring_iv) at 0.95, 1.05, 1.15, 1.25 and 1.4 V, bands 0 and 15,
tt 27 C and tt, ss and ff each at -40 C and 125 C, against candidate replica devices swept at DC
(build/dev/regulator2/iv.py, repfit.py, fitmix.py). N = 164 / 23 = 7.13 with a replica of pfet W=1
L=0.15 m=2 (source on VREP, gate and drain on VSS) in parallel with nfet W=0.42 L=1 m=2 (gate and
drain on VREP): the ring's current over N times the replica's lies within 0.86 to 1.13 wherever the
ring runs (geometric mean 0.98). The previous replica (the pfet alone) with N = 8.2 gave 0.95 to
1.74 (geometric mean 1.17; 1.25 to 1.58 at tt and ss -40 C), which is why VREP sat 50 to 70 mV
above VDDR (docs/failures/34). Single devices did no better than -19 % .. +49 % (the pfet); the
pfet's current rises with temperature faster than the ring's, the strongly inverted nfet's falls.
What no static replica can follow is the band (up to 24 % at one VDDR, above); pair 2 takes that
out within the recovery times above.

VDDR against VCTRL over the load (DC, a bench current source of 0.05 to 3 mA on VDDR, VCTRL = 0.8,
1.2 and 1.5 V, the seven points; build/dev/regulator2/dcload.py on the committed circuit,
dcload_g5.log): VDDR - VCTRL stays within -2.5 to +5.3 mV (the largest at ff 125 C, 0.8 V;
-3.1 to +6.6 mV on the circuit of commit 15a6689), including VCTRL = 1.5 V with 3 mA at ss -40 C
on 1.71 V (-1.8 mV, VG at 0.44 V).

## What is not met or not run

- The ring's start settles to 2 mV in 58 to 77 ns at the seven points (the aim's 150 ns is met).
  The ring's equivalent
  stepped from no current to the full current at a fixed VDDR (a harsher event than the ring's
  start, whose current grows with VDDR as it recovers) settles to 2 mV in 114 to 182 ns: above
  150 ns at tt 125 C, ss -40 C and ss 125 C.
- At the lightest load run (0.05 mA, 0.6 mS, not a ring load) a 10 mV VCTRL step overshoots up to
  24.0 % (ff -40 C); at the ring's 400 and 640 MHz loads at most 11.1 %.
- Mismatch was run at DC only: VDDR - VCTRL with the kit's mismatch (MC_MM_SWITCH = 1, seeds 1 to
  20, the ring's equivalent at 640 MHz; build/dev/regulator2/mm.py, mm_fin.log): sigma 2.94 mV at
  tt 27 C, 2.99 mV at ss -40 C, 2.98 mV at ff 125 C, the worst sample -9.3 mV (ss -40 C); the
  previous regulator in the same deck 3.19, 3.08 and 3.40 mV, worst -10.3 mV (mm_head.log). At DC
  VDDR - VCTRL = -(Vos1 + 2 Vos2) besides the replica's share (pair 2's offset reaches VDDR times
  gm2 / gm1); the samples show no larger spread than before. The recovery and the rejection were not run with mismatch, and no figure here is from an
  extracted layout.
- Power: the amplifier draws about 330 uA from VDD (170 uA before), the replica about 1/7.13 of
  the ring's current (1/8.2 before) and the minimum load 40 uA: about 0.4 mW more at tt 640 MHz;
  bench loop's power row was not rerun here.
- Rows of the specification that this section feeds: supply_jitter (model) is the model bench's.

## Planted fault

tests/faults/ldo_bypass_mos_decade_small.patch writes the MOS bypass capacitance with m=24 instead
of 240 (about 39 pF on VDDR instead of about 123 pF). On a copy of the tree with the committed
regulator and the patch applied (build/dev/regulator2/faultcopy), `signoff sim signoff/mdll.toml
reg --corner tt` printed psrr_worst_db = 37.12 (39.30 without it), the least moving to 50 MHz;
the load step grew from 21.83 to 26.82 mV, dropout and soft start did not move. At ss (125 C) it
printed 32.99 dB (41.20 without it) and a load step of 36.01 mV (29.96). With the amplifier
holding VDDR up to a few MHz the fault moves the least PSRR by 2.2 dB at tt and 8.2 dB at ss,
where it moved it 6.6 and 6.0 dB on the previous regulator. It was not run at ff, nor through the
model.
