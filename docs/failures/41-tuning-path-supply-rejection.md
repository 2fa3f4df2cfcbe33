# 17 dB of supply rejection through the tuning path: 84 ps of supply-induced jitter

Run: `signoff sim signoff/mdll.toml model --corner tt --at fref_mhz=80` (bench model, schematic,
model), run folder build/dev/model/runs/tt_80; the regulator alone from the same run's
tandemrail.regbench.psrr_curve deck (VCTRL from a bench source).

Seen: supply_dj_ps = 84.4 (the specification's limit is 25 ps, stretch 12 ps), the worst of the
sweep at 1.27 MHz. The tuning path's VDD -> VDDR transfer (bias, idac, lpf and ldo with the ring's
equivalent load, .ac) is -25 dB at low frequency and -16.7 dB at its worst, 1.48 MHz; the
regulator alone from a bench VCTRL rejects at least 19.2 dB (at 50 MHz). A 10 mV sine then moves
VDDR by 1.5 mV, the ring (1.67 GHz/V) by 2.4 MHz, and over the eight ring cycles between
realignments the edges drift by up to about 42 ps either way; the loop, linearised at the jitter of
failure 40 (13.6 kHz), takes nothing off at 1.3 MHz.

Cause: below about 1 MHz the rail reaches VDDR mostly through VCTRL (the bias and the DAC's mirrors
ride on VDD, and VCTRL carries their whole current times 15 kohm), where the regulator's rejection
does not act; near 1.5 MHz the regulator's own rejection dips as well.

What-if on the same run's recorded measurement (the model alone, the tuning path's supply transfer
scaled; development script in the run folder): x 0.3 (10.5 dB more rejection) gives 25.3 ps, x 0.1
gives 8.4 ps.

Fix (the tuning path's blocks): about 11 dB more rejection at the worst point for 25 ps (18 dB for
12 ps): a VCTRL that does not follow VDD (the DAC's current sources referred to a supply-independent
bias, or VCTRL filtered to VSS below the loop's corner), and the regulator's dip near 1.5 MHz. A
loop with the bandwidth that the specification asks (0.3 to 0.9 MHz) would also take a part of the
slow ripple off.

Later: with the redesigned regulator (commit 15a6689) the tuning path's least rejection at ff rose
to 34.6 to 35.4 dB and supply_dj_ps came to 11.9 (ff 80) and 21.7 ps (ff 50) in run 5 of
docs/runs/model.md; tt and ss in that run still had the earlier regulator (48.2 and 66.1 ps at tt).
