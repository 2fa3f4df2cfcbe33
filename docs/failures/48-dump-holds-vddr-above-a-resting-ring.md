# The DAC's dump held VDDR above a resting ring: no operating point at the cold corners

Runs: bench osc in the CI command's run of commit 33d5e80 (the run folders spec/osc/ff_temp_-40
and ss_temp_-40 of that clean clone's signoff output: `signoff sim signoff/mdll.toml osc --corner
ff --at temp=-40` and `--corner ss --at temp=-40`), and development
decks of the circuits of commit 7d4db8a in build/dev/osc2 (op_tran.py, op2.py, startdeck.py,
longrun.py; models from tandemrail.spice.write_header with signoff's simulator settings; schematic).

Seen:
- ff 1.89 V -40 C, level 2, band 0, the level deck's start (the loop bench's kick, .ic FBP 0 V and
  FBN 1.0 V): Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice
  fell back on its transient operating point (a 10 us transient from zero at 100 ns steps, which
  ignores the .ic). Its end, taken as the operating point: VDDR 1.888 V (VDD), the pass gate VG
  1.888 V, the replica node VREP 0.51 V, FBP 1.888 V and FBN 0 V (a latched ring), against VCTRL
  1.148 V. From there the replica node went below VSS (-0.21 V at 50 ns), cutting the replica
  branch off, and VDDR fell to 0.865 V at 400 ns (band 0 at 143 MHz); it came back within 2 mV of
  VCTRL only at 1.4 us, where band 0 ran 923 MHz (deck long_kick_l2_b0_1500ns). The bench had read
  254.5 then 229.1 MHz and stopped (band 0 not settled).
- ff -40 C without the kick (the ring at its symmetric point): the operating point converged only
  by true gmin stepping, at VDDR 1.303 V against VCTRL 1.148 V, VG 1.879 V (pass devices off), VREP
  0.23 V, every ring node at 0.59 V.
- ss 1.71 V -40 C, the symmetric-start deck (level 7, band 7, no .ic): Newton, gmin and source
  stepping failed and the transient fallback, with the ring oscillating in it, had not ended after
  a minute here (deck start_ss_-40/start.sp) and after 20 and 25 minutes in CI.

Cause: the idac's off cells dump their current into VDDR (VDMP, docs/failures/08): at level 2
twelve cells, about 76 uA. A ring at rest draws less than that at the cold corners (at its
symmetric point its PMOS sit below threshold at -40 C; held by the kick it draws next to nothing),
so the only DC state has the regulator's pass devices off and VDDR pushed above VCTRL by the dump,
set by a balance of subthreshold currents: Newton does not find it at ss -40 C, finds it only by
gmin stepping at ff -40 C, and with the kick at ff -40 C not at all. At 125 C the ring's resting
current exceeds the dump and the operating point is an ordinary regulated one (VDDR 0.977 V against
VCTRL 0.973 V at ff 125 C, level 2).

Checks: with the dump tied to a 1.2 V bench source instead of VDDR (a development copy of mdll,
snap_vdmpx), the ss -40 C operating point converged (true gmin) at VDDR 1.3290 V against VCTRL
1.3291 V, and ff -40 C (source stepping) at 1.1495 against 1.1476 V. The kick still failed at
ff -40 C with that copy: the transient fallback ran past 15 minutes.

Fix: a sink of 24 NBIAS copies (120 uA, nfet_01v8 W=4 L=2) from VDMP to VSS in circuits/idac.spice,
more than the 14 cells can dump, so that the idac always draws net current from VDDR. The
operating points then converge at the cold corners: ss -40 C, level 7, VDDR 1.3283 V against VCTRL
1.3291 V, VG 0.670 V; ff -40 C, level 2, the ring starting at once from its symmetric point. Bench
osc no longer kicks the ring (the kick's operating point still fails at ff -40 C), bounds ngspice's
fallback to 50 steps and fails when it was used (tandemrail/osc.py, OPTRAN): a check that cannot
find its operating point stops in seconds instead of running without an end. The loop bench starts
its scan from the same kick (tandemrail/loopbench.py, deck.ring_kick): its ff band scan that ran
past 45 minutes in CI is likely the same fallback.
