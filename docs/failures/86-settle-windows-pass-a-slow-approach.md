# Bench osc's settle decks passed a slow approach after each change of level: f_high read 0.87 % low

Runs: a development run of bench osc on commit e41c8e6 at tt 1.8 V 27 C (`python3 benches/osc.py
--corner tt --temp 27 --leaves circuits --run ...`, run folder osc_base_tt27, not committed; its
decks' records read again with tandemrail.measure.settled_approach), and the bench of this fix on
the same circuits (docs/runs/osc.md runs 30 to 42); schematic, models from
tandemrail.spice.write_header.

Seen: at each change of level the settle deck started from the last level deck's end, with the
post filter and the regulator's reference filter at the old level's values, and was continued in
200 ns decks until two 40 ns windows agreed within 0.1 %:
- level 7, band 15: "settled" after 600 ns at 341.75 MHz with VCTRL at 1.1481 V against its DC
  value of 1.1485 V and VDDR still rising 0.3 mV in the last 80 ns. One exponential fitted to the
  last deck's windows of one reference period (20 ns; residual 0.016 % rms) puts the asymptote at 342.99 MHz (tau 132 ns):
  the record ended 0.29 % short. The same band settled from the tuning path's DC solution read
  344.09 MHz at the level decks' time step.
- level 12, band 0: "settled" after 400 ns at 884.59 MHz (VCTRL 1.1760 V against 1.1773 V); the
  fit: 0.62 % short of 891.5 MHz (tau 128 ns). f_high_mhz is this band's reading: 884.59 against
  892.31 MHz when settled.
- the level decks continued those states: at level 12 bands 1 to 4 read 0.48 to 0.29 % below the
  settled bench, band 5 0.19 %, at level 7 bands 14 and 13 0.17 and 0.16 % (the tuning path still
  on its way while the bands stepped). At level 2, which starts from the start deck's 400 ns, the
  bands agree within -0.19 to +0.15 %, the level decks' own scatter.

Cause: the check sees a drift only through the difference of two 40 ns windows. An approach with
a time constant near 130 ns (the post filter and the reference filter, RI1 CI1 and RI2 CI2 of the
ldo, behind the regulator's loop) changes by under 0.1 % in a window once it is within about
0.4 % of its end, so the check passes a ring that is still 0.3 to 0.6 % short of where it is
going. The bench's time-step bound was also coarser in those decks (100 ps against the level
decks' 40 ps), which read band 0 at level 2 0.11 % slower (744.95 against 745.96 MHz, each the
asymptote of its fit).

Fix (tandemrail/osc.py):
- The settle check (`settle_reading`) adds the tail fit: windows of one reference period (as
  near as whole ring periods come at the span's frequency) from the deck's lead on, one exponential within 0.05 % rms over four or more of them, and the record must end
  within 0.1 % of its asymptote; the two 40 ns windows within 0.1 % remain and give the reading.
  The fit refuses both records above.
- The tuning path no longer walks: each change of level starts with the slow nodes at the new
  level's DC solution (bench loop's move_tuning) and the start with the whole tuning path at the
  DC table's level 2 (`tuning_table`), so the settle decks settle in one deck.
- Start and settle decks take the level decks' time-step bound, so that the band read there is
  read as the others.

The CI command's figures of f_high_mhz before this fix (docs/runs/loop.md run 60) were read the
same way and are likely low by a like amount; docs/runs/osc.md runs 41, 42 and 44 give the fixed
bench's figures at ff and tt -40 C.
