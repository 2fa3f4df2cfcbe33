# The MDLL's reference-rate logic (rtl/)

Synthesisable SystemVerilog, one module a file, one clock (`clk` = REFCK, the reference, 50-80 MHz)
and one asynchronous input (`div`, the ring divided by 8). Top: `mdll_ctrl`, with the ports of the
blocks page and `fine[6:0]` as its last port (after `reg_rdata`). Every timing constant is a `localparam int` of the package `rtl/mdll_pkg.sv`, one a line
in the form `localparam int NAME = <integer>;`, which the phase-domain model reads.

| File | Module | Function |
|---|---|---|
| mdll_pkg.sv | `mdll_pkg` | timing and calibration constants, widths, sequencer state codes |
| mdll_ctrl.sv | `mdll_ctrl` | top: reset release, the modulator input's source, the blocks below, the parameters that set the overrides' reset values, the per-edge log (simulation) |
| seq.sv | `seq` | start-up sequencer, acquisition gears, re-acquisition on a run, restart on the clamp |
| fcount.sv | `fcount` | DIV counter in the div domain, Gray-code crossing, window measurement |
| bandsearch.sv | `bandsearch` | frequency-counting band search, cal_fail when no band reaches |
| gaintrim.sv | `gaintrim` | DCO gain trim: integral step K and the accumulator's preset |
| udiv.sv | `udiv` | sequential divider (one quotient bit a clock) for the gain trim |
| lockdet.sv | `lockdet` | lock and loss of lock (a run in tracking, the clamp) |
| regs.sv | `regs` | register block |
| acc.sv, dsm2.sv, therm.sv | `acc`, `dsm2`, `therm` | 18-bit accumulator, second-order modulator, thermometer code |
| fine.sv | `fine` | the fast fine path: the fine DAC's code `fine[6:0]` from the modulator's input ("Fine path" below) |

The references are "Clock Multiplication Techniques Using Digital MDLLs": Section IV-B (the
accumulator driven by the sign of the phase error, its 14 MSBs to the modulator), Section IV-C (the
second-order modulator and 15-level DAC) and Section IV-F (the counting frequency detector, here a
band search instead of a frequency-locking loop).

## Signals and polarities

- `early` = 1: the ring's edge came before the reference edge, the ring is fast, the accumulator
  steps down. It comes from the detector's second flip-flop, which resamples on the falling REFCK
  edge, so it is synchronous to `clk` and is sampled with no synchroniser. It arrives 2.0 ns after
  the falling edge (flow/constraint.sdc), 3 ns before the rising edge at 100 MHz, and acc, seq
  and lockdet take it at the same rising edge, each as the last select of every register it feeds
  (acc's code, seq's gear and flips, lockdet's run and early counts; seq's and lockdet's `prev`
  take it as it is): the register's next value for early = 1 and for early = 0 is formed from
  registers alone and the two are kept apart by `(* keep *)`, so that synthesis leaves one
  multiplexer after early's fanout. There is no cycle of latency: an early sampled at edge n still
  changes the code at edge n. Before (the tree of 699edf8) early ran through up to seven cells of
  the generic netlist and the flow's mapping folded it into the gear's and the accumulator's
  logic. The flow's own synthesis and placement (`make synth` and `make place` of the stock flow
  with flow/config.mk, NUM_CORES=1; then OpenSTA or OpenROAD with flow/constraint.sdc, one Liberty
  at a time, ideal clocks; after placement with its parasitics and the flow's resizing, no clock
  tree yet), early's worst setup slack in ns:

  | Stage, corner | 699edf8 | a3ee750 |
  |---|---|---|
  | synthesis, ss -40 C 1.60 V | -0.49 | +0.13 |
  | synthesis, ss 100 C 1.60 V | -0.10 | +0.58 |
  | synthesis, ff -40 C 1.95 V | +2.07 | +2.19 |
  | placement, ss -40 C 1.60 V | -0.86 (acc's code; seq's gear -0.62) | +0.59 (lockdet's early count; acc +0.66, seq +0.77) |
  | placement, ss 100 C 1.60 V | -0.33 | +0.81 |
  | placement, ff -40 C 1.95 V | +1.94 | +2.33 |

  A flop fed straight from the port (`prev`) has +1.85 ns there at ss -40 C: what is left is
  early's buffers and one gate that the flow's timing repair sizes later. The same logic edge for
  edge: acc, seq and lockdet of a3ee750 against 699edf8's over 10^6 random cycles in Icarus, no
  difference (build/exp/equiv; docs/runs/rtl.md), and bench rtl's lines and per-edge log the same.
  tests/test_logic.py checks the structure (early reaches every flip-flop through at most one
  cell of Yosys's generic netlist). The routed flow was not run on this tree.
- `dac_t[13:0]`: thermometer code of the modulator's level (level L turns on T0..T(L-1)).
- `band[3:0]`: 0 is the fastest band, 15 the slowest. `mode` = 1: realignment on.
- `fine[6:0]`: the fine current DAC's code (fdac, F6 the MSB), 64 its zero; a larger code raises
  VDDR. It is mdll_ctrl's last port, after `reg_rdata`.
- Reset: `rst_n` asserts asynchronously (every flop of the clk domain and of the div domain) and is
  released through two clk flops (two div flops for the div domain). In reset every enable, `mode`,
  `div_rstb`, `lock`, `lol`, `cal_fail` and `reg_rdata` are 0, `fine` is 64 and the DAC sits at
  level 7 (with the parameter BYPASS = 1: the preset's nearest level, "Start-up bypass" below).
  The inputs may be anything while `rst_n` is low and over the two rising edges of the release's
  synchroniser: the logic is in reset until the third rising edge after `rst_n` rises, which is
  the first it answers (a write held there lands). From that edge on the register interface must
  be idle or a real write (`reg_we` 0 or 1, not undefined): bench rtl's reset case shows that
  nothing of the state before the reset or of the inputs during it survives, with x, 0, 1 and
  random inputs ("Bench rtl" below).

## States and timing (reference cycles)

| State (code) | Outputs | Leaves after |
|---|---|---|
| S_BIAS (0) | bias_en = 1 | BIAS_CYCLES = 32 |
| S_SOFT (1) | + ldo_en = 1 (the regulator's soft start), DAC level 7 | SOFTSTART_CYCLES = 512 (6.4 us at 80 MHz: 1.19 times the slowest measured soft start, 5.39 us) |
| S_BAND (2) | + div_rstb = 1, mode = 0, DAC level 7 | 4 windows (5 when band 0 must be counted) of BAND_SETTLE_CYCLES + BAND_WINDOW_CYCLES = 16 + 32, plus 2 |
| S_TRIM (3) | mode = 0, DAC level 2, then 12 | 2 windows of 16 + TRIM_WINDOW_CYCLES = 16 + 128, plus 21 (operands, divisions, the preset's shape in three cycles; its last stage at the edge after done) |
| S_ACQ (4) | mode = 1, step K << gear, gear ACQ_SHIFT = 2 -> 0. Entered from the calibration (S_TRIM, a restart with the bypass, the start-up bypass): accumulator preset; for ACQ_BLANK = 16 cycles the preset held (acc_load, step 0, no reversal counted). Entered from S_TRACK on a run (re-acquisition): the present code, no load, no blanking | (from the calibration) ACQ_BLANK cycles, then ACQ_FLIPS = 4 decision reversals a gear; (re-acquisition) ACQ_FLIPS reversals a gear |
| S_TRACK (5) | mode = 1, step K, lock watch | LOL_RUN_CYCLES = 32 equal decisions in a row: S_ACQ (re-acquisition), two edges after the 32nd |
| S_FAIL (6) | cal_fail = 1, mode = 0, DAC level 7 | a start command |

With the start-up bypass (register PRESET_OVR_HI.bypass or the parameter BYPASS) the sequencer goes
from S_BIAS to S_ACQ at the first edge after the release's synchroniser ("Start-up bypass and
overrides" below). The codes are the status register's `state` field and the per-edge log's last
field (mdll_pkg's state_t); a re-acquisition reads 5 -> 4 with the gear back at ACQ_SHIFT and the
code going on from where it was, an entry from the calibration 4 with the code at the preset
("Lock and loss of lock" below). Reasons for each length are in the header of rtl/mdll_pkg.sv. Measured from reset
release in bench
rtl (cocotb on Icarus, RTL, loops closed around `tandemrail.model.Plant` with the default tuning
table and 1 ps of detector noise; `signoff sim signoff/mdll.toml rtl --out build/dev/logic/rtl2`
on the working tree after commit ca67263 with SOFTSTART_CYCLES = 512, BAND_WINDOW_CYCLES = 32 and
the preset's shape, case log build/dev/logic/rtl2/spec/rtl/tt/mdll_ctrl/ctrl_cases.log; the
65 MHz row is lock_low_gain's run on the default table):

| fref | S_SOFT | S_BAND | S_TRIM | S_ACQ | S_TRACK | lock | band | K |
|---|---|---|---|---|---|---|---|---|
| 50 MHz | 0.67 us | 10.91 us | 14.99 us | 21.33 us | 24.25 us | 25.55 us | 11 | 30 |
| 65 MHz | 0.52 us | 8.39 us | 11.53 us | 16.41 us | 20.01 us | 21.01 us | 6 | 22 |
| 80 MHz | 0.42 us | 6.82 us | 9.37 us | 13.33 us | 16.69 us | 17.51 us | 3 | 14 |

With the acquisition's blanking (ACQ_BLANK = 16; `signoff sim signoff/mdll.toml rtl --out
build/dev/blank/rtl1`, 22 cases, no failure) S_TRACK is entered at 24.53 us (50 MHz), 20.22 us
(65 MHz) and 16.77 us (80 MHz) and lock comes at 25.83, 21.22 and 17.58 us; lock_low_gain (K 63)
locks at 18.59 us.

Acquisition blanking (rtl/seq.sv, S_ACQ): the load of the
preset is held for ACQ_BLANK cycles after the load edge, so the accumulator does not step, the
modulator and the DAC run at the preset and no reversal of the decision counts toward the gear;
the first step, K << ACQ_SHIFT, comes at the (ACQ_BLANK + 1)-th edge after the load, and the gear
then runs as without the blanking. In those cycles the edge error is the closing transient (the
first realignment's phase step, the tuning path and the regulator settling from the trim's level
or the held level), which the gear would otherwise integrate the wrong way (docs/failures/58, 74).
tandemrail.cosim.gear_steps gives 0 for the blanked edges (its `blank` argument, ACQ_BLANK by
default) and tandemrail.model.run_acquisition does the same (the blanked decisions are the
reference of the next reversal, as seq.sv's `prev`).

The default table's levels are geometric (1.49 % a level, slightly convex), not the concave shape
of bench model's tuning rows that the preset assumes, so on it the shaped preset lies up to about
one level from the lock level and the acquisition takes 3 to 4 us (the same tree with the
straight line of before, 400 and 64: lock at 24.25 us at 50 MHz and 16.44 us at 80 MHz, on the
tree of 113e87b). The table below these lines is of that earlier tree.

A development sweep of the same bench's harness (fref 50 to 80 MHz in 2.5 MHz steps on the default
table of 1.49 % a level; tables with 0.45 % and 2.5 % a level at 50, 57, 65, 72 and 80 MHz;
detector noise 0, 0.2 and 5 ps at 50 and 80 MHz; the case file of build/dev/logic/dbg run on a
clean clone of commit 113e87b, run folder build/dev/logic2/sweep, sweep.json) locked every case
that a band can reach, in 15.38 to 24.69 us, and held it for 1500 cycles with the ring within
64 ppm of 8 x fref: on the default table K ran from 15 (80 MHz, band 3) to 32 (50 MHz, band 11),
on the 2.5 % table from 9 to 19; on the 0.45 % table (d = 5 or 6) the rule asks for 67 to 120
and K sat at K_MAX = 63 at 50, 65 and 72 MHz (the model's copy on the same table), so a ring of
that gain got a loop as little as half as wide as the rule intends (that sweep ran with
KTRIM_RATE_NUM = 40 and K_MAX = 63; with 52 and 127 it was not run again). The two low-gain cases that
no band reaches (57 and 80 MHz) ended in cal_fail.
The specification's lock time (30 us, model) is the model's row: these are RTL figures.

## Frequency counter and its crossing (fcount)

DIV clocks a 12-bit binary counter and a register holding its Gray code; two clk flops sample the
Gray code and a third register holds its binary value. The scheme is a Gray-coded counter sampled
through a two-flop synchroniser: DIV is asynchronous and about as fast as clk, a handshake would
need a round trip of several clk cycles for each sample, and a Gray code, changing one bit a DIV
edge, is read either as the old count or as the new one. The layout must keep the skew between the
Gray bits under one DIV period. A window measurement waits BAND_SETTLE_CYCLES after its start, then
counts DIV edges over `window` reference cycles (the difference of two samples, modulo 4096); the
count is quantised to one edge.

## Band search (bandsearch)

At DAC level 7 with the ring free-running, the target count is T = BAND_WINDOW_CYCLES = 32 (DIV at
fref: 8 x 32 ring cycles; one count is 3.1 %, under the least band step at level 7 in bench model's
tables, 5.9 %). A successive approximation over the four band bits finds b, the slowest
band whose count is still >= T; on the way it has counted b and b + 1 (band 0 needs a fifth
window when no trial was kept). The result is the nearer of the two: b when count(b) - T <=
T - count(b + 1). cal_fail at once when band 15 still counts more than T + 4 or band 0 less than
T - 4 (BAND_MARGIN_COUNTS: 12.5 %); inside that margin the gain trim decides. With the band override
enabled the search is skipped.

## Gain trim (gaintrim)

In the chosen band, counts c_lo at level 2 and c_hi at level 12 over TRIM_WINDOW_CYCLES = 128; the
gain is d = c_hi - c_lo (counts over ten levels; d / (128 x 10) is the ring's relative gain a
level, Kv). The step K and the accumulator's preset are

    K      = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d), limited to 1..K_MAX
             (KTRIM_RATE_NUM = 52, KTRIM_BAND_OFS = 4, K_MAX = 127; round half up, as the divider;
             40 and 63 before the fine path, rtl/mdll_pkg.sv says why)
    lin    = round(clamp(T - c_lo, 0, d) x 10 x 16384 / d)         (the straight line)
    preset = 2 x 16384 + 16 S(j) + ((S(j + 1) - S(j)) x f + 512) >> 10,
             j = min(lin >> 14, 9), f = lin - 16384 j,
             kept PRESET_MARGIN_CODES (4096, a quarter level) inside levels 2..12

with T = TRIM_WINDOW_CYCLES and `band` the band in use (mdll_ctrl connects its band output, the
override's where that is on). gaintrim reads the band in G_CHECK and registers the numerator, a
constant times a 5-bit sum, for the same divider as the preset's (udiv, one quotient bit a clock).
cal_fail when d <= 0 or when the band does not reach the target, T < c_lo - 1 or T > c_hi + 1
(TRIM_TOL_COUNTS). On the default table d is 19 counts, and K is 15 at 80 MHz (band 3) and 32 at
50 MHz (band 11); on a table with 0.45 % a level d is 5 or 6 and K sits at K_MAX (bench rtl and
the development sweep, "States and timing" above).

Why K has this form. With realignment the detector sees the frequency error as a time error every
cycle: a step of K codes moves the ring by K / 16384 x Kv of its frequency, which the detector
sees as a time step Tref x Kv x K / 16384; with the decision's gain of sqrt(2 / pi) / sigma_e for
an input jitter sigma_e, the bang-bang loop's tracking bandwidth is about
sqrt(2 / pi) x Kv x K / (2 pi x 16384 x sigma_e) ("Clock Multiplication Techniques Using Digital
MDLLs", Section III; docs/model.md, section 2). The factor 1 / d keeps K x Kv the same in every
band and corner; the factor (KTRIM_BAND_OFS + band) makes K follow sigma_e, the tuning path's
noise accumulated over one reference cycle, which grows faster than the reference period as the
reference slows (bench model's run 8: 13.4 to 14.9 ps at 50 MHz against 5.5 to 6.4 ps at 80 MHz;
docs/failures/56). The logic has no clock but the reference; the band in use says how fast the
reference is against the ring: the bank adds the same capacitance with
every band code, so the ring's period in band b goes as (1 / a + b) (a about 0.11 of the ring's
own capacitance a code), and the band that brackets 8 x fref rises as fref falls (bench model's
runs chose bands 2, 4, 6 for 640 MHz and 9, 13, 15 for 400 MHz at ss, tt and ff). KTRIM_BAND_OFS
= 4, below 1 / a = 9, makes K grow faster than the reference period, as sigma_e does.

Where the constants come from (docs/runs/model.md; schematic, model estimates): a what-if on
the records of bench model's run 8 at the six points of the rows (tt, ss, ff at 50 and 80 MHz;
the model's loop alone with K = round(NUM x (B + band) / d), build/dev/model2/exp/e4.py) over
B = 0 to 20 and every NUM put the widest margin at B = 3.5 to 5; B = 4 with NUM = 40 gives 0.41
to 0.66 MHz, 1.36 times inside either end of the specification's 0.3-0.9 MHz. Run 9, bench model
with the rule in the RTL, measured the same six figures (0.410 at ss 80 to 0.663 MHz at ss 50);
run 11 added tt at 57, 65 and 72 MHz and the other temperature end of ss and ff (0.52 to
0.81 MHz, the least margin 1.12 from the top at tt 65 MHz), and a what-if over all thirteen
points (build/dev/model2/exp/e7.py) kept B = 4 (NUM = 37 would centre them at 0.35 to 0.74 MHz,
1.17 inside both ends, at the cost of the six rows' 1.36). Run 12 (the tree of 113e87b, tt 80 and
tt 50 MHz) gave 0.5324 and 0.4110 MHz, as run 9. The rule reads the band as a measure of the
reference against the schematic ring's speed: a ring that runs slower as a whole (an extracted
ring runs at 0.45 to 0.8 of its schematic frequency) brackets both rates in lower bands, and K
falls with (4 + band); KTRIM_RATE_NUM and KTRIM_BAND_OFS are then to be chosen again on bench
model's runs of that netlist.

The preset's shape. S(j) = PRESET_SHAPE_j (S(0) = 0, S(10) = 10240) is the level, in 1/1024 of a
level above level 2, at which the ring has made the fraction j / 10 of its frequency change from
level 2 to level 12. The tuning path's DC transfer (idac, lpf, ldo) is concave: in bench model's
tables the ring gains 1.9 times as much a level at level 2 as at level 12, and the straight line
put the preset 0.84 (ss 50 MHz) to 1.06 levels (tt 80 MHz) above the lock level; the acquisition
slews at K << ACQ_SHIFT, about 240 cycles a level at ss 50 MHz, and took 453 of that point's 1513
cycles. The fraction depends on the level-to-VDDR transfer alone, the same in every band: the
chosen bands of bench model's records at ss, tt and ff 50 MHz (build/dev/logic/model1*, the
tree of ca67263) give S within 6 / 1024 level of their mean, which the package holds
(build/dev/logic/exp/shape.py). A what-if on the four records then (build/dev/logic/exp/e7.py)
put the shaped preset within 0.29 level of the lock level and the acquisition at 147 to 247
cycles (docs/runs/model.md, run 15). The shape is the schematic's: an extracted tuning path is to
be read again on bench model's runs of that netlist. With every S(j) = 1024 j the rule is the
straight line of before, bit for bit (tandemrail.model.shaped_preset).

The preset's pipeline (rtl/gaintrim.sv's header). In one cycle the shape's look-up, subtract,
11 x 15 multiply, two adds and the clamp needed about 21 ns at the slow corner (the stock flow's
trial of the tree of dd548d7: -10.95 ns at ss 100C 1.60 V). They now run as four stages of at most
one look-up, carry-save tree or add of 10 bits: at the divisions' end the segment j, the place f,
the segment's rise S(j + 1) - S(j) and base 2 x 16384 + 16 S(j) (tables of constants by j), and
the two limits, read from the quotient itself (the preset rises with lin, so P_MIN and P_MAX are
bounds on lin that gaintrim works out by bisection at elaboration); then (base << 10) + rise x f +
512 as a tree of 3:2 adders over the product's rows (no carry chain); then its final add in three
parts (the low 10 bits' carry, bits 18..10, bits 27..19 with and without a carry in); then the
parts joined and the limit chosen. done pulses at the same edge as before (21 cycles after the
second window's end); the preset takes its value at the next edge, the one at which seq answers
done, and seq loads it at the edge after that, so the trim's length and every later edge are
unchanged. The preset is the one-cycle form's to the bit: bench rtl's unit_gaintrim (which now
reads the preset one edge after done) and a comparison of the two forms over 13064 trims (c_lo 40
to 131, c_hi c_lo - 1 to c_lo + 140, 4205 of them failing, 851 at P_MIN and 211 at P_MAX; Icarus,
build/dev/runs/h_logic/equiv/tb_gt.sv) found no difference in K, fail or the preset.

The counts are quantised to one: at 1.49 % a level the preset's error is up to about half a level,
at 0.45 % about 1.7 levels, which the acquisition gears take up in about 100 cycles. With K of
13 to 45 at bench model's points the acquisition starts from K << ACQ_SHIFT with ACQ_SHIFT = 2
(a first step of 52 to 180 codes, 252 at K_MAX): with K << 4 a preset on its quarter-level margin
ran into the level-2 clamp before the tuning path had settled from the trim's level 7
(docs/failures/58).

## Acquisition and tracking (seq, acc)

The accumulator is loaded with the preset as the loop closes (mode = 1). Its step is K << ACQ_SHIFT
(K x 4) at first and halves after every ACQ_FLIPS = 4 reversals of the detector's decision, down
to K: S_TRACK. The accumulator saturates at levels 2 and 12 (codes 32768 and 196623); its top 14 bits feed the
modulator, whose input therefore stays within levels 2..12 (its shaped output within 1..13).
In S_TRACK a run of LOL_RUN_CYCLES equal decisions brings the gear back: S_ACQ again from the
present code, the step K << ACQ_SHIFT and down a gear after every ACQ_FLIPS reversals, with no
load of the preset and no blanking, the modulator and the fine path running on (re-acquisition,
"Lock and loss of lock" below). The
step and the modulator's input are registered (the step in acc, the modulator's input in
mdll_ctrl), so an early sampled at edge n changes the code at edge n, the modulator's input at
n + 1 and the DAC level at n + 2. The fine code changes at the DAC level's edge (n + 2; "Fine
path" below). An edge that loads the accumulator (acc_load: the entry from the calibration, a
restart with the bypass, and the blanking's edges) puts the loaded code, the preset in use, on the
modulator's input and the fine path at that same edge (mdll_ctrl's `acc_load ? preset : msb`), so
the DAC level and the fine code take it at the next edge; before (the RTL of e5f2a36) the first
loading edge put the code before the load there, the clamp's level 12 after a restart on the clamp
and the reset code's level 7 at the cold start, for one edge (docs/failures/96).
tandemrail.model.LoopLogic follows (with code0, its first edge takes dsm_x from the preset).

The accumulator's limit check. acc registers the step (K << gear in S_ACQ, K in S_TRACK, as seq's
state and gear stand before the edge: the step of the next edge) together with the limits moved by
it, ACC_LO + step and ACC_HI - step, so that the check compares the code with registered operands
beside the adder (code - step < ACC_LO exactly when code < ACC_LO + step, code + step > ACC_HI
exactly when code > ACC_HI - step) instead of after it; an 18-bit add and then a compare did not
fit 10 ns at the slow corner (the flow's trial: -1.96 ns). The codes are the same at every edge,
at the limits too (a comparison of the two forms over 10^6 random cycles with steps of 0 to 511,
loads at and near both limits, the full-range instance as well: no difference; 92281 edges at
ACC_LO and 20450 at ACC_HI; build/dev/runs/h_logic/equiv/tb_eq.sv), and tandemrail.model.LoopLogic
needs no change.

## Fine path (fine)

The DAC level reaches VDDR through the post filter and the regulator's reference filter (two poles
near 1 MHz, 150-300 ns); the fine current DAC (fdac, 7 bits into the regulator's feedback node)
reaches it within tens of ns. rtl/fine.sv drives the fine DAC with the modulator's input less a
fixed two-pole model of the slow path's response to it, so that it carries only the part of a step
that the slow path has not delivered yet. It is bit-exact to tandemrail.model.FinePath (FRAC = 8,
GAIN_SHIFT = 8, MID = 64, TOP = 127). At each rising edge, from the registers before the edge:

    xs   = x << 8                     x: the value that the modulator's input register dsm_x takes
                                         at this edge (14 bits, 1/1024 level)
    m1  <= m1 + ((xs - m1) >>> s1)    two first-order sections, a = 2^-s each
    m2  <= m2 + ((m1 - m2) >>> s2)
    p   <= (xs - m2) G                G: the gain's three signed digits (below)
    fine <= clamp(64 + (p >>> 16), 0, 127)      p of the edge before

every shift arithmetic (floor). The fine code that x sets comes one edge after dsm_x takes x, at the
edge where the DAC level of the same x changes: an early sampled at edge n changes the code at n,
the modulator's input at n + 1, and the DAC level and the fine code at n + 2. (Until 616415d the fine
code came one edge sooner, with dsm_x; its multiply, add and clamp then shared one cycle and missed
100 MHz by 9.55 ns, docs/failures/104.) While the loop is off (any state but S_ACQ and S_TRACK) or the
path is disabled (FINE.enable = 0), m1 <= m2 <= xs and the fine code is 64 from the next edge. As the
loop closes the sections start from the last x of the loop-off states (the gain trim's level in the
normal start-up, the preset with the bypass), so the first loop edges carry the step from there to
the accumulator's code.

The gain as signed digits. G is the value of the gain field g's three most significant non-zero
digits in its non-adjacent form (digits -1, 0, +1, no two adjacent; the top one +1;
tandemrail.model.fine_gain_digits and fine_gain_value): 120 = 128 - 8 and 144 = 128 + 16, the
package's two gains, are exact, and so is every g with at most three digits (168 of the 256 values);
the others lose their fourth digit, at most 2.9 % of g (171 gives 176). Three digits give three
shifted copies of the difference, which one row of full adders takes; a fourth would add a row to
the cycle. The digits (three one-hot positions 0..8 and two signs) are formed inside fine.sv from g
in two registered steps (3 g's form, then the top three by priority), so the register block keeps
g as it is (the FINE register reads back g) and the recoding, which g being a static field never
times, stays out of the datapath's cycles.

The arithmetic (rtl/fine.sv's header): the product is formed without a subtract as
sum_j sign_j ((x << (8 + k_j)) - (m2 << k_j)), six shifted terms reduced by full adders to three
words, which are registered; the next edge adds them (one more row and one 31-bit add) and clamps
by the sign bits (64 + (p >>> 16) lies in 0..127 exactly when p[30:22] are equal, and is then
{~p[22], p[21:16]}). |p| <= 16383 x 256 x 256 < 2^30. The sections are kept in frames shifted by
their s: y = m1 << s1 and z = m2 << s2 (29 bits each), with s1 and s2 registered (s1q, s2q: the
fields of the edge before) and their masks too, so that each section is three operands through one
row of full adders and one add, with no shift after it and x unshifted (x's mux in mdll_ctrl is the
late input):

    (m1 + ((xs - m1) >>> s1)) << s1 = y + (x << 8) + (~m1 & ~(2^s1 - 1)) + [m1 mod 2^s1 = 0] 2^s1
    (m2 + ((m1 - m2) >>> s2)) << s2 = (z + m1 - m2) & ~(2^s2 - 1)

both modulo 2^29 (xs is a multiple of 2^8 > 2^s1; each section moves from its value toward its input
and never past it, so m1, m2 stay in [0, 16383 x 256]). What the registers add to the fields'
timing: a change of g acts two edges after it is written, and at an edge with the loop on
at which s1 (s2) differs from the s1q (s2q) of its frame the section re-frames instead of stepping
(m1 or m2 holds for that edge); FinePath does the same. With fixed fields the code is the one-edge
form's delayed by an edge, bit for bit (FinePath of 1e10235 against the model of 6a37c64 over
10^6 random cycles, 200 random fields and exact gains: no difference; rtl/fine.sv against FinePath:
tests/test_fine.py). Registers: y, z (29 each), the shifts' controls (27), the digits (29), on_d,
the three words (93) and fine (7). Reset: m1 = m2 = (the modulator input's reset value) << 8 with
s1q = s2q = 0, the digits 0, fine = 64.

Fields (register FINE, 0xD): enable (reset 1), s1 and s2 (3 bits, reset mdll_pkg's FINE_S1 = 3 and
FINE_S2 = 3), gain g (8 bits, reset FINE_GAIN = 120). The two sections are fixed in reference
cycles and the slow path they model is fixed in seconds, so the SoC programs the register for its
reference: the reset values (3 / 3 / 120) from FINE_LOW_BELOW_MHZ = 65 MHz up, FINE_LOW_S1 /
FINE_LOW_S2 / FINE_LOW_GAIN = 2 / 1 / 144 below it (write 0x8A90 there; 2 / 2 / 144 until the
fine code moved to the level's edge, which put ff 50 MHz's bandwidth at 0.93 MHz: docs/runs/model.md
run 25). mdll_pkg.sv gives the reasons (the model's time-domain lock study, docs/runs/model.md runs
17 and 25, and bench model's bandwidth, runs 19 and 25); tandemrail.model.fine_fields is the rule that benches model and loop apply.
The cocotb bench's plant
(tandemrail.model.Plant) has no fine path: bench rtl checks the fine code as logic, bit for bit
against FinePath fed with dsm_x, not its effect on the loop.

## Start-up bypass and overrides

- Preset override (PRESET_OVR_LO, PRESET_OVR_HI): with its enable, the accumulator's load in S_ACQ
  (the load edge and the ACQ_BLANK edges of the blanking) takes the 18-bit override in place of the
  trim's preset; the trim still runs and PRESET (0xA) still shows its preset. Write LO, then HI.
  The override is clamped, not rejected: regs passes it on clamped to the accumulator's range
  ACC_LO..ACC_HI (32768..196623, DAC levels 2 to 12, the modulator's range), and mdll_ctrl clamps
  the parameter PRESET_OVR's reset value the same way; the two registers read back the bits
  written. An override at either end starts the loop on the clamp, which lockdet reports as a loss
  (docs/failures/98).
- Start-up bypass (PRESET_OVR_HI.bypass): in S_BIAS or S_SOFT the sequencer goes at once to S_ACQ
  with bias_en, ldo_en, div_rstb and MODE at 1 (skipping the bias wait, the soft start, the band
  search and the gain trim) and loads the preset (the override's when enabled, else the trim's
  reset value, level 7.0); then the same blanking, gear, tracking and lock watch as the product.
  With the bypass set, a start command or an automatic restart also goes straight to S_ACQ and
  loads the preset again (guard falls for that edge, so lockdet reports the next session's loss and
  CAL_RETRIES still ends in S_FAIL); a re-acquisition on a run loads nothing. Outside the loop
  the modulator's input is the preset in S_BIAS and S_FAIL only: a bypass set while a band search
  or gain trim runs (S_SOFT passes straight to S_ACQ) leaves them at their own levels, 7 and 2 /
  12 (docs/failures/97). It is meant with the band and K overrides, as the transistor loop bench
  runs it.
- Parameters of mdll_ctrl, the reset values of these fields (defaults: the product's reset), so
  that a simulation starts configured with no register write:

  | Parameter | Field (reset default) |
  |---|---|
  | AUTO_RESTART | CTRL.auto_restart (1) |
  | BAND_OVR_EN, BAND_OVR | BAND_OVR.enable (0), .band 0..15 (0) |
  | K_OVR_EN, K_OVR | K_OVR.enable (0), .K 0..63 (1) |
  | PRESET_OVR_EN, PRESET_OVR | PRESET_OVR_HI.enable (0), the 18-bit preset (114688, level 7.0) |
  | BYPASS | PRESET_OVR_HI.bypass (0) |
  | FINE_EN, FINE_S1, FINE_S2, FINE_GAIN | FINE.enable (1), .s1, .s2 0..7, .gain 0..255 (mdll_pkg's FINE_S1, FINE_S2, FINE_GAIN) |

  All are `int`; a value outside its field stops elaboration ($error). With BYPASS = 1 the
  accumulator and the modulator's input reset to the preset (PRESET_OVR when PRESET_OVR_EN = 1,
  else level 7.0) and the modulator's level to the preset's nearest level within 2..12, so the DAC
  carries the preset from reset on. For example, band 3, K 14 and a preset
  of 5.35 levels:

      iverilog -g2012 -s mdll_ctrl -Pmdll_ctrl.BYPASS=1 -Pmdll_ctrl.PRESET_OVR_EN=1
          -Pmdll_ctrl.PRESET_OVR=87654 -Pmdll_ctrl.BAND_OVR_EN=1 -Pmdll_ctrl.BAND_OVR=3
          -Pmdll_ctrl.K_OVR_EN=1 -Pmdll_ctrl.K_OVR=14 -DMDLL_CTRL_LOG='"edges.txt"' ...

  (the files of benches/rtl.py's LOGIC list). S_ACQ is then entered at the third rising edge after
  rst_n rises (two synchroniser edges, then the sequencer's), and the first step comes
  ACQ_BLANK + 1 edges after the load edge.
- Per-edge log (simulation only): with MDLL_CTRL_LOG defined as a quoted file name, every rising clk
  edge writes one line `time_ns code level early fine gear state` (`%0.4f` ns, then integers: the
  18-bit accumulator, the DAC level, the early that this edge samples, the fine code, the gear and
  the sequencer's state code, all but early as they stood just before the edge), with $fflush
  after each line and nothing on standard output. Values that are unknown (before a reset has
  acted) print as x.

## Lock and loss of lock (lockdet)

- Lock, judged at the end of each window of LOCK_WINDOW_CYCLES = 64 decisions in S_TRACK: the count
  of early decisions within 32 +- 16 (LOCK_BALANCE) and the accumulator's span at most 2048 codes
  (LOCK_SPAN_CODES, 1/8 level). Once set, lock falls only with a loss of lock.
- Loss of lock (lol rises, lock falls), of two kinds; lol stays up until the next lock or a start
  command:
  - A run: LOL_RUN_CYCLES = 32 equal decisions in a row in S_TRACK (lockdet's run_evt). The loop
    re-acquires from its present code: at the second edge after the 32nd decision seq goes back to
    S_ACQ with the gear at ACQ_SHIFT and the flips at 0, with no load of the preset and no
    blanking; the accumulator, the modulator, the fine path and the clamp watch run on, the lock
    watch is off until S_TRACK again (gear 0 after ACQ_FLIPS reversals a gear), where lock comes
    back at a good window. The registered step follows: K at the re-entry edge and the next, then
    K << ACQ_SHIFT. This does not depend on auto_restart and is no recalibration: a small step
    or wander of the reference is tracked (a 0.1 % step at 80 MHz needs some 870 codes, about
    58 cycles at K = 15: docs/failures/84). The run count starts again at the loss. In S_ACQ runs
    are not counted.
  - The clamp: the accumulator at either end of its range (the 2/12 level clamp) in S_ACQ or
    S_TRACK (lockdet's clamp_evt): the loop cannot hold the target in this band. With
    auto_restart (reset value 1) the calibration restarts at S_BAND (bias and regulator stay on;
    with the bypass, S_ACQ and the preset). The second automatic restart with no lock in between
    goes to S_FAIL with cal_fail (CAL_RETRIES = 2), so that a band that passes the trim's tolerance
    but cannot hold the loop does not recalibrate for ever. Without auto_restart the loop keeps
    running (re-acquiring on its runs). The clamp is reported once a closed-loop session (lockdet
    is re-armed by a lock, a start or the sequencer leaving the loop, not by a run), so a
    re-acquisition that runs into the clamp is reported.
- The span is judged from a register (rtl/lockdet.sv's header): span_ok holds max - min <=
  LOCK_SPAN_CODES for the window's codes so far, updated at each edge from two subtracts of
  registered operands (cmax - code and code - cmin, each <= LOCK_SPAN_CODES), where the judgement
  read the subtract of cmin from cmax and its compare (with the flags' muxes about 12.3 ns at the
  slow corner in the flow's trial). It is the same value at the same edge: lock, lol, run_evt,
  clamp_evt and the re-arming come at the same edges as before (the two forms over 10^6 random
  cycles with runs, clamps, clears and the watch and guard toggled: no difference;
  build/dev/runs/h_logic/equiv/tb_eq.sv). No flag moves, so tandemrail.model (LoopLogic, the lock
  watch of run_product_acquisition) needs no change.
- The clamp watch (seq's guard) rises at the first edge after the entry into S_ACQ from the
  calibration, when the accumulator holds the preset: before the load it holds its code of the
  last closed loop, which after a recalibration on the clamp is the clamp, and lockdet would read
  it as the session's loss (with CAL_RETRIES = 2 the restart would go to S_FAIL at once).

In bench rtl (the working tree after commit ea3c6fa, "Bench rtl" below) a +3 % reference step
raised lol within 300 cycles at 80 MHz (auto restart off) and a -3 % step at 50 MHz (auto restart
on); in both the loop re-acquired from its code with no recalibration and locked again 566 and
317 cycles after the step. A +0.1 % step at 80 MHz was re-acquired and locked again 120 cycles
(1.50 us) after the step, where the same case on the tree of ea3c6fa recalibrated (S_BAND
35 cycles after the step) and locked again 10.65 us after it (build/dev/runs/h_relock/before).
On the tree of 160e125 (build/rtl11) the +3 % and -3 % steps locked again 571 and 328 cycles
after the step, and the small step's case steps by +0.2 % (at +0.1 % the loop tracks most starts
with no loss, "Bench rtl" below): re-acquired, lock again 137 cycles (1.71 us) after it. A
+15 % step at 80 MHz (beyond band 3's level 12) re-acquired, reached the clamp and recalibrated
into band 2, where it locked again.

## Register map

16 registers of 16 bits at `reg_addr[3:0]`; a write is `reg_we` high at a rising clk edge;
`reg_rdata` is registered and shows the register at `reg_addr` one cycle later. Writes to read-only
or unused addresses are ignored; unused addresses read 0.

| Addr | Name | Access | Bits (reset value) |
|---|---|---|---|
| 0x0 | CTRL | rw | [0] start: writing 1 restarts the calibration at S_BAND (S_ACQ with the bypass) and clears cal_fail, lock and lol (a pulse, reads 0; ignored in S_BIAS and S_SOFT); [1] auto_restart (1): a loss of lock on the clamp restarts the calibration (a run in tracking re-acquires either way). Every write sets both bits (rtl/regs.sv): a start command is a write of 0x3, which keeps auto_restart; a write of 0x1 also starts but clears auto_restart, and 0x2 keeps it with no start |
| 0x1 | BAND_OVR | rw | [4] enable (0), [3:0] band (0): the band output is this band at once; the band search is skipped |
| 0x2 | DAC_OVR | rw | [15] enable (0), [13:0] modulator input (0x1C00, level 7.0), in 1/1024 of a level: replaces the calibration's and the accumulator's input (clamped to levels 2..12; a whole level gives a static level) |
| 0x3 | K_OVR | rw | [15] enable (0), [6:0] K (1): replaces the trimmed step (acquisition still starts at K << ACQ_SHIFT) |
| 0x4 | STATUS | ro | [0] lock, [1] lol, [2] cal_fail, [7:4] state (codes above) |
| 0x5 | BAND | ro | [3:0] band in use |
| 0x6 | CODE | ro | [13:0] the accumulator's top 14 bits |
| 0x7 | K | ro | [6:0] step in use (trimmed or overridden) |
| 0x8 | TRIM_LO | ro | [11:0] gain trim's count at level 2 |
| 0x9 | TRIM_HI | ro | [11:0] gain trim's count at level 12 |
| 0xA | PRESET | ro | [13:0] top 14 bits of the trim's preset |
| 0xB | PRESET_OVR_LO | rw | [15:0] bits [15:0] of the 18-bit preset override (0xC000); the override is used clamped to 32768..196623 (levels 2..12), and reads back as written |
| 0xC | PRESET_OVR_HI | rw | [15] enable (0): the accumulator's load takes the override in place of the trim's preset; [14] bypass (0): the start-up and every recalibration go straight to S_ACQ; [1:0] bits [17:16] of the override (1); reset override 0x1C000, level 7.0 |
| 0xD | FINE | rw | [15] enable (1), [13:11] s2 (FINE_S2 = 3), [10:8] s1 (FINE_S1 = 3), [7:0] gain (FINE_GAIN = 120); reset 0x9B78 with the package's values; below 65 MHz of reference write 0x8A90 (2 / 1 / 144) |
| 0xE, 0xF | - | - | unused, read 0 |

The reset values of BAND_OVR, K_OVR, PRESET_OVR_LO/HI, FINE and CTRL.auto_restart are mdll_ctrl's
parameters ("Start-up bypass and overrides"); the table gives their defaults.

## Synthesis

`yosys -p "read_slang <the files of benches/rtl.py's LOGIC>; hierarchy -top mdll_ctrl; synth -top
mdll_ctrl; check -assert; stat"` (Yosys 0.69, read_slang built in; tests/test_logic.py runs it and
checks no latch and no warning but ABC's note that a network is combinational), on commit 96e9fcf
(the pipelines below): 6627 generic cells of which 754 flip-flops (445
$_DFFE_PN0P_, 51 $_DFFE_PN1P_, 236 $_DFF_PN0_, 22 $_DFF_PN1_), no latch, 0 problems
(build/dev/runs/h_logic/ystat/c96.log). The same command on the tree of f4f08d4 gives 6268 cells
and 647 flip-flops (351 / 51 / 229 / 16, ystat/main.log there): the 107 new flip-flops are the
pipeline registers (acc's registered limits, lockdet's span_ok, gaintrim's segment tables, limit
flags, carry-save rows and partial sums). Icarus (`iverilog -g2012 -Wall`) compiles it with no
warning. On the tree of a3ee750 (build/exp/ystat_fix4.log) the same command gives 6778 cells and
754 flip-flops (448 $_DFFE_PN0P_, 50 $_DFFE_PN1P_, 233 $_DFF_PN0_, 23 $_DFF_PN1_), no latch, and
Icarus no warning: the load edge's, the bypass's and the override's fixes and early's
last-select form add combinational cells, no flip-flop. The divider does one compare and subtract a clock, the preset's numerator needs one
16-bit multiply by 10, and the integral step and the modulator's input are registered
(docs/failures/38-accumulator-and-modulator-in-one-cycle.md).

Every timer constant must fit its timer: seq's 10-bit timer loads BIAS_CYCLES - 1,
SOFTSTART_CYCLES - 1 and ACQ_BLANK, fcount's loads BAND_SETTLE_CYCLES - 1 and window - 1, and
mdll_ctrl drives fcount's 10-bit window with BAND_WINDOW_CYCLES and TRIM_WINDOW_CYCLES. A cast to
10 bits would cut a constant of 1024 or more without a word, so each module stops elaboration with
$error where one does not fit (1..1024 for the lengths less one, 0..1023 for ACQ_BLANK, 1..1023 for
the windows; tests/test_logic.py changes one constant at a time on a copy and checks that Icarus
refuses the first that does not fit and takes the last that does).

### Timing estimate of the three long paths

The stock flow's trial (the tree of dd548d7, before the fine path; sky130_fd_sc_hd, 10 ns, ss
100C 1.60 V, 5 % derate) missed 100 MHz on three paths: gaintrim's preset shape in one cycle
(-10.95 ns), acc's add and then limit compare (-1.96 ns) and lockdet's span subtract and compare
into the flags (-2.27 ns). Each is now pipelined so that no cycle holds more than one add of 18
bits or one carry-save tree ("Gain trim", "Acquisition and tracking", "Lock and loss of lock"
above); the integral path's codes, levels, fine codes, gears and states are the same at every edge
(below). A synthesis estimate, not the flow (build/dev/runs/h_logic/sta, est.sh and groups.py):
`yosys -p "read_slang --keep-hierarchy <LOGIC>; hierarchy -top mdll_ctrl; synth -top mdll_ctrl;
dfflibmap -liberty $LIB; abc -D 10000 -liberty $LIB [-script S]; opt_clean; setundef -zero;
hilomap ...; write_verilog net.v"` with LIB = sky130_fd_sc_hd__ss_100C_1v60.lib (each module mapped
by its own ABC run: with the design flattened the module that misses worst lets ABC slow every
other path to its delay), then `sta` on net.v with the same Liberty: 10 ns on clk and div
(asynchronous groups), `set_timing_derate -early 0.95` and `-late 1.05`, 2 ns of input and output
delay, no wires, ideal clocks; the worst setup slack at each register's D (the reset net's recovery
checks, unbuffered before the flow, left out). Two mappings: ABC's default script with `-D 10000`
(yosys's, which ends in buffer, upsize and dnsize) and S = `strash; dch; map -D 10000; topo;
buffer -p; upsize -D 10000; dnsize -D 10000` (ABC's delay mapper). The tree of f4f08d4 (run folders
final_base, final_base_plain) against commit 96e9fcf (c96_delay, c96_plain; Yosys 0.69, OpenSTA as
installed; slack in ns, the worst register of the path's stages):

| Path (registers) | f4f08d4, default | f4f08d4, delay | 96e9fcf, default | 96e9fcf, delay |
|---|---|---|---|---|
| gaintrim's preset (preset; now also frac, rise, base, lim_lo, lim_hi, ps, pc, cy10, smid, shi0, shi1) | -10.56 | -3.14 | +1.89 (shi0) | +2.60 (shi1) |
| acc's code (now also its registered limits lo_k, hi_k) | -1.67 | +1.89 | +1.04 | +2.12 |
| lockdet's judgement (lock, lol, armed; now also span_ok) | +1.84 (lol) | +3.60 (armed) | +3.14 (span_ok) | +2.17 (span_ok) |
| lockdet's min and max (cmin, cmax) | +1.63 (cmin) | +4.49 (cmin) | +1.89 (cmax) | +1.57 (cmin) |

The default mapping puts the before-figures near the flow's trial for the first two (-10.56 and
-1.67 against -10.95 and -1.96 after placement). lockdet met in both estimates before as after
(the trial's -2.27 ns came with wires and placement); its judgement (lock, lol, armed) now has
6.3 to 7.0 ns of slack and starts at span_ok, and what is left longest in it is the min and max
compare into cmin and cmax, one 18-bit compare, as before. The estimate moves by up to about 2 ns
with the mapping alone (ABC builds the same adder as a chain of maj3 cells or with lookahead; the
unchanged dsm2 gives -2.44 and +1.62): the flow is the figure that counts.

Left over in the same estimate, outside these three paths and the same on the tree of f4f08d4:
the fine path (fine.sv: the fine code -9.32 / -4.45 ns, m2 -10.19 / -3.08, m1 -7.03 / -3.69,
default / delay mapping) and the modulator's level (dsm2, -2.44 / +1.62).
The fine path's arithmetic (x's source mux, a 23-bit subtract, a 23 x 9 multiply, the clamp) is
one cycle because its code must change at the edge where the modulator's input does, which the
transistor loop's runs and FinePath hold; it was not in the flow's trial (the tree of dd548d7 had
no fine path). The stock OpenROAD flow's figures, which replace this estimate, are in "The
OpenROAD flow (bench flow)" below.

## The OpenROAD flow (bench flow)

`python3 benches/flow.py` (bench flow of signoff/mdll.toml) runs `make -C $FLOW_HOME
DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>/flow NUM_CORES=<nproc, at most 4>`: the stock
ORFS flow on sky130hd from rtl/ (read_slang, SYNTH_ARGS = -noabc, the platform's own mapping at
its typical Liberty, CORE_UTILIZATION 40, OR_SEED 1) to a routed, filled and reported design.
The flow repairs and times at once at three corners (CORNERS = slow cold fast): the kit's ss
100 C and ss -40 C Liberty at 1.60 V, its nearest supply under the specification's 1.71 V at both
ends of its ss temperatures (the cold one is the slower for this logic, below), and ff -40 C at
1.95 V (the specification's fast corner is ff -40 C), with HOLD_SLACK_MARGIN 0.05 ns. The bench
reads its figures from the flow's own files (tandemrail/flowreport.py): the period and derates
from 6_final.sdc, the worst setup and hold slack over the corners and every path group from
6_report.json, detailed routing's DRC errors and antenna-violating nets (after its repairs) from
5_2_route.json; a missing file or a value that cannot be read fails the bench with no figure. It
does not call `make lvs`, which fails as installed.

Constraints (flow/constraint.sdc, each port's budget in its comments): clk 10 ns; div 8 ns (DIV
of a free-running ring up to about 950 MHz), asynchronous to clk; 5 % derate on cell and net
delays, early and late. Budgets count from REFCK at the clk port, as the analog side and the core
see it: EARLY 2.0 ns after the falling edge (the resampler's clock-to-output and wire; 0.1 ns
min); the register interface 3.0 ns (0.2 min); every output, to the analog side (dac_t, fine,
band, mode, ldo_en, bias_en, div_rstb) and to the core, settled 3.0 ns before the next edge (0
hold). The counter's crossing div -> clk (dgray -> g1) has no clock relation: `set_max_delay 5.0
-ignore_clock_latency` bounds its Gray bits' skew under one DIV period, with `set_false_path
-hold`; rst_n reaches its synchronisers within 5 ns (`set_max_delay`, no hold check).

The bench is in signoff/mdll.toml again (e5f2a36: its rows come second in the limits file, so it
starts beside the loop's points), bounded at 80 minutes. It clears a parent make's jobserver before
the flow's make (d29d6bc): under `make test`'s -j the flow stopped after 2 s in the CI command's run
of 76aed7b.

Settings of the stock flow that flow/config.mk adds (each with its reason there):
- DONT_USE_CELLS: the four-input OR and NOR cells. ABC maps at the typical Liberty, where they are
  fine; at ss -40 C 1.60 V their four stacked p-devices take 1.5 to 1.85 ns (or4_1, or4_4, or4b_2
  on dsm2's level and fine's first section at the clock tree's stage of the run of 274359d).
Tried and not kept (yet): detailed routing with -no_pin_access added to the flow's own arguments
(DETAILED_ROUTE_ARGS), in the run of 1e10235 below. The flow's global routing runs pin_access
before it routes, and detailed routing runs the same pin access again: at this design's 11,700
instances one thread's work of 4.4 to 6.1 minutes each time (cpu = elapsed in its log line). With
the option the router started at once, but its 0th iteration left 7591 violations (4380 met1
shorts) after 14:43 on one thread, 5079 after the 1st and 4794 after the 2nd, when the run was
stopped: it converged too slowly to finish in the time this record had; the pin access that global routing computes precedes its timing repair (287 cells
resized, 27 buffers in that run), so the reused access may be stale for those cells. flow/config.mk
keeps the flow's own arguments until a complete run shows 0 route violations with it.
Also tried and not kept: full adders mapped by ABC into gates (ADDER_MAP_FILE :=, the run of 552b65c to
the clock tree): the fine path's and gaintrim's carry-save rows gained 0.2 to 0.5 ns, but acc,
seq and lockdet, outside the fine path, lost about 1 ns each (to -0.01, -0.17 and 0.00 ns).

**The run of 1e10235** (`taskset -c 2,3 signoff sim signoff/mdll.toml flow --out build/flow7` on
commit 1e10235, with -no_pin_access, 2026-12-21 from 18:25, so NUM_CORES = 2; the 8-core development machine at a load
of 9 to 13; the figures below are of the placed design after global routing, from the flow's logs):

The run was stopped in detailed routing (19:15, its 3rd iteration): its rows' figures
(6_report.json, 5_2_route.json) were never written. What the flow's own logs gave up to then:

| | Figure (the flow's log) | Limit |
|---|---|---|
| setup, after global routing's repair (5_1_grt.log, three corners, global-route parasitics) | -0.234 ns at fine.z[25] (m2's section), 11 endpoints, total -1.4 ns; at the clock tree's stage -0.06 ns | >= 0: **missed** by 0.23 ns |
| setup at ss -40 C alone on 5_1_grt.odb (OpenROAD, placement parasitics; build/sta1/cts.tcl) | fine.z +0.002, fine.y +0.37, the product's words +0.29, fine's code +0.39, dsm2 +0.90, gaintrim +0.04, acc +1.06, seq +0.56, lockdet +1.18, the digits +2.05 ns | |
| detailed routing (5_2_route log) | 7591 violations after the 0th iteration (14:43), 5079 after the 1st (about 8 minutes), 4794 after the 2nd; the run was stopped at 19:15 in the 3rd | |

So the fine path, -9.55 ns on 6a37c64, is within 0.25 ns of 10 ns at the cold slow corner, and
its margin is not there: the two sections (each a one-hot shift, one row of full adders and a
29-bit add feeding itself) and gaintrim's preset tree (six full adders of 1.26 to 1.35 ns at ss
-40 C, outside the fine path) stay within 0.1 ns of it at the clock tree's stage.

Stage times of that run from the flow's logs (tandemrail.flowreport.stage_times, as bench flow
prints them; wall / CPU in s, 2 cores): synthesis 35.9 / 34.4 (yosys 32.3), floorplan 33.3 / 33.0,
global placement 149.0 / 155.0 (3_1 and 3_3; one thread), resizing 31.5 / 31.6, detailed placement
32.0 / 31.3, clock tree 53.1 / 53.1, global routing 471.4 / 562.2 (pin access 261 s on one
thread, repair_timing 108 s), in all 804.1 s of wall time and 898.5 s of CPU to the end of global
routing; detailed routing's 0th iteration alone then took 14:43 of wall time and 14:22 of CPU (one
thread busy of the two). Pin access, global placement and most of detailed routing ran on one
thread, so 4 cores would not shorten them much: the flow does not fit 15 minutes on 4 cores at
this design's size (11,700 instances) as it stands. -no_pin_access saved detailed routing's own
pin access (4.4 to 6 minutes) but is not kept (above).

Not run: the per-corner OpenSTA on the final netlist and extraction (6_final.*), the flow's final
figures, and a run on 4 cores.

On the way (each a `make` of the flow, NUM_CORES = 2, on the commit named, to the clock tree's
stage or beyond; the figures from OpenROAD with the ss -40 C Liberty alone on 4_cts.odb and
placement parasitics, the worst register of each group, setup slack in ns; build/sta1/cts.tcl, a
development script; the flow's own worst over its three corners in brackets):

| commit | fine.y (m1) | fine.z (m2) | the product's words | fine's code | the digits | dsm2 | gaintrim | acc, seq, lockdet |
|---|---|---|---|---|---|---|---|---|
| 92700ff (the digits counted serially from g in one cycle) | -0.33 | -1.07 | -0.00 | +0.55 | -9.31 | -0.13 | -0.02 | +0.94, +1.04, +0.82 (-9.24) |
| e15fc0f (the digits in two steps, the sections' carry in the free bit) | -0.13 | -0.50 | +0.34 | +0.09 | +2.0 | -0.17 | -0.16 | +0.96, +1.41, +0.76 (-0.41) |
| 552b65c (ABC's adders, dsm2's E registered) | +0.07 | -0.20 | +0.81 | +0.12 | +1.6 | -0.71 (E) | +0.08 | -0.01, -0.17, 0.00 (-0.70) |
| 274359d (the platform's adders, dsm2's u form) | -0.08 | +0.02 | +0.61 | +0.74 | +1.5 | +0.05 | -0.06 | +0.32, +0.97, +1.42 (-0.06) |
| 1e10235 (no four-input OR and NOR) | +0.01 | -0.13 | +0.03 | +0.19 | +2.0 | +0.29 | -0.03 | +1.06, +0.56, +1.18 (-0.06) |

The run of e15fc0f went on through global routing (634 s, of which pin access 369 s on one
thread; after its repair -0.865 ns, worst at dsm2's level, 24 endpoints) and was stopped in
detailed routing's own pin access, still running after 4 minutes; the runs of 552b65c and
274359d were stopped after the clock tree's stage, when its figures had shown the next change.

**Before: the run of 6a37c64** (`signoff sim signoff/mdll.toml flow` on the working tree after
commit 6a37c64 with the bench's files, 4 cores, the machine at a load of 7 to 10): period 10 ns,
derate 5 %, setup -9.5525 ns, hold +0.1257 ns, 0 route violations (0 DRC, 0 antenna nets, 3 diodes);
2343 s of wall time and 5859 s of CPU: global routing with its timing repair 646 s, detailed
routing 987 s, the clock tree 245 s, placement 254 s, the rest under 3 minutes; 6434 cells after
synthesis, 9561 instances routed (1207 timing-repair buffers). Per corner (OpenSTA, one Liberty on
6_final.v, .spef and .sdc): fine's code -7.20 / -9.32 ns at ss 100 C / ss -40 C, m1 -1.68 / -3.14,
m2 -0.83 / -2.26, dsm2's level -0.38 at ss -40 C, all met at ff -40 C; hold +0.176 / +0.188 /
+0.127 ns. The fine code's path was x's source mux, a 23-bit subtract, the 23 x 9 multiply (full
adders at 1.2 to 1.3 ns each) and the clamp, some 19 ns; the sections a mux, a subtract, a shift
and an add feeding themselves. What was tried on that tree without a gain (synthesis against the
cold Liberty, the flow's arithmetic swapping, the sections with no subtract ahead of their add, a
register after d = xs - m2 alone: the fine code still -5.12 ns) is in docs/failures/104's history;
the fix, the fine code one edge later with its product in carry-save words, is "Fine path" above.

## Bench rtl (benches/rtl.py)

cocotb 2.1 on Icarus 13 through `cocotb_tools.runner`. System cases on mdll_ctrl (tests/rtl_bench/
ctrl_cases.py, around the plant): reset (four resets with the inputs at x, 0, 1 and random,
compared edge for edge; below), lock at 50 and 80 MHz (band nearest to the target within two counts, the trim counts and K
against the plant's table, lock within 30 us, held 1500 cycles with the ring within 200 ppm of
8 x fref), lock on a table with a third of the default gain, cal_fail and no lock at 36 and
120 MHz (below band 15 at level 2 and above band 0 at level 12 of the default table) and for a
band gap on the low-gain table at 80 MHz, reference steps (below: re-acquisition and the clamp),
and the register block (reset values,
read-back of the defined bits, read-only registers, the three overrides taking effect, K = 40 seen
in the accumulator's steps). Unit cases (unit_*.py, each module as the top): band search against
tables of counts with the nearer band on either side, the fifth window and the margins; gain trim
(unit_gaintrim) against known gains in one band (the preset by interpolation and on its margins,
both levels counted low first, a factor 2 in gain halving K), its failures and the one count of
tolerance, K at the bands that bench model chose for both reference rates (trim_rate_both_rates:
against the model's copy and K worked out by hand; the same gain in band 13 and band 4 gives K in
the ratio 17 / 8) and its limits 1 and K_MAX (trim_rate_limits); the lock detector's windows, runs
and clamp; the crossing at DIV/clk ratios 0.73, 1.0 and 2.9 (one Gray bit a DIV edge, the 12-bit
count wrapping); the divider. 22 cases; the whole bench takes 17 s of wall time, 16.7 s of CPU
(`signoff sim signoff/mdll.toml rtl --out build/dev/logic2/rtl`, tree of commit 113e87b:
cases = 22, failures = 0). With the start-up of SOFTSTART_CYCLES = 512, BAND_WINDOW_CYCLES = 32
and the preset's shape (the working tree after ca67263, `--out build/dev/logic/rtl2`): cases = 22,
failures = 0, 20 s of wall time. The band search's unit tables are written as T plus offsets in
counts, and its margin cases at T +- (BAND_MARGIN_COUNTS + 2) and T +- (BAND_MARGIN_COUNTS - 1),
so that they hold for any window; the gain trim's known gains expect the shaped preset worked out
in floating point apart from the model's copy (unit_gaintrim.hand_level). A first run of that
tree (build/dev/logic/rtl1) failed 2 cases, both of the bench's own expectations, not yet
rewritten for the new window and preset.

The fine path, the preset override and the bypass added five cases (27 in all). In ctrl_cases:
the reset case covers `fine` (defined and 64 in reset); the register case reads the new registers'
reset values and read-back (0xB-0xD; 0xE, 0xF read 0 and ignore writes) in place of 0xB's earlier
0; preset_override (80 MHz, the normal start-up: the override, 0.2 level under the plant's lock
level, held through the blanking in place of the trim's preset, lock within 30 us and held; cleared,
a start command loads the trim's preset again); fine_mid_when_off (80 MHz cold start to lock: fine
at 64 in every loop-off state, bit for bit FinePath in the loop, 64 with FINE.enable cleared in
tracking, bit for bit again from the re-enable with other fields). A suite of its own,
bypass_cases, runs mdll_ctrl built with the parameters of tests/rtl_bench/expect.py's BYPASS_RUN
(bypass, band 3, K 14, preset 87654 = 5.35 levels, at 80 MHz; no register write) and with
MDLL_CTRL_LOG on: bypass_start (in reset the DAC at level 5, the accumulator and the modulator's
input at the preset, fine 64; S_ACQ at the third edge after the release, bias, regulator, DIV and
MODE up, the preset held through the blanking, the DAC's levels those of the bit-exact modulator
on the preset from the first edge, their mean within 0.2 level of 5.35, the first step K << 2,
lock, ring within 200 ppm; the registers' reset values the parameters'; every log line against the
trace), bypass_restart (a start command in S_TRACK: S_ACQ at once with the preset, relock; a +3 %
step: since the re-acquisition, S_ACQ from the present code, never S_BAND or S_TRIM, below) and
bypass_gives_up (a +25 % step that no level reaches: CAL_RETRIES losses on the clamp, each restart
into S_ACQ with the preset, then S_FAIL, which shows that the bypassed restart re-arms the loss
detector: without its guard drop the case fails). The plant (tandemrail.model.Plant) has no fine path, and the bench leaves it unchanged.
`signoff sim signoff/mdll.toml rtl --corner tt --out build/dev/logic3/rtl_signoff` on the tree of
that change: cases = 27, failures = 0, 48 s of wall time (the earlier 22 cases' figures, lock
times included, unchanged: 25.83 us at 50 MHz, 17.58 us at 80 MHz, 18.59 us on the low-gain table).

The re-acquisition (a run in tracking re-enters S_ACQ from the present code; the clamp alone
recalibrates) rewrote the step cases and added two (29 in all). The harness records lockdet's two
pulses (run_evt, clamp_evt). In ctrl_cases: step_loss_of_lock (80 MHz, auto restart off, +3 %:
lol within 300 cycles, lock down, every loss a run followed at the next edge by S_ACQ at gear
ACQ_SHIFT, no state but S_ACQ and S_TRACK, MODE 1, the band kept, the code moving by K << gear at
every edge, never a load; lock again, lol down, the ring within 200 ppm of 8 x the new fref; then
a start command recalibrates through S_BAND and locks), step_reacquire_50mhz (50 MHz, auto restart
on, -3 %: the same checks, the new lock held 500 cycles; it was step_auto_restart, which expected
the recalibration), step_small_80mhz (80 MHz, +0.1 %: the same checks, lock again within 400
cycles of the step and held; and tandemrail.model.LoopLogic run on the trace's own decisions from
the entry into S_ACQ after the calibration: every edge's code, DAC level, fine code, gear and state
bit for bit through the lock, the step, the re-acquisition and the new lock, harness.replay_errors)
and step_clamp_recalibrates (80 MHz, +15 %, beyond band 3 at level 12: a run, the re-acquisition,
then one clamp, S_BAND at the next edge, a band that brackets the new rate, lock within 30 us,
lol down). In bypass_cases: bypass_restart's +3 % step now re-acquires (S_ACQ at gear ACQ_SHIFT
after each run, no preset load, no clamp, lock again); bypass_gives_up (+25 %) counts the clamps
(CAL_RETRIES, then S_FAIL) and checks that the first loss was a run re-acquiring from the present
code. In unit_lockdet.lockdet_loss: RUN - 1, RUN, RUN + 20 and 2 RUN + 1 equal decisions give 0, 1,
1 and 2 run pulses and no clamp pulse; a run with the watch low reports nothing; the clamp with
guard high gives one clamp pulse and no run pulse; a run's loss leaves the clamp armed; a clamp
held is reported once and again after guard falls for a cycle. fail_band_gap (the clamp in every
session, CAL_RETRIES, S_FAIL) is unchanged and still passes. `python3 benches/rtl.py` under
`signoff sim signoff/mdll.toml rtl --out build/dev/runs/h_relock/rtl` on the working tree after
commit ea3c6fa with these changes: cases = 29, failures = 0, 42 s of wall time, 41 s of CPU
(figures in "Lock and loss of lock" above); the lock cases' lines are those of the tree of
ea3c6fa to the digit (lock at 25.55 us at 50 MHz, 16.91 us at 80 MHz, 18.45 us on the low-gain
table; build/dev/runs/h_relock/rtl_base).

The step cases found a fault of the calibration's entry into S_ACQ, masked while a run
recalibrated: guard rose at the entry edge, one edge before the accumulator's load, so that
lockdet read the accumulator's code of the last closed loop; after a recalibration on the clamp
that is the clamp, and the restart went to S_FAIL two edges after S_ACQ (step_clamp_recalibrates
without the fix: band 2 chosen and trimmed, then cal_fail). guard now rises at the first edge
after the entry, as after a restart with the bypass.

Outside the bench: tests/test_fine.py runs rtl/fine.sv alone against FinePath over three seeded
sequences (every pair s1, s2 of 0..7 with gains 0 to 255, x in holds, steps, walks and both ends
of 14 bits, the loop off and on, resets, fields changed for single cycles; both clamps reached) and
the loop-off hold; tests/test_ctrl_log.py compiles mdll_ctrl with `-s mdll_ctrl` and `-P
mdll_ctrl.NAME=value` only (a second root drives its ports by force, as a co-simulator does) and
checks the log's format, that nothing is printed, the bypass and the defaults' start-up read from
the log, and that a parameter outside its field is refused.

The K that the trim sets is also given by tandemrail.model.trim_from_counts(c_lo, c_hi, band, pkg),
the model's bit-exact copy, which the bench's expectations call.

Planted fault (signoff/mdll.toml's [[fault]] logic_bandsearch_reversed, row logic_bench):
tests/faults/logic_bandsearch_reversed.patch reverses the band search's final comparison (the
farther of b and b + 1). On commit 96e9fcf (a copy, build/dev/runs/h_logic/fault_96e9fcf,
`patch -p1 --dry-run`, then applied), `signoff sim signoff/mdll.toml rtl --corner tt --out
build/dev/runs/h_logic/rtl_fault_96e9fcf` reports cases = 29,
failures = 6: lock_low_gain, fail_band_gap, step_loss_of_lock, preset_override and the band-search
unit cases band_nearest_both_orders and band_zero_fifth_window (the same six as on the tree of
ea3c6fa).

The pipelines (gaintrim's preset, acc's limit check, lockdet's span) against the tree of f4f08d4,
`signoff sim signoff/mdll.toml rtl --corner tt` on commit 96e9fcf and on f4f08d4
(build/dev/runs/h_logic/rtl_96e9fcf and rtl_main): cases = 29, failures = 0 on both, 50 s of wall
time; every case ends at the same simulated time, the lock cases' lines are the same to the digit,
and bypass_cases' per-edge log is the same file byte for byte. The two transistor runs whose figures
stand (docs/runs/loop.md: run 65, tt 80 MHz, trace
build/dev/runs/h_loop/r65_tt80/spec/loop/tt_fref_mhz_80.0/trace.json; run 63, ff 50 MHz,
r63_ff50/spec/loop/ff_fref_mhz_50.0/trace.json) were checked two ways. tandemrail.agree's replay
(inputs_from_trace, replay, compare, as benches/loop.py calls them, on commit 96e9fcf;
tandemrail.model.LoopLogic unchanged; build/dev/runs/h_logic/replay): at both, every logged edge
after the entry into S_ACQ reproduced (163 of the 170 edges checked, parted None; agree_pct 0.00 %
at tt 80 MHz with one re-acquisition and 22.22 % at ff 50 MHz, as the runs recorded). And mdll_ctrl
under the bench's top (tandemrail/sv/ctrl_start.sv, the runs' parameters) in Icarus, its clk edges
at the logged times, early the logged decisions and rst_n released at the third edge: all 170 log
lines of each run (code, level, early, fine code, gear, state) the same as the run's, on commit
96e9fcf and on f4f08d4 (build/dev/runs/h_logic/redrive, redrive.py and tb_redrive.sv). No flag moved
a cycle, so the model follows as it was.

Four faults found by reading the logic, each with a case that fails on the RTL of e5f2a36 and
passes on the tree of 160e125, and the reset case made x-honest (33 cases; `signoff sim
signoff/mdll.toml rtl --out build/rtl5` on ae03da8, the cases on the old RTL: cases = 33,
failures = 4; `--out build/rtl11` on 160e125: cases = 33, failures = 0, about 40 s of CPU; every
run in docs/runs/rtl.md):
- recal_entry_at_preset (ctrl_cases; 80 MHz, lock, +15 %, the clamp's restart, lock): at each of
  the two entries into S_ACQ from the trim, every loading edge has dsm_x = the loaded code >> 4
  and the DAC's next level within 2 levels of it (harness.load_errors), and the fine code is
  FinePath's. Before: at the cold start's entry the accumulator loaded 70176 (4.28 levels) and
  dsm_x took 7168 (7.0, the reset code); after: 4386 at that edge, and 8233 (8.04) at the
  restart's, whose code before the load was the clamp, 196623.
- bypass_recal_entry_at_preset (bypass_cases): the same for a start command in S_TRACK and the
  clamp's restart with the bypass (before: 87654 loaded, 5216 on dsm_x, the lock code's).
- bypass_set_in_calibration (ctrl_cases): the bypass and a 6.0-level override written in S_BAND:
  the band search at level 7 only, the trim at 2 and 12, band 3 and counts 122 / 142 against the
  plant's 122.28 / 141.79, S_ACQ loading the override, lock. Before: levels 6 and 7 in the band
  search, the trim at level 6 alone (counts 130 / 130), cal_fail.
- preset_override_range (ctrl_cases): with the bypass (auto restart off) the override 0x3FFFF
  loads 196623 and level 12 on dsm_x, 0x10 loads 32768, 87654 loads itself; the registers read
  back what was written. Before: 262143 and 16 loaded. tests/test_ctrl_log.py checks the
  parameter's reset value the same way (PRESET_OVR 250000, 100, 87654).
- early's timing: tests/test_logic.py's test_early_reaches_each_flop_through_one_cell (Yosys's
  flattened generic netlist: at most one cell from early to any flip-flop's D); on the RTL of
  699edf8 it reached lockdet's early count through 7 cells, seq's gear through 7, the
  accumulator through 4 to 7 ("Signals and polarities" above for the flow's slacks).
- reset_no_unknowns: four resets (the first from power-up with every flop at x, the others
  asserted mid-run), the register interface, early and div at x, all 0, all 1 and seeded random
  before rst_n falls, through the reset and the synchroniser's two edges, then idle before the
  third edge (the first live one); every output at its reset value while rst_n is low, every
  recorded signal known over 1200 edges of start-up with the plant, the rw registers at their
  reset values after it, and the four runs the same edge for edge in the records and in all 445
  signals of the hierarchy at five edges. A last reset holds a write (K_OVR = 40) through the
  third edge and reads it back, so that edge is the first live one. The case before held the
  inputs at x through that third edge and passed because Icarus takes `if (reg_we)` and `case
  (reg_addr)` at x as not taken: with the same checks and the inputs held through the third edge
  (build/sweep/oldtiming.py on a3ee750's RTL) the random pattern writes CTRL (auto_restart 0 and a
  start pulse) and with reg_addr at x reg_rdata reads 0 where address 0 reads 2. The case runs on
  Icarus alone (no Verilator).

step_small_80mhz steps by +0.2 % instead of +0.1 %. On e5f2a36 its seed (26) gave a longest run
of exactly 32 equal decisions after the +0.1 % step, the least that lockdet reports; with the load
edge's fix the trajectory moved and the run was 15, so the case failed on "no run". A development
sweep (build/sweep/sweep_step.py, seeds 20 to 31 at 80 MHz, on the RTL and LoopLogic of
2b941f7) gave a run of 32 or more in 4 of 12 starts at +0.1 % (longest runs 14 to 40:
the loop tracks that step with no loss in most starts) and in 12 of 12 at +0.2 % (51 to 62), so
the case's re-acquisition is exercised at +0.2 % with margin; its replay matches LoopLogic over
1224 edges with one re-acquisition.

Not covered by a case: a noiseless detector. With the plant's jitter at 0 and the lock point on a
whole DAC level (band 11 at 50 MHz on the default table is 400.0 MHz at level 7) the modulator can
idle and the detector's decision stay the same for up to 100 cycles, which lockdet reads as a loss
of lock (docs/failures/37-noiseless-detector-reads-as-loss.md, an earlier tree with a smaller step).
In the sweep above the noiseless runs at 50 and 80 MHz locked and held 1500 cycles, but no case
checks it.
