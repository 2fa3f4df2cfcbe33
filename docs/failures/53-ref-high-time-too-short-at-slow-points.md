# Bench detector's REF pulse ends before the reference pair crosses at slow points

Run: `python3 benches/detector.py --corner tt --temp -40 --band 7 --vddr 1.0` (development
mode, no mismatch) with saff of commit a0a5622 and with the tail-fed saff under development.

Seen: no threshold, "no step decided early (skews -60.6 to 3.5 ps, all late or unresolved)".
REFCK rose at 0.98 ns and fell at about 2.5 ns; the reference pair crossed at 2.86 ns and the
feedback pair at 2.81 ns, after REFCK had fallen: the first flip-flop was precharging when both
pairs crossed, and every step read late. The same happened at ss -40 C, at band 15 and at
VDDR 1.0 V at other corners: the reference path takes up to about 2 ns from REFCK to the
crossing there, more than the bench's REF high time of 1.5 ns (REF_HIGH_S, chosen for the
sign-off run's length at band 7, 1.2 V).

Cause: the bench, not the detector: in the loop REF is high for 6.25 to 10 ns.

Fix: `ref_high` in tandemrail/detbench.py (the deck's REF pulse, the run's end and the read-out
time follow it) and `--ref-high-ns` in the development mode of benches/detector.py; the sign-off
run keeps 1.5 ns. The development sweeps over bands and VDDR run with 4 ns.
