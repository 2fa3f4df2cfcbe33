# A settle deck with two level changes does not settle in 320 ns

Runs: `signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80 --out build/dev/loop2/tt80`
and `--corner ss --at fref_mhz=50 --out build/dev/loop2/ss50`, on the bench of 2026-12-19 whose
calibration continues the scan's running ring (state_nodes) into one settle deck: 160 ns at a
level three away from the near one, then 160 ns at the near level (schematic, every block as
transistors).

Seen (tt 80 MHz, band 4, 20 ns windows of the settle deck): in the first part VCTRL fell from
1171.6 to 1167.1 mV and was still moving 0.2 mV a window at 140 ns; after the change to the near
level VCTRL rose 1168.4, 1172.4, 1175.5, 1177.6, 1179.0, 1180.0, 1180.7, 1181.2 mV (each step
about 0.7 of the one before: a pole of about 56 ns, the post filter), and VDDR lagged it by 19 mV
at first, 7 mV after 140 ns (1163.3 to 1174.6 mV). The ring's frequency ran 642.3 to 660.0 MHz
over that part, and its last two 16-cycle windows differed by 0.65 % (655.1 and 659.4 MHz)
against the 0.1 % the bench asks. At ss 50 MHz the first part's last windows differed by 0.9 %.
The scan itself showed VDDR 60 mV below VCTRL (1112.6 against 1172.2 mV) at band 15 after the
ring's start, rising through the whole 300 ns deck to 1160.5 mV: the regulator's recovery from
the ring's start (failure note 14) biases the first scanned bands.

Cause: every change of the DAC level moves VCTRL through the post filter's pole (about 56 ns)
and VDDR after it through the regulator's slow path (the replica matches the ring only to some
15 %), so a level change needs some 300 ns to settle to 0.1 % of frequency; the deck asked for two
changes in 320 ns.

Fix: the settle deck's first part keeps the scan's level (only the band changes, from the band
nearest the target that the scan ends on: `scan_bands`), its second part moves once to the near
level for 320 ns, and a part that has not settled is continued from the deck's end state for
160 ns at a time (twice at most) instead of the whole deck being run again longer; the scan's
first span is 180 ns. The regulator's recovery is the regulator's own open item
(design-regulator-recovery).
