// fine: the fast fine path of the loop filter (reference rate, clk = REFCK), beside the modulator's
// slow one; bit-exact to tandemrail.model.FinePath (docs/logic.md, "Fine path").
// The DAC level reaches VDDR through the post filter and the regulator's reference filter (two
// poles near 1 MHz); the fine current DAC (fdac, 7 bits, code MID = 64 its zero) reaches it through
// the regulator's feedback node within tens of ns. The fine code is the modulator's input less a
// fixed two-pole model of the slow path's response to it, scaled by g: the part of x that the slow
// path has not delivered yet. At each rising edge, from the registers as they stand before it:
//   xs   = x << FRAC                          x: the value that mdll_ctrl's modulator input
//                                             register (dsm_x) takes at this edge
//   m1  <= m1 + ((xs - m1) >>> s1)            two first-order sections, a = 2^-s each
//   m2  <= m2 + ((m1 - m2) >>> s2)
//   d    = xs - m2
//   fine <= clamp(MID + ((d * g) >>> (FRAC + GAIN_SHIFT)), 0, TOP)
// with FRAC = 8, GAIN_SHIFT = 8, MID = 64, TOP = 127; every shift arithmetic (floor). With `on` low
// (the loop off: not S_ACQ or S_TRACK, or the path disabled) m1 <= m2 <= xs and fine <= MID.
// Latency: the fine code changes at the same edge as the modulator's input, one edge before the
// DAC level that the same x gives.
// Widths (no value can overflow them):
//   x 14 bits unsigned, so xs = x << 8 lies in [0, XS_MAX], XS_MAX = 16383 x 256 < 2^22.
//   m1, m2: 22 bits unsigned. Each update moves a section from its value toward its input and never
//     past it: for D = in - m >= 0, 0 <= D >>> s <= D; for D < 0, D <= floor(D / 2^s) <= -1. So
//     m1 stays between its last value and xs, m2 between its last value and m1, and both stay in
//     [0, XS_MAX] from a reset value in it (m1 = m2 = x0 << 8).
//   differences xs - m1, m1 - m2, xs - m2: 23 bits signed (|.| <= XS_MAX < 2^22); a section's sum
//     m + (D >>> s) is formed in 23 bits signed and lies in [0, XS_MAX], so its low 22 bits are it.
//   g: 8 bits unsigned, taken as 9 bits signed; d x g: |d x g| <= XS_MAX x 255 = 1,069,482,240
//     < 2^30: 31 bits signed.
//   (d x g) >>> 16: bits [30:16] of the product, 15 bits signed (-16320..16319); MID plus it lies
//     in -16256..16383: 16 bits signed before the clamp to 0..127.
// Reset (asynchronous; the caller synchronises the release): m1 = m2 = X0 << 8, fine = MID.
`timescale 1ns/1ps
module fine #(
    parameter logic [13:0] X0 = 14'd7168      // the modulator input's reset value (level 7.0)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        on,      // loop on (S_ACQ or S_TRACK) and the path enabled
    input  logic [13:0] x,       // the modulator's input as it is registered at this edge
    input  logic [2:0]  s1,
    input  logic [2:0]  s2,
    input  logic [7:0]  g,
    output logic [6:0]  fine
);
    localparam int FRAC = 8;
    localparam int GAIN_SHIFT = 8;
    localparam int MID = 64;
    localparam int TOP = 127;
    localparam int SW = 14 + FRAC;                // 22: xs, m1, m2

    logic        [SW-1:0] xs, m1, m2, m1_n, m2_n;
    logic signed [SW:0]   d1, d2, d, u1, u2;      // 23 bits signed
    logic signed [8:0]    gs;
    logic signed [30:0]   p;
    logic signed [14:0]   q;
    logic signed [15:0]   f;

    assign xs = {x, {FRAC{1'b0}}};
    assign d1 = $signed({1'b0, xs}) - $signed({1'b0, m1});
    assign d2 = $signed({1'b0, m1}) - $signed({1'b0, m2});
    assign d  = $signed({1'b0, xs}) - $signed({1'b0, m2});
    assign u1 = $signed({1'b0, m1}) + (d1 >>> s1);
    assign u2 = $signed({1'b0, m2}) + (d2 >>> s2);
    assign m1_n = u1[SW-1:0];
    assign m2_n = u2[SW-1:0];
    assign gs = $signed({1'b0, g});
    assign p  = d * gs;                           // 31 bits: no overflow (header)
    assign q  = p[30:FRAC + GAIN_SHIFT];          // (d x g) >>> 16 (a part-select is unsigned:
    assign f  = 16'(MID) + 16'(q);                //  q holds it as signed, and extends its sign)

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m1   <= {X0, {FRAC{1'b0}}};
            m2   <= {X0, {FRAC{1'b0}}};
            fine <= 7'(MID);
        end else if (!on) begin
            m1   <= xs;
            m2   <= xs;
            fine <= 7'(MID);
        end else begin
            m1   <= m1_n;
            m2   <= m2_n;
            fine <= (f < 0) ? 7'd0 : (f > 16'(TOP)) ? 7'(TOP) : f[6:0];
        end
    end
endmodule
