# At ss the select window closed after the ring's next edge: the period after each injection 82-92 ps long (fixed: the window timed from the mux outputs)

Runs (schematic; ngspice 45 with the SKY130 models of tandemrail.spice.write_header):
- bench loop at ss 80 MHz (1.71 V, 125 C) on the tree of ea3c6fa, `signoff sim signoff/mdll.toml
  loop --corner ss --at fref_mhz=80`: locked (detector 16 early / 16 late, mean edge error
  2.66 ps), spur_dbc -25.22 against the row's -35; its closed_loop.raw read again over the 64
  reference cycles before the step;
- tandemrail/refpath.py (xro at a static band on a bench VDDR, MODE = 1, loaded as in mdll) on the
  leaves of ea3c6fa, ss 125 C band 1 1.10 V (631 MHz) and tt 27 C band 3 1.12 V (604 MHz), with
  sel's and the mux's inner nets saved (run folders base_* of the development runs below).

Seen: in the loop the injected edge itself left on time: from the reference edge at the mux input
to the ring's next (falling) feedback edge took 772 ps, as every other half period (770-781 ps).
The half period after that one took 868 ps: the first free-running period after each injection was
92 ps long, the phase step once a reference cycle that the spur measures. SEL rose 195 ps before
the reference edge and fell 742 ps after it (0.478 T), 33 ps before the ring's falling edge at the
mux. refpath reproduced it: dt (where the injected edge leaves the mux against the ring's own edge)
-0.0 ps at ss and +0.8 ps at tt, but the period that starts on the injected edge 1663.0 ps against
1580.8 ps (+82 ps) at ss and +1 ps at tt; the lock deck's edge spur -25.6 dBc at ss, -58.8 dBc at
tt. At ss the mux passed the falling edge after the injection 268 ps after its feedback edge (190 ps
in every other cycle); SEL fell at +0.476 T and SELB rose at +0.613 T, against +0.425 T and +0.520 T
at tt. SEL rose at -0.10 T and SELB fell at -0.03 T, 44 ps before the reference edge.

Cause: the ring's falling edge reaches the mux at +T/2 after the injected edge, while REFP stays
high for four ring periods; a reference path still on (its NMOS gate on SEL, its PMOS on SELB)
holds the mux output against the feedback path. The window must close before +T/2, and it closed
after it at ss: sel timed the close from d1's rising edge (+0.23 T), then lsn's fall (117 ps), enb's
rise through a 2.5 + 2.5 um series pull-up (190 ps), SEL (85 ps), and SELB one gate behind SEL on
two small inverters (en 92 ps, SELB 125 ps): 610 ps, 0.39 T, at ss 125 C. dt, the figure refpath
then printed, counts the injected edge only and missed it. The opening was not the cause (dt 0),
although SELB fell only 44 ps before the edge, which left little capture range for a late ring.

Fix, in circuits/sel.spice, mux.spice and xro.spice since d1bdcc5 (sel's ports gain WTAP/WTAPB
at the end):
- sel takes a second tap, the mux outputs (WTAP = MP, WTAPB = MN), one stage earlier than d1, into
  a level shifter of its own; the mux outputs' dummy tap gates give way to it (the same 2 um lvt
  gate), d1 keeps sel's first level shifter, which now clocks only the flip-flops and h;
- SEL = not(o + twa.hb) and SELB = not(tw.en.z), each line switched by the fast fall of a level
  shifter output through one inverter (tw, twa) and at most one more gate (o = nand(tw, en),
  z = nand(twa, hb)): SEL rises 3 gates after wlsp, SELB falls 2; SEL falls 2 gates after wlsn, SELB
  rises 3. enb is now nand(q1, q2b);
- the window's level shifter drives one inverter a side: in a development copy whose SEL stack
  took wlsp directly, wlsp's slow rise settled only at 0.58 T, its load differed in the selected
  cycle, and the input device's Miller charge moved d1's next edge by 16 ps (step +16.5 ps).
At the same ss point (band 1, 1.11 V, 644 MHz) SEL now rises at -0.152 T and falls at +0.321 T, the
step is -4.3 ps, dt +1.5 ps, and the lock deck's edge spur -54.4 dBc (OUT -61.5 dBc); at ss -40 C,
637 MHz, where the old design failed the same way (step +85.3 ps, spur -26.3 dBc), -45.9 dBc. The
corner and temperature runs are rows of docs/runs/refpath.md, the stress runs of the select logic
(reference 0.06 T early, 0.2 T late, 0.3 T early) rows of docs/runs/divsel.md, both carried in the
staged patch. Bench loop at ss 80 MHz
on cfcdf2a (`signoff sim signoff/mdll.toml loop --corner ss --at fref_mhz=80`, run folder
build/dev/runs/h_sel/loop_ss80, 52.8 minutes of simulation CPU): locked (early 14, late 18; mean edge
error 2.22 ps, the 32 cycles before 2.01 ps), spur_dbc -49.59, power_mw 6.046 (agree_pct 36.36,
the model row, still missed); the half periods after each injection 778 and 784 ps against
777-784 ps elsewhere.

Left: (1) at ff, band 15 (393-397 MHz at -40 C and 125 C) the window's opening (SELB 214 ps after
the mux output's crossing, SEL 46 ps later) falls while d1 still switches on that crossing (its
delay 263 ps there; the mux output reaches 95 % of VDDR only 650 ps after its crossing): the
ring's own edge that the reference replaces, which the detector compares, reaches the mux input
12.6-12.7 ps later than the free-running edges, so the output steps by that much once a reference
cycle in lock (edge spur -46.9 and -43.8 dBc). In a rerun with d1's outputs saved (ff -40 C,
build/dev/runs/h_sel/rp/v6_ff_-40C_b15_1.155V) that half's mux-to-d1 delay was 258.6 ps against
250.7 ps in the other halves of its polarity, and d1-to-FB 735.4 against 730.1 ps. The base design opened about 300 ps later there.
To try: a SEL/SELB pair that switches together at the opening (their kicks on the mux output
cancel but for the skew, 41-79 ps now), or a later opening at the slow bands. (2) dt at ss -40 C,
-7.7 and -14.6 ps (637, 407 MHz; before -11.1, -16.9 ps): the reference pair crosses 85-112 mV
above the feedback pair there (refbuf and its copies, docs/failures/21), which sel does not set.

tandemrail/refpath.py now prints the injected cycle's step (`injected_step`) beside dt: in lock
their sum is the phase step once a reference cycle. The detector bench's cut of xro
(detbench.refpath_cut) now includes sel as a load of the mux outputs and ties the nets that
nothing in the cut drives (sel's DIV, SEL, SELB) to VSS through 1 Gohm; bench osc's start holds the
new level shifter (wlsn high, wlsp low) as it holds the others (docs/failures/75).
