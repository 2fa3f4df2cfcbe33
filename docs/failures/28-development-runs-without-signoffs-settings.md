# Development runs without signoff's simulator settings drew other mismatch samples

Runs: bench detector at ss, band 7, VDDR 1.2 V, mismatch seed 1, the flip-flop of commit de38490:
`signoff sim signoff/mdll.toml detector --corner ss --samples 2` and the same deck run again by
hand from the sample's folder (its header, cells and parents).

Seen: signoff's sample 1 balanced at -7.83 ps; the same deck run by hand with plain `ngspice -b`
centred at 612.0 ps under signoff and 618.9 ps by hand and balanced at +0.37 ps, and a development
run with the same seed (`.option seed=1`, MC_MM_SWITCH=1) gave +0.37 ps too. By hand the deck
repeated itself exactly (618.9 ps twice).

Cause: signoff runs every simulation with its own .spiceinit (through SPICE_USERINIT_DIR:
num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa). ngbehavior=hsa changes how
ngspice reads the kit, and the same seed then gives another mismatch sample. A run with that file
reproduced -7.83 ps.

Fix: bench detector's development mode writes the same settings into its run folder and points
SPICE_USERINIT_DIR at them (benches/detector.py, SIGNOFF_SPICEINIT), so a development seed is
signoff's sample. The detector's sizing runs before this fix (the --replica-ref seeds in
docs/runs/detector.md and the saff header) are samples of the other kind, and say so. Other
development decks of the project that set their own seeds meet the same difference.
