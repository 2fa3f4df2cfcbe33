# Multi-finger devices (nf > 1) simulate with the wrong current

Runs: block-development benches benches/blocks/ring.py and benches/blocks/detector.py, tt, ngspice 45
with the kit's combined models.

Seen: a pfet_01v8 written as W=6 nf=3 carried 13 % of the current of three W=2 single fingers, W=4
nf=4 carried 29 %; some nfet and lvt combinations (W=6 nf=3, lvt W=4.5 nf=3) stopped the simulation.
At ff a ring with multi-finger PMOS failed to reach its band.

Cause: with nf > 1 and no ngbehavior=hsa, ngspice selects the model bin from the per-finger width in a
way that does not match the kit's binning, so the device takes another bin's parameters.

Fix: every device in circuits/ has nf = 1. Parallel fingers are one instance with m = N (and
mult = N, which the kit's mismatch terms read), which simulates as N single fingers of the bin that
a single finger selects, and is evaluated once. The ring's frequency at band 2, VDDR 1.15 V, tt was
650.5 MHz both as 14 separate instances a side and as one m = 14 instance, and the run took 4 s
instead of 11 s.
