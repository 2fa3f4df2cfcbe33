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
ring's equivalent, measured in the same run on the ring itself: the multiplexed ring (xro,
MODE = 0, band 3, with the detector and the output buffer on its taps) runs from a bench source on
VDDR stepped through 0.8, 0.95, 1.1, 1.3 and 1.5 V; at each step the bench reads the ring frequency
and its mean current, and at 640 MHz (and 400 MHz) it takes the VDDR the ring needs, its current
and its slope dI/dV. The regulator then drives a resistor 1/g to a bench source at V - I/g (the
ring's current at its VDDR, the ring's change of current with VDDR around it). At one VDDR the
ring's mean current hardly moves with the band (tt 27 C, the same staircase: 0.579, 0.574 and
0.571 mA at 1.1 V in bands 0, 3 and 11 while the ring runs 656, 517 and 319 MHz; 1.094, 1.115 and
1.119 mA at 1.3 V; build/dev/regulator/bands.py), so one band stands for all. The equivalent leaves out the ring's own capacitance on VDDR, which would help at
high frequency: the PSRR is a lower bound in that respect.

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
besides the corner's own temperature, leaves of the tree at 78b3a27 with circuits/ldo.spice of
commit 15a6689 (build/dev/regulator/run_m_<corner>_<temp>/, dev_reg.py). The sign-off command
`signoff sim signoff/mdll.toml reg --corner C` on the tree at 15a6689 and later gave: tt 27 C
dropout 44.21 mV, PSRR 37.92 dB, load step 104.89 mV, soft start 4.276 us (56 s of one core);
ss 125 C 39.53 mV, 36.73 dB, 150.13 mV, 5.132 us (52 s); ff -40 C 59.00 mV, 38.79 dB, 78.76 mV,
3.426 us (75 s). The ring's VDDR and current at 640 MHz come from the same runs.

| Corner, rail, temperature | VDDR at 640 MHz (ring) | VDDR - VCTRL | Dropout | Least PSRR (at) | PSRR 1 / 10 / 50 MHz | Load step 400 <-> 640 MHz (up / down) | Soft start, EN to 90 % (overshoot) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.1730 V | +0.0 mV | 44.2 mV | 37.92 dB (7.66 MHz) | 41.0 / 38.0 / 39.3 dB | 104.9 mV (-104.9 / +100.7) | 4.28 us (0.53 mV) |
| tt, 1.8 V, -40 C | 1.2470 V | -1.0 mV | 40.1 mV | 38.04 dB (9.68 MHz) | 43.5 / 38.0 / 38.9 dB | 95.9 mV (-95.9 / +92.3) | 3.87 us (0.86 mV) |
| tt, 1.8 V, 125 C | 1.0910 V | +2.0 mV | 59.4 mV | 37.30 dB (4.26 MHz) | 38.5 / 38.0 / 39.8 dB | 131.8 mV (-131.8 / +125.5) | 4.65 us (0.23 mV) |
| ss, 1.71 V, -40 C | 1.3530 V | -2.0 mV | 28.8 mV | 37.70 dB (15.48 MHz) | 51.5 / 37.8 / 37.9 dB | 102.7 mV (-102.7 / +98.4) | 3.35 us (0.02 mV) |
| ss, 1.71 V, 125 C | 1.2140 V | +1.0 mV | 39.8 mV | 36.74 dB (4.79 MHz) | 38.2 / 37.3 / 39.0 dB | 149.1 mV (-149.1 / +141.8) | 5.12 us (0.01 mV) |
| ff, 1.89 V, -40 C | 1.1550 V | +0.0 mV | 59.1 mV | 39.10 dB (9.68 MHz) | 42.6 / 39.1 / 40.2 dB | 79.7 mV (-79.7 / +77.1) | 3.43 us (4.02 mV) |
| ff, 1.89 V, 125 C | 0.9819 V | +3.6 mV | 164.1 mV | 39.10 dB (6.81 MHz) | 41.3 / 39.3 / 40.9 dB | 102.1 mV (-102.1 / +97.9) | 3.70 us (3.12 mV) |

Ring at 640 MHz (band 3, same runs): 0.772 mA, 2.71 mS at 1.173 V (tt 27 C); 0.904 mA, 3.07 mS
at 1.353 V (ss -40 C); 0.645 mA, 2.41 mS at 0.982 V (ff 125 C); at 400 MHz 0.35 to 0.53 mA.
"VDDR - VCTRL" is the DC sweep's value at the corner's rail, to the 1 mV that the printout keeps.

VDDR against VCTRL over the load (DC, a bench current source of 0.05 to 3 mA on VDDR, VCTRL = 0.8,
1.2 and 1.5 V, each corner at -40 C and 125 C; build/dev/regulator/dcload.py): VDDR - VCTRL stays
within -3.1 to +6.6 mV at every point (the largest, +6.6 mV, at ff 125 C, 0.8 V, 3 mA), including
VCTRL = 1.5 V with 3 mA at ss -40 C on 1.71 V (-2.7 mV).

## PSRR curve

![PSRR from 100 kHz to 50 MHz at every corner and both temperature ends](plots/psrr_corners.png)

docs/plots/psrr_corners.png: the curves of the runs above (bench reg's .ac deck, schematic), with
the first cut of the regulator (a 2 uA replica with a second, slow trim integrator, 30 pF on VDDR;
commit b1cf784) at tt 27 C for comparison. The first cut rejected more below about 1.5 MHz (60 dB
at 100 kHz, its trim integrator's gain) and fell to 19.2 dB at 50 MHz; this regulator stays between
36.7 and 52 dB over the whole band at every point. Below 1 MHz the rail reaches the ring through
VCTRL as well (the tuning path's own supply transfer, which bench model measures with this
regulator in it); that path is not this bench's.

## Response to VCTRL and stability

A 10 mV step of VCTRL (1 ns edge; build/dev/regulator/vstep.py, ring-like loads): at 640 MHz's
operating point (1.17 V, 0.76 mA, 2.45 mS) VDDR's 10-90 % time is 56 to 104 ns and its overshoot
3 to 21 % (ss -40 C the most), 5 % settling within 0.11 to 0.81 us; at the lightest load (0.9 V,
0.05 mA, 0.6 mS) the overshoot is 6 to 34 % (ff -40 C the most) and settling up to 1.2 us; at
1.5 V, 1.35 mA, 3 mS, 0 to 21 %. No point rang or oscillated (tt 27 C; ss and ff at -40 C and
125 C). The VDDR pole g_ring / C_D is 4.5 MHz at 640 MHz and 3.4 MHz at 400 MHz (tt 27 C; C_D
95.8 pF at 1.17 V by .ac of the bypass alone, the ring's slope from the staircase).

## What is not met or not run

- The load step (80 to 150 mV) is large: a step of load current at a fixed VDDR is taken by the
  ring's own conductance and the 96 pF at first, and the loop corrects VDDR itself only below
  0.38 MHz (above that it regulates the replica, which does not see the load). The ring's own
  current follows VDDR, which the replica copies, so this figure overstates what the ring does in
  the loop; a band change at a fixed VDDR moves its current by 1.4 % at 1.1 V and 2.3 % at 1.3 V
  (bands 0 to 11, above).
- The soft start ends 3.3 to 5.1 us after EN, with up to 4.0 mV of overshoot (ff -40 C).
- No figure here is from an extracted layout, and no mismatch run was made.
- Rows of the specification that this section feeds: supply_jitter (model) is the model bench's.

## Planted fault

tests/faults/ldo_bypass_mos_decade_small.patch writes the MOS bypass capacitance with m=17 instead
of 170 (about 37 pF on VDDR instead of 96 pF). On a copy of the tree at commit 3467665 with it
applied, `signoff sim signoff/mdll.toml reg --corner tt` printed psrr_worst_db = 31.29 (at 50 MHz)
against 37.92 without it; the other figures moved little (load step 111.94 mV against 104.89). It
was not run at ss or ff, nor through the model.
