* RC low-pass known-answer case for tests/test_measure.py (rawfile reader).
* Included by wrapper decks that the test writes into its temporary folder; they add the .control
* block (one thread; for the write-command runs also the analyses and the raw format). Ideal source
* and passives only: this is a test input, not a circuit of the project.
* Input: a 0 -> 1 V ramp over TR = 10 ns from t = 0, into R = 1 kohm and C = 1 nF, loaded by the
* 2 Mohm divider below. Seen from C: k = RL / (R + RL), Rth = R * RL / (R + RL), tau = Rth * C.
* Analytic answer: with y(t) = t - tau * (1 - exp(-t / tau)) the response to a unit-slope ramp,
*   v(out) = k * (y(t) - y(t - TR) * [t > TR]) / TR,  v(xdiv.mid) = v(out) / 2,
*   i(v1) = -(v(in) - v(out)) / R  (negative: the source delivers current out of its + terminal),
*   AC: v(out) / v(in) = k / (1 + j * 2 pi f * tau).
V1 in 0 PWL(0 0 10n 1) AC 1
R1 in out 1k
C1 out 0 1n
* A subcircuit, so that the raw file carries a hierarchical name (v(xdiv.mid)); RL = 2 Mohm.
XDIV out 0 halfdiv
.subckt halfdiv a b
RA a mid 1meg
RB mid b 1meg
.ends halfdiv
.tran 1n 5u 0 2n
.ac dec 10 1k 100meg
