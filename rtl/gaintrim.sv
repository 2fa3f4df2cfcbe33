// gaintrim: DCO gain trim in the chosen band.
// With the ring free-running (MODE = 0) in the band that the band search chose, fcount counts DIV
// over TRIM_WINDOW_CYCLES at DAC level TRIM_LO_LEVEL (c_lo) and then at TRIM_HI_LEVEL (c_hi).
// The difference d = c_hi - c_lo is the band's gain in counts over the span of levels; near the
// target every count is about T = TRIM_WINDOW_CYCLES, so d / (T x span) is the ring's relative gain
// a level, Kv. The tracking bandwidth of the bang-bang integral loop is proportional to K x Kv
// ("Clock Multiplication Techniques Using Digital MDLLs", Section III and IV-B: a step of K codes
// moves the ring's period, and with realignment the detector sees that as a time error every
// cycle) divided by the detector's input jitter sigma_e, the tuning path's noise accumulated over
// one reference cycle, which grows faster than the reference period as the reference slows
// (docs/failures/56). The trim therefore scales K with the band in use as well as with 1 / d:
//     K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d), limited to 1..K_MAX
// The band gives the reference rate against the ring: the bank adds the same capacitance with
// each band code, so the ring's period in band b goes as (1 / a + b) (a, the bank's capacitance
// a code against the ring's own, about 0.11), and the band that brackets 8 x fref grows as the
// reference slows. KTRIM_BAND_OFS below 1 / a makes K grow faster than the reference period, as
// sigma_e does; the two constants come from bench model's runs (rtl/mdll_pkg.sv, docs/logic.md
// "Gain trim"). `band` must be the band in use (mdll_ctrl: `.band`, the override's where it is on).
// The same counts give the level at which the ring runs at 8 x fref: first by linear
// interpolation,
//     lin = round(clamp(T - c_lo, 0, d) x span x 16384 / d)       (0 .. span x 16384)
// then through the tuning path's shape (PRESET_SHAPE_j, rtl/mdll_pkg.sv: the level, in 1/1024 of
// a level above TRIM_LO_LEVEL, where the ring has made the fraction j / span of its change from
// TRIM_LO_LEVEL to TRIM_HI_LEVEL), piecewise linear between the whole levels of lin:
//     j = min(lin >> 14, span - 1), f = lin - 16384 j,
//     preset = TRIM_LO_LEVEL x 16384 + 16 S(j) + ((S(j + 1) - S(j)) x f + 512) >> 10
// (18-bit accumulator codes, 16384 a level; S(0) = 0, S(span) = 1024 span), kept
// PRESET_MARGIN_CODES inside the levels TRIM_LO_LEVEL..TRIM_HI_LEVEL (the loop must not start on
// the clamp), with which the loop starts its acquisition. The straight line alone put the preset
// up to 0.9 level off on bench model's concave tuning rows, which the acquisition then slews at
// K << ACQ_SHIFT, some 240 cycles a level (docs/logic.md, "Gain trim").
// fail (cal_fail): d <= 0 (the ring does not tune), or the band does not bracket the target:
// T < c_lo - TRIM_TOL_COUNTS (too fast even at the lowest level) or T > c_hi + TRIM_TOL_COUNTS.
// Length: 2 x (BAND_SETTLE_CYCLES + TRIM_WINDOW_CYCLES) + 3 + 18 cycles (two windows, one cycle to
// register the operands, the two divisions in parallel, one cycle for the shape's segment and one
// to limit the results).
`timescale 1ns/1ps
module gaintrim
    import mdll_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [3:0]    band,      // band in use, read in G_CHECK
    output logic          m_start,
    input  logic          m_done,
    input  logic [CW-1:0] m_count,
    output logic [3:0]    level,     // static DAC level to apply while trimming
    output logic [KW-1:0] k,         // trimmed step
    output logic [17:0]   preset,    // accumulator code to start the loop from
    output logic [CW-1:0] c_lo,
    output logic [CW-1:0] c_hi,
    output logic          done,
    output logic          fail
);
    localparam int SPAN = TRIM_HI_LEVEL - TRIM_LO_LEVEL;
    localparam logic [CW-1:0] T   = CW'(TRIM_WINDOW_CYCLES);
    localparam logic [CW-1:0] TOL = CW'(TRIM_TOL_COUNTS);
    localparam logic [17:0] P_MIN = 18'(TRIM_LO_LEVEL * LEVEL_CODES + PRESET_MARGIN_CODES);
    localparam logic [17:0] P_MAX = 18'(TRIM_HI_LEVEL * LEVEL_CODES - PRESET_MARGIN_CODES);
    localparam logic [17:0] P_LO  = 18'(TRIM_LO_LEVEL * LEVEL_CODES);

    localparam int SHAPE_END = SPAN * 1024;

    typedef enum logic [2:0] {G_IDLE, G_LO, G_HI, G_CHECK, G_DIV, G_SHAPE, G_DONE} gstate_t;
    gstate_t       gs;
    logic [CW-1:0] d, dt;
    logic          pdone;
    logic [KW-1:0] kq;
    logic [17:0]   pq, praw;
    logic [31:0]   pnum;
    logic [15:0]   kn;               // K's numerator before rounding
    logic          div_start;
    logic [3:0]    seg;              // its segment of the shape, 0..SPAN-1
    logic [14:0]   frac;             // its place in the segment, 0..16384
    logic [13:0]   s0, s1;           // the shape at the segment's ends (1/1024 level)
    logic [25:0]   sprod;
    logic [17:0]   pshape;

    // the tuning path's shape at whole levels of the linear estimate (rtl/mdll_pkg.sv)
    function automatic logic [13:0] shape_at(input logic [3:0] j);
        case (j)
            4'd0:    shape_at = 14'd0;
            4'd1:    shape_at = 14'(PRESET_SHAPE_1);
            4'd2:    shape_at = 14'(PRESET_SHAPE_2);
            4'd3:    shape_at = 14'(PRESET_SHAPE_3);
            4'd4:    shape_at = 14'(PRESET_SHAPE_4);
            4'd5:    shape_at = 14'(PRESET_SHAPE_5);
            4'd6:    shape_at = 14'(PRESET_SHAPE_6);
            4'd7:    shape_at = 14'(PRESET_SHAPE_7);
            4'd8:    shape_at = 14'(PRESET_SHAPE_8);
            4'd9:    shape_at = 14'(PRESET_SHAPE_9);
            default: shape_at = 14'(SHAPE_END);
        endcase
    endfunction

    if (SPAN != 10 || !(0 < PRESET_SHAPE_1 && PRESET_SHAPE_1 < PRESET_SHAPE_2
                        && PRESET_SHAPE_2 < PRESET_SHAPE_3 && PRESET_SHAPE_3 < PRESET_SHAPE_4
                        && PRESET_SHAPE_4 < PRESET_SHAPE_5 && PRESET_SHAPE_5 < PRESET_SHAPE_6
                        && PRESET_SHAPE_6 < PRESET_SHAPE_7 && PRESET_SHAPE_7 < PRESET_SHAPE_8
                        && PRESET_SHAPE_8 < PRESET_SHAPE_9 && PRESET_SHAPE_9 < SHAPE_END)) begin : g_shape
        $error("gaintrim: the preset's shape needs a span of 10 levels and rising PRESET_SHAPE_j");
    end

    if (KTRIM_RATE_NUM * (KTRIM_BAND_OFS + 15) >= 65536) begin : g_kn
        $error("gaintrim: K's numerator does not fit 16 bits");
    end

    udiv #(.NW(32), .DW(CW), .QW(KW)) u_kdiv (
        .clk, .rst_n, .start(div_start),
        .num(32'(kn) + 32'(d >> 1)), .den(d), .done(), .q(kq));

    udiv #(.NW(32), .DW(CW), .QW(18)) u_pdiv (
        .clk, .rst_n, .start(div_start),
        .num(pnum), .den(d), .done(pdone), .q(pq));

    // dt x SPAN x 16384 + d / 2: LEVEL_CODES is 2^14 and d / 2 < 2^(CW-1) <= 2^14, so the
    // rounding half fills the low 14 bits with no carry (one small multiply, no long adder)
    assign pnum = {18'(32'(dt) * 32'(SPAN)), 14'(d >> 1)};
    if (LEVEL_CODES != 16384 || CW > 15) begin : g_check
        $error("gaintrim: the preset's numerator needs LEVEL_CODES = 2^14 and CW <= 15");
    end
    assign s0     = shape_at(seg);
    assign s1     = shape_at(seg + 4'd1);
    // (S(j + 1) - S(j)) x f: an 11-bit rise (at most SHAPE_END) by a 15-bit place
    assign sprod  = 26'(s1 - s0) * 26'(frac) + 26'd512;
    assign pshape = 18'({s0, 4'b0000}) + 18'(sprod >> 10);
    assign praw   = P_LO + pshape;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gs        <= G_IDLE;
            level     <= 4'(MID_LEVEL);
            k         <= KW'(1);
            preset    <= 18'(MID_LEVEL * LEVEL_CODES);
            c_lo      <= '0;
            c_hi      <= '0;
            d         <= '0;
            dt        <= '0;
            kn        <= '0;
            seg       <= '0;
            frac      <= '0;
            m_start   <= 1'b0;
            div_start <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            m_start   <= 1'b0;
            div_start <= 1'b0;
            done      <= 1'b0;
            if (start) begin
                fail    <= 1'b0;
                level   <= 4'(TRIM_LO_LEVEL);
                m_start <= 1'b1;
                gs      <= G_LO;
            end else begin
                case (gs)
                    G_LO: if (m_done) begin
                        c_lo    <= m_count;
                        level   <= 4'(TRIM_HI_LEVEL);
                        m_start <= 1'b1;
                        gs      <= G_HI;
                    end
                    G_HI: if (m_done) begin
                        c_hi  <= m_count;
                        level <= 4'(MID_LEVEL);
                        gs    <= G_CHECK;
                    end
                    G_CHECK: begin
                        d  <= c_hi - c_lo;
                        // a constant times a 5-bit sum: one small multiply
                        kn <= 16'(KTRIM_RATE_NUM * (KTRIM_BAND_OFS + 32'(band)));
                        dt <= (T <= c_lo) ? '0 : (T >= c_hi) ? c_hi - c_lo : T - c_lo;
                        if (c_hi <= c_lo || T + TOL < c_lo || T > c_hi + TOL) begin
                            fail <= 1'b1;
                            gs   <= G_DONE;
                        end else begin
                            div_start <= 1'b1;
                            gs        <= G_DIV;
                        end
                    end
                    // the K division (KW bits) ends before the preset's (18 bits) and holds kq
                    G_DIV: if (pdone) begin
                        k    <= (kq == '0) ? KW'(1) : (kq > KW'(K_MAX)) ? KW'(K_MAX) : kq;
                        // the segment of the shape: the whole level of pq, the last one at its end
                        seg  <= (pq >= 18'((SPAN - 1) * LEVEL_CODES)) ? 4'(SPAN - 1) : 4'(pq >> 14);
                        frac <= (pq >= 18'((SPAN - 1) * LEVEL_CODES))
                                ? 15'(pq - 18'((SPAN - 1) * LEVEL_CODES)) : 15'(pq[13:0]);
                        gs   <= G_SHAPE;
                    end
                    G_SHAPE: begin
                        preset <= (praw < P_MIN) ? P_MIN : (praw > P_MAX) ? P_MAX : praw;
                        gs     <= G_DONE;
                    end
                    G_DONE: begin
                        done <= 1'b1;
                        gs   <= G_IDLE;
                    end
                    default: gs <= G_IDLE;
                endcase
            end
        end
    end
endmodule
