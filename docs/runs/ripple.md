# Runs of the finer supply-ripple sweep (make ripple)

`make ripple` runs bench model at its six points (`signoff sim signoff/mdll.toml model -j 6 --out
build/ripple`), then benches/ripple.py: the model again from each point's record of its measured
inputs (model/model_meas.pkl) at 20 ripple frequencies a decade from 100 kHz to 50 MHz (55
points; row supply_jitter's sweep has 8 a decade), a 10 mV ripple amplitude (20 mV peak to peak)
on the 1.8 V rail as that row has. Each point's record must first give back, at the model's own
sweep, the supply_dj_ps that the bench printed. Figures are model estimates fed by the schematic's
measured transfers (the tuning path's VDD -> VDDR .ac at 20 points a decade, the ring's supply
gain, the output buffer's and the reference path's delay against VDD).

## Run 1: 2026-12-21, a clean clone of 5ce7cf2

`make ripple` in a clean clone of 5ce7cf2 (git clone of the repository, no build/), 07:46 to
07:59 on the 8-core development machine beside 4 to 10 other simulations; bench model took 509 to
692 s of wall time a point, one core each; benches/ripple.py 5.4 minutes (the model twice a
point). Every point's record gave back its printed figure. The bench's figures equal the CI
command's run of 9f5f376 at every point.

| point | worst at 20 a decade | at | the bench's sweep (8 a decade) | at |
|---|---|---|---|---|
| tt 50 MHz | 9.891 ps pk-pk | 793.7 kHz | 9.884 | 722.4 kHz |
| tt 80 MHz | 7.050 | 793.7 kHz | 7.044 | 722.4 kHz |
| ss 50 MHz | 5.572 | 7930.0 kHz | 5.552 | 9180.9 kHz |
| ss 80 MHz | 5.353 | 446.4 kHz | 5.319 | 410.6 kHz |
| ff 50 MHz | 12.158 | 2236.1 kHz | 12.158 | 2236.1 kHz |
| ff 80 MHz | 9.081 | 1583.2 kHz | 9.087 | 1685.8 kHz |

The worst of all is 12.158 ps at ff 50 MHz, 2.24 MHz (row supply_jitter: at most 25 ps, met; its
stretch of 12 ps missed by 0.16 ps there). The finer sweep finds at most 0.034 ps (ss 80 MHz) more
than the bench's own; at ff 80 MHz its worst is 0.006 ps lower, the coarser sweep's point lying
nearer the peak. At ss 50 MHz the curve is flat at some 5.3 ps from 100 kHz to 50 MHz: there the
direct path through the output buffer dominates, whose delay moved 290.9 ps/V with VDD in that
point's direct decks (the reference path's -27.3 ps/V; at the other points 46.1 to 116.4 ps/V in
magnitude). Plot: docs/plots/supply_ripple.png (from this run; the sweep itself in
build/ripple/ripple.csv, not committed).
