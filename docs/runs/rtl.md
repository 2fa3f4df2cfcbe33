# Runs of the logic (bench rtl, the flow's synthesis and placement, equivalence)

RTL runs: cocotb 2.1 on Icarus 13 around tandemrail.model.Plant (model plant, RTL logic), the
flow's steps on the kit's sky130_fd_sc_hd Liberty (synthesised and placed netlist, no routing).
All on 2026-12-21, one process at a time on the 8-core development machine. Run folders are
under build/ of the working tree (not kept in the repository). The command of a bench run is
`signoff sim signoff/mdll.toml rtl --out build/<run>` (no_corners: one run, reported at tt).

## Bench rtl

| Run | Tree | cases / failures | What failed | CPU |
|---|---|---|---|---|
| rtl0 | e5f2a36 | 29 / 0 | - | 29.3 s user |
| rtl1 | e5f2a36 + the new cases (first form) | 33 / 4 | the four new cases | 38.8 s |
| rtl2 | rtl1 + the load edge's fix, LoopLogic as on e5f2a36 | 33 / 3 | step_small_80mhz (replay: fine 0 in the logic, 64 in LoopLogic at the entry's load edge, and no run after +0.1 %), bypass_set_in_calibration, preset_override_range | about 40 s |
| rtl3 | rtl2 + LoopLogic | 33 / 3 | step_small_80mhz (no run of 32 after +0.1 %: longest 15), the same two | about 40 s |
| rtl4 | rtl3 + step_small at +0.2 % | 33 / 2 | bypass_set_in_calibration, preset_override_range | about 40 s |
| rtl5 | ae03da8 (cases only, the RTL of e5f2a36) | 33 / 4 | recal_entry_at_preset, bypass_recal_entry_at_preset, bypass_set_in_calibration, preset_override_range | about 40 s |
| rtl6 | 9313936 (the load edge) | 33 / 3 | step_small_80mhz (replay only), bypass_set_in_calibration, preset_override_range | about 40 s |
| rtl7 | 2b941f7 (LoopLogic) | 33 / 2 | bypass_set_in_calibration, preset_override_range | about 40 s |
| rtl8 | 3bed73b (the bypass in S_BIAS and S_FAIL only) | 33 / 1 | preset_override_range | about 40 s |
| rtl9 | 699edf8 (the override clamped) | 33 / 0 | - | about 40 s |
| rtl10 | a3ee750's RTL (early last) without the reset case | 33 / 0 | - (case lines and the bypass log the same as rtl9's) | about 40 s |
| rtl11 | 160e125 (the reset case) | 33 / 0 | - | about 40 s |

Failure messages on the old RTL (rtl5): "edge 1067: the accumulator loaded 70176 (level 4.283)
but the modulator's input took 7168 (level 7.000)"; "edge 234: the accumulator loaded 87654
(level 5.350) but the modulator's input took 5216 (level 5.094)"; "DAC levels [6, 7] in the band
search after the bypass was set, not 7; DAC levels [6] in the gain trim ...; cal_fail rose; count
at the low level 130, plant 122.28; count at the high level 130, plant 141.79"; "override 0x3ffff:
the load took code 262143 ...; override 0x10: the load took code 16".

Lock cases, rtl0 against rtl11 (lock time from reset release, us): 50 MHz 25.55 / 25.41, 80 MHz
16.91 / 16.92, low gain 18.45 / 18.36, default table at 65 MHz 20.48 / 20.48; +3 % at 80 MHz lock
again 566 / 571 cycles after the step, -3 % at 50 MHz 317 / 328. The differences come from the
load edge (the DAC at the preset one edge sooner).

## Development runs outside the bench

- build/sweep/sweep_step.py (a one-case module run by build/sweep/run.py, mdll_ctrl on Icarus, the
  RTL and LoopLogic of 2b941f7): the longest run of equal decisions in the 200 cycles after a
  reference step at 80 MHz, seeds 20 to 31. +0.1 %: 32, 24, 23, 23, 14, 40, 15, 37, 18, 14, 40, 17
  (a run pulse in 4 of 12); +0.2 %: 59, 58, 51, 57, 55, 62, 58, 58, 55, 51, 57, 59 (12 of 12).
  18.7 s of CPU. On e5f2a36 the case's seed 26 at +0.1 % gave 32 (build/dbg0).
- build/sweep/oldtiming.py: the new reset case's runs with the register interface held through
  the third edge after the release (the old case's timing), on the RTL of a3ee750: 4 errors (the
  random pattern wrote CTRL: auto_restart 0, a start pulse; reg_rdata 0 with reg_addr at x
  against 2 at address 0). About 3 s of CPU.
- Equivalence, build/exp/equiv/tb_eq.sv: acc, seq and lockdet of a3ee750's RTL against 699edf8's
  (renamed copies), the same random inputs (early in random and in long runs, loads at and near
  both limits, starts, restarts, the bypass, runs, clamps, clears, the watch and guard toggled,
  asynchronous resets), every output compared after every edge: 10^6 cycles, 0 mismatches, 5593
  gear moves, 13073 run pulses, 1302 cycles in lock, 62977 / 94448 edges at ACC_LO / ACC_HI.
  53 s of CPU (and two earlier runs of the same bench, 53 s each, the first without lock).
- The flow's synthesis: `make -C /opt/orfs/flow DESIGN_CONFIG=<tree>/flow/config.mk
  WORK_HOME=build/flowsyn_<name> NUM_CORES=1 synth` on copies of rtl/ and flow/ (base: e5f2a36's
  rtl/, whose acc, seq and lockdet equal 699edf8's; new: early last without keep; keep: a3ee750's
  RTL), then OpenSTA with flow/constraint.sdc on 1_2_yosys.v, one Liberty at a time, no wires
  (build/exp/sta_net.sh, sta_per.sh). About 25 s of CPU each. early's worst setup slack (ns):

  | Liberty | base | new (no keep) | keep |
  |---|---|---|---|
  | ss -40 C 1.60 V | -0.49 | -0.16 | +0.13 |
  | ss 100 C 1.60 V | -0.10 | +0.16 | +0.58 |
  | ff -40 C 1.95 V | +2.07 | +2.17 | +2.19 |

  Without keep the flow's mapping folded early back into seq's flips (-0.16) and lockdet's early
  count (-0.007).
- The flow's placement: `make ... place` after the synthesis above (base 127 s of CPU, keep
  138 s), then OpenROAD on 3_place.odb with one Liberty, 3_place.sdc, the platform's setRC.tcl
  and `estimate_parasitics -placement`, ideal clocks (build/exp/sta_place.sh): early's worst setup
  slack -0.86 / -0.33 / +1.94 ns (base; ss -40 C, ss 100 C, ff -40 C) against +0.59 / +0.81 /
  +2.33 (keep); per register group at ss -40 C, base: acc -0.86, seq's gear -0.62 and flips -0.56,
  lockdet's run -0.08 and early count -0.38; keep: acc +0.66, seq +0.77, lockdet +0.76 and +0.59;
  prev (straight from the port) +1.56 / +1.85. Design area 68132 against 68656 um^2.
- Yosys's own estimate (build/exp/est.sh: read_slang --keep-hierarchy, synth, dfflibmap, abc -D
  10000 with the Liberty, default script or ABC's delay script, OpenSTA with the flow's SDC), the
  base only: early's worst slack -1.08 / +0.27 ns at ss -40 C (default / delay mapping), -0.40 /
  +0.54 at ss 100 C; after the change +0.26 / +0.52 and +0.62 / +0.91 (without keep).

Not run: the routed flow (bench flow) on any of these trees; Verilator; bench model and bench
loop (the load edge's change moves LoopLogic's first edge from the calibration, which
run_product_acquisition uses for the model's lock time).

CPU time of all the runs above: about 22 minutes (the twelve bench runs about 8, the flow's
steps about 6, the equivalence runs 2.7, the pytest files and development modules the rest).
