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
// register the operands, the two divisions in parallel and three cycles of the preset's shape, done
// at the last; the preset's last stage follows at the next edge).
// The shape is pipelined so that no cycle holds more than one look-up, carry-save tree or add (in
// one cycle the look-up, subtract, multiply, two adds and the clamp took about 21 ns at the slow
// corner): at the divisions' end (G_DIV) the segment j, the place f and the segment's rise
// S(j + 1) - S(j) (a table of constants by j); in G_MUL the product plus 512 in carry-save form (a
// tree of 3:2 adders over the rows of the product, no carry chain); in G_SHAPE the sum of its high
// 18 bits and, apart, the carry out of its low 10 bits, and done; at the next edge the sum of those
// two (the carry as the adder's carry in) with TRIM_LO_LEVEL x 16384 + 16 S(j) (a table by j) and
// its limits, compared as the high bits' sum against the limits less the base and the carry
// (constants by j and the carry) in parallel with the adder. The preset is the one-cycle form's to
// the bit and done pulses at the same edge as in it; the preset takes its value one edge after done
// (two after the one-cycle form's), the edge at which the sequencer answers done: it reads the
// preset at the load, the edge after that.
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

    typedef enum logic [2:0] {G_IDLE, G_LO, G_HI, G_CHECK, G_DIV, G_MUL, G_SHAPE, G_DONE} gstate_t;
    gstate_t       gs;
    logic [CW-1:0] d, dt;
    logic          pdone;
    logic [KW-1:0] kq;
    logic [17:0]   pq;
    logic [31:0]   pnum;
    logic [15:0]   kn;               // K's numerator before rounding
    logic          div_start;
    logic [3:0]    seg_d;            // the segment and the place as the division's end gives them
    logic [14:0]   frac_d;           // (0..16384)
    logic [14:0]   frac;             // its place in the segment, 0..16384
    logic [13:0]   rise;             // S(j + 1) - S(j) (1/1024 level), j the segment
    logic [17:0]   base;             // P_LO + 16 S(j)
    logic          plim;             // the preset's last stage at this edge
    logic          lim_lo, lim_hi;   // the preset at P_MIN, at P_MAX (from pq)
    // (base << 10) + rise x frac + 512 in carry-save form, ps + pc (28 bits: the sum is < 2^28)
    logic [27:0]   ps, pc, ps_d, pc_d;
    // its final add in three parts of at most 10 bits, registered: the carry out of bits 9..0,
    // the sum of bits 18..10 (10 bits with its carry), and of bits 27..19 without and with a
    // carry in
    logic          cy10;
    logic [9:0]    smid;
    logic [8:0]    shi0, shi1;
    logic [9:0]    mid;              // smid + cy10
    logic [17:0]   praw;             // base + (rise x frac + 512) >> 10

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
    // the segment's rise and its base (the preset at f = 0): constants by segment
    function automatic logic [13:0] rise_at(input logic [3:0] j);
        rise_at = shape_at(j + 4'd1) - shape_at(j);
    endfunction
    function automatic logic [17:0] base_at(input logic [3:0] j);
        base_at = P_LO + 18'({shape_at(j), 4'b0000});
    endfunction
    // the preset before its limits as a function of the division's quotient q (elaboration only):
    // it rises with q (within a segment with f, and at a segment's end to the next one's base),
    // so each limit is a bound on q, found by bisection
    function automatic int preset_of(input int q);
        int j;
        j = (q >= (SPAN - 1) * LEVEL_CODES) ? SPAN - 1 : q / LEVEL_CODES;
        preset_of = int'(base_at(4'(j)))
                    + (int'(rise_at(4'(j))) * (q - j * LEVEL_CODES) + 512) / 1024;
    endfunction
    function automatic int first_q_at_least(input int v);   // the least q with preset_of(q) >= v
        int lo, hi, mid;
        lo = 0;
        hi = SPAN * LEVEL_CODES + 1;
        while (lo < hi) begin
            mid = (lo + hi) / 2;
            if (preset_of(mid) >= v) hi = mid;
            else lo = mid + 1;
        end
        first_q_at_least = lo;
    endfunction
    // preset_of(q) < P_MIN exactly when q < Q_MIN; preset_of(q) > P_MAX exactly when q >= Q_MAX,
    // for q in 0..SPAN x 16384 (the quotient of a trim that does not fail: dt <= d)
    localparam int Q_MIN = first_q_at_least(int'(P_MIN));
    localparam int Q_MAX = first_q_at_least(int'(P_MAX) + 1);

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
    // (base << 10) + rise x frac + 512 as a tree of carry-save adders (3:2, no carry chain) over
    // the 15 rows frac[i] x (rise << i) and the row {base, 512}: six levels, 16 -> 11 -> 8 -> 6 ->
    // 4 -> 3 -> 2 rows
    function automatic logic [55:0] csa(input logic [27:0] a, input logic [27:0] b,
                                        input logic [27:0] c);
        csa = {a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1};
    endfunction
    always_comb begin
        logic [27:0] r [16];
        logic [27:0] t [11];
        logic [27:0] u [8];
        logic [27:0] v [6];
        logic [27:0] w [4];
        logic [27:0] x [3];
        for (int i = 0; i < 15; i++) r[i] = frac[i] ? (28'(rise) << i) : 28'd0;
        r[15] = {base, 10'd512};
        for (int i = 0; i < 5; i++)
            {t[2 * i], t[2 * i + 1]} = csa(r[3 * i], r[3 * i + 1], r[3 * i + 2]);
        t[10] = r[15];
        for (int i = 0; i < 3; i++)
            {u[2 * i], u[2 * i + 1]} = csa(t[3 * i], t[3 * i + 1], t[3 * i + 2]);
        u[6] = t[9];
        u[7] = t[10];
        for (int i = 0; i < 2; i++)
            {v[2 * i], v[2 * i + 1]} = csa(u[3 * i], u[3 * i + 1], u[3 * i + 2]);
        v[4] = u[6];
        v[5] = u[7];
        for (int i = 0; i < 2; i++)
            {w[2 * i], w[2 * i + 1]} = csa(v[3 * i], v[3 * i + 1], v[3 * i + 2]);
        {x[0], x[1]} = csa(w[0], w[1], w[2]);
        x[2] = w[3];
        {ps_d, pc_d} = csa(x[0], x[1], x[2]);
    end

    // the segment of the shape: the whole level of pq, the last one at its end
    assign seg_d   = (pq >= 18'((SPAN - 1) * LEVEL_CODES)) ? 4'(SPAN - 1) : 4'(pq >> 14);
    assign frac_d  = (pq >= 18'((SPAN - 1) * LEVEL_CODES))
                     ? 15'(pq - 18'((SPAN - 1) * LEVEL_CODES)) : 15'(pq[13:0]);
    // the final add's last part: bits 18..10 with the low carry, bits 27..19 by the carry out of
    // them (the two sums made beforehand)
    assign mid     = smid + 10'(cy10);
    assign praw    = {mid[9] ? shi1 : shi0, mid[8:0]};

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
            frac      <= '0;
            rise      <= '0;
            base      <= '0;
            lim_lo    <= 1'b0;
            lim_hi    <= 1'b0;
            plim      <= 1'b0;
            ps        <= '0;
            pc        <= '0;
            cy10      <= 1'b0;
            smid      <= '0;
            shi0      <= '0;
            shi1      <= '0;
            m_start   <= 1'b0;
            div_start <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            m_start   <= 1'b0;
            div_start <= 1'b0;
            done      <= 1'b0;
            plim      <= 1'b0;
            // the preset's last stage, the edge after done
            if (plim) preset <= lim_lo ? P_MIN : lim_hi ? P_MAX : praw;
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
                        frac <= frac_d;
                        rise <= rise_at(seg_d);
                        base <= base_at(seg_d);
                        lim_lo <= pq < 18'(Q_MIN);
                        lim_hi <= pq >= 18'(Q_MAX);
                        gs   <= G_MUL;
                    end
                    // (base << 10) + rise x f + 512 in carry-save form: at most
                    // (TRIM_HI_LEVEL x 16384) x 1024 + 512 < 2^28, so 28 bits hold it
                    G_MUL: begin
                        ps   <= ps_d;
                        pc   <= pc_d;
                        gs   <= G_SHAPE;
                    end
                    G_SHAPE: begin
                        cy10 <= 1'((11'(ps[9:0]) + 11'(pc[9:0])) >> 10);
                        smid <= 10'(ps[18:10]) + 10'(pc[18:10]);
                        shi0 <= ps[27:19] + pc[27:19];
                        shi1 <= ps[27:19] + pc[27:19] + 9'd1;
                        plim <= 1'b1;
                        done <= 1'b1;
                        gs   <= G_IDLE;
                    end
                    G_DONE: begin             // a failure: the preset stays
                        done <= 1'b1;
                        gs   <= G_IDLE;
                    end
                    default: gs <= G_IDLE;
                endcase
            end
        end
    end
endmodule
