# Runs of the simulator's own settings (time step control, device bypass)

What ngspice's settings would save on the benches' decks, and what they move. Every deck here is
the whole mdll of bench osc at tt 1.8 V 27 C (schematic, models from tandemrail.spice.write_header,
KLU, one thread, method trap, `set xtrtol=7` as tandemrail.deck writes it), on the development
machine with five to eight other simulations beside it. None of these settings is in the benches:
each moved a figure by more than the bench reads it to, for less than half of the CPU.

## 2026-12-20

| # | Tree | Deck | Setting | CPU and time points | What it moved |
|---|---|---|---|---|---|
| 1 | e41c8e6 | bench osc's start deck cut to 40 ns (from the start's known state, level 2, band 0), `rusage all` | as the benches run (A) | 46.4 s of user CPU, of which 27.6 s in the transient (21.4 s device load); 867 accepted and 322 rejected time points, 5,628 Newton iterations; the other 19 s read the models and the netlist | - |
| 2 | e41c8e6 | as 1 | `option bypass=1` (a device whose terminal voltages moved less than the tolerances keeps its last evaluation) | 41.6 s; 899 accepted, 331 rejected, 5,802 iterations; device load 2.9 ms an iteration against 3.8 ms | see run 6 |
| 3 | e41c8e6 | as 1 | `option reltol=2e-3` | 36.6 s; 557 accepted, 123 rejected, 3,765 iterations | see run 7 |
| 4 | e41c8e6 | as 1 | `option method=gear` | 60.6 s; 1,507 accepted, 661 rejected, 9,063 iterations | costs more: not pursued |
| 5 | e41c8e6 | as 1 | `option trtol=14` | 36.7 s; 568 accepted, 134 rejected, 3,849 iterations | see run 8 |
| 6 | e41c8e6 + deck.py writing `option bypass=1` in every deck | `python3 benches/osc.py --corner tt --temp 27 --leaves circuits --run build/dev/runs/osc_byp_tt27` beside the A run `build/dev/runs/osc_base_tt27` | bypass | the decks' CPU 9 to 23 % less (start 132 against 171 s, level 2's deck 208 against 237 s) | level 2: VDDR 1.1131 V against 1.1118 V in band 15 (+1.3 mV), band 15 308.7 against 307.3 MHz (+0.46 %), band 0 746.0 against 744.9 MHz; the regulator's settled point moves by about a millivolt: stopped in level 7 |
| 7 | e41c8e6 + `option bypass=1 reltol=2e-3` | as 6 (build/dev/runs/osc_bypr_tt27) | bypass and reltol 2e-3 | start decks 96 and 104 s against 171 and 166 s | the start's 40 ns windows at 733.96 / 735.65 MHz where the A run's read 744-750 MHz at the same time (-1.3 %): stopped |
| 8 | e41c8e6 + `set xtrtol=14`, `option bypass=1 trtol=14` | as 6 (build/dev/runs/osc_byptr_tt27) | bypass and trtol 14 | - | level 2 band 0 settled at 739.87 MHz against 744.89 MHz (-0.67 %), VCTRL 1.1086 V against 1.1072 V (the post filter's DC node 1.4 mV off): stopped |

Reading: the ring's readings are settled to 0.1 % (a start or settle deck) and 0.5 % (a band's
segment), and the regulator's point to about 0.1 mV; every setting that saved CPU moved one of
them by more (a millivolt of VDDR is some 0.1 to 0.5 % of frequency). The benches keep ngspice's
default tolerances; their CPU is cut by simulating less (fewer and shorter decks), not coarser.
