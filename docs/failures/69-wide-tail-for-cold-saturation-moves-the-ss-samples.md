# A tail widened to stay in saturation when cold moves the ss samples past 5 ps

Runs: the tail-fed saff of attempt 5 (docs/runs/detector.md: comparator pfets W=20 L=0.15, tail
pfet W=56 L=0.5 per comparator from one shared bias, a diode W=1 L=0.5 fed by an nfet W=0.42 L=2
with its gate at VDD, mirrors 6 / 0.6, sense inputs nfet_01v8 4 / 0.3) with a cap_mim_m3_1 of
22 x 22 um from the bias node pb to VDD, and with the tails and the diode both m=8 (the same
56 : 1 ratio, so the same current where the tail saturates, an eighth of its vdsat squared).
Operating points with both pairs at one crossing level (CK low, development header, run folder
build/dev/detector3/kick/opc_*), then `signoff sim signoff/mdll.toml detector --corner C
--samples 30 -j 2` on a copy of the tree of commit a7c6927 with that saff in its circuits/ (run
folders build/dev/detector3/mc/v8_C).

Seen:
- Tail VSD against vdsat, crossing 0.45 V / 0.52 V (m=1 tails, 0.45 V / 0.6 V, in brackets):
  tt -40 C 0.179 / 0.128 against 0.136 V (0.211 / 0.128 against 0.354 V); ss -40 C 0.106 /
  0.068 against 0.116 V (0.137 / 0.062 against 0.304 V); ff -40 C 0.254 / 0.202 against 0.157 V
  (0.291 / 0.205 against 0.403 V); at 125 C every corner 0.33 to 0.50 V against 0.14 to 0.17 V.
  The tail current then followed temperature a little (tt 0.70 mA at -40 C, 0.52 mA at 125 C,
  where the m=1 tails gave 0.57 mA at both ends).
- 30 samples: tt mean -0.44 ps, sd 1.12, worst 3.90 ps (sample 11), none above 5 ps; ss mean
  -0.61, sd 1.78, worst 5.85 ps (sample 11), one above 5 ps (attempt 5 without the capacitor and
  with m=1 tails: ss sd 1.27, worst 3.48 ps). The ff run was stopped after 4 samples.

Cause: the tail's current and the load on its drain decide how the comparator weighs the two
halves (failure note 54); a tail eight times as large carries a larger drain and gate-drain
capacitance on ta and a current that rises when cold, so the halves' balance and its spread move.
Even so, at ss -40 C the tail stays below its vdsat: with VDD at 1.71 V and the comparator pfets
needing about 1.1 V of VSG at -40 C, less than 0.11 V are left for the tail at a 0.45 V crossing.

Fix: not taken. The tail stays at m=1 (W=56 L=0.5) and works in triode at -40 C, as written in
circuits/saff.spice's header; a tail that saturates at ss -40 C needs a lower crossing level or a
lower current, not only a wider device.
