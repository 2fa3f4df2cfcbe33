# tandemrail MDLL: a digital multiplying delay-locked loop for SKY130

Clocking IP at transistor level on the open SKY130 kit (sky130A). A 50-80 MHz reference, multiplied
by N = 8, gives the 400-640 MHz bit clock of a system on chip's 8:1 serialisers; the reference-rate
clock goes on to the core. The IP runs from a 1.8 V rail (5 % either way) shared with noisy logic,
from -40 to 125 C.

The technique is reference realignment: a four-stage pseudo-differential ring carries a
reference/feedback multiplexer, and once every reference cycle the clean reference edge replaces
the ring's own edge, so the ring's accumulated jitter is cut off every eight output cycles. A
sense-amplifier flip-flop bang-bang detector and a digital integral path steer the ring through a
15-level current DAC, a second-order post filter and a replica-biased regulator that supplies the
ring. ("Clock Multiplication Techniques Using Digital MDLLs", Sections II to IV.)

```
 REF -> [refbuf] --REFP/REFN--> [mux] -> [dcell] -> [dcell] -> [dcell] -> [dcell] --FBP/FBN--+
          |  REFCK                ^  SEL/SELB                                               |
          |                       +--------------------- feedback -------------------------+
          |                 [sel] <- DIV <- [div8] <- ring tap        [bank] on every ring node
          |                   ^ MODE                                        ^ B0..B3
          +--> CK [saff] D <- FBP/FBN ; [saff] resample -> EARLY -> logic (clk = REFCK)
 logic -> T0..T13 -> [idac] -> [lpf] -> VCTRL -> [ldo] -> VDDR (ring supply, with replica)
 [bias] -> NBIAS -> idac, ldo          ring tap -> [outbuf] -> OUT (0.3 pF)     DIV -> DIVOUT (core)
```

## Results

Figures from one `signoff run signoff/mdll.toml` (the CI command, through `bash .ci/run` on a clean
clone of commit 4872597 held to two cores, 2026-12-19; verdict SIGNOFF OPEN, 2 of 20 rows met, the
whole CI 56 minutes); the commits after it changed only documents and the bench's time bound.
Source: **transistors, schematic** (the netlists of circuits/ with junction areas and estimated wire
loads; no block is drawn or extracted yet). No row comes from the phase-domain model: it is not
built yet. Every row not met is marked unmet; the open list signoff/pending says why.

| Specification row | Limit | Figure (worst, where) | Source | Status |
|---|---|---|---|---|
| lock_typical: lock at 640 MHz, tt | locked = 1 | 1 (tt, fref 80 MHz: mean edge error 4.85 ps, code span 0.146 %, 27 early / 5 late in the last 32 cycles) | transistors, schematic | **met** |
| lock: 400 and 640 MHz, every corner | locked = 1 | 0 (tt 50 MHz: mean edge error 12.87 ps, the detector reading early while the ring was late; ff 50 MHz: 28.34 ps; ss 50 MHz: no band reaches 400 MHz; ss 80 MHz: 640 MHz falls between bands 8 and 7; ff 80 MHz: no band reaches 640 MHz); 1 at tt 80 MHz | transistors, schematic | unmet |
| ref_spur | at most -35 dBc | not measured at every corner (no figure where calibration failed); printed: -28.54 dBc (tt 80 MHz), -29.35 (tt 50 MHz), -33.58 (ff 50 MHz) | transistors, schematic | unmet |
| power: tt, 640 MHz out, 0.3 pF | at most 12 mW | 3.584 mW (tt, fref 80 MHz; 2.96 mW at tt 50 MHz and 2.41 mW at ff 50 MHz, printed only) | transistors, schematic | **met** |
| agreement: model against transistors | at most 20 % | not measured: the model is not built | | unmet |
| range_low, range_high, band_overlap | 400 / 640 MHz, 20 % | not measured: bench osc is not built | | unmet |
| detector_offset (30 mismatch samples) | at most 5 ps | not measured: bench detector is not built | | unmet |
| random_jitter, supply_jitter, bandwidth, lock_time | 12 ps, 25 ps, 0.3-0.9 MHz, 30 us | not measured: the model is not built | | unmet |
| logic_bench, logic_cases, flow_* | 0 failures, 5 cases, slack >= 0, 0 violations | not measured: benches rtl and flow are not built | | unmet |
| stretch rows (random_jitter_stretch, supply_jitter_stretch, reg_*) | printed only | not measured | | stretch |

The lock-transient plot of that run: docs/plots/lock_transient_tt_80MHz.png. The bring-up of the
loop, block group by block group, is in docs/bringup.md, and each design failure met on the way is
a note in docs/failures/.

## Two commands

On a fresh machine with the sky130A kit under `$PDK_ROOT`, ngspice, Icarus Verilog and the
`signoff` command (see below):

    make setup loop-tt     # main job: the closed loop on transistors at the typical corner, 640 MHz
                           # out, with its lock-transient plot in docs/plots/
    bash .ci/run           # the tests: installs what is used, then `make test` (pytest, then
                           # `signoff run` whole on every configuration in signoff/)

`make test` is the test command that CI runs. On two cores it took 56 minutes (the six runs of bench
loop, one a core: the three that close the loop 17 to 35 minutes each, ff 50 MHz the longest; the
three whose calibration finds no band 3 to 6), over the 30 minutes that it aims at.

## Sign-off

The project needs the `signoff` command, the tested sign-off tool installed on the design machines
(`signoff help`). `signoff run signoff/mdll.toml` runs the project's benches at the specification's
corners and holds every figure to the locked limits in signoff/mdll.limits.toml. Its last line is
the verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed
is on the open list signoff/pending, which CI prints; that list holds every row not yet met and
every part of the specification not yet built.

## Layout of the repository

| Path | What |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block: twelve leaves and the parents xro, bbpd, mdll |
| rtl/ | synthesisable SystemVerilog: the digital loop filter (acc, dsm2, therm, dfilt) |
| benches/loop.py | bench loop: calibration, then the closed loop on transistors |
| benches/blocks/ | block-development benches (not sign-off benches) |
| benches/dev/ | the development deck with behavioural stand-ins (not a sign-off bench) |
| tandemrail/ | Python: sizing sweeps, deck assembly, measurement, d_cosim glue, plots |
| tables/ | gm/ID and delay tables, generated by `make tables` (tandemrail/sizing.py) |
| tests/ | pytest cases; tests/cases/ holds the project's own test inputs |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| docs/ | architecture, datasheet, plots, design failures |

## Packages

Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb (requirements.txt; `make setup`); gdstk for
the layout script to come. ngspice 45 with the XSPICE code models and d_cosim, and Icarus Verilog 13.
