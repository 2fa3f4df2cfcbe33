# Regulator (ldo): the datasheet's regulator section

The ring's supply VDDR comes from a replica-biased regulator (circuits/ldo.spice; "Clock
Multiplication Techniques Using Digital MDLLs", Section IV-E, Fig. 13): a unity follower of VCTRL,
one loop, an error amplifier closed around a replica of the ring's PMOS that carries about an
eighth of the ring's current, the pass device matched to the replica's, 96 pF on VDDR, soft
start on EN and VDDR pulled to VSS when EN = 0. The circuit file's header gives every size and its
reason. Every figure below is from the **schematic** (transistor netlists with junction areas and
the estimated wire loads of docs/architecture.md); nothing here is from an extracted layout (the
regulator is not drawn) or from the model.

## How the figures are made (bench reg)

Bench reg (benches/reg.py, tandemrail/regbench.py) holds the regulator with the bias block that
feeds its NBIAS, VCTRL from a bench source and VDD from its source through 1 ohm. Its load is the
ring's equivalent, measured in the same run on the ring itself: the multiplexed ring (xro, MODE = 0,
band 3, with the detector and the output buffer on its taps) runs from a bench source on VDDR
stepped through 0.7, 0.85, 0.95, 1.05, 1.2, 1.35 and 1.5 V; at each step the bench reads the ring
frequency and its mean current, and at 640 MHz (and 400 MHz) it takes the VDDR the ring needs, its
current and its slope dI/dV. The regulator then drives a resistor 1/g to a bench source at V - I/g
(the ring's current at its VDDR, the ring's change of current with VDDR around it). At one VDDR the
ring's mean current hardly moves with the band (tt 27 C, the same staircase: 0.579, 0.574 and 0.571
mA at 1.1 V in bands 0, 3 and 11 while the ring runs 656, 517 and 319 MHz; 1.094, 1.115 and 1.119 mA
at 1.3 V; build/dev/regulator/bands.py, the ring of commit b1cf784), so one band stands for all. The
equivalent leaves out the ring's own capacitance on VDDR, which would help at high frequency: the
PSRR is a lower bound in that respect.

- dropout_mv: rail minus VDDR where VDDR has fallen 10 mV below its setting (DC sweep of the rail
  from the corner's voltage down), ring load at 640 MHz.
- psrr_worst_db: the least of -20 log10 |v(VDDR) / v(VDD)| from 100 kHz to 50 MHz (.ac, 20 points
  a decade, ring load at 640 MHz); the curve goes to $SIGNOFF_DIR/psrr.csv.
- load_step_mv: the largest excursion of VDDR after the load steps (1 ns edges) from the ring's
  400 MHz current to its 640 MHz current at the 640 MHz VDDR and back, with the 640 MHz slope.
- soft_start_us: from EN's rising edge (through the bench's buffer-size source, 100 ps edge) to
  VDDR at 90 % of its final value, a resistor drawing the 640 MHz current at the setting on VDDR.

## Figures at every corner and both temperature ends

Runs: bench reg's own decks (tandemrail.regbench.run_all) on headers from
tandemrail.spice.write_header at each corner's process, rail and passives, at -40 C and 125 C
besides the corner's own temperature, with circuits/ldo.spice of commit 7199ea8 and the other
leaves and the parents of commit de38490 (build/dev/regulator/run_fin_<corner>_<temp>/,
dev_reg.py, 86 to 127 s a point on a shared machine). The sign-off command's figures are in the
next paragraph. The ring's VDDR and current at 640 MHz come from the same runs.

| Corner, rail, temperature | VDDR at 640 MHz (ring) | VDDR - VCTRL | Dropout | Least PSRR (at) | PSRR 1 / 10 / 50 MHz | Load step 400 <-> 640 MHz (up / down) | Soft start, EN to 90 % (overshoot) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.1280 V | +0.0 mV | 54.5 mV | 37.86 dB (7.66 MHz) | 41.6 / 38.0 / 39.2 dB | 95.4 mV (-95.4 / +91.1) | 4.49 us (0.00 mV) |
| tt, 1.8 V, -40 C | 1.2050 V | -1.0 mV | 49.7 mV | 38.28 dB (12.24 MHz) | 45.2 / 38.3 / 38.9 dB | 74.8 mV (-74.8 / +72.1) | 4.07 us (0.00 mV) |
| tt, 1.8 V, 125 C | 1.0430 V | +3.0 mV | 69.4 mV | 37.70 dB (6.06 MHz) | 40.2 / 38.0 / 39.8 dB | 108.4 mV (-108.4 / +103.1) | 4.87 us (0.00 mV) |
| ss, 1.71 V, -40 C | 1.3250 V | -2.0 mV | 34.1 mV | 37.54 dB (15.48 MHz) | 57.4 / 37.6 / 37.8 dB | 102.3 mV (-102.3 / +97.3) | 3.58 us (0.00 mV) |
| ss, 1.71 V, 125 C | 1.1740 V | +1.0 mV | 46.3 mV | 37.06 dB (6.06 MHz) | 40.4 / 37.4 / 38.9 dB | 136.1 mV (-136.1 / +128.5) | 5.39 us (0.05 mV) |
| ff, 1.89 V, -40 C | 1.1040 V | +0.0 mV | 87.0 mV | 39.00 dB (9.68 MHz) | 42.2 / 39.0 / 40.2 dB | 69.5 mV (-69.5 / +67.0) | 3.59 us (0.00 mV) |
| ff, 1.89 V, 125 C | 0.9358 V | +3.6 mV | 199.4 mV | 38.64 dB (5.39 MHz) | 41.0 / 39.0 / 40.8 dB | 89.4 mV (-89.4 / +85.3) | 3.88 us (0.00 mV) |

Ring at 640 MHz (band 3, same runs): 0.776 mA, 2.67 mS at 1.128 V (tt 27 C); 0.939 mA, 2.80 mS
at 1.325 V (ss -40 C); 0.639 mA, 2.23 mS at 0.936 V (ff 125 C); at 400 MHz 0.36 to 0.56 mA.
"VDDR - VCTRL" is the DC sweep's value at the corner's rail, to the 1 mV that the printout keeps.

The sign-off command, `signoff sim signoff/mdll.toml reg --corner C` on the working tree at commit
7199ea8 (the corners' own temperatures; a shared machine, one core a run): tt 27 C dropout 54.48 mV,
PSRR 37.86 dB, load step 95.37 mV, soft start 4.485 us (105 s); ss 125 C 45.92 mV, 37.07 dB,
136.27 mV, 5.396 us (111 s); ff -40 C 86.26 mV, 38.68 dB, 67.92 mV, 3.584 us (117 s). The
development runs above differ from these in the last digits (their leaves are of commit de38490).

VDDR against VCTRL over the load (DC, a bench current source of 0.05 to 3 mA on VDDR, VCTRL = 0.8,
1.2 and 1.5 V, each corner at -40 C and 125 C; build/dev/regulator/dcload.py on the circuit of
commit 15a6689, whose DC path is this one's): VDDR - VCTRL stays within -3.1 to +6.6 mV at every
point (the largest, +6.6 mV, at ff 125 C, 0.8 V, 3 mA), including VCTRL = 1.5 V with 3 mA at
ss -40 C on 1.71 V (-2.7 mV).

## PSRR curve

![PSRR from 100 kHz to 50 MHz at every corner and both temperature ends](plots/psrr_corners.png)

docs/plots/psrr_corners.png: the curves of the runs above (bench reg's .ac deck, schematic), with
the first cut of the regulator (a 2 uA replica with a second, slow trim integrator, 30 pF on VDDR;
commit b1cf784, with the ring of that commit) at tt 27 C for comparison. The first cut rejected more
below about 1.5 MHz (60 dB at 100 kHz, its trim integrator's gain) and fell to 19.2 dB at 50 MHz;
this regulator stays between 37.0 and 63 dB over the whole band at every point. Below 1 MHz the rail
reaches the ring through VCTRL as well (the tuning path's own supply transfer, which bench model
measures with this regulator in it); that path is not this bench's.

## Response to VCTRL, to the ring's start, and stability

A 10 mV step of VCTRL (1 ns edge; build/dev/regulator/vstep.py, ring-like equivalents on VDDR;
tt 27 C, ss -40 C, ff -40 C): at 640 MHz's operating point (1.17 V, 0.76 mA, 2.45 mS) VDDR's
10-90 % time is 52 to 64 ns, its overshoot 17 to 22 %, 5 % settling within 0.34 to 0.49 us; at the
lightest load (0.9 V, 0.05 mA, 0.6 mS) the overshoot is 26 to 37 % (ff -40 C the most) and
settling up to 0.86 us. No point rang or oscillated. With the slow path's resistor twice as long
(commit 15a6689) the same steps overshot 15 to 21 % and 21 to 34 % but settled up to 1.2 us, and
at ss 125 C and ff 125 C 0 to 13 %. The VDDR pole g_ring / C_D is 4.5 MHz at 640 MHz and 3.4 MHz
at 400 MHz (tt 27 C; C_D 95.8 pF at 1.17 V by .ac of the bypass alone).

The replica matches the running ring only to about 10 %, so a sudden change of the ring's current
moves VDDR first and the slow path (RF CF, 0.76 MHz) takes it out. The ring started from bench
loop's kick (FBP 0 V, FBN 1 V, so that the static ring draws nothing at the operating point) with
the regulator at VCTRL = 1.173 V, tt 27 C (build/dev/regulator/ringstart.py, the ring of commit
259eac0): VDDR fell by 42 mV within 100 ns and was back within 2 mV at 600 ns (ring at 725 MHz
there). A bench that starts the ring from a static operating point has to let VDDR settle for
about 0.6 us (docs/failures/34).

## What is not met or not run

- The load step (70 to 136 mV) is large: a step of load current at a fixed VDDR is taken by the
  ring's own conductance and the 96 pF at first, and the loop corrects VDDR itself only below
  0.76 MHz (above that it regulates the replica, which does not see the load). The ring's own
  current follows VDDR, which the replica copies, so this figure overstates what the ring does in
  the loop; a band change at a fixed VDDR moves its current by 1.4 % at 1.1 V and 2.3 % at 1.3 V
  (bands 0 to 11, above).
- The soft start ends 3.6 to 5.4 us after EN, with under 0.1 mV of overshoot.
- The pass ratio N = 8.2 was set on the ring of commit b1cf784; the ring of commit de38490 draws
  more at a given VDDR (its matched reference path is on VDDR), VREP sits 50 mV (tt 27 C) to
  70 mV (ss -40 C) above VDDR, and a 10 mV VCTRL step at 1.5 V, ss -40 C overshoots 31.5 %
  (docs/failures/34). N of about 9.6 would suit that ring; not run.
- No figure here is from an extracted layout, and no mismatch run was made.
- Rows of the specification that this section feeds: supply_jitter (model) is the model bench's.

## Planted fault

tests/faults/ldo_bypass_mos_decade_small.patch writes the MOS bypass capacitance with m=17 instead
of 170 (about 37 pF on VDDR instead of 96 pF). On a copy of the tree at commit 7199ea8 with it
applied, `signoff sim signoff/mdll.toml reg` printed psrr_worst_db = 31.22 at tt (37.86 without it)
and 31.11 at ss (37.07), the rejection falling from 10 MHz up; dropout and soft start did not move
and the load step grew by 9 to 13 mV. It was not run at ff, nor through the model.
