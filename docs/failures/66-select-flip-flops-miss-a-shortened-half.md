# The select flip-flops miss their capture in a shortened d1-low half

Runs (schematic; ngspice 45, trap, 50 steps a ring cycle):
- bench loop's realigned deck calib_held at ss 1.71 V 125 C, fref 80 MHz, band 2, DAC level 5.2,
  VDDR 1.12-1.16 V, MODE = 1, RSTB released at 23.9 ns (run folder
  build/dev/loop2/ss80/spec/loop/ss_fref_mhz_80.0), and its first 110 ns rerun with the internal
  nodes of sel and div8 saved (build/dev/divsel/r1b, the same deck and models);
- build/dev/divsel/ringcheck.py (development script: tandemrail/refpath.py's deck, xro from
  circuits/ on a bench VDDR through 1 ohm, MODE = 1, REF at (8 + o) ring periods through a
  clkbuf_2), run folders build/dev/divsel/runs/base (leaves of git HEAD 21d142b) and runs/vB.

Seen: in calib_held SEL rose at 370.6, 387.7, 402.0 ns, then on five consecutive ring edges
(414.8-421.6 ns), and the ring stood still inside the later pulses, waiting for a reference edge.
In the rerun, the divider counted right (DIV every 12.53 ns, 8 ring periods of 1.567 ns), and the
first fault came at 89.65 ns: the reference edge came 0.18 ns before the ring's own edge, so d1's
low half (CKTAP low) lasted 0.65 ns instead of 0.78 ns. Sel's level shifter node lsn rose slowly
through its 0.6 um pfet (0.24 V at 89.65 ns, 1.46 V at 89.85 ns); twb (not lsn, the flip-flops'
clock) was below VDD/2 for 0.30 ns only (89.93-90.23 ns) and reached 0.17 V; ff2's master node
rose to 1.10 V and its inverter's output fell only to 0.93 V before the master closed, and the
keeper restored the old state. q2 stayed low with q1 high, enb went low on every cycle and SEL
pulsed on every ring edge until q1 fell. h (twb through four inverters) also fell 0.2 ns after the
rising CKTAP edge (90.25 against 90.05 ns), so that pulse ended late (90.46 ns).
The ring deck reproduced it at ss 125 C, band 0, VDDR 1.17 V (828 MHz), REF 0.2 T early (run
base): the intervals between SEL rises were 1, 1, 1, 5, 8 ring edges, over and over. At
481 MHz (band 0, 0.95 V) the same design passed.

Cause: twb falls only when lsn has risen, and lsn's rise is the level shifter's slow edge: a
0.6 um pfet charging about 7.7 um of gate (5 um of it the series pfet of enb's pull-up) and the
drains. twb's 0.42 um nfet then drives 5.9 um of gates. The master's window is the d1-low half
less this rise. A reference edge that comes early shortens that half. The block-development
runs used a ring that carried no reference edges, so the half was never shortened there.

Fix (sizes only, circuits/sel.spice): lsn's pull-up 0.6 to 0.84 um. enb's series pull-up
(XMP63, XMP64) 5 to 2.5 um each, which halves the gate on lsn. The twb inverter 0.42/0.84 to
0.84/1.26 um, and the twbn inverter 0.42/0.84 to 0.84/1.68 um (development copy vB). Then the
flip-flop sizes of docs/failures/68 (vC), because vB alone failed at ss -40 C, 664 MHz. With vB,
at ss 125 C, 824 MHz, REF 0.06 T early and 0.2 T late, every SEL interval held 8 ring edges and
every pulse held one FBP edge. With vC the same held at every point run in the range, tt, ss and
ff at both temperature ends and tt 27 C, 336 to 793 MHz, including ss 125 C, 793 MHz. Bench loop
at ss 80 MHz has not been rerun with it. docs/runs/divsel.md has every point.
