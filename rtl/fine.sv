// fine: the fast fine path of the loop filter (reference rate, clk = REFCK), beside the modulator's
// slow one; bit-exact to tandemrail.model.FinePath (docs/logic.md, "Fine path").
// The DAC level reaches VDDR through the post filter and the regulator's reference filter (two
// poles near 1 MHz); the fine current DAC (fdac, 7 bits, code MID = 64 its zero) reaches it through
// the regulator's feedback node within tens of ns. The fine code is the modulator's input less a
// fixed two-pole model of the slow path's response to it, scaled by the gain: the part of x that
// the slow path has not delivered yet. At each rising edge n, from the registers before it:
//   xs   = x << FRAC                        x: the value that mdll_ctrl's modulator input register
//                                           (dsm_x) takes at edge n
//   m1  <= m1 + ((xs - m1) >>> s1)          two first-order sections, a = 2^-s each
//   m2  <= m2 + ((m1 - m2) >>> s2)
//   p   <= (xs - m2) * G                    G: the gain's digits as registered (below)
//   fine <= clamp(MID + (p >>> (FRAC + GAIN_SHIFT)), 0, TOP)    with p of the edge before
// FRAC = 8, GAIN_SHIFT = 8, MID = 64, TOP = 127; every shift arithmetic (floor). With `on` low
// (the loop off, or the path disabled) m1 <= m2 <= xs, and the fine code is MID one edge later.
// Latency: the fine code that x sets comes one edge after dsm_x takes x, at the edge where the DAC
// level that x gives changes (the same edge as dsm2's level): the product has a cycle of its own.
// The gain as signed digits. G is the value of g's three most significant non-zero digits in its
// non-adjacent form (digits -1, 0, 1; the top one +1): g = 120 = 128 - 8 and 144 = 128 + 16 (the
// package's two gains) are exact, and so is every g whose form has at most three digits (168 of
// the 256 values); the rest lose their fourth digit, at most 2.9 % of g (the worst: 171 -> 176:
// tandemrail.model.fine_gain_digits). Three digits make three shifted copies of d for one row of
// full adders; a fourth would add a row. The digits (three one-hot positions 0..8 and two signs)
// are formed from g in two registered steps (3 g's form, then the top three by priority), so a
// change of g acts two edges after it is written, and a reset clears them (G = 0 until then).
// The product without a subtract: d G = sum_j sign_j ((x << (8 + k_j)) - (m2 << k_j)), six shifted
// terms (each digit negates one: ~v + 1, the ones gathered in the low bits of the top digit's
// x term, which are 0; the m2 terms shifted out of z = m2 << s2 by a one-hot of k_j - s2),
// reduced by full adders to three words that are registered (p0, p1, p2);
// at the next edge one more row of full adders and one 31-bit add give p. |p| <= XS_MAX x 256 <
// 2^30: p fits 31 bits signed, so the words are kept modulo 2^31.
// The clamp needs no adder: MID + (p >>> 16) lies in 0..127 exactly when p[30:22] are all equal,
// and it is then {~p[22], p[21:16]}; otherwise 0 (p < 0) or TOP.
// The sections in shifted frames: the register y holds m1 << s1q and z holds m2 << s2q (s1q, s2q:
// the fields of the edge before; 29 bits each), so that the shifts lie ahead of the adds, on
// registers. Since xs is a multiple of 2^8 > 2^s1, with nz = (m1 mod 2^s1 != 0):
//   (m1 + ((xs - m1) >>> s1)) << s1 = y + (x << 8) + (~m1 & ~(2^s1 - 1)) + !nz 2^s1   mod 2^29
//   (m2 + ((m1 - m2) >>> s2)) << s2 = (z + m1 - m2) & ~(2^s2 - 1)                     mod 2^29
// three operands, one row of full adders and one add each, with x unshifted (its mux in
// mdll_ctrl is the late input). An edge with the loop on at which s1 (s2) differs from s1q (s2q)
// re-frames that section instead (y <= m1 << s1: m1 holds for that edge; z likewise).
// Widths: x 14 bits, xs <= XS_MAX = 16383 x 256 < 2^22; each section moves toward its input and
// never past it, so m1, m2 stay in [0, XS_MAX] (22 bits unsigned) from a reset value in it, and
// y, z, z + m1 - m2 < XS_MAX x 2^7 + XS_MAX < 2^29.
// Registers: y 29, z 29, the shifts' controls 43 (s1q, s2q, their one-hots, masks), the digits 18 + 77 (3 g's form;
// the positions, signs, count and the m2 terms' one-hots), on_d 1, p0..p2 93, fine 7.
// Timing: bench flow's run of 1e10235 (10 ns, 5 % derate), the placed design after global routing's
// repair (not yet routed): at ss -40 C 1.60 V alone with placement parasitics z (m2) +0.00 ns, y (m1)
// +0.37, the product's words +0.29, the fine code +0.39, the digits +2.05; with the flow's three
// corners and global-route parasitics z -0.234 ns (docs/logic.md, "The OpenROAD flow (bench flow)").
// Reset (asynchronous; the caller synchronises the release): m1 = m2 = X0 << 8 (s1q = s2q = 0),
// digits 0, words 0, on_d 0, fine = MID.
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
    localparam int YW = SW + 7;                   // 29: m1 << s1
    localparam int PW = 31;                       // the product, modulo 2^31

    // ------------------------------------------------------------------ the gain's digits
    // non-adjacent form: digit i (0..8) is t[i+1] - g[i+1] with t = 3 g (registered: dposa, dnega);
    // at the next edge the top three non-zero digits as one-hot positions oh0 > oh1 > oh2 (oh0's
    // digit is +1), the signs of the others, their count, and for the m2 terms the one-hot of
    // k - s2 + 7 (ohm: m2 << k = z << (k - s2), z = m2 << s2)
    function automatic logic [8:0] highest(input logic [8:0] v);   // one-hot of the top set bit
        logic above;
        above = 1'b0;
        for (int i = 8; i >= 0; i--) begin
            highest[i] = v[i] & ~above;
            above = above | v[i];
        end
    endfunction
    logic [9:0]  g3, gz;
    logic [8:0]  dposa, dnega, dnza, oh0_n, oh1_n, oh2_n;
    logic [8:0]  oh0, oh1, oh2;
    logic [15:0] ohm0, ohm1, ohm2;
    logic        ng1, ng2;
    logic [1:0]  ndig;                            // how many digits: the negations' ones
    assign gz    = {2'b00, g};
    assign g3    = gz + (gz << 1);                // 3 g (10 bits)
    assign dnza  = dposa | dnega;
    assign oh0_n = highest(dnza);
    assign oh1_n = highest(dnza & ~oh0_n);
    assign oh2_n = highest(dnza & ~oh0_n & ~oh1_n);

    // ------------------------------------------------------------------ the sections
    // Both sections are kept in frames shifted by their s (y = m1 << s1q, z = m2 << s2q: s1q and
    // s2q the fields of the edge before), and the shifts' controls (masks) are registered, so that
    // no field register's decode and no shift lies after a section's add.
    logic [YW-1:0] y, z, y_step, z_sum, z_step, yb, yc;
    logic [2:0]    s1q, s2q;
    logic [6:0]    mask1q, mask2q;
    logic [13:0]   masky1q;                       // mask1 << s1: m1's low s1 bits within y
    logic [SW-1:0] m1, m2;
    logic          nz1;
    // y >> s1q and z >> s2q as one-hot AND-OR shifts (registered one-hots of s1 and s2)
    function automatic logic [SW-1:0] shr(input logic [7:0] oh, input logic [YW-1:0] v);
        shr = '0;
        for (int k = 0; k < 8; k++) shr = shr | ({SW{oh[k]}} & SW'(v >> k));
    endfunction
    // the one-hots' bit 0 (s = 0, their reset) is kept inverted, so that every one of their flops
    // resets to 0 (a set flop's clock-to-output is some 0.5 ns longer at ss -40 C)
    logic [7:1]    oh1h, oh2h;
    logic          nz1s, nz2s;                    // s1 != 0, s2 != 0
    assign m1    = shr({oh1h, ~nz1s}, y);
    assign m2    = shr({oh2h, ~nz2s}, z);
    assign nz1   = |(y[13:0] & masky1q);          // m1 mod 2^s1 != 0
    // (m1 + ((xs - m1) >>> s1)) << s1 = y + (x << 8) + (~m1 & ~mask1) + !nz1 2^s1; every operand
    // is 0 below bit s1, so the last term goes in as ones there and a carry into bit 0, which
    // takes the free bit 0 of the full adders' carry word
    logic [YW-1:0] ys, yk, zs, zk, zc;
    assign yb    = YW'(x) << FRAC;
    assign yc    = ~YW'(m1) & ~YW'(mask1q) | (YW'(mask1q) & {YW{!nz1}});
    assign ys    = y ^ yb ^ yc;
    assign yk    = {((y & yb) | (y & yc) | (yb & yc)) , 1'b0} | YW'(!nz1);
    assign y_step = ys + yk;                      // mod 2^29
    // (m2 + ((m1 - m2) >>> s2)) << s2 = (z + m1 + ~m2 + 1) with its low s2 bits cleared
    assign zc    = ~YW'(m2);
    assign zs    = z ^ YW'(m1) ^ zc;
    assign zk    = {((z & YW'(m1)) | (z & zc) | (YW'(m1) & zc)), 1'b1};
    assign z_sum  = zs + zk;
    assign z_step = z_sum & ~YW'(mask2q);

    // ------------------------------------------------------------------ the product's terms
    function automatic logic [PW-1:0] pick(input logic [8:0] oh, input logic [PW-1:0] v);
        pick = '0;
        for (int k = 0; k < 9; k++) pick = pick | ({PW{oh[k]}} & (v << k));
    endfunction
    function automatic logic [PW-1:0] pickz(input logic [15:0] oh, input logic [YW-1:0] v);
        // v << (j - 7) for the one-hot j: exact, as z's low s2 bits are 0 and j - 7 >= -s2
        logic [YW+15:0] w;
        pickz = '0;
        for (int j = 0; j < 16; j++) begin
            w = (YW+16)'(v) << j;
            pickz = pickz | ({PW{oh[j]}} & PW'(w >> 7));
        end
    endfunction
    logic [PW-1:0] xv, tx0, tx1, tx2, tm0, tm1, tm2;
    logic [PW-1:0] as_, ac_, bs_, bc_, cs_, cc_;
    logic [PW-1:0] p0, p1, p2, es_, ec_, p;
    logic          on_d;
    assign xv  = PW'(x) << FRAC;
    // digit j: + (x << 8 + k) - (m2 << k), negated when its sign is -1; one term inverted a digit
    assign tx0 = pick(oh0, xv) | PW'(ndig);       // the top digit is +1; its low 8 bits are 0
    assign tx1 = pick(oh1, xv) ^ {PW{ng1}};
    assign tx2 = pick(oh2, xv) ^ {PW{ng2}};
    assign tm0 = pickz(ohm0, z) ^ {PW{|oh0}};
    assign tm1 = pickz(ohm1, z) ^ {PW{|oh1 & ~ng1}};
    assign tm2 = pickz(ohm2, z) ^ {PW{|oh2 & ~ng2}};
    // full adders: the m2 terms (early), the x terms (late), then one row joining them
    assign as_ = tm0 ^ tm1 ^ tm2;
    assign ac_ = ((tm0 & tm1) | (tm0 & tm2) | (tm1 & tm2)) << 1;
    assign bs_ = tx0 ^ tx1 ^ tx2;
    assign bc_ = ((tx0 & tx1) | (tx0 & tx2) | (tx1 & tx2)) << 1;
    assign cs_ = bs_ ^ bc_ ^ as_;
    assign cc_ = ((bs_ & bc_) | (bs_ & as_) | (bc_ & as_)) << 1;
    // the next edge: one row and the add
    assign es_ = p0 ^ p1 ^ p2;
    assign ec_ = ((p0 & p1) | (p0 & p2) | (p1 & p2)) << 1;
    assign p   = es_ + ec_;                       // (xs - m2) G of the edge before, 31 bits signed

    logic [6:0] code;
    logic       in_range;
    logic [8:0] top;
    assign top      = p[30:22];
    assign in_range = (&top) | ~(|top);           // MID + (p >>> 16) in 0..127
    assign code     = in_range ? {~p[22], p[21:16]} : top[8] ? 7'd0 : 7'(TOP);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y    <= YW'({X0, {FRAC{1'b0}}});
            s1q  <= 3'd0;
            s2q  <= 3'd0;
            oh1h <= '0;
            oh2h <= '0;
            nz1s <= 1'b0;
            nz2s <= 1'b0;
            mask1q  <= 7'd0;
            mask2q  <= 7'd0;
            masky1q <= 14'd0;
            z    <= YW'({X0, {FRAC{1'b0}}});
            dposa <= '0;
            dnega <= '0;
            oh0  <= '0;
            oh1  <= '0;
            oh2  <= '0;
            ohm0 <= '0;
            ohm1 <= '0;
            ohm2 <= '0;
            ng1  <= 1'b0;
            ng2  <= 1'b0;
            ndig <= 2'd0;
            on_d <= 1'b0;
            p0   <= '0;
            p1   <= '0;
            p2   <= '0;
            fine <= 7'(MID);
        end else begin
            for (int i = 0; i < 9; i++) begin
                dposa[i] <= g3[i + 1] & ~gz[i + 1];
                dnega[i] <= ~g3[i + 1] & gz[i + 1];
            end
            oh0  <= oh0_n;
            oh1  <= oh1_n;
            oh2  <= oh2_n;
            ohm0 <= ({7'd0, oh0_n} << 7) >> s2;
            ohm1 <= ({7'd0, oh1_n} << 7) >> s2;
            ohm2 <= ({7'd0, oh2_n} << 7) >> s2;
            ng1  <= |(oh1_n & dnega);
            ng2  <= |(oh2_n & dnega);
            ndig <= 2'(|oh0_n) + 2'(|oh1_n) + 2'(|oh2_n);
            on_d <= on;
            p0   <= cs_;
            p1   <= cc_;
            p2   <= ac_;
            fine <= on_d ? code : 7'(MID);
            s1q  <= s1;
            s2q  <= s2;
            oh1h <= 7'((8'd1 << s1) >> 1);
            oh2h <= 7'((8'd1 << s2) >> 1);
            nz1s <= (s1 != 3'd0);
            nz2s <= (s2 != 3'd0);
            mask1q  <= 7'((8'd1 << s1) - 8'd1);
            mask2q  <= 7'((8'd1 << s2) - 8'd1);
            masky1q <= 14'(7'((8'd1 << s1) - 8'd1)) << s1;
            if (!on) begin
                y  <= YW'({x, {FRAC{1'b0}}}) << s1;
                z  <= YW'({x, {FRAC{1'b0}}}) << s2;
            end else begin
                y  <= (s1 == s1q) ? y_step : YW'(m1) << s1;
                z  <= (s2 == s2q) ? z_step : YW'(m2) << s2;
            end
        end
    end
endmodule
