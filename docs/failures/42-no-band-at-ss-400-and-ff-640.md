# No band for 400 MHz at ss and for 640 MHz at ff: the model cannot calibrate there

Runs: `signoff sim signoff/mdll.toml model --corner ss --at fref_mhz=50` and `--corner ff --at
fref_mhz=80` (bench model, schematic), run folders build/dev/model/runs (run 4 of
docs/runs/model.md) and runs1 (run 3).

Seen: at ss (1.71 V, 125 C) the logic's band search, run by the model on this corner's tuning table,
ends in band 15 and the gain trim fails: DIV counts 139 at DAC level 2 and 145 at level 12 against
the target of 128 (the slowest band runs about 8 % above 400 MHz even at level 2). At ff (1.89 V,
-40 C) the band search fails: the ring scan from VDDR 0.996 V (level 2) and 1.049 V (level 12) gives
band 0 at 354.9 and 493.4 MHz, band 15 at 155.4 and 215.7 MHz, so no band reaches 640 MHz. The
bench exits with the logic's reason and prints no figure at these two points (a check that cannot
run fails), so the four model rows stand unmeasured there.

Cause: the ring's range moves with the tuning path's VDDR: VCTRL is a constant-gm current times a
res_high_po resistor, high at ss (VDDR 1.40 to 1.44 V over levels 2 to 12, where band 15 runs
433.9 to 454.0 MHz) and low at ff (1.00 to 1.05 V), and at ff,
-40 C the ring at 1.0 V is slow (the open item design-vctrl-corners; bench loop met the same
corners).

Fix: in the tuning path (a corner-stable VCTRL range) and the bands, not in the model.
