# Band overlap at ss 1.71 V -40 C: the DAC's span too small against the first band steps

Run: `python3 benches/osc.py --corner ss --temp -40 --leaves build/dev/osc2/snap_final --run
build/dev/osc2/fin_ss_-40` (bench osc of this commit's chain of decks, every circuit of commit
655cd50: the ldo of 112c64b and the idac with its dump sink; models from
tandemrail.spice.write_header with signoff's simulator settings; schematic).

Seen: f_low_mhz 288.57, f_high_mhz 914.02 (both met) and overlap_min_pct -3.01 (bands 1 and 0)
against the specification's 20. Band 0 ran 824.4 / 872.4 / 914.0 MHz at levels 2 / 7 / 12, band 1
729.6 / 784.7 / 821.8, band 2 652.5 / 705.8 / 738.5 MHz: the bands step by 10 to 11 % at the fast
end, and VCTRL spans only 44 mV over levels 2..12 at -40 C (1.304 to 1.348 V), which tunes band 0
by 12.5 %. The regulator now holds VDDR within 3 mV of VCTRL (1.3028 V against 1.3040 V at level
2), where the ldo before 112c64b left it 20 to 50 mV low and still recovering.

A second, smaller error of the bench showed in the same run: band 0 at level 2 read 824.4 MHz in the
level deck's first segment, where the start deck had settled it at 809.98 MHz (VDDR 1.3028 V): the
level deck continues from a snapshot of the running ring, and its operating point with those
initial conditions put VDDR at 1.3105 V at the release, 7.7 mV high, back within about 20 ns. At the
changes of level the same release moved VDDR by 0.3 mV (level 12, band 0: 914.0 against 911.3 MHz).
With the settled 809.98 MHz the least overlap is 11.3 %, between bands 2 and 1: still unmet.

Cause: the DAC's span is a logarithm of the current ratio over the levels (circuits/idac.spice,
lpf.spice): with a base of 56 segments and cells of 5, levels 2..12 carry 66 to 116 segments, and at
-40 C the multiplier's n Ut is small, so the span is 44 mV at every process corner at -40 C against
69 to 70 mV at 125 C; at ss the ring's gain per volt near 1.3 V is the lowest of the six points.

Fix: the idac's base from 56 to 36 segments (levels 2..12 carry 46 to 96): the span over levels
2..12 grows to 57 mV at -40 C and 89 to 91 mV at 125 C, and VCTRL falls by 12 to 29 mV at level 7
(dev decks build/dev/osc2/dac, dac.py). A quadratic fit of this run's curves to VCTRL predicted a
least overlap of 70 % at ss -40 C with 36 segments (42 % with 44, 107 % with 28); the runs that
check it are in docs/runs/osc.md. In the bench, the band that a level deck holds from its settle
deck is read in the settle deck (windows of 40 ns within 0.1 %), and a continuing deck's first
segment starts 20 ns after the release (LEAD_S).
