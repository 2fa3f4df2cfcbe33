// dsm2: second-order error-feedback delta-sigma modulator for the 15-level current DAC.
// "Clock Multiplication Techniques Using Digital MDLLs", Section IV-C, Fig. 10.
// Input x: a DAC level in units of 1/1024 (4 integer bits, 10 fraction bits), clamped into
// [XMIN, XMAX] = [2 * 1024, 12 * 1024]. Each cycle:
//   y = xc + 2 e[n-1] - e[n-2]
//   q = round(y / 1024)          (nearest level, halves round up) = floor((y + 512) / 1024)
//   e = y - 1024 q               (in [-512, 511])
// so that 1024 q = xc - (1 - z^-1)^2 e: the quantisation error is shaped by (1 - z^-1)^2.
// Implementation: e is the low 10 bits of y read as a signed number, and q = y[.. : 10] + y[9];
// no subtractor follows the quantiser. With the clamp, y stays in [513, 13822] and q in 1..13;
// q is limited to 0..14 as a guard that a clamped input never reaches (e = y[9:0] assumes it
// inactive). q and the error history are registered on the rising edge of clk; the output is the
// registered level. Reset (asynchronous): e[n-1] = e[n-2] = 0 and the level to L0.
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
    logic signed [9:0]  e1, e2;      // e[n-1], e[n-2]
    logic signed [15:0] xc, y;
    logic        [5:0]  qy;          // round(y / 1024) for 0 <= y < 2^15
    logic        [3:0]  q;

    assign xc = (x < XW'(XMIN)) ? 16'(XMIN) : (x > XW'(XMAX)) ? 16'(XMAX) : 16'(x);
    assign y  = xc + 16'(2 * e1) - 16'(e2);
    assign qy = 6'(y[14:10]) + 6'(y[9]);
    assign q  = (y < 0) ? 4'd0 : (qy > 6'd14) ? 4'd14 : qy[3:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            e1    <= '0;
            e2    <= '0;
            level <= L0;
        end else begin
            e1    <= y[9:0];
            e2    <= e1;
            level <= q;
        end
    end
endmodule
