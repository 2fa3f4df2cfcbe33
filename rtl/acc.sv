// acc: 18-bit integral accumulator of the digital loop filter (reference rate, clk = REFCK).
// "Clock Multiplication Techniques Using Digital MDLLs", Section IV-B: the accumulator is stepped
// by the sign of the phase error and only its 14 MSBs feed the delta-sigma modulator.
//   early = 1 (the ring's edge came first: ring fast)  -> code -= k
//   early = 0 (ring slow)                              -> code += k
// The code saturates at [LO, HI] instead of wrapping. LO/HI default to the full 18-bit range; the
// filter top (dfilt) sets them to the modulator's clamp range so that the code cannot wind up
// beyond what the modulator passes.
// load = 1 sets the code to din at the clock edge in place of the step (the sequencer's preset from
// the gain trim; din is taken as given, the caller keeps it inside [LO, HI]). Both ports default to
// 0 for instances that do not load.
// Reset: asynchronous, to the constant PRESET (the caller synchronises the release).
`timescale 1ns/1ps
module acc #(
    parameter int          W      = 18,
    parameter int          KW     = 6,
    parameter int          OW     = 14,
    parameter logic [W-1:0] PRESET = 18'd0,
    parameter logic [W-1:0] LO     = '0,
    parameter logic [W-1:0] HI     = '1
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          early,
    input  logic [KW-1:0] k,
    output logic [W-1:0]  code,   // the full accumulator
    output logic [OW-1:0] msb,    // its top OW bits, the modulator input
    input  logic          load = 1'b0,
    input  logic [W-1:0]  din  = '0
);
    // One guard bit above W so that the step cannot overflow before the limit check.
    logic [W:0] up, dn;
    logic [W-1:0] code_next;

    assign up = {1'b0, code} + {{(W + 1 - KW){1'b0}}, k};
    assign dn = {1'b0, code} - {{(W + 1 - KW){1'b0}}, k};

    // dn[W] set means the subtraction went below zero; up[W] that the addition passed 2^W - 1
    logic dn_low, up_high;
    assign dn_low  = dn[W] || (dn[W-1:0] < LO);
    assign up_high = up[W] || (up[W-1:0] > HI);
    assign code_next = early ? (dn_low ? LO : dn[W-1:0]) : (up_high ? HI : up[W-1:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= PRESET;
        else if (load) code <= din;
        else        code <= code_next;
    end

    assign msb = code[W-1 -: OW];
endmodule
