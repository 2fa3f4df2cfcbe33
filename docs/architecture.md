# Architecture of the tandemrail MDLL

A digital multiplying delay-locked loop on SKY130 (sky130A): 50-80 MHz reference, N = 8, 400-640 MHz
bit clock, 1.8 V rail shared with noisy logic, -40 to 125 C. The reference edge replaces the ring's
edge once every reference cycle (reference realignment, "Clock Multiplication Techniques Using Digital
MDLLs", Section II and Section IV-D); a bang-bang detector of two sense-amplifier flip-flops and a
digital integral path steer the ring through a 15-level current DAC, a second-order post filter and a
replica-biased regulator that supplies the ring (VDDR).

This page fixes the signal levels, port orders and polarities that every block file keeps. Figures
quoted here are design targets, not results; results are in the datasheet, each naming its run.

## Supplies and swings

| Net | Level | Who uses it |
|---|---|---|
| VDD | 1.8 V +- 5 %, shared with logic, fed through 1 ohm in every bench | bias, idac, lpf, ldo, fdac, refbuf, div8, sel, saff, outbuf, kit cells |
| VDDR | regulated ring supply, following VCTRL (within a few mV at DC); VCTRL is about two gate voltages of an nfet_01v8_lvt, so it falls with temperature and follows process as the ring needs: the VDDR that runs band 0 at 800 MHz and band 15 at 350 MHz is 0.97-1.10 V at ff 125 C, 1.09-1.27 V at tt, 1.33-1.40 V at ss -40 C (circuits/lpf.spice, ring runs there); the DAC spans about 5.7-9.0 mV a level since its base went from 56 to 36 segments (circuits/idac.spice, docs/failures/50; VCTRL at level 7 sits 12-29 mV lower than with the earlier base), 1.0-1.75 % of frequency a level in bench loop's calibrations (docs/runs/loop.md) | dcell, mux, the reference path's stages in xro |
| VSS | ground | all |

Ring nodes swing from VSS to VDDR, not to VDD. Every block on VDD that takes a ring tap (div8, sel,
outbuf, the detector's flip-flop) takes the tap as a differential pair (both ring halves, so the ring
stays symmetrically loaded) and restores it to VDD swing in its own input stage (a DCVS level
shifter or a sense stage); none relies on a VDD-powered inverter's threshold at VDDR swing.

Digital inputs marked `*` in the blocks page (T0..T13, B0..B3, MODE, LDOEN, BIASEN, RSTB) and the fine
code F0..F6 are driven at 1.8 V by the logic through sky130_fd_sc_hd cells.

## Port orders (blocks may add ports at the end; none is renamed or dropped)

```
bias    VDD VSS EN NBIAS
idac    VDD VSS NBIAS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 IOUT
lpf     VDD VSS IIN VCTRL
ldo     VDD VSS NBIAS VCTRL EN VDDR FB
fdac    VDD VSS NBIAS F0 F1 F2 F3 F4 F5 F6 IFB
refbuf  VDD VDDR VSS REF REFP REFN REFCK REFCKB TAPP TAPN
mux     VDDR VSS FBP FBN REFP REFN SEL SELB OUTP OUTN
dcell   VDDR VSS INP INN OUTP OUTN
bank    X VSS B0 B1 B2 B3
div8    VDD VSS CK RSTB DIV CKB
sel     VDD VSS DIV CKTAP MODE SEL SELB CKTAPB WTAP WTAPB
saff    VDD VSS CK D DB Q QB DR DRB
outbuf  VDD VSS IN OUT INB
xro     VDD VDDR VSS REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK OUTP OUTN DIV REFCKB REFP REFN
bbpd    VDD VSS CK DP DN EARLY CKB RP RN
mdll    VDD VSS REF OUT DIVOUT REFCK EARLY T0..T13 B0 B1 B2 B3 MODE LDOEN BIASEN RSTB F0..F6
```

Added ports: `REFCKB` (refbuf, xro) is the complement of REFCK, which clocks the resampling
flip-flop of the detector on the falling reference edge (port `CKB` of bbpd); `CKB` of div8,
`CKTAPB` of sel and `INB` of outbuf are the complementary ring tap; `WTAP`/`WTAPB` of sel are a
second tap pair, the mux outputs MP/MN, which time its select window (CKTAP/CKTAPB, d1's outputs,
clock its flip-flops). `REFP`/`REFN` of xro are the
reference pair at the multiplexer input, which bbpd takes as `RP`/`RN` and its first flip-flop as
`DR`/`DRB`; `TAPP`/`TAPN` of refbuf are the dummy tap gates on the reference path's last copy input.
`FB` of ldo is its feedback node, brought out for the fine path; `F0`..`F6` of mdll are the fine
code, which fdac (a block added beyond the blocks page's list) turns into a current sunk from FB.

## Polarities

- dcell: INP drives the inverter to OUTN, INN the inverter to OUTP; a cross-coupled inverter pair
  between OUTP and OUTN forces the halves into antiphase. Differentially the cell is non-inverting
  (OUTP - OUTN follows INP - INN), each half inverts.
- mux: same sense as dcell. SEL = 1: OUTN = not REFP, OUTP = not REFN. SEL = 0: OUTN = not FBP,
  OUTP = not FBN.
- Ring: mux -> d1 -> d2 -> d3 -> d4, wired OUTP -> INP and OUTN -> INN, and d4 crossed back into the
  mux: d4.OUTN -> FBP, d4.OUTP -> FBN. Each half is then a five-inverter loop, and a rising REFP
  edge injected at the mux returns as a rising FBP edge one ring period later.
- Detector: the first flip-flop compares the ring pair (D = FBP, DB = FBN) with the reference pair
  at the multiplexer input (DR = REFP, DRB = REFN): each pair drives its own crossing comparator,
  and a sense stage clocked by REFCK (which rises before both crossings) decides which crossed
  first (circuits/saff.spice). EARLY = 1 means the ring's edge came before the reference edge, the
  ring is fast, and the integral path lowers the DAC level.
- Tuning: a higher DAC level gives more current, a higher VCTRL, a higher VDDR and a faster ring.
  Band 0 is the fastest (no bank capacitance), band 15 the slowest.

## Ring taps

The ring has five inverting stages a half (mux and four dcells), so neighbouring stage outputs are
T/10 apart plus the half-period inversion. FB (d4 output) feeds the mux and the detector. The mux
outputs feed sel's select window (WTAP, WTAPB), d1 sel's flip-flop clock (CKTAP, CKTAPB), d2 div8
(CK, CKB), d3 xro's OUTP/OUTN, which go on to outbuf. Every ring node carries one bank, and each
stage output carries the same tap load (one 2 um lvt gate a side), so that the five stages stay
equal.

## Reference path

REF (1.8 V) enters refbuf, whose stage driven at full swing gives a VDDR-swing pair; four
instances of dcell in xro, each with its own two banks on B0..B3 and the ring's loads, carry it
to REFP/REFN, the last one wired as d4 and loaded as FBP/FBN are (the mux input, the detector's
input, a bank, the wire), so that the injected edge has the ring's own slope and delay
("Clock Multiplication Techniques Using Digital MDLLs", Section IV-D). Four copies, not one,
because each copy passes on the full-swing stage's skew with a gain of about -0.6
(circuits/xro.spice gives the runs).

## Select timing

With MODE = 1, sel makes one SEL pulse per DIV cycle. SEL rises in the low half-cycle of FBP before
the edge to be replaced and falls in the high half-cycle after it, so that FBP and REFP agree at both
switching moments and the mux output makes one clean edge, taken from REFP. Both lines must have
switched back before FBP falls at +T/2, the next edge the mux passes (REFP is still high there):
sel times the window from the mux outputs: both lines have switched 0.14-0.29 T before the edge
and are back 0.22-0.37 T after it (circuits/sel.spice, docs/failures/85).

## Targets at tt (design targets, to be met with margin at ss and ff later)

| Quantity | Target |
|---|---|
| VCTRL over DAC levels 2..12 | the ring's need at each corner and temperature (above), about 5.7-9.0 mV a level |
| VDDR | follows VCTRL within 30 mV at the ring's load, 400-640 MHz |
| Band coverage, schematic with wire loads | slowest band at level 2 below 330 MHz, fastest band at level 12 above 1000 MHz |
| Tuning per band, level 2 -> 12 | ratio about 1.3 to 1.5, far above the band step, for the 20 % overlap |
| Tuning-path bandwidth (lpf and ldo together) | a DAC level's current to VDDR -3 dB at 1.07-1.08 MHz (tt), 0.79 (ss), 1.46-1.47 (ff), 153-287 ns of group delay (docs/runs/model.md run 17, schematic); the fine path (fdac) carries the transient; the modulator's error at 12.5 and 25 MHz 39.7 and 65.2 dB down at tt 27 C (the idac's header) |
| Detector | decision threshold (ring pair against reference pair at the mux input) within 5 ps in every mismatch sample, untrimmed, at tt, ss and ff |
| Power | under 12 mW at 640 MHz out with OUT into 0.3 pF |

## Digital loop (reference rate, REFCK)

- `acc`: 18-bit accumulator, preset by a parameter or register, stepped by -K when early and +K when
  late; its top 14 bits are the modulator input.
- `dsm2`: second-order error-feedback delta-sigma modulator; the 14-bit input is a level in units of
  1/1024 (integer part 4 bits, fraction 10 bits), held between 2 * 1024 and 12 * 1024; the output is a
  level 0..14.
- `therm`: level to dac_t[13:0], thermometer (level L turns on T0..T(L-1)).

## Fine path (fdac)

`fdac VDD VSS NBIAS F0 F1 F2 F3 F4 F5 F6 IFB` is a 7-bit binary current DAC (F6 the MSB; F0..F6 at
1.8 V from the logic's kit buffers) that sinks (code + B) x LSB from IFB: LSB about 5 nA (5.2 nA
at tt 27 C, 3.6-8.1 nA over the corners and temperature ends), B a constant bleed of about 215 LSB
at tt 27 C. Its current comes from NBIAS through a mirror chain (one NBIAS unit, 5 uA, into a
64:1 PMOS divider, 78 nA, into a diode of 16 sink units of 4.9 nA; bit k is 2^k units), and every
cell is steered, never cut, between IFB and a dump on VDD (never VDDR), through cascodes that hold
both sides at about the same voltage; circuits/fdac.spice gives the sizes and the figures.

IFB enters the regulator's feedback node FB, brought out as ldo's last port. FB takes VDDR through
RF (res_high_po, 2.4-3.4 kohm seen from FB) and VREP through CF, and the loop holds FB at VCF, so
a current I sunk from FB sets VDDR = VCF + RF x I: VDDR rises with the code, 11-21 uV a step over
the seven points, and follows with the regulator's loop bandwidth (7-12 MHz, 21-30 ns to half of
a step), where the DAC level reaches VDDR only through the post filter and the regulator's
reference filter (150-290 ns; the path's -3 dB at 0.79-1.47 MHz over the corners, docs/runs/model.md run 17). That is the node for the fine path because it
lies inside the loop after the reference filter, at a resistance that turns nanoamperes into the
microvolts wanted, and because at DC it is the node through which the loop senses VDDR, so the
step is set by a resistor and a bias-derived current alone (both rise with temperature, as the
ring's gain per mV falls). Code 64 is the logic's zero (tandemrail.model.FinePath); the static
offset, (64 + B) x LSB x RF (VDDR 2.9-6.6 mV above a regulator without fdac), is the integral
path's to absorb. The logic sends the integral code less a model of the slow path's response, so
the fine path carries only the transient.

Every bench that does not run the logic holds F0..F6 at 64 through deck.driven
(tandemrail.deck.fine_inputs, also part of deck.static_inputs); bench reg's regulator decks and
bench model's tuning-path decks carry fdac at code 64, so its load on FB and its supply path are
in their figures; a deck of the regulator without fdac leaves FB on a node of its own.

## Conventions of every circuit file

- One block a file in circuits/, one `.subckt`, ports as above; a header comment gives the topology
  and the reason for each size, citing the gm/ID and delay tables in tables/ (made by
  `make tables` from tandemrail/sizing.py).
- Kit devices only: sky130_fd_pr__nfet_01v8, __nfet_01v8_lvt (W >= 0.42 um), __pfet_01v8,
  __res_high_po, __cap_mim_m3_1. No ideal source, switch, delay or amplifier.
- Junction areas on every transistor: for a device of total width W (um) in nf fingers,
  ad = as = 0.29 * W, pd = ps = 2 * (W + nf * 0.29).
- Estimated wire load on every inner net (and on each output port, counted in the block that drives
  it): C_wire = 0.5 fF + 0.3 fF for each device terminal (gate, drain or source) on the net, as a plain
  capacitor named `cw_<net>`. This is the schematic's estimate of routing; it is dropped once a block
  is drawn and extracted. Leave band margin all the same: an extracted ring runs at 0.45 to 0.8 of its
  bare schematic frequency.
- Decks set no .temp, .lib or models of their own: signoff's $SIGNOFF_HEADER supplies them.
