// dsm2: second-order error-feedback delta-sigma modulator for the 15-level current DAC.
// "Clock Multiplication Techniques Using Digital MDLLs", Section IV-C, Fig. 10.
// Input x: a DAC level in units of 1/1024 (4 integer bits, 10 fraction bits), clamped into
// [XMIN, XMAX] = [2 * 1024, 12 * 1024]. Each cycle:
//   y = xc + 2 e[n-1] - e[n-2]
//   q = round(y / 1024)          (nearest level, halves round up) = floor((y + 512) / 1024)
//   e = y - 1024 q               (in [-512, 511])
// so that 1024 q = xc - (1 - z^-1)^2 e: the quantisation error is shaped by (1 - z^-1)^2.
// Implementation: with E = 2 e[n-1] - e[n-2] + 512, y' = xc + E = y + 512, so q = y'[.. : 10] and
// e = y'[9:0] - 512, whose 10 bits are y'[9:0] with bit 9 inverted: no adder follows the add. E is
// a register of its own (E <= 2 e - e[n-1] + 512 with this edge's e), so the level's path holds
// one two-operand add; the clamp is a carry-select: x + E, XMIN + E and XMAX + E side by side,
// the compares of x with XMIN and XMAX picking one, so no compare lies ahead of the add. With the
// clamp, y stays in [513, 13822] and q in 1..13; q is limited to 0..14 as a guard that a clamped
// input never reaches (the error's form assumes it inactive). q and the error history are
// registered on the rising edge of clk; the output is the registered level. Reset
// (asynchronous): e[n-1] = e[n-2] = 0 (E = 512) and the level to L0.
// Timing (flow, ss -40 C 1.60 V, 10 ns, 5 % derate): docs/logic.md, "The OpenROAD flow (bench flow)".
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
    logic signed [9:0]  e1, en;      // e[n-1]; this edge's e
    logic signed [11:0] ee;          // E = 2 e[n-1] - e[n-2] + 512, in -1023..2046
    logic signed [16:0] ex, elo, ehi, yr;        // y + 512 for x, XMIN and XMAX (17 bits signed)
    logic               below, above;
    logic        [3:0]  q;

    assign ex    = 17'(x) + 17'(ee);
    assign elo   = 17'(XMIN) + 17'(ee);
    assign ehi   = 17'(XMAX) + 17'(ee);
    assign below = x < XW'(XMIN);
    assign above = x > XW'(XMAX);
    assign yr    = below ? elo : above ? ehi : ex;
    assign q     = yr[16] ? 4'd0 : (yr[15:10] > 6'd14) ? 4'd14 : yr[13:10];
    assign en    = {~yr[9], yr[8:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            e1    <= '0;
            ee    <= 12'sd512;
            level <= L0;
        end else begin
            e1    <= en;
            ee    <= 12'(2 * en) - 12'(e1) + 12'sd512;
            level <= q;
        end
    end
endmodule
