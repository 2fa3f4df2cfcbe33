// dfilt: the digital loop filter and modulator that run inside the transistor loop (d_cosim):
// acc (18-bit, stepped by early) -> top 14 bits -> dsm2 -> therm -> dac_t[13:0].
// Port order is fixed: d_cosim maps ports in declaration order (inputs, then outputs), each bus
// MSB first.
//   clk    reference clock REFCK; every register updates on its rising edge, where early is sampled
//   rst_n  asynchronous assert, released synchronously through a two-flop synchroniser
//   early  detector decision: 1 = ring fast -> accumulator steps down by K
//   dac_t  thermometer code for the IDAC (T0..T13)
//   code   the 18-bit accumulator, for observation
// Latency: early sampled at edge n changes code at edge n and the modulator level (dac_t) at edge
// n + 1.
// The accumulator saturates at the modulator's clamp range (levels 2..12 in its top 14 bits), so
// that it does not wind up outside what the modulator passes.
// Reset in d_cosim: the inputs start at their t = 0 levels without an event, so the asynchronous
// reset acts only once a rising clk edge arrives with rst_n low; a deck holds rst_n low over at
// least one edge (tandemrail/cosim.py).
// Simulation only: with DFILT_LOG defined (a quoted file name), the file is opened for writing and
// every rising clk edge adds one line "time_ns code level early"; synthesis never sees it, and
// nothing goes to the simulator's standard output.
`timescale 1ns/1ps
module dfilt #(
    parameter logic [17:0] PRESET = 18'd114688,   // level 7.0 (7 * 1024 * 16)
    parameter int          K      = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    output logic [13:0] dac_t,
    output logic [17:0] code
);
    localparam logic [17:0] ACC_LO = 18'(2 * 1024 * 16);
    localparam logic [17:0] ACC_HI = 18'(12 * 1024 * 16 + 15);
    // The modulator holds the preset's nearest level through reset, so that the DAC carries the
    // preset current while the loop is held (not level 0, which would pull the post filter and
    // the regulator away from their preset voltages before the loop starts).
    localparam int          PRESET_LEVEL = (int'(PRESET) + 8192) / 16384;
    localparam logic [3:0]  L0 = 4'((PRESET_LEVEL < 2) ? 2 : (PRESET_LEVEL > 12) ? 12 : PRESET_LEVEL);

    logic [1:0]  rsync;
    logic        rst_sync_n;
    logic [13:0] msb;
    logic [3:0]  level;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    assign rst_sync_n = rsync[1];

    acc #(.W(18), .KW(6), .OW(14), .PRESET(PRESET), .LO(ACC_LO), .HI(ACC_HI)) u_acc (
        .clk(clk), .rst_n(rst_sync_n), .early(early), .k(6'(K)), .code(code), .msb(msb),
        .load(1'b0), .din(18'd0));

    dsm2 #(.XW(14), .L0(L0)) u_dsm2 (.clk(clk), .rst_n(rst_sync_n), .x(msb), .level(level));

    therm u_therm (.level(level), .dac_t(dac_t));

`ifdef DFILT_LOG
    integer fd;
    initial fd = $fopen(`DFILT_LOG, "w");
    always @(posedge clk) begin
        // values just before the edge: the code and level that the previous edge produced, and the
        // early that this edge samples
        $fwrite(fd, "%0.4f %0d %0d %0d\n", $realtime, code, level, early);
        $fflush(fd);
    end
`endif
endmodule
