# Phase-domain model of the realigned MDLL (bench model)

The model is tandemrail/model.py; the block measurements that feed it are tandemrail/blockmeas.py;
bench model (benches/model.py) runs both at one corner and one reference frequency and prints the
four figures of the locked limits file: `rj_ps`, `supply_dj_ps`, `bw_mhz`, `lock_us`. Every jitter
figure is an **estimate of the model**: ngspice's devices are silent in transient, so the noise comes
from simulated sensitivities (an impulse sensitivity function, transfer functions) and device noise
(.noise), never from the jitter of a noiseless run. The references are "Clock Multiplication
Techniques Using Digital MDLLs" (Sections III, IV-A to IV-E, VI) and "A Digital Multiplying Delay
Locked Loop for High Frequency Clock Generation" (Chapter 2).

Units: every phase below is a time error (s), the TIE of an output edge; T = 1 / fref, N = 8,
f_out = N fref.

## 1. Realignment: H_RL and H_REF (Section III, equations 1 and 2, beta = 1)

    H_RL(s)  = 1 - beta / (1 + (beta - 1) e^{-sT}) e^{-sT/2} sin(wT/2) / (wT/2)
    H_REF(s) = N beta / (1 + (beta - 1) e^{-sT}) e^{-sT/2} sin(wT/2) / (wT/2)

`h_rl`, `h_ref`. With beta = 1 the reference edge replaces the ring's every cycle: H_RL carries the
ring's own phase to the output, about sT/2 at low frequency (the ring's error, reset every cycle,
averaged over the cycle), and 1 at fref. Both are a limit for many edges a cycle: the output as
a continuous phase, its cycle average a continuous average (e^{-sT/2} sinc(wT/2) is the moving
average over T), and nothing of the ring's noise near the multiples of fref in the band. The
product has N = 8 output edges a reference cycle, and the model uses the discrete form below
(`edge_mean`, `h_rl_edges`, `h_ref_edges`, `realigned_psd`); `h_rl` and `h_ref` stay for the
comparison.

**The discrete form.** x(t) is the ring's TIE under the loop's correction (section 2), tau =
T / N the edge spacing, t_k = k T the injected edges. The injected edge (n = 0) carries none of
the ring's accumulated phase, and edge n of cycle k has accumulated it since:

    y_{k,n} = x(t_k + n tau) - x(t_k),      n = 0 .. N-1,

and the output's jitter is read over all N edges. In one sequence at the edge rate, y_m = x_m -
h_m, where h holds the sample taken at each injected edge for the N edges of its cycle: h = d *
(c x), c_m = 1 at m = 0 mod N and 0 elsewhere, d_n = 1 for n = 0 .. N-1. With c_m = (1 / N)
sum_{l=0}^{N-1} e^{j 2 pi l m / N},

    Y(f) = (1 - D(f)/N) X(f) - (D(f)/N) sum_{l=1}^{N-1} X(f - l fref),
    D(f)/N = (1/N) sum_{n=0}^{N-1} e^{-j 2 pi f n tau}                        (`edge_mean`).

The map is periodic in time (period T), so the output is cyclostationary; for a stationary x the
shifted copies X(f - l fref) are uncorrelated, and the output's spectrum averaged over the N
edges is, one-sided, with x's one-sided S_x and its sampling at the edge rate N fref written as
the sum over every integer l,

    S_y(f) = sum_l |H_l(f)|^2 S_x(|f - l fref|),
    H_l = 1 - D(f)/N   for l a multiple of N (the edges' own sampling, l = 0 in the band),
    H_l = -D(f)/N      for every other l (x near l fref folded in by the reset).

D(f)/N is 1 at DC and at N fref, 0 at the other multiples of fref; it is the discrete form of
the hold e^{-sT/2} sinc(wT/2) in (1) and (2). For a slow perturbation (nothing near the
multiples of fref) only l = 0 is left: the transfer is H_0 = 1 - D/N (`h_rl_edges`), at low
frequency j w tau (N - 1) / 2 = j w T (N - 1) / (2N) against (1)'s j w T / 2, that is **(N - 1) / N
of (1), -1.16 dB at N = 8**: the output differentiates x over the mean edge's (N - 1) / 2 edge
spacings after the injection, not over half a cycle. The reference's phase, held from its injected edge over the N edges, reaches them
through D(f)/N in TIE units (N D(f) / N = `h_ref_edges` in equation (2)'s units).

The ring's own white noise is a random walk at the edges (per-edge period jitter sigma, S_x = 2
sigma^2 / (tau (2 pi f)^2) when sampled), and its content near the multiples of fref is not
negligible against the small l = 0 term in the band: there the folded terms add. The closed form
for that case (independent cycles, edge n the sum of n steps; R(lag) = sigma^2 / N
sum_{a=0}^{N-1-lag} a) is S_y(f) = 2 tau (R(0) + 2 sum_{lag>=1} R(lag) cos(2 pi f lag tau)), in
the band 2 tau sigma^2 (N - 1)(2N - 1) / 6 against (1)'s 2 tau sigma^2 N^2 / 4: **+0.39 dB at N =
8**, the other way from the slow noise. Flicker noise of the ring (S_x ~ 1 / f^3) and every
source that goes through the tuning path (its devices, the modulator, the fine code) are slow
and take the -1.16 dB; at 20 MHz and 80 MHz reference the flicker's folded terms are 9 % of its
spectrum. The limit form thus reads the white ring noise low and the slow noise high.

`realigned_psd(f, f_grid, s_grid, T, N)` computes the sum: every term with |f - l fref| on the
given grid read from it (log-log interpolation, held below its first point, zeros kept), the
rest by the midpoint rule on an integral of the grid's last decade continued as a power law (its
exponent from the integrals over the decade's two halves, so that a spectrum with zeros, the
modulator's, gives its envelope), weighted by the mean of |H_l|^2 over a period of l. It
refuses a grid that ends below 10 fref, values that are not finite and >= 0, frequencies that
do not rise, and a spectrum that does not fall faster than 1 / f over its last decade (its
folded terms would not add up). Bench model's grid (1 kHz to 2 GHz, 600 points) reaches 25 fref
at 80 MHz and 40 fref at 50 MHz. What the form leaves out: the output tap lies a few stages after
the multiplexer, so the output's edge n has accumulated n plus a fraction of a ring period since
the injection (the form takes n); the injected edge's own noise (the reference and refbuf, left
out of the model, section 3).

Tests (tests/test_model.py) check the form with known answers: `edge_mean` at DC, fref, 2 fref
and N fref, H_0's magnitude (7/8 of (1) at 1 kHz and 100 kHz) and phase (pi/2 less theta (2N -
1) / 6); `realigned_psd` against the random walk's closed form (within 0.1 % at 10 kHz to 100 MHz,
+0.39 dB against (1) in the band) and against |H_0|^2 S for a spectrum that ends at 2 MHz; and a
seeded Monte Carlo of edge times: the free-running edges m tau + x_m, the realigned edges of
cycle k at k T + (t_{kN+n} - t_{kN}), their TIE's Welch spectrum (2^22 edges, Hann segments of
8192, half overlap) averaged over 17 bins about 1, 5 and 20 MHz at 80 MHz reference, within 6 %
of `realigned_psd`, for white ring noise (seed 1: 0.987, 0.977, 1.020 of it, where (1) gives
0.914, 0.912, 0.884) and for flicker (seed 2: 1.019, 0.989, 0.994; (1) 1.302, 1.279, 1.165); and
a supply tone at 0.1, 1 and 10 MHz, its line at the output (least squares over 2^18 edges)
within 1e-4 of |H_0|, (1) 1/0.875 above it (-1.16 dB, -1.14 dB at 10 MHz), the reset moved to
the cycle's last edge more than 1.2 times it. A grid too short, a flat spectrum, a negative or
nan value and falling frequencies are refused.

## 2. The integral loop (equations 3 to 5 with K_BB = 0)

The detector samples the ring's edge just before the reference edge replaces it, so it sees the
error accumulated over the whole cycle, (1 - e^{-sT}) x, not H_RL's cycle average (sT against
sT/2 at low frequency). The model writes the detector's path with (1 - e^{-sT}); the time-domain
plant (section 6) does the same cycle by cycle, and a test checks that the two give the same pole.

    K_bb   = 1 / (sqrt(2 pi) sigma_e)      slope of P(early) against the error, the detector
                                           linearised at its input jitter sigma_e (an estimate);
                                           the +-1 decision doubles it: K_TDC = 2 K_bb
    K_ACC  = K fref / s                    accumulator step K counts a decision (after the trim)
    K_DCO  = ring Hz per accumulator count in the chosen band (the tuning table, section 5)
    H_tune = the tuning path IOUT -> VDDR, measured by .ac, normalised to 1 at DC
    L(s)   = 2 K K_bb fref K_DCO H_tune(s) e^{-3sT} (1 - e^{-sT}) / (f_out s^2)

The latency e^{-3sT}: the decision on reference edge k is resampled on the falling edge and taken
by the accumulator at edge k + 1; the product's controller (rtl/mdll_ctrl.sv) registers the
modulator's input at edge k + 2 and the modulator the new level at edge k + 3 (a controller
without that input register would give k + 2: `run_acquisition` with x_register off). At low
frequency L is the
first-order loop w_c = 2 K K_bb K_DCO / f_out.

    ring TIE   = x_vco / (1 + L)  -  L / ((1 - e^{-sT}) (1 + L)) n_det      (before realignment)
    output TIE = the ring TIE realigned at the N edges (section 1, `realigned_psd`)
    tracking   = L / (1 + L)           bw_mhz: its -3 dB frequency (`Loop.bandwidth_hz`)

x_vco is every ring-side perturbation as the free-running ring's TIE; n_det the detector's timing
noise. `Loop.vco_to_ring` and `Loop.detector_to_ring` are the two transfers to the ring's TIE;
`vco_transfer` and `detector_transfer` add H_0 (the slow-noise transfer to the output), and
`output_noise` realigns each source's ring TIE with its folded terms. A detector offset moves the
output by (N - 1) / (2N) of it, 7/16 at N = 8: the cycle's error ramps over the cycle, edge n
carries n / N of it, and the mean over n = 0 .. N-1 is (N - 1) / (2N) ((1) gave 1/2). The loop's
bandwidth, lock time and the detector's input jitter do not involve the realignment's output
transfer and do not move with it.

**The fine path in the loop.** The product reaches VDDR from the code by two paths: the DAC level
through the post filter (H_tune, above) and the fine current DAC (fdac) through the regulator's
feedback node, driven by the logic's fine path (rtl/fine.sv = `FinePath`). With z = e^{sT},
a_i = 2^-s_i (s1, s2 the register fields FINE.s1, FINE.s2) and g = FINE.gain:

    M(z)   = a1 a2 z^-2 / ((1 - (1 - a1) z^-1) (1 - (1 - a2) z^-1))     the two-section model
    fine   = 64 + G (1 - M(z)) z^-1 x,   G = g' / 2^12 fine codes a count  (floor left out)
    level  = z^-1 x + (1 - z^-1)^2 e_dsm                                (rtl/dsm2.sv)

x is the modulator's input register (dsm_x, in accumulator counts: the code one edge before); the
fine code changes one edge after x does, at the edge of the DAC level (its product has a register
of its own, docs/logic.md "Fine path"), so D = 3 edges after the decision, as the level. g' is the
value of the gain's three signed digits (`fine_gain_value`: g itself for 120 and 144, within 2.9 %
for any g). `fine_model_z` is M(z) and a test checks it against the sections' own impulse
response. The ring's Hz a count, from the level's edge, is then

    P(s)   = K_DCO H_tune(s) + K_F G H_fine(s) (1 - M(e^{sT})) = K_DCO T(s)
    T(s)   = H_tune(s) + rho H_fine(s) (1 - M(e^{sT})),   rho = K_F G / K_DCO
    L(s)   = 2 K K_bb fref K_DCO T(s) e^{-3sT} (1 - e^{-sT}) / (f_out s^2)

K_F is the ring's Hz a fine code (K_v times fdac's VDDR step a code at the operating point) and
H_fine fdac's current into FB -> VDDR, normalised to 1 at DC (both measured, section 5). T(0) = 1
(M(1) = 1): the loop's low-frequency gain, and so the trim's K rule, are the slow path's alone.
When the model matches the slow path (H_tune = M) and rho H_fine = 1, T(s) = 1 and the loop is the
first-order loop with the level's latency of three edges and a flat tuning path (`Loop.tuning`,
`Loop.rho`; tests hold the sum flat within 1e-4, its bandwidth at the flat loop's of the same
latency within 0.1 %, and both miss by far at twice the fine gain). Until the fine code moved to
the level's edge (docs/failures/104) the fine term carried e^{sT} (one edge sooner, two edges after
the decision) and the matched loop had two edges of latency. With no fine path (gain 0 or K_F = 0) `Loop.gain` is the expression above with
H_tune alone, bit for bit (a test compares the arrays). `bw_mhz`, the noise transfers and the
supply sweep's 1 / (1 + L) all use this L.

With the fine code at the level's edge bench model gave bw_mhz 0.36 to 0.66 MHz at five of the six
points and 0.93 MHz at ff 50 MHz with the fields of then (2 / 2 / 144 below 65 MHz), so the fields
below 65 MHz became 2 / 1 / 144 (0.51 to 0.74 MHz at 50 MHz on the same block records), and 42
seeded starts a point of the product's acquisition all locked, the latest at 27.50 us
(docs/runs/model.md, run 25).

A consequence for bw_mhz: the slow path's lag alone makes the loop peak, which lifted its -3 dB
frequency above the first-order w_c / (2 pi) (tt 80 MHz: 0.535 MHz with the slow path alone
against 0.32 MHz for w_c); the fine path takes most of that lag away, so the tracking bandwidth
falls toward w_c / (2 pi) where rho is near 1 and the model is faster than the slow path (80
MHz), and rises where the model is slower than the slow path (50 MHz, where a_i per reference
cycle is a slower section in time), as a rho above 1 would. On run 17's block records with a
stand-in fdac (docs/runs/model.md, run 18) this put ss 80 MHz at 0.300 MHz and ff 50 MHz at
1.115 MHz with the package's FINE_S1/S2/GAIN = 3/3/116.

**Gain trim.** K comes from the logic's own rule (rtl/gaintrim.sv, mirrored bit-exact by
`trim_step` and `trim_from_counts`, which `gain_trim` calls on this corner's tuning table): counts
c_lo, c_hi of DIV over TRIM_WINDOW_CYCLES at DAC levels 2 and 12, d = c_hi - c_lo, and
K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d), limited to 1..K_MAX, with the package's
KTRIM_RATE_NUM = 40 and KTRIM_BAND_OFS = 4 (read from rtl/mdll_pkg.sv; `trim_step` raises when
either is missing); the preset level is interpolated from the same counts and kept
PRESET_MARGIN_CODES inside levels 2..12. The band is the logic's band search (rtl/bandsearch.sv,
`band_search`) on this corner's tuning table. The bandwidth goes as K x Kv / sigma_e: the factor
1 / d holds K x Kv, and the band, which says how fast the reference is against the ring, makes K
follow sigma_e, about 2.5 times larger at 50 MHz than at 80 MHz (docs/failures/56). The two
constants were chosen on this model's loop at the six points of the rows (what-ifs on bench
model's recorded runs, then runs 9, 11 and 12 of docs/runs/model.md: 0.41 to 0.66 MHz at the six
points; docs/logic.md, "Gain trim", gives the reasoning and the choice).

## 3. Noise by source (each from transistors at the bench's corner)

| Source | Measured by | Enters as |
|---|---|---|
| ring | `ring_isf`: 30 charge kicks of 2 fC into one ring node (d2's OUTP) of the free-running ring core in one transient at 200 steps a cycle, the phase shift of each read from the feedback pair's edges; `stage_noise`: .noise of one stage held at 32 bias points of the cycle (flicker included, Sparse solver: KLU breaks .noise) | S_phi = n [mean(G^2 S_w) + mean(G sqrt(S_fl(f)))^2] / (2 pi f)^2 over the n = 10 ring nodes (G: ISF in rad/C at the bias points; S_w the white current noise, S_fl the excess at offset f, weighted by the ISF's mean) |
| modulator | (1 - z^-1)^2 shaped error of variance 1/12 level^2 a sample, held a cycle (rtl/dsm2.sv) | S_f = (K_DCO,level \|H_tune\|)^2 S_q, under the loop (1 / (1 + L)) and realigned (section 1): the fine path reads the modulator's input x, not its output, so the shaped error reaches VDDR through the DAC level and the post filter alone (the fine path neither carries nor cancels it; the loop's L now holds both paths) |
| fine code quantisation | FinePath's floor: an error uniform over one fine code (variance 1/12 code^2; its mean of -1/2 code is a static offset the integral path takes up), white from edge to edge, held a cycle, not shaped (`fine_code_psd`) | S_f = (K_F \|H_fine\|)^2 2 / (12 fref) sinc^2(f / fref), under the loop and realigned; fdac's own device noise is in the tuning path's .noise (fdac at code 64 in that deck) |
| tuning path devices | .noise at VDDR of bias, idac, lpf, ldo and fdac (at code 64) with the ring's equivalent load | S_f = K_v^2 S_VDDR (K_v: the ring's supply gain, Hz/V, from the ring scan) |
| detector | the first flip-flop's input pair at its balanced decision point (op): 4 k T gamma / gm of each device (gamma = 1) over the flip-flop's noise bandwidth 1 / (2 x 100 ps aperture), against the ring pair's differential slope at its crossing (from the ISF transient) | white, sampled: 2 sigma^2 / fref, through the detector transfer |
| bang-bang quantisation | the part of a +-1 decision on Gaussian input that the linear gain does not carry: (pi / 2 - 1) sigma_e^2 | as the detector |

The kick is small enough to be linear: a development run of `ring_isf` (tt, band 4, VDDR 1.16 V,
leaves from git HEAD at commit 3ff474b, build/dev/model/lin) with kicks of 1, 2 and 4 fC gave an
ISF of 0.00177, 0.00175 and 0.00174 rad/fC rms and 0.00027 rad/fC mean each (peak 0.00430, 0.00424,
0.00417): the bench's 2 fC reads within 1.1 % of half the charge.

A frequency noise S_f becomes a TIE PSD S_f / (f_out^2 (2 pi f)^2). Each source's ring TIE under
the loop is realigned at the N edges (section 1, `output_noise`). The output's L(f) = 10
log10((2 pi f_out)^2 S_x / 2); `rj_ps` integrates it from 10 kHz to 40 MHz with
tandemrail/jitter.py (sigma_t = sqrt(2 integral 10^(L/10) df) / (2 pi f_out), the spectrum a
power law between points).

Each function on that way has a known-answer test that a factor of 2 breaks (tests/test_model.py;
each also refuses a negative, nan or misshapen input): `tie_from_freq_psd` on white frequency
noise S_f gives the one-cycle variance S_f T / (2 f_out^2) (within 1 %) and, on a tone of D Hz at
fm, a TIE line of power (D / (2 pi fm f_out))^2 / 2; `l_dbc` reads S_phi = 2e-10 rad^2/Hz as
-100 dBc/Hz, and a white TIE of rms sigma sampled at fs, through `l_dbc` and
`jitter.integrated_jitter` over [f1, f2], as sigma sqrt((f2 - f1) / (fs / 2)) (to 1e-9; a seeded
series' periodogram within 2 % of its own rms); `detector_tie_psd` integrates to sigma^2 over 0 to
fref / 2 and matches a seeded series' Welch estimate within 2 %; the bang-bang term: a seeded
Monte Carlo of +-1 decisions on Gaussian input leaves (pi / 2 - 1) sigma^2 outside the linear
gain 2 K_bb (within 2 %), and `output_noise`'s detector and bang-bang terms at 1 kHz, far inside
the loop, are (7/16)^2 x 2 sigma_det^2 / fref and (7/16)^2 x 2 (pi / 2 - 1) sigma_e^2 / fref
(within 1 %), the detector's transfer there -7/16 (its sign).

**The detector's input jitter sigma_e** (`detector_sigma`): sigma_e^2 = sigma_det^2 + the one-cycle
accumulation of the ring-side sources under the loop, integral S_x |1 - e^{-jwT}|^2 / |1 + L|^2 df.
The loop's gain depends on sigma_e, so the two are iterated to their fixed point, starting from the
smallest sigma_e (the detector alone): the locked loop's operating point.

What is left out: the reference's own noise (the limits file's model runs with a noiseless
reference); the mux stage's noise (counted as a dcell's); the noise of the blocks on VDD that
touch the ring's edges (refbuf, sel, div8): their timing noise reaches the injected edge, not the
ring's frequency; the detector pair's flicker (a slow offset); the latch's own noise in the
detector (a .noise at the metastable point refers it to the input through the static gain, which
regeneration does not have: it read 0.33 uV/rtHz at 100 MHz at tt, tens of times the pair's
channel noise, and is not used). The ISF is measured on the ring's core without its taps (sel,
div8, the detector, the output buffer), which runs faster: at tt, band 3, VDDR 1.179 V the core ran
670.5 MHz against 638.9 MHz for the ring with its taps at the same point (run 4 of
docs/runs/model.md); the taps' capacitance would lower the ISF per coulomb by a few per cent.

## 4. Supply ripple (supply_dj_ps)

A sine of 10 mV amplitude (20 mVpp) on the rail, A cos(2 pi fm t + theta), at fm from 100 kHz to
50 MHz at 8 points a decade (`supply_points`), reaches the output edges by three paths, each
measured at the bench's corner and added in its own phase (`supply_dj`, `supply_tie_pp`):

1. The tuning path. VDDR moves by A H_supply(fm) (the tuning path's VDD -> VDDR transfer by .ac,
   complex, with VDD after its 1 ohm as the reference, bias and DAC included), the ring's frequency
   by K_v times that, and the loop takes off 1 / (1 + L(fm)) (complex): the frequency deviation is
   df(t) = Re(D e^{j(2 pi fm t + theta)}) with D = K_v A H_supply / (1 + L). Under realignment the
   n-th edge after reference edge t_k is late by -(1 / f_out) integral of df from t_k over n / f_out
   (n = 0..N-1).
2. The output buffer. Its delay from the ring's tap to OUT is on VDD (a level shifter from the
   ring's VDDR swing, then a chain to 0.3 pF) and follows the rail without the loop's filtering:
   each output edge at t_k + n / f_out moves by s_buf A cos(2 pi fm (t_k + n / f_out) + theta).
3. The reference path. refbuf's delay from REF to the reference pair is on VDD too; it moves the
   injected edge, which the loop sees as a phase modulation of the reference. The realignment
   passes a reference phase to the output through H_REF (equation 2), the reference edge's shift
   held for the N edges that follow it (in equation (2)'s limit H_REF / N = e^{-sT/2} sinc(fT);
   over the N edges its discrete form D(f) / N, section 1): the sweep is in the edge domain, every
   edge of cycle k moved by s_ref A cos(2 pi fm t_k + theta), so it takes the discrete form as it
   is, and the tuning path's part likewise edge by edge. The loop's own
   response to that phase (the detector sees the step between consecutive reference shifts, which
   the integral path follows at most at the tracking bandwidth) is not added: at 10 mV and s_ref
   below 100 ps/V the shift is under 1 ps either way.

s_buf and s_ref (s/V, positive: later with a higher VDD) are quasi-static sensitivities: both
delays (0.4-0.7 and about 1.1 ns) are far below the shortest ripple period (20 ns). Bench model
measures them in two short transients, direct_0 and direct_1 (`blockmeas.direct_paths`):
tandemrail/refpath.py's deck of xro with MODE = 0 (the ring free-running, the reference path
carrying REF) in the chosen band on a bench VDDR held at the operating point's (a source through 1
ohm with the regulator's bypass), loaded as in mdll (the detector on FB and on the reference pair,
the output buffer on the d3 tap into 0.3 pF, DIVOUT into a clkbuf_4, REF from an ideal pulse
through a clkbuf_2 on the bench's own rail VDDL, which stays at its value), VDD at the corner
value -10 mV and +10 mV, four reference cycles at 50 steps a ring cycle. The buffer's delay is the
median of TAPP - TAPN's rising crossings to OUT's next rising crossing of VDD / 2 after the first
20 ns (`buffer_delays`), the reference path's the median of REF's mid-edge to the reference pair's
crossing (`refpath.ref_delay`), and each sensitivity the slope between the two decks
(`delay_slope`). At 50 steps a cycle the crossings are read to a fraction of a picosecond, so a
reference-path slope under about 30 ps/V is at that resolution (0.6 ps over 20 mV); the
buffer's slope, a median over some 25 edges, read +22 ps/V in bench model's run at tt 50 MHz and
+86 ps/V in the same deck with the development models and a time step for 400 MHz (build/dev/outbuf/inring.py;
docs/runs/model.md, run 13): about +-35 ps/V, or +-0.7 ps pp at 20 mVpp, is the spread of one
reading. The rising
edges alone are measured: the falling edges' sensitivity was within 40 ps/V of the rising edges'
at every point of the buffer's own sweep (circuits/outbuf.spice's header).

For each ripple frequency, edges over two ripple periods or 64 reference cycles and eight starting
phases theta are placed and the greatest peak-to-peak is supply_dj_ps. The bench also prints the
tuning path's figure alone and both sensitivities (progress lines, not figures). What is still not
modelled: the ring's own delay through blocks on VDD that time its edges (sel's pulse edges fall
mid-transition and do not set an edge; div8 does not time the ring), and a ripple's effect on the
detector's decision through its clock on VDD (REFCK): both were not run.

## 5. Tuning table and the ring's gains

`dco_from_scan`: the ring's core (mux, four dcells, ten banks; about four times faster to simulate
than xro) from an ideal VDDR, bands 0, 5, 10, 15 at the VDDR of DAC levels 2 and 12 (from the tuning
path's DC); at each VDDR the period is a line in the band code (each band adds the same
capacitance), and the line's coefficients are interpolated in VDDR at each level's VDDR. The logic's
band search on that coarse table picks a band; that band and its two neighbours are then measured
on the ring with its taps (xro's blocks, the detector and the output buffer as loads, as in mdll)
at the same two VDDR (`dco_with_bands`: their rows replaced, every other row scaled by the mean
ratio of ring to core), and the search runs again. K_v is the chosen band's df / dVDDR between its
two points; K_DCO,level = (f(12) - f(2)) / 10 in that band. The ring's mean current and
conductance at the operating point, from the same band's points, give its load on the tuning path
(tandemrail.regbench.ring_load_lines). The tuning path's IOUT -> VDDR transfer is fitted as n equal
real poles (`fit_tuning_poles`) for the time-domain plant of `lock_time`.

**fdac's path.** Every deck of the tuning path (tuning_dc, tuning_dc2, tuning_ac) has fdac on the
regulator's feedback node FB as in mdll, its inputs F0..F6 held at code 64 (F6 high) through the
bench's drivers (`blockmeas.fdac_lines`, `tuning_body`). At the operating level, with the ring's
equivalent load: tuning_ac adds a third .ac, a current sunk from FB beside fdac's own (as fdac
sinks it) to VDDR, V/A, whose shape normalised to DC is H_fine; fine_dc takes VDDR at codes 56, 64
and 72 (an operating point each, the inputs moved with alter) and fdac's step a code is the slope
of the line through them (`fine_volts_per_code`: the bench fails unless VDDR rises with the code);
fine_tran steps the code 64 -> 72 at 200 ns in one transient (0.5 ns steps, 800 ns after the
step), and the bench prints VDDR a code at 10 to 800 ns beside the step response of the .ac's fit,
the check that fdac's switching adds nothing the small-signal path leaves out. The bench fails
when the leaf netlist has no fdac. K_F = K_v x the step a code.

## 6. Time-domain plant, lock time, and the code after a step

`Plant` (for the logic's cocotb bench and for this model): each reference cycle the DAC level goes
through the tuning path's poles, the ring runs N cycles at the table's frequency, realignment erases
the last error (beta = 1), and the detector decides with a seeded Gaussian jitter (and a coloured
series of timing noise where one is given). `default_dco` is a
table fitted to schematic figures at tt (bench loop's calibration in the CI command's run of commit
4872597 and the ring block bench), for the logic's bench.

`lock_time`: the logic's sequence (rtl/seq.sv) with the cycle counts read from rtl/mdll_pkg.sv
(BIAS_CYCLES, SOFTSTART_CYCLES, BAND_SETTLE_CYCLES, BAND_WINDOW_CYCLES, TRIM_WINDOW_CYCLES,
LOCK_WINDOW_CYCLES; the bench fails when the file or a name is missing): bias; soft start
(SOFTSTART_CYCLES, or the regulator's measured soft start to 90 % where that is longer); the band
search's 4 or 5 windows; the gain trim's two windows, 20 cycles of division and one for the
preset's shape (PRESET_SHAPE_j); then the plant's acquisition (ACQ_BLANK cycles held at the preset
with no reversal counted, then step K << gear, the gear dropping after ACQ_FLIPS reversals; in
tracking a run of LOL_RUN_CYCLES equal decisions brings the gear back to ACQ_SHIFT from the present
code two edges later, as rtl/seq.sv's re-acquisition) and the lock watch
(windows of LOCK_WINDOW_CYCLES, balance within LOCK_BALANCE, span within LOCK_SPAN_CODES), with the
bit-exact modulator, the modulator's input register of rtl/mdll_ctrl.sv and the fitted tuning poles;
the plant's tuning path starts from the trim's last 20 cycles at MID_LEVEL. The detector's noise in
the plant is a seeded series (`noise_series`) with the measured spectrum: the ring-side sources'
one-cycle accumulation before the loop (the plant closes the loop itself), folded into 0 to fref/2
(`folded_psd`), and the detector's own white noise. A trim count can come out one above its floor
(the counter's phase), which moves the preset by up to half a level: the acquisition runs for the
four outcomes of the two counts and the longest counts. Cross-check against the logic's own bench
(bench rtl, RTL around this plant with the default table and 1 ps of white detector noise,
docs/logic.md): lock at 24.25 us (50 MHz, K = 32) and 16.44 us (80 MHz, K = 15) there, 23.48 and
16.11 us from `lock_time` on the same table and noise (the tree of commit 113e87b; bench rtl's run
folder build/dev/logic2/rtl; tests/test_model.py holds it within 5 %).

**lock_us is the product's loop** (`lock_time_product`): the same sequence and counts before the
loop closes as `lock_time`, then `run_product_acquisition` on a `SupplyPlant` in the tuning
table's form with this corner's measured paths: the post filter's IOUT -> VDDR fitted as a
rational transfer (`fit_transfer`, the least order of up to 5 poles and 3 zeros under 1 % rms
error to 60 MHz, normalised to a level a level) through the table's row of the chosen band, so the
ring keeps the table's concave curve from MID_LEVEL to the lock level; fdac's path (the FB -> VDDR
shape times the step a code, fitted the same way) through K_v; no dump path (the idac's dump no
longer reaches VDDR). The logic is `LoopLogic` bit for bit with the package's FINE_S1, FINE_S2,
FINE_GAIN, started from the registers the calibration leaves (the accumulator at level 7 before
its load, the modulator's input and the fine path's sections at MID_LEVEL, so the fine code sees
the step from MID_LEVEL to the preset at once and clamps while its model catches up); the lock
watch is run_acquisition's (windows of LOCK_WINDOW_CYCLES from the gear's reaching 0, ended by a
re-acquisition, LoopLogic's run rule, until the gear is at 0 again). The
detector's noise series, the four outcomes of the trim's counts and the longest of them are as in
`lock_time`. The bench also prints the same acquisition with the fine path off and `lock_time`'s
table plant (the model before), beside the figure: on run 17's block records the two fine-off
figures were within 0.5 us at five points and 1.5 us at ss 50 MHz (docs/runs/model.md, run 18).

`code_after_step(kdco_hz_per_count, fref_hz, k_step, ...)`: the integral code over the 30 reference
cycles after a 0.1 % reference step from typed parameters, on the same plant (a straight tuning
line through N fref at level 7, the modulator, the tuning poles, and a latency of one edge before
the accumulator with no modulator input register: the level two edges after a decision), after a
settle of its own. With a noiseless detector the bang-bang loop
slews by K a cycle; a small jitter_ps spreads the decisions near balance. Bench loop's agreement
row no longer uses it: its model starts from the transistor run's own state (section 8).

## 7. The measured tuning path, the fine path and the logic's loop, bit for bit

Part 6 of tandemrail/model.py, for the loop's design with the fine path (docs/runs/model.md,
run 17) and bench model's lock_us (section 6). Plant and run_acquisition above are unchanged.

- `fit_transfer(f, h, n_poles, n_zeros, delay_s)`: a stable rational transfer and a pure delay
  fitted to a measured .ac (Sanathanan-Koerner iteration on the relative error, s normalised to
  1 MHz; with delay_s None the delay of least error on a 2 ns grid). `TransferFit` holds it:
  `h(f)`, `dc`, `poles_hz`, `zeros_hz`, `state_space` (controllable canonical form, seconds);
  `one_pole(dc, f_pole, delay)` is the simplest.
- `LtiPath`: a TransferFit run in time, its input held between changes that take effect
  delay_s after they are set; `advance(t)` returns the output's integral over the interval,
  exact for the held input (the matrix exponential of [[A, 0, B], [C, 0, D], [0, 0, 0]] over
  each held piece, cached by length). It starts settled at its first input.
- `SupplyPlant(fref, kv, level_lock, slow, dump, fine)`: VDDR's deviation is the sum of the
  paths: (level - level_lock) through the post filter's path (V a level: I_cell Z_iout), through
  the dump's path where the design has one (-I_cell Z_vddr), and (fine code - 64) through
  fdac's transfer (V a code); the ring runs at n_div fref0 + kv (mean VDDR deviation over the
  cycle), kv in Hz/V; realigned, the edge error is n_div / f - 1 / fref (fref may step between
  calls), plus a first phase error on the first cycle; Gaussian detector noise. It is a Plant
  (reference_cycle(band, level, mode, fine=64)). With a tuning table (`dco`, `band`) the slow
  path is in levels a level (DC 1), its input the level itself, and the ring runs at the table's
  frequency of the filtered level plus K_v times the other paths' VDDR (lock_time_product).
- `LoopLogic(preset, K, pkg, FinePath)`: rtl/mdll_ctrl.sv's S_ACQ and S_TRACK, bit for bit:
  ACQ_BLANK edges loading the preset, the gear from ACQ_SHIFT down after ACQ_FLIPS reversals,
  S_TRACK at gear 0 (`state`, the per-edge log's code 4 or 5, and the lock watch), lockdet's run
  rule and seq's re-acquisition (LOL_RUN_CYCLES equal decisions with the watch on: S_ACQ two edges
  later from the present code, the gear back at ACQ_SHIFT, no load, no blanking;
  `reacquisitions` counts them), the registered step, the saturating accumulator, the
  modulator's input register dsm_x, Dsm2, and the fine path on the value dsm_x takes at the edge
  (FinePath); `clamped` marks the accumulator at its clamp with the clamp watch up, where the
  product with auto_restart recalibrates and leaves the copy. Tests check its steps against
  tandemrail.cosim.gear_steps (which has the run rule too) and every edge of an Icarus log of
  mdll_ctrl (tests/test_loopbench.py, with a run that crosses a re-acquisition) and of bench
  rtl's step_small_80mhz (the calibration's entry, a 0.1 % step, the re-acquisition, the new
  lock). By default it starts as the start-up bypass leaves the registers (its first call the
  second edge after the entry); `code0` and `x0` start it as the calibration leaves them (its
  first call the first edge after the entry, ACQ_BLANK + 1 edges loading the preset: until the
  working tree after ea3c6fa it loaded ACQ_BLANK and stepped one edge early, which that case's
  replay showed). The two changes move lock_time_product's acquisition by some cycles: on
  tests/test_fine_loop.py's plant (default table, one pole at 1 MHz, fine path 4 / 3 / 144, 1 ps)
  288 -> 287 cycles at 80 MHz and 143 -> 129 at 50 MHz, the trees of ea3c6fa and after it; bench
  model's lock_us was not run again.
- `run_loop(plant, logic, n)`: the logic at edge j takes the decision on reference edge j - 1 (the
  detector's resampling), so a decision moves the code one edge later, the fine code two and the
  DAC level three. `lock_at(errors, decisions, end)` is the limits file's lock on the 32 edges
  before `end` (12 early and 12 late, mean |edge error| under 10 ps, within 3 ps of the 32 before);
  `lock_cycle` the first edge at which it holds.

The transistor loop bench's closed loop is replayed by starting the plant settled at the
calibrated level with the lock level 0.05-0.1 level away, the recorded K, a first phase error
within half a ring period and a few ps of detector noise, and judging `lock_at` at edge 136
(72 cycles of acquisition and the 64-cycle window). What it leaves out: the tuning path's
concave DC curve (the plant is linear about the lock level, good for a few tenths of a level),
the regulator's response to the ring's current at the first realignment, and the ring's own
noise (the detector's noise stands for all of it).

## 8. The agreement after the reference step (bench loop's agree_pct)

The limits file's agree_pct compares the transistor run's integral code over the 30 reference
cycles after its 0.1 % reference step with the model's. The model's trajectory starts from the
run's own state at the step, so that the figure compares like with like (tandemrail/agree.py; the
inputs are plain data from the run's trace.json, and tests/test_agree.py checks it without a
simulation):

- The logic: `LoopLogic` (with `Dsm2` and `FinePath`, rtl/mdll_ctrl.sv bit for bit, with
  rtl/seq.sv's move to S_TRACK and rtl/lockdet.sv's run rule: LOL_RUN_CYCLES equal decisions in a
  row while tracking re-enter the acquisition gear from the present code), through
  `agree.Watched` (which refuses a run that reaches the accumulator's clamp, where the product
  recalibrates), replays the run's logged decisions from the
  loop's entry into S_ACQ (mdll_ctrl's per-edge log, trace.json's ctrl_log), and every edge's
  18-bit code, DAC level, fine code, gear and state up to the step must equal the log's (a
  difference is an error, not a figure). The modulator's error registers before the entry are
  found by trying each count of edges at the preset. After the step edge's update this gives the
  whole code, the modulator's registers, the fine path's sections, the gear, the registered step
  and the lock detector's run of equal decisions; the pending decision is the run's own decision
  on the step edge, which the logic samples at the next edge. A test drives mdll_ctrl in Icarus
  through a loss of lock (tests/cases/tb_start_drive.sv with +late_run) and the replay follows
  it bit for bit.
- The tuning path: a `SupplyPlant` in its linear form, in DAC levels, with this corner's
  measured transfers. Bench loop measures them after its closed loop (`loopbench.tuning_fit`):
  bench model's decks of the tuning path alone (`blockmeas.tuning_ac`, `tuning_levels`,
  `fine_step_dc`: bias, idac, lpf, ldo and fdac with the loop bench's 600 ohm stand-in for the
  ring on VDDR, at the whole level nearest the calibrated one; operating points and an .ac,
  seconds of CPU, logged as decks). `fit_path` (the least order under 1 % rms error to 60 MHz, as
  bench model fits) gives the slow path normalised to a level a level and the fine path's shape
  times its VDDR a code over VDDR a level (levels a fine code). The plant runs the run's logged
  levels and fine codes from the log's first edge, started settled at the preset's level, as the
  transistor run starts its tuning path.
- The ring's gain: Hz a level = the ring's free-running Hz a volt of VDDR times the tuning
  path's VDDR a level at the lock level, both from decks that are not the judged run's closed
  loop. The Hz a volt is the calibration's (`loopbench.calib_ring_gain`): its two open-loop
  settle decks' settled frequencies (calib_band_<b> at level 7 and calib_slope_<b> at the near
  level, calibration.json's f_settle) against their VDDR at the end of each record (the mean over
  the last 3 windows of 8 ring periods, `loopbench.settle_vddr`), a chord in volts; tuning_fit
  records it in trace.json as calib_ring. VDDR a level is the slope at the lock level of the
  parabola through the tuning path's DC table (its decks' VDDR at the three whole levels about
  it, `agree.volts_per_level_at`). The calibration's slope a level (`loopbench.ring_gain`) is the
  same chord in DAC levels over 7 and 9 at ff 50 MHz, with the lock at 7.04, while the DC
  table's VDDR a level falls with the level (5.54 mV from level 6 to 7, 4.84 mV from 8 to 9 at
  ff): at run 63's lock 5.340 mV against the chord's 4.992 mV, x 1.070 (x 1.078 in Hz a level: the
  chord's Hz over its two levels against 1.555 % of 8 fref). What no block bench
  measures is left out: the realigned period's own supply sensitivity (the reference edge to the
  ring's first edge through the multiplexer on VDDR), with which the run's cycle followed VDDR
  x 1.074 of what its eight free periods alone give at ff 50 MHz and x 0.838 at tt 80 MHz (runs
  63 and 65's cycles, docs/failures/88). A trace without calib_ring (one written before tuning_fit added it)
  runs at the calibration's slope; trace.json's "agreement" says which ("ring_gain"). The ring's
  gain read from the judged run's own 64 cycles before the step (`agree.local_ring_gain`: each
  cycle's mean ring frequency N / (Tref + its edge error) against its mean VDDR,
  `loopbench.cycle_vddr` on closed_loop.raw, stored as vddr_cycle_v) is a diagnostic only, printed
  and kept in "agreement" as "diagnostic_closed_loop_gain"; it never enters the figure, since
  the model would then be tuned to the run that it is judged against.
- The lock level: the calibration does not place the ring to the few ps a cycle that set the
  dither, so it is read from the run: the level at which the model's ideal detector (early where
  a cycle's effective level lies above it) agrees with the run's decisions at most of the 64
  cycles before the step (the middle of that interval); the bench prints how many agree.
- The trajectory: the model alone for 30 cycles at the stepped reference, noiseless, the detector
  an ideal bang-bang on the model's own edge error, in `run_loop`'s order.

Beside the figure the bench prints the same comparison at 0.9 and 1.1 times the ring's gain (a
progress line and trace.json's "agreement", a sensitivity that gates nothing). With the K and
the slopes of the calibrations in docs/runs/loop.md (runs 52 to 60: K 8 at ss 80 MHz to 38 at ff
50 MHz, 1.6 to 2.0 % a level) a 0.1 % step takes some 25 to 100 cycles of slewing at K a cycle to
recover, so over the 30 cycles the figure is set by the first cycles after the step (where the
lock's dither meets the step's 12.5 or 20 ps) and, where the loop recovers inside the window (the
50 MHz points), by when it does: the sensitivity says which.
What the model leaves out: the ring's load on VDDR (a resistor in the fitted decks: on run 63
the run's VDDR a cycle followed the fitted path's to a slope of 1.027, r 0.972, 0.030 mV rms), the
tuning path's DC curve beyond its slope at the lock level, the realigned period's own supply
sensitivity (above), the realignment's load on the regulator, and whatever sets the run's edge error beyond its cycle's mean VDDR (3.03 ps rms at ff
50 MHz, 1.32 ps at tt 80 MHz, white: no model driven by VDDR follows it cycle by cycle).

On a transistor run: `signoff sim signoff/mdll.toml loop --corner tt --at fref_mhz=80` on a clean
copy of commit e41c8e6 (schematic; 61.0 minutes of simulation CPU), whose bench still printed the
old comparison (agree_pct 263.64 against the typed model's own settle), locked (early 16, late 16;
1.73 ps, the 32 before 1.87 ps; band 3, level 5.413, K 15). Its trace.json, with the preset and the
fine fields added and loopbench.tuning_fit run on the same corner's header and netlist afterwards
(13 to 16 s of CPU for the three decks in two runs; the slow path five poles, 0.84 % rms fit error;
fdac 15.0 uV a code against 7.81 mV a level), compared by this module: the whole log (163 edges from
the loop's entry) reproduced bit for bit; the lock level placed 55 of the 64 decisions before the
step; the model's code equals the run's at all 31 points, **0.00 %**, and so at 0.9 and 1.1 times
the ring's gain (0.00 % from 0.5 to 2 times, 5.13 % at 3 times). Both codes rise by K a cycle for 27
cycles (the model's edge error falls from 12.4 to 4.8 ps: the loop would need some 50 cycles to take
up the step) and then jump back to the preset: 32 late decisions in a row (the first 6 of them
before the step) were a loss of lock for the logic of that run, and its sequencer restarted the
acquisition from the preset. That logic recalibrated on a 0.1 % step (docs/failures/84); the
logic now re-enters the acquisition gear from the present code on such a run, which the model
copies bit for bit; the figure on a run of the present logic is the CI command's.

Offline on runs 63 (ff 50 MHz) and 65 (tt 80 MHz) of docs/runs/loop.md (schematic; their
trace.json completed from their folders' calibration.json, calib_band/calib_slope decks,
agree_dc decks and closed_loop.raw: `python3 -m tandemrail.agree RUN_FOLDER`, run 20 of
docs/runs/model.md; no simulation, seconds of CPU), the model at the calibration's gain a volt
and the DC table: at ff 50 MHz 1.2552 GHz a volt (399.855 MHz at 1.15693 V, 412.387 MHz at
1.16691 V) times 5.340 mV a level at the lock level 7.035, 6.703 MHz a level, 1.078 times the
calibration's 1.555 % a level: **25.00 %** against the row's 20 %, a miss (0.9 x: 33.33 %, 1.1 x:
25.00 %); at tt 80 MHz 1.6498 GHz a volt times 7.585 mV a level, 1.060 times, **0.00 %** (0.00
and 0.00 %). At ff 50 MHz this is the row's third recorded miss, after run 63 (22.22 %, the
calibration's slope) and run 96 (25 %, the model of then) of docs/runs/loop.md. The diagnostic
reads the run's own cycles at 1.065 times the model's gain at ff 50 MHz (0.886 at tt 80 MHz);
at that gain the same module gave 12.50 % (docs/failures/88), but that gain is the judged run's
and is not the figure's source. At ff 50 MHz the figure is fragile: the run's code turns where
the step's mean edge error (falling by some 1 ps a cycle) meets the modulator's +-10 ps ripple,
and within +-10 % of the gain it reads 12.5 to 33.3 % (docs/failures/88).

## How the model's tests were checked

A comparison of a time in seconds with `pytest.approx(x, rel=...)` alone keeps approx's absolute
tolerance of 1e-12, which passes any jitter or delay of a few ps whatever its value; every such
comparison in tests/ states `abs=0`, so that its relative bound, from the equation the test
derives its answer from, is the bound. To check that the tests catch a wrong factor, each of
five factors was planted in tandemrail/model.py on a copy of the tree with the model and tests of
commit d26e55b (outside the repository), one at a time, and the whole suite run on it: `git apply
tests/faults/model_<name>.patch` in the copy, then `python3 -m pytest -q tests`. The patches
(never to be applied to the repository) and the test that failed for each:

| patch (tests/faults/) | planted | failed |
|---|---|---|
| model_detector_sigma_pair_doubled | x2 on the detector's timing noise | test_detector_sigma_pair |
| model_accumulated_jitter_doubled | x2 on the one-cycle accumulated jitter | test_accumulated_jitter_of_a_random_walk |
| model_detector_sigma_detector_term_doubled | x2 on detector_sigma's detector term | test_detector_sigma_settles_and_adds_in_quadrature |
| model_folded_psd_doubled | x2 on the folded PSD | test_folded_psd_keeps_the_variance |
| model_noise_series_times_1p5 | x1.5 on the noise series | test_noise_series_has_its_spectrum |

Each patch failed that one test and passed the other 449; the copy without a patch passed all
450.

The realigned transfer's discrete form and the four functions that feed rj_ps were checked the
same way on copies of commit f94b46e (outside the repository, build/scratch/faults.sh: each
factor typed into the copy's tandemrail/model.py, then `python3 -m pytest -q tests/test_model.py
tests/test_jitter.py tests/test_fine_loop.py`, 112 tests; the copy without a change passed all
112; 2.4 CPU-minutes, user and system, for the ten copies):

| planted in tandemrail/model.py | failed |
|---|---|
| x2 in `tie_from_freq_psd` | test_tie_from_freq_psd_white_fm_accumulates_its_known_variance |
| `l_dbc`'s 1/2 left out (x2) | test_l_dbc_known_level_and_its_integral |
| x2 in `detector_tie_psd` | test_detector_tie_psd_holds_its_variance, test_output_noise_detector_terms_at_low_frequency |
| x2 on `output_noise`'s bang-bang term | test_output_noise_detector_terms_at_low_frequency |
| x2 on BB_QUANT | test_bang_bang_quantisation_is_the_decision_left_out_of_its_gain, test_output_noise_detector_terms_at_low_frequency |
| the reset at the cycle's last edge (n = 1..N in `edge_mean`) | 14 tests: every realignment test, test_transfers_at_low_frequency, the output_noise test |
| the folded terms dropped (l = 0 alone in `realigned_psd`) | the random walk's closed form, the white Monte Carlo at all three offsets, the flicker Monte Carlo at 20 MHz |
| equation (1) back in `output_noise` | test_output_noise_detector_terms_at_low_frequency |

## Figures

Each figure of a run names the run (signoff sim or signoff run, corner, fref) and is a model
estimate fed by the schematic (the netlists of circuits/ with junction areas and estimated wire
loads). The runs and their figures are in docs/runs/model.md.

Phase noise by source (`python3 -m tandemrail.noiseplot RECORD.json OUT.png RUN`, from the run's
model_result.json; the plot names its run under the axes):

- docs/plots/phase_noise_tt_80MHz.png: model estimate, run 12 of docs/runs/model.md (`signoff sim
  signoff/mdll.toml model --corner tt --at fref_mhz=80` on a clean clone of commit 113e87b, run
  folder build/dev/logic2/tt80): rj 2.96 ps from 10 kHz to 40 MHz; each source alone: the tuning
  path's devices 2.88 ps, the modulator 0.56 ps, the ring 0.34 ps; band 4, K = 19.
- docs/plots/phase_noise_tt_50MHz.png: model estimate, run 12 (the same at `--at fref_mhz=50`,
  run folder build/dev/logic2/tt50): rj 7.54 ps; each source alone: the tuning path's devices
  6.72 ps, the modulator 3.25 ps, the bang-bang quantisation 0.97 ps, the ring 0.46 ps; band 13,
  K = 43.
