# The regulator's reference filter back at a quarter: more points lock, but the bandwidth row fails

Runs: a development clone of abafa2d with one change in circuits/ldo.spice, the reference
filter's capacitors at a quarter of their area (CI1 MIM 10.7 um side, CI2 7.27 um: poles near 17
and 18 MHz, as before 959f9b3), not committed; `signoff sim signoff/mdll.toml loop --corner C --at
fref_mhz=F -j 1` at six points, bench model at six points and bench osc at tt and ss, -40 and 125 C
(run folders build/exp/ of that clone; schematic, the model rows model estimates). Records: docs/runs/
loop.md runs 42-47.

Seen:
- The calibration's settle decks gave 1.87 to 1.94 % a level (1.56 % at ff 50 MHz) against 1.31 to
  1.68 % with the present capacitors, and the held deck's corrections shrank from -53.9 / -59.3 /
  +146.8 / +193.8 ps (tt 80, tt 50, ss 50, ss 80 MHz) to -7.4 / -32.4 / +45.0 / +60.2 ps; ss 80 MHz
  no longer lost the reference. With the slow reference filter the settle decks' 0.1 % test over
  16-cycle windows does not see its tail, so those decks read levels that had not settled.
- Closed loop: tt 80 MHz locked (early 18, late 14, 2.51 ps, spur -58.94 dBc), ss 50 MHz locked
  (19 / 13, 8.80 ps, spur -48.97 dBc), ss 80 MHz 21 / 11 (3.29 ps: one late decision short), tt 50
  MHz and ff 50 MHz unlocked by the modulator's ripple (16 / 16 but 13.57 and 20.04 ps against
  10; ff 50 MHz was 10.65 ps with the present filter); ff 80 MHz's slope deck did not finish in 35
  minutes (some 4 minutes elsewhere) and was stopped. Agreement 21.43 to 72.73 %.
- Bench model: bw_mhz 0.246 to 0.357 (ss 80 MHz lowest; limit at least 0.3, three points under),
  against 0.402 to 0.756 now: the gain trim's K (40 (4 + band) / d) fell with the larger measured
  span d (K 8 to 11 at 80 MHz against 12 to 16); rj_ps up to 11.07 (ff 50 MHz, limit 12) against
  5.81: the reference filter no longer takes down the modulator's and the reference's noise.
  lock_us 15.73 to 24.40, supply_dj_ps 6.53 to 15.80 (both better).

Cause: the same filter sets the tuning path's delay, which the acquisition needs short, and the
modulator's ripple and noise, which the 50 MHz rows and the jitter need filtered; the gain trim's
constants were fitted on the slower path.

Kept: nothing (the capacitors stay as committed). What the next attempt needs with it: the trim's
rule refitted for the faster path (bandwidth), the modulator's ripple at 50 MHz taken down another
way, and the ff -40 C slope deck's stall understood.
