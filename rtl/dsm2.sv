// dsm2: second-order error-feedback delta-sigma modulator for the 15-level current DAC.
// "Clock Multiplication Techniques Using Digital MDLLs", Section IV-C, Fig. 10.
// Input x: a DAC level in units of 1/1024 (4 integer bits, 10 fraction bits), clamped into
// [XMIN, XMAX] = [2 * 1024, 12 * 1024]. Each cycle:
//   y = xc + 2 e[n-1] - e[n-2]
//   q = round(y / 1024)          (nearest level, halves round up) = floor((y + 512) / 1024)
//   e = y - 1024 q               (in [-512, 511])
// so that 1024 q = xc - (1 - z^-1)^2 e: the quantisation error is shaped by (1 - z^-1)^2.
// Implementation: the error history is kept as u = e + 512 (the low 10 bits of y + 512, 0..1023),
// so that y + 512 = xc + 2 u[n-1] - u[n-2]: three operands (x, 2 u[n-1] with the +1 of -u[n-2] in
// its free bit 0, ~u[n-2]) through one row of full adders and one add, and q = (y + 512)[.. : 10];
// no adder follows the add. The clamp is a carry-select: x, XMIN and XMAX each with the history,
// side by side, the compares of x with XMIN and XMAX picking one, so no compare lies ahead of the
// add. With the clamp, y stays in [513, 13822] and q in 1..13; q is limited to 0..14 as a guard
// that a clamped input never reaches (the error's form assumes it inactive). q and the error
// history are registered on the rising edge of clk; the output is the registered level. Reset
// (asynchronous): e[n-1] = e[n-2] = 0 (u = 512) and the level to L0.
// Timing: bench flow's run of 1e10235 (10 ns, 5 % derate), the placed design after global routing's
// repair: the level +0.90 ns at ss -40 C 1.60 V with placement parasitics (-0.38 ns routed in the
// run of 6a37c64; docs/logic.md, "The OpenROAD flow (bench flow)").
`timescale 1ns/1ps
module dsm2 #(
    parameter int XW   = 14,
    parameter int XMIN = 2 * 1024,
    parameter int XMAX = 12 * 1024,
    parameter logic [3:0] L0 = 4'd0   // level held through reset
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [XW-1:0] x,
    output logic [3:0]    level
);
    logic        [9:0]  u1, u2;      // e[n-1] + 512, e[n-2] + 512
    logic        [16:0] h1, h2;      // 2 u[n-1] + 1 and ~u[n-2] (17 bits): their sum is 2 u1 - u2
    logic signed [16:0] ex, elo, ehi, yr;        // y + 512 for x, XMIN and XMAX (17 bits signed)
    logic               below, above;
    logic        [3:0]  q;

    assign h1    = {6'd0, u1, 1'b1};
    assign h2    = ~{7'd0, u2};
    assign ex    = 17'(x) + h1 + h2;
    assign elo   = 17'(XMIN) + h1 + h2;
    assign ehi   = 17'(XMAX) + h1 + h2;
    assign below = x < XW'(XMIN);
    assign above = x > XW'(XMAX);
    assign yr    = below ? elo : above ? ehi : ex;
    assign q     = yr[16] ? 4'd0 : (yr[15:10] > 6'd14) ? 4'd14 : yr[13:10];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            u1    <= 10'd512;
            u2    <= 10'd512;
            level <= L0;
        end else begin
            u1    <= yr[9:0];
            u2    <= u1;
            level <= q;
        end
    end
endmodule
