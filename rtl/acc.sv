// acc: 18-bit integral accumulator of the digital loop filter (reference rate, clk = REFCK).
// "Clock Multiplication Techniques Using Digital MDLLs", Section IV-B: the accumulator is stepped
// by the sign of the phase error and only its 14 MSBs feed the delta-sigma modulator.
//   early = 1 (the ring's edge came first: ring fast)  -> code -= k
//   early = 0 (ring slow)                              -> code += k
// The code saturates at [LO, HI] instead of wrapping. LO/HI default to the full 18-bit range;
// mdll_ctrl sets them to the modulator's clamp range so that the code cannot wind up beyond what
// the modulator passes.
// load = 1 sets the code to din at the clock edge in place of the step (the sequencer's preset from
// the gain trim; din is taken as given, the caller keeps it inside [LO, HI]). Both ports default to
// 0 for instances that do not load.
// The step is registered here: k_next is the step of the next edge (the caller's state decode and
// the gear's shift), held in k at this edge. With it the limits moved by the step, LO + k and
// HI - k, are registered at the same edge, so that the limit check compares the code with
// registered operands in parallel with the adder instead of after it (an add and then a compare
// did not fit a 10 ns cycle at the slow corner): code - k < LO exactly when code < LO + k, and
// code + k > HI exactly when code > HI - k, so the codes are those of the compare after the add,
// edge for edge.
// early is the last select of the code's next value (code_e1 / code_e0, each with the load folded
// in): it arrives late in the cycle (mdll_ctrl's header), and everything else is formed from
// registers ahead of it.
// Reset: asynchronous, to the constant PRESET and a step of 0 (the caller synchronises the
// release).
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
    input  logic [KW-1:0] k_next, // the step of the next edge (registered here)
    output logic [W-1:0]  code,   // the full accumulator
    output logic [OW-1:0] msb,    // its top OW bits, the modulator input
    input  logic          load = 1'b0,
    input  logic [W-1:0]  din  = '0
);
    logic [KW-1:0] k;             // the step of this edge (k_next of the edge before)
    logic [W:0]    lo_k;          // LO + k (W + 1 bits: no overflow)
    logic signed [W+1:0] hi_k;    // HI - k (signed: below 0 when k > HI)
    logic [W-1:0]  up, dn;
    // keep: the candidates stay nets of their own in synthesis, early their last select
    (* keep *) logic [W-1:0] code_e1, code_e0;
    logic          dn_low, up_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k    <= '0;
            lo_k <= (W + 1)'(LO);
            hi_k <= (W + 2)'(HI);
        end else begin
            k    <= k_next;
            lo_k <= (W + 1)'(LO) + (W + 1)'(k_next);
            hi_k <= $signed((W + 2)'(HI)) - $signed((W + 2)'(k_next));
        end
    end

    // the sums wrap where the limit applies instead (dn_low: code - k < LO; up_high: code + k > HI)
    assign up      = code + W'(k);
    assign dn      = code - W'(k);
    assign dn_low  = {1'b0, code} < lo_k;
    assign up_high = $signed({2'b00, code}) > hi_k;
    // the next code for early = 1 and for early = 0, the load folded into each, so that early (the
    // detector's decision, late in the cycle) selects last, through one multiplexer
    assign code_e1 = load ? din : dn_low ? LO : dn;
    assign code_e0 = load ? din : up_high ? HI : up;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= PRESET;
        else        code <= early ? code_e1 : code_e0;
    end

    assign msb = code[W-1 -: OW];
endmodule
