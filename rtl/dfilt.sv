// dfilt: the loop datapath of mdll_ctrl (acquisition gear, accumulator, registered modulator input,
// dsm2, therm) as a top of its own, for the transistor loop (d_cosim). It is what mdll_ctrl runs
// in its states S_ACQ and S_TRACK once the gain trim has loaded the accumulator, with the band, the
// preset and K given as parameters (the values that BAND_OVR, the trim's preset and K_OVR would
// give) instead of the sequencer's calibration, which takes thousands of reference cycles.
//   blanking:    for the first ACQ_BLANK edges after the reset release the accumulator reloads
//                the preset (no step) and the gear is held as at the release (no reversal
//                counts), as seq.sv holds its load; the modulator runs at the preset
//   acquisition: then the step starts at K << ACQ_SHIFT and drops by one gear after every
//                ACQ_FLIPS reversals of early, as seq.sv's S_ACQ; at gear 0 the step is K (S_TRACK)
//   step:        registered, one cycle after a gear change, as in mdll_ctrl
//   acc:         18-bit, stepped by early, saturating at levels 2..12 (ACC_LO, ACC_HI of mdll_pkg)
//   modulator:   its input (the accumulator's top 14 bits) registered, as in mdll_ctrl
// Port order is fixed: d_cosim maps ports in declaration order (inputs, then outputs), each bus
// MSB first.
//   clk    reference clock REFCK; every register updates on its rising edge, where early is sampled
//   rst_n  asynchronous assert, released synchronously through a two-flop synchroniser
//   early  detector decision: 1 = ring fast -> accumulator steps down
//   dac_t  thermometer code for the IDAC (T0..T13)
//   code   the 18-bit accumulator, for observation
// Latency (as mdll_ctrl): early sampled at edge n changes the code at edge n, the modulator's input
// at n + 1 and the DAC level at n + 2. The first edge that steps is the (ACQ_BLANK + 1)-th after
// the release (the first with ACQ_BLANK = 0), as the (ACQ_BLANK + 1)-th after seq.sv's load edge.
// Reset in d_cosim: the inputs start at their t = 0 levels without an event, so the asynchronous
// reset acts only once a rising clk edge arrives with rst_n low; a deck holds rst_n low over at
// least one edge (tandemrail/cosim.py). Through reset the modulator holds the preset's nearest
// level, so that the DAC carries the preset current while the loop is held.
// Simulation only: with DFILT_LOG defined (a quoted file name), the file is opened for writing and
// every rising clk edge adds one line "time_ns code level early"; synthesis never sees it, and
// nothing goes to the simulator's standard output.
`timescale 1ns/1ps
module dfilt
    import mdll_pkg::*;
#(
    parameter logic [17:0] PRESET = 18'd114688,   // level 7.0 (7 * 1024 * 16)
    parameter int          K      = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    output logic [13:0] dac_t,
    output logic [17:0] code
);
    localparam int          GW = $clog2(ACQ_SHIFT + 1);
    localparam int          FW = $clog2(ACQ_FLIPS + 1);
    localparam int          BW = $clog2(ACQ_BLANK + 1) > 0 ? $clog2(ACQ_BLANK + 1) : 1;
    localparam int          PRESET_LEVEL = (int'(PRESET) + 8192) / 16384;
    localparam logic [3:0]  L0 = 4'((PRESET_LEVEL < 2) ? 2 : (PRESET_LEVEL > 12) ? 12 : PRESET_LEVEL);

    logic [1:0]     rsync;
    logic           rst_sync_n;
    logic [13:0]    msb, dsm_x;
    logic [3:0]     level;
    logic [GW-1:0]  gear;
    logic [FW-1:0]  flips;
    logic           prev;
    logic [AKW-1:0] k_step;
    logic [BW-1:0]  blank_n;       // blanked edges still to come
    logic           blank;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    assign rst_sync_n = rsync[1];

    // blanking (seq.sv, S_ACQ's held load): the first ACQ_BLANK edges after the release
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)  blank_n <= BW'(ACQ_BLANK);
        else if (blank)   blank_n <= blank_n - 1'b1;
    end
    assign blank = (blank_n != '0);

    // the acquisition gear (seq.sv, S_ACQ), held at its release state while blanked; prev
    // follows every decision, as seq's does, so the first edge that steps compares its decision
    // with the last blanked one
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            gear  <= GW'(ACQ_SHIFT);
            flips <= '0;
            prev  <= 1'b0;
        end else begin
            prev <= early;
            if (!blank && gear != '0 && early != prev) begin
                if (flips == FW'(ACQ_FLIPS - 1)) begin
                    gear  <= gear - 1'b1;
                    flips <= '0;
                end else flips <= flips + 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) k_step <= AKW'(K) << ACQ_SHIFT;
        else             k_step <= AKW'(K) << gear;
    end

    acc #(.W(18), .KW(AKW), .OW(14), .PRESET(PRESET), .LO(ACC_LO), .HI(ACC_HI)) u_acc (
        .clk(clk), .rst_n(rst_sync_n), .early(early), .k(k_step), .code(code), .msb(msb),
        .load(blank), .din(PRESET));

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) dsm_x <= PRESET[17:4];
        else             dsm_x <= msb;
    end

    dsm2 #(.XW(14), .L0(L0)) u_dsm2 (.clk(clk), .rst_n(rst_sync_n), .x(dsm_x), .level(level));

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
