# The band scan did not settle once the regulator held 100 pF on VDDR

Runs: `signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80` and `--corner ss` on the
tree after commits 15a6689 (ldo: one loop around a replica, 100 pF on VDDR) and 0486d40 (matched
reference path), bench at 7bbb429, schematic.

Seen: both runs exited with an error before the closed loop: "the band scan did not settle in
1.5 times its spans". At ss the scan's windows of 6 ring cycles read, after each band switch,
band 10 345.8, 348.3, 350.9 MHz; band 5 485.8 to 498.3 MHz; band 0 766.0 to 790.6 MHz over 55 ns
(3 %), still rising at each span's end; at tt band 15 ended at 312.3 against 314.3 MHz. With the
regulator before these commits the same spans had settled within one window (run 1 of
docs/runs/loop.md: band 10 426.5 MHz from 2.5 ns after its switch).

Cause: a faster band draws more ring current; the new regulator answers that load step slowly
(100 pF on VDDR and a replica loop), so VDDR, and the ring with it, creeps for tens of ns after
each switch. The scan's tolerance (0.2 %) asked for more than it needs: it only picks a band, and
adjacent bands lie 4 to 10 % apart.

Fix: the scan reads each band to 1 % (windows within 1 % of their mean), with spans of 120 ns for
the first band and 60 ns for each later one, and runs again up to twice, 1.5 times as long each
time; the static decks, which set the interpolated level, read to 0.1 % (0.07 level at tt, which
the dithered rounds correct) and also run again up to twice.
