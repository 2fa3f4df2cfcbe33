// dfilt_start: bench-side top of the transistor loop's d_cosim (not product logic): rtl/dfilt.sv
// with its DAC outputs held at the preset's thermometer code until the first rising clk edge.
// Why: d_cosim starts the Verilog with every register x and the bridged outputs at 0 V, and the
// reset acts only at the first rising clk edge (some 4 ns into a deck: tandemrail/cosim.py), so
// T0..T13 sat at level 0 for those 4 ns and the DAC's output net fell 5.6 mV (tt 80 MHz), a dip
// that the post filter and the regulator's reference filter carried for some 150 ns into every
// realigned deck (docs/failures/79). In the product the logic has run in reset over many
// reference edges before the loop closes, with the DAC at the preset; d_cosim passes this
// module's t = 0 output on at once. Ports and parameters as dfilt's.
`timescale 1ns/1ps
module dfilt_start
    import mdll_pkg::*;
#(
    parameter logic [17:0] PRESET = 18'd114688,
    parameter int          K      = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    output logic [13:0] dac_t,
    output logic [17:0] code
);
    localparam int PRESET_LEVEL = (int'(PRESET) + 8192) / 16384;
    localparam int L0 = (PRESET_LEVEL < 2) ? 2 : (PRESET_LEVEL > 12) ? 12 : PRESET_LEVEL;

    logic [13:0] dac_i;
    logic        no_edge = 1'b1;    // no rising clk edge yet

    dfilt #(.PRESET(PRESET), .K(K)) u_dfilt (.clk, .rst_n, .early, .dac_t(dac_i), .code);

    always @(posedge clk) no_edge <= 1'b0;

    always_comb begin
        for (int i = 0; i < 14; i++) dac_t[i] = no_edge ? (i < L0) : dac_i[i];
    end
endmodule
