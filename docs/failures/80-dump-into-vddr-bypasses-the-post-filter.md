# The DAC's dump into VDDR bypassed the post filter

Runs: development decks of build/dev/dump (not committed; schematic; models from
tandemrail.spice.write_header, `.options klu`, one thread): the tuning path (bias, idac, lpf and ldo,
the DAC held at a level through the bench's drivers, the ring's equivalent on VDDR from
tandemrail.regbench.ring_equivalent) with the idac of 5aa2d53, whose off cells dump into its port
VDMP, tied in mdll to VDDR, and with the idac that replaced it. acpath.py: .ac at level 7, one cell's
current moved from the dump to IOUT; toggle.py: cell 6 or 12 switched between IOUT and the dump as a
12.5 MHz square wave.

Seen, at tt 27 C (ring equivalent 0.807 mA at 1.141 V, 2.62 mS):
- A cell's current moved from the dump to IOUT reached VDDR at -23.0 dB at 12.5 MHz and -27.1 dB at
  25 MHz against its DC effect. The same current into IOUT alone, through lpf and the regulator's
  reference filter, reached it at -39.5 / -64.9 dB: the direct path through VDDR was 16.5 and 37.8 dB
  larger than the filtered one.
- Cell 6 toggled at 12.5 MHz: VDDR carried 0.30 mV at 12.5 MHz, and each time the cell went to IOUT
  VDDR fell 0.44 mV within 15 ns while VCTRL rose 0.36 mV. The current left VDDR at once; it reached
  VCTRL only through the filter.

Cause: the fix of docs/failures/08 put the off cells' current into VDDR, a node at IOUT's voltage,
so that a cell's common source would not move when the cell changed side. Each change of side
then moved a cell's current (6.3 uA at tt) straight into or out of the ring's supply. Only VDDR's
bypass capacitance and the regulator's loop stood in that path; the post filter (lpf) and the
regulator's reference filter did not. The dump also needed MNS, a sink of 24 NBIAS copies (120 uA)
from VDMP to VSS: without it the dump held VDDR above the need of a ring at rest, and the operating
point failed at the cold corners (docs/failures/48).

Fix: the off cells steer into DMP, a node of the idac's own. A dump regulator holds DMP at IOUT's
voltage: an NMOS pair compares DMP with IOUT, and current mirrors feed a diode whose 1:10 copy
sinks the dumped current (circuits/idac.spice gives the sizes). MNS is gone, and the idac's
ports are `VDD VSS NBIAS T0..T13 IOUT`. A MOS capacitor on NBIAS keeps the load that MNS's gates
gave the bias's output. Measured on the new idac with the same decks:
- The level's path to VDDR is -39.7 / -65.2 dB at 12.5 / 25 MHz, the same as IOUT's own path. In
  the toggle, VDDR carries 0.044 mV at 12.5 MHz and shows no fall at the change of side.
- VCTRL at every level 0..14 is within 1 uV of the old idac's, at the seven points (tt 27 C and tt,
  ss 1.71 V, ff 1.89 V at -40 and 125 C).
- DMP is within 18.2 mV of IOUT at every level, and within 12.2 mV over levels 2..12.
- A cell's common source now steps by up to 9.2 mV over levels 2..12, against 0.2 to 2.8 mV on
  VDDR. Cell 12 toggled at 12.5 MHz gives IOUT 0.87 fC a period less than its current, against
  0.60 fC with the dump on VDDR (cell 6: 0.74 fC in both), out of 253 fC a half period.
- The operating point of the whole mdll, as bench osc's start deck builds it, converges at the
  seven points (opcheck.py).
- The idac draws 66 uA more from VDD (210 uA at tt 27 C). The tuning path draws 34 uA less, since
  MNS's 120 uA are gone.
- Bench osc at ss 1.71 V -40 C on the new idac (`signoff sim signoff/mdll.toml osc --corner ss --at
  temp=-40`, run folder build/dev/dump/osc_ss_m40): f_low_mhz 261.63, f_high_mhz 845.73,
  overlap_min_pct 56.97 (bands 1 and 0). Run 28 of docs/runs/osc.md, on ca67263 with the old idac,
  read 261.72 / 846.21 MHz / 50.76 %.
