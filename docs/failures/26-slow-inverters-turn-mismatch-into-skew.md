# Slow inverters behind the level shifters turned current mismatch into skew

Runs: bench detector's development mode with --replica-ref (the detector alone), schematic, tt
27 C, band 7, VDDR 1.2 V, mismatch seeds 1 to 5; development copies of saff and bbpd in the
detector run folder (docs/runs/detector.md, attempt 3).

Seen: with the sense stage fed by inverters of p 0.42 / n 0.42 um behind each DCVS level shifter
(meant to give the sense stage long ramps), seed 4 balanced at -13.98 ps. At that threshold the two
shifters' nodes switched 11.1 ps apart, as the skew asked, but the inverter outputs A and B crossed
2.5 ps the other way: the feedback side's inverter was 13.6 ps slower, out of a 184 ps delay from
lan to A (about 7 %, a minimum pfet's current mismatch).

Cause: delay mismatch is the delay times the current mismatch, so a slow stage in either path is a
source of skew; lengthening devices for matching (L = 0.3) slowed them and made it worse (seed 1:
+8.5 ps with W=4 L=0.3 shifter inputs against +5.8 ps at W=2 L=0.15).

Fix: no stage between the shifters and the sense stage (its inputs sit on the shifters' own nodes),
shifter devices wide at minimum length (nfet lvt W=8, pfet W=2): seed 4 -0.75 ps, and seeds 1, 3,
5, 6, 7 within 2.5 ps (attempt 4).
