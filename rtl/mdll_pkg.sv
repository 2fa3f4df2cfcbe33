// mdll_pkg: timing constants and calibration constants of the MDLL's reference-rate logic.
// Every length is a count of reference cycles (clk = REFCK, 50-80 MHz; 12.5-20 ns a cycle).
// The phase-domain model reads the constants below with the regex
// `localparam int NAME = <integer>;`: keep that form, one a line.
//
// Budget of the start-up (docs/logic.md, "Timing"), cycles from reset release to the lock flag:
//   BIAS 32 + SOFTSTART 512 + band search 4 (or 5) x (16 + 32) + gain trim 2 x (16 + 128)
//   + 21 (divisions and the preset's shape) + ACQ_BLANK 16 + acquisition (about 130-330)
//   + LOCK_WINDOW 64
//   ~ 1200-1350 cycles: about 24-27 us at 50 MHz and 15-17 us at 80 MHz, inside the
//   specification's 30 us (the model's lock_us, bench model, holds the row).
// Reasons for each value:
//   BIAS_CYCLES        32: 0.4 us at 80 MHz (0.64 us at 50 MHz) for the constant-gm bias and its
//                      start-up circuit to settle before the regulator is enabled.
//   SOFTSTART_CYCLES   512: 6.4 us at 80 MHz (10.24 us at 50 MHz). The regulator reaches 90 % of
//                      its output 5.32 us after enable at ss (bench reg; 4.42 tt, 3.53 ff) and
//                      5.39 us in bench model's soft-start deck at ss 50 MHz (its own load and
//                      VCTRL): the wait is 1.19 times the slower of the two at the fastest
//                      reference (80 MHz; counted in reference cycles, so the fastest reference
//                      sets it), so the band search's first window starts on a settled rail.
//   BAND_SETTLE_CYCLES 16: 0.2-0.32 us after a band or DAC level change: at the trim's level
//                      steps (7 -> 2 -> 12) 2.5 time constants of the slow corner's tuning path
//                      (two poles near 1.2 MHz, bench model at ss 50 MHz), where the rest of the
//                      tail biases a 128-cycle count by under half a count; after a band change
//                      it covers the regulator's load step (the ring's current changes).
//   BAND_WINDOW_CYCLES 32: DIV is the ring divided by 8, so a window of 32 reference cycles counts
//                      32 DIV cycles (8 x 32 = 256 ring cycles) at the target; one count is
//                      3.1 %, under the least band step at level 7 in bench model's tables (5.9 %
//                      at ss 50 MHz); where the target lies within a count of the middle between
//                      two bands either band brackets it (the bands overlap over levels 2 to 12)
//                      and the gain trim takes its counts and preset from the band chosen. The
//                      band search's 4 to 5 windows take 192-240 cycles (64 was 320-400: with the
//                      longer soft start the 50 MHz budget needs the difference).
//   TRIM_WINDOW_CYCLES 128: the gain trim's two counts at DAC levels 2 and 12 differ by about
//                      26 counts in bench model's tables (17 to 19 on the cocotb bench's default
//                      table); K's rounding and the preset rest on that resolution (one count is
//                      about 0.4 level of the preset); a longer window would break the 30 us
//                      budget at 50 MHz.
//   LOCK_WINDOW_CYCLES 64: the lock detector's window: 64 decisions resolve an early/late
//                      balance of +-25 % (LOCK_BALANCE) with a chance of a false miss in lock
//                      under 1e-4.
`timescale 1ns/1ps
package mdll_pkg;
    localparam int BIAS_CYCLES = 32;
    localparam int SOFTSTART_CYCLES = 512;
    localparam int BAND_SETTLE_CYCLES = 16;
    localparam int BAND_WINDOW_CYCLES = 32;
    localparam int TRIM_WINDOW_CYCLES = 128;
    localparam int LOCK_WINDOW_CYCLES = 64;

    // Loss of lock: this many equal detector decisions in a row in S_TRACK (in lock the chance of a
    // run of 32 is 2^-31 a cycle): lol, and the loop re-enters acquisition from its present code
    // (the gear back at ACQ_SHIFT, no load, no blanking; seq.sv); a reference step of 0.1 % at
    // 80 MHz needs some 870 codes, about 58 cycles at K = 15, and is re-acquired, not recalibrated
    // (docs/failures/84). Only the accumulator at its clamp restarts the calibration.
    localparam int LOL_RUN_CYCLES = 32;
    // Lock: early decisions in a window within LOCK_WINDOW_CYCLES / 2 +- LOCK_BALANCE, and the
    // accumulator's span over the window at most LOCK_SPAN_CODES (18-bit codes, 16384 a level).
    localparam int LOCK_BALANCE = 16;
    localparam int LOCK_SPAN_CODES = 2048;

    // DAC levels of the calibration: band search at MID_LEVEL, gain trim at TRIM_LO_LEVEL and
    // TRIM_HI_LEVEL (the ends of the modulator's range: the widest span, so the finest gain).
    localparam int MID_LEVEL = 7;
    localparam int TRIM_LO_LEVEL = 2;
    localparam int TRIM_HI_LEVEL = 12;
    // Band search: an end band (0 or 15) whose count at MID_LEVEL misses the target by more than
    // this many counts (1/8 of the window, 12.5 %) raises cal_fail at once.
    localparam int BAND_MARGIN_COUNTS = 4;
    // Gain trim: the chosen band must bracket the target, count(TRIM_LO_LEVEL) - TRIM_TOL_COUNTS <=
    // TRIM_WINDOW_CYCLES <= count(TRIM_HI_LEVEL) + TRIM_TOL_COUNTS, else cal_fail (one count of
    // tolerance for the counter's quantisation).
    localparam int TRIM_TOL_COUNTS = 1;
    // Integral step K (gaintrim.sv, docs/logic.md "Gain trim"), with d = count(TRIM_HI_LEVEL) -
    // count(TRIM_LO_LEVEL) and the band in use:
    //   K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d), limited to 1..K_MAX;
    // the band gives the reference rate against the ring, so K follows the detector's input
    // jitter, which grows faster than the reference period (docs/failures/56). KTRIM_BAND_OFS = 4
    // comes from bench model's runs (docs/runs/model.md, runs 8, 9 and 11: a what-if over every
    // offset from 0 to 20 put the best at 3.5 to 5). KTRIM_RATE_NUM = 52 (40 before the fine
    // path): with the fine path the tuning transfer is nearly flat, so the loop no longer peaks on
    // the slow path's lag and the bandwidth falls to about the first-order loop's; at 40 bench
    // model's what-ifs put ss 80 MHz at 0.29 MHz against the specification's 0.3, at 52 (x 1.3)
    // the six points at 0.38-0.69 MHz (docs/runs/model.md run 19). 52 is also the K that the
    // transistor loop's calibration gave before its slope deck settled (it read the ring's gain
    // some 30 % low), at which the time-domain study's lock counts were made.
    localparam int KTRIM_RATE_NUM = 52;
    localparam int KTRIM_BAND_OFS = 4;
    // The preset is kept this many codes (1/4 level) inside the accumulator's range, so that the
    // loop does not start on the clamp, which lockdet reads as a loss of lock.
    localparam int PRESET_MARGIN_CODES = 4096;
    // The preset's shape (gaintrim.sv, docs/logic.md "Gain trim"): the DAC level at which the ring
    // reaches the fraction j / 10 of its frequency change from TRIM_LO_LEVEL to TRIM_HI_LEVEL,
    // PRESET_SHAPE_j, in 1/1024 of a level above TRIM_LO_LEVEL (0 at j = 0, 10240 at j = 10);
    // the trim maps its linear interpolation through this curve, piecewise linear between the
    // whole levels of the linear estimate. The tuning path's DC transfer (idac, lpf, ldo) is
    // concave: the ring gains about 1.9 times as much a level at level 2 as at level 12, and a
    // straight line between the two counts put the preset 1.13 level too high at ss 50 MHz (the
    // acquisition then slews that at K << ACQ_SHIFT: 453 of the 1513 cycles there). The values
    // are the mean of the chosen band's table row in bench model's runs at ss, tt and ff 50 MHz
    // (docs/runs/model.md, run 15; their spread is 6 / 1024 level); the fraction depends on the
    // level-to-VDDR transfer alone, the same in every band, and is to be read again on bench
    // model's runs of an extracted tuning path. All 1024 x j: the straight line of before.
    localparam int PRESET_SHAPE_1 = 730;
    localparam int PRESET_SHAPE_2 = 1506;
    localparam int PRESET_SHAPE_3 = 2338;
    localparam int PRESET_SHAPE_4 = 3234;
    localparam int PRESET_SHAPE_5 = 4200;
    localparam int PRESET_SHAPE_6 = 5241;
    localparam int PRESET_SHAPE_7 = 6362;
    localparam int PRESET_SHAPE_8 = 7567;
    localparam int PRESET_SHAPE_9 = 8859;
    // K_MAX = 127 (K 7 bits): with KTRIM_RATE_NUM = 52 a ring of a third of the typical gain (bench
    // rtl's low-gain case) asks for K near 90, which 63 would have clipped.
    localparam int K_MAX = 127;
    // Acquisition: the step starts at K << ACQ_SHIFT and halves after every ACQ_FLIPS reversals of
    // the detector's decision, down to K; then the loop tracks with K and the lock watch starts.
    // 2: with the trim's K of 13 to 45 (63 on a low-gain table) a first step of K << 4 ran a
    // preset on its margin into the clamp (docs/failures/58).
    localparam int ACQ_SHIFT = 2;
    localparam int ACQ_FLIPS = 4;
    // Acquisition blanking: for this many reference cycles after the load of the preset (seq.sv
    // holds acc_load) the accumulator does not step and the
    // reversals do not count; the modulator and the DAC run at the preset; then the gear above.
    // In the first 10 to 20 cycles after the loop closes the edge error is the closing transient
    // (the first realignment's phase step, the tuning path settling from the trim's level 7 or
    // its preset: two poles near 1.1-1.5 MHz in bench model's fits, and the regulator's recovery
    // of some 300 ns), not the loop's frequency error; the gear at K << 2 integrated it, drove the
    // code 0.05 to 0.1 level the wrong way, its reversals dropped the gear and the code came back
    // at 2K or K (docs/failures/58, 74). 16: 0.2 us at 80 MHz, 0.32 us at 50 MHz, the
    // regulator's recovery at the fastest reference and 1.4 to 2.9 time constants of the tuning
    // path's poles. Model what-ifs on bench model's records (docs/runs/model.md, run 16): from the
    // trim's level 7 with the preset 0.1 or 0.2 level off, the code's first move the wrong way
    // fell from at most 0.116 to 0.054 level (mean 0.041 to 0.012); lock_us 25.80 / 24.12 /
    // 23.86 / 17.01 / 15.62 us at ss 50 / tt 50 / ff 50 / ss 80 / tt 80 MHz against 25.84 /
    // 23.86 / 23.84 / 17.35 / 16.05 without; 12 and 14 gave 27.82 and 26.04 us at ss 50 MHz.
    localparam int ACQ_BLANK = 16;
    // Automatic recalibrations after a loss of lock with no lock in between: at this many, the
    // sequencer gives up with cal_fail (a band that the trim let through by its one count of
    // tolerance but whose loop runs into the clamp would otherwise recalibrate for ever).
    localparam int CAL_RETRIES = 2;
    // Fine path (rtl/fine.sv, docs/logic.md "Fine path"): the register FINE's fields, the shifts
    // of the slow path's two-section model (a = 2^-s a section, a pole near a fref / 2 pi) and the
    // gain g (the fine code is (x << 8 less the model) x g >> 16 about code 64). The slow path is
    // fixed in seconds (DAC level to VDDR: -3 dB at 0.79 / 1.07 / 1.46 MHz at ss / tt / ff, about
    // 150-290 ns of delay: docs/runs/model.md run 17) while the sections are fixed in reference
    // cycles, so the register is programmed for the reference: FINE_* (the reset, for a reference
    // of FINE_LOW_BELOW_MHZ and above) and FINE_LOW_* below it. Chosen from the model's
    // time-domain study (run 17: 42 seeded starts a point, the lock row's test at the bench's
    // window) and bench model's bandwidth on its own block measurements of the present circuits
    // (run 19): at 80 MHz 3 / 3 / 120 gives bw 0.36-0.56 MHz and locked 39-41 of 42 seeded starts
    // at tt and ff (23-38 at ss 80 MHz, the slowest path); 4 / 3 locked ss 80 MHz more often
    // (33-39) but put ff 80 MHz's bandwidth at 1.05 MHz, over the specification's 0.9 (the
    // model's sections slower than the fast corner's path: a shelf in the tuning transfer); at
    // 50 MHz 2 / 2 / 144 gave bw 0.47-0.71 MHz and locked 39-42 of 42, where 3 / 3 put ff 50 MHz
    // at 1.65 MHz. With the fine code one edge later (at the DAC level's edge, rtl/fine.sv) 2 / 2 /
    // 144 put ff 50 MHz at 0.932 MHz (bench model, docs/runs/model.md run 25), so the model's
    // second section is one step faster below 65 MHz: 2 / 1 / 144, bw 0.51-0.74 MHz at 50 MHz on
    // the same block records (the 80 MHz fields unchanged: 0.36-0.58 MHz). g sets fine codes a level, 4 g: fdac's step (11.4-21.2 uV a code, fdac.spice)
    // follows the slow path's mV a level over temperature (about 2 uV a code per mV a level).
    localparam int FINE_S1 = 3;
    localparam int FINE_S2 = 3;
    localparam int FINE_GAIN = 120;
    localparam int FINE_LOW_S1 = 2;
    localparam int FINE_LOW_S2 = 1;
    localparam int FINE_LOW_GAIN = 144;
    localparam int FINE_LOW_BELOW_MHZ = 65;

    // Widths
    localparam int CW = 12;          // DIV counter (counts up to 4095 in a window)
    localparam int KW = 7;           // trimmed step K
    localparam int AKW = KW + ACQ_SHIFT;  // accumulator step during acquisition

    // Accumulator: 18 bits, 16384 codes a DAC level (10 fraction bits and 4 dropped LSBs), held
    // inside the modulator's range of levels 2..12.
    localparam int LEVEL_CODES = 16384;
    localparam logic [17:0] ACC_LO = 18'(TRIM_LO_LEVEL * LEVEL_CODES);
    localparam logic [17:0] ACC_HI = 18'(TRIM_HI_LEVEL * LEVEL_CODES + 15);

    // Sequencer states (status register and the per-edge log, docs/logic.md). S_ACQ is entered
    // from the calibration (the preset loaded, the blanking) or from S_TRACK on a run of equal
    // decisions (re-acquisition: the present code, no load, no blanking).
    typedef enum logic [3:0] {
        S_BIAS  = 4'd0,
        S_SOFT  = 4'd1,
        S_BAND  = 4'd2,
        S_TRIM  = 4'd3,
        S_ACQ   = 4'd4,
        S_TRACK = 4'd5,
        S_FAIL  = 4'd6
    } state_t;
endpackage
