// fcount: frequency counter of DIV against the reference, with its clock-domain crossing.
//
// Crossing scheme: Gray-coded counter sampled through a two-flop synchroniser.
//   div domain: a free-running CW-bit binary counter steps on every rising DIV edge, and a register
//   holds its Gray code (bin ^ bin >> 1), written straight from a flop so that no combinational
//   glitch reaches the crossing. clk domain: two flops sample the Gray code, and a third register
//   holds its binary value.
// Reason: DIV runs asynchronously to clk (the ring free-runs during calibration, MODE = 0) and at
// about the same rate; a handshake would need a round trip of several clk cycles for each sample,
// while a Gray code can be sampled every cycle: it changes one bit per DIV edge, so a sample taken
// while a bit is changing is the old or the new count, never a mix, and a metastable first flop has
// a full clk cycle to resolve. The layout must keep the skew between the Gray bits under one DIV
// period (a set_max_delay on the crossing in the flow); the count read in clk lags the div domain
// by the synchroniser's two to three clk cycles, the same at both ends of a window.
//
// Window measurement (clk domain): a pulse on start waits BAND_SETTLE_CYCLES cycles, takes the
// synchronised count c0, waits `window` cycles, takes c1 and gives count = c1 - c0 (modulo 2^CW)
// with a one-cycle pulse on done. The latency of the synchroniser is the same at both ends, so it
// cancels; the count is the number of DIV edges in `window` reference cycles, -1..+1 quantised.
// A start while busy restarts the measurement.
//
// Resets: rst_n (clk domain) is already synchronised by the caller; div_arst_n is the raw reset,
// asserted asynchronously in the div domain and released by two DIV flops.
`timescale 1ns/1ps
module fcount
    import mdll_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          div,
    input  logic          div_arst_n,
    input  logic          start,
    input  logic [9:0]    window,
    output logic          done,
    output logic [CW-1:0] count
);
    // ---------------------------------------------------------------- div domain
    logic [1:0]    dsync;
    logic          div_rst_n;
    logic [CW-1:0] dbin, dgray;

    always_ff @(posedge div or negedge div_arst_n) begin
        if (!div_arst_n) dsync <= 2'b00;
        else             dsync <= {dsync[0], 1'b1};
    end
    assign div_rst_n = dsync[1];

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            dbin  <= '0;
            dgray <= '0;
        end else begin
            dbin  <= dbin + 1'b1;
            dgray <= (dbin + 1'b1) ^ ((dbin + 1'b1) >> 1);
        end
    end

    // ---------------------------------------------------------------- clk domain
    logic [CW-1:0] g1, g2, cbin, gbin;

    // Gray to binary: bit i is the XOR of Gray bits i..CW-1
    always_comb begin
        for (int i = 0; i < CW; i++) gbin[i] = ^(g2 >> i);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g1   <= '0;
            g2   <= '0;
            cbin <= '0;
        end else begin
            g1   <= dgray;
            g2   <= g1;
            cbin <= gbin;
        end
    end

    // Window: settle, then count
    typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_COUNT} mstate_t;
    localparam int TMW = 10;       // the timer's width, as the window port's
    mstate_t       ms;
    logic [TMW-1:0] timer;
    // the settle count that the timer loads, BAND_SETTLE_CYCLES - 1, must fit its width (a cast
    // would drop the high bits: a short settle); the window port is checked where it is driven
    // (mdll_ctrl)
    if (BAND_SETTLE_CYCLES < 1 || BAND_SETTLE_CYCLES > (1 << TMW)) begin : g_timer
        $error("fcount: BAND_SETTLE_CYCLES (1..1024) outside the timer");
    end
    logic [CW-1:0] c0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ms    <= M_IDLE;
            timer <= '0;
            c0    <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                ms    <= M_SETTLE;
                timer <= TMW'(BAND_SETTLE_CYCLES - 1);
            end else begin
                case (ms)
                    M_SETTLE: if (timer == 0) begin
                        ms    <= M_COUNT;
                        c0    <= cbin;
                        timer <= window - TMW'(1);
                    end else timer <= timer - TMW'(1);
                    M_COUNT: if (timer == 0) begin
                        ms    <= M_IDLE;
                        count <= cbin - c0;
                        done  <= 1'b1;
                    end else timer <= timer - TMW'(1);
                    default: ms <= M_IDLE;
                endcase
            end
        end
    end
endmodule
