// bandsearch: frequency-counting band search ("Clock Multiplication Techniques Using Digital
// MDLLs", Section IV-F, counting frequency detector; here it picks a band instead of steering a
// frequency loop).
// With the ring free-running (MODE = 0) at DAC level MID_LEVEL, fcount counts DIV (the ring / 8)
// over BAND_WINDOW_CYCLES reference cycles; at the target (ring = 8 x fref) the count is
// T = BAND_WINDOW_CYCLES (8 x T ring cycles). Bands are monotonic: band 0 is the fastest (largest
// count), band 15 the slowest.
// Search: successive approximation over the 4 band bits finds b, the slowest band whose count is
// still >= T ("fast enough"); the trial of the last kept bit is b itself and the last rejected
// trial is b + 1, so both neighbours of the target are counted on the way, except when no trial is
// kept (b = 0 was never tried): band 0 is then counted in a fifth window. The result is the nearer
// of b and b + 1: b when count(b) - T <= T - count(b + 1).
// cal_fail: the slowest band 15 still counts more than T + BAND_MARGIN_COUNTS (the ring is too fast
// for this reference) or the fastest band 0 less than T - BAND_MARGIN_COUNTS (too slow). Inside
// that margin the gain trim decides, from the counts at the ends of the DAC range.
// Length: 4 windows (5 when b = 0) of BAND_SETTLE_CYCLES + BAND_WINDOW_CYCLES cycles.
// With ovr_en, start returns ovr_band at once without counting (band override register).
// Interface: start (pulse) -> the trial band on `band` and a measurement request on m_start;
// m_done/m_count from fcount; done pulses with result and fail.
`timescale 1ns/1ps
module bandsearch
    import mdll_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          ovr_en,
    input  logic [3:0]    ovr_band,
    output logic          m_start,
    input  logic          m_done,
    input  logic [CW-1:0] m_count,
    output logic [3:0]    band,      // band to apply while searching
    output logic [3:0]    result,    // chosen band (held)
    output logic          done,
    output logic          fail
);
    localparam logic [CW-1:0] T      = CW'(BAND_WINDOW_CYCLES);
    localparam logic [CW-1:0] MARGIN = CW'(BAND_MARGIN_COUNTS);

    typedef enum logic [2:0] {B_IDLE, B_SAR, B_BAND0, B_PICK, B_DONE} bstate_t;
    bstate_t       bs;
    logic [3:0]    acc_b;            // bits kept so far
    logic [1:0]    bit_i;            // bit under trial
    logic          have_keep, have_rej;
    logic [CW-1:0] c_keep, c_rej;    // counts of acc_b and acc_b + 1
    logic [3:0]    trial;
    logic          fast;             // the measured band is fast enough
    logic [CW-1:0] over, under;      // count(b) - T and T - count(b + 1)

    assign trial = acc_b | (4'd1 << bit_i);
    assign fast  = (m_count >= T);
    assign over  = c_keep - T;
    assign under = T - c_rej;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bs        <= B_IDLE;
            acc_b     <= '0;
            bit_i     <= 2'd3;
            have_keep <= 1'b0;
            have_rej  <= 1'b0;
            c_keep    <= '0;
            c_rej     <= '0;
            band      <= 4'd0;
            result    <= 4'd0;
            m_start   <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            m_start <= 1'b0;
            done    <= 1'b0;
            if (start) begin
                fail <= 1'b0;
                if (ovr_en) begin
                    result <= ovr_band;
                    band   <= ovr_band;
                    bs     <= B_DONE;
                end else begin
                    acc_b     <= '0;
                    bit_i     <= 2'd3;
                    have_keep <= 1'b0;
                    have_rej  <= 1'b0;
                    band      <= 4'b1000;
                    m_start   <= 1'b1;
                    bs        <= B_SAR;
                end
            end else begin
                case (bs)
                    B_SAR: if (m_done) begin
                        if (fast) begin
                            acc_b     <= trial;
                            have_keep <= 1'b1;
                            c_keep    <= m_count;
                        end else begin
                            have_rej <= 1'b1;
                            c_rej    <= m_count;
                        end
                        if (bit_i != 2'd0) begin
                            bit_i   <= bit_i - 2'd1;
                            band    <= (fast ? trial : acc_b) | (4'd1 << (bit_i - 2'd1));
                            m_start <= 1'b1;
                        end else if (!fast && !have_keep) begin
                            band    <= 4'd0;     // no trial kept: band 0 not counted yet
                            m_start <= 1'b1;
                            bs      <= B_BAND0;
                        end else begin
                            bs <= B_PICK;
                        end
                    end
                    B_BAND0: if (m_done) begin
                        have_keep <= 1'b1;
                        c_keep    <= m_count;
                        bs        <= B_PICK;
                    end
                    B_PICK: begin
                        // acc_b = b; c_keep = count(b); c_rej = count(b + 1) when have_rej
                        if (!have_rej) begin
                            result <= acc_b;                 // b = 15: even the slowest is fast
                            fail   <= (c_keep > T + MARGIN);
                        end else if (c_keep < T) begin
                            result <= 4'd0;                  // band 0 is too slow
                            fail   <= (c_keep + MARGIN < T);
                        end else begin
                            result <= (over <= under) ? acc_b : acc_b + 4'd1;
                        end
                        bs <= B_DONE;
                    end
                    B_DONE: begin
                        band <= result;
                        done <= 1'b1;
                        bs   <= B_IDLE;
                    end
                    default: bs <= B_IDLE;
                endcase
            end
        end
    end
endmodule
