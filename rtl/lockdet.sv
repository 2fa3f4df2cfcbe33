// lockdet: lock and loss-of-lock detector of the closed loop.
// Lock (rises at the end of a window of LOCK_WINDOW_CYCLES decisions while `watch` is high) when
// both hold over the window:
//   - the detector said early about as often as late: |n_early - LOCK_WINDOW_CYCLES / 2| <=
//     LOCK_BALANCE (a ring still pulling in says one thing most of the time);
//   - the accumulator stayed in a narrow span: max(code) - min(code) <= LOCK_SPAN_CODES.
// Loss of lock (lol rises, lock falls), either of:
//   - a run: LOL_RUN_CYCLES equal decisions in a row while `watch` is high (tracking: the ring's
//     frequency left the reference's, e.g. a reference step, and the integral path slews one way
//     at K); one pulse on run_evt, on which the sequencer re-enters acquisition from the present
//     code (seq.sv); the run count starts again at the loss, so a run that goes on reports again
//     only after another LOL_RUN_CYCLES decisions;
//   - the clamp: the accumulator at either end of its range, ACC_LO or ACC_HI (the 2/12 DAC level
//     clamp), while `guard` is high (acquisition and tracking): the loop cannot hold the target in
//     this band; one pulse on clamp_evt, on which the sequencer recalibrates (with auto_restart).
// lock is held once set (a window that misses the balance does not drop it: only a loss of lock
// does), and lol is held until the next lock or `clear`. clear (a pulse at each calibration start)
// drops both and restarts the window. The clamp is reported once (clamp_evt) and then again only
// after the detector is re-armed: by a new lock, by clear, or by guard falling (the sequencer
// leaving the closed loop to recalibrate), so that every closed-loop session that fails reports
// its clamp; a run does not disarm it (a loop that re-acquires after a run and then reaches the
// clamp reports the clamp).
// The span is judged from a register: span_ok holds max(code) - min(code) <= LOCK_SPAN_CODES for
// the window's codes so far. With a new code the span is max(cmax - cmin, cmax - code,
// code - cmin) (the differences taken as signed: a code beyond cmax or below cmin gives one of
// them below 0), so span_ok is updated at each edge as span_ok and cmax - code <= LOCK_SPAN_CODES
// and code - cmin <= LOCK_SPAN_CODES: two subtracts of registered operands in parallel, no select
// by the min/max compares. The window's judgement then reads span_ok where it read the subtract
// of cmin from cmax and its compare (an 18-bit subtract, a compare and the flags' muxes in one
// cycle did not fit 10 ns at the slow corner): the same value at the same edge (the window's first
// code sets cmin = cmax = code, its span 0), so lock, lol and the re-arming come at the same edges
// as before.
// early is the last select of every register that it feeds (run, n_early; prev takes it as it
// is): each one's next value for early = 1 and for early = 0 is formed from registers alone
// (run_e1 / run_e0, ne_e1 / ne_e0), since early arrives late in the cycle (mdll_ctrl's header).
`timescale 1ns/1ps
module lockdet
    import mdll_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        watch,
    input  logic        guard,
    input  logic        early,
    input  logic [17:0] code,
    output logic        lock,
    output logic        lol,
    output logic        run_evt,
    output logic        clamp_evt
);
    localparam int NW = $clog2(LOCK_WINDOW_CYCLES + 1);
    localparam int RW = $clog2(LOL_RUN_CYCLES + 1);
    localparam logic [NW-1:0] HALF = NW'(LOCK_WINDOW_CYCLES / 2);
    localparam logic signed [18:0] SPAN = 19'(LOCK_SPAN_CODES);

    logic [NW-1:0] n, n_early;
    logic [17:0]   cmin, cmax;
    logic [RW-1:0] run;
    logic          prev;
    logic          at_clamp, long_run, lose_run, lose_clamp, lose, armed;
    logic [NW-1:0] imbalance;
    logic          good;
    logic          span_ok;        // cmax - cmin <= LOCK_SPAN_CODES for the registers as they are
    logic          span_next;
    logic signed [18:0] d_hi, d_lo;   // cmax - code, code - cmin
    // the next run count and early count for early = 1 and for early = 0, from registers alone:
    // early (late in the cycle) selects between them last
    logic [RW-1:0] run_kept;
    // keep: the candidates stay nets of their own in synthesis, early their last select
    (* keep *) logic [RW-1:0] run_e1, run_e0;
    (* keep *) logic [NW-1:0] ne_e1, ne_e0;
    logic          run_restart, win_restart, win_full;

    assign at_clamp   = (code == ACC_LO) || (code == ACC_HI);
    assign long_run   = (run >= RW'(LOL_RUN_CYCLES));
    assign lose_run   = watch && long_run;
    assign lose_clamp = armed && guard && at_clamp;
    assign lose       = lose_run || lose_clamp;
    assign imbalance  = (n_early >= HALF) ? n_early - HALF : HALF - n_early;
    assign good       = (imbalance <= NW'(LOCK_BALANCE)) && span_ok;
    // the window's span after this edge's update of cmin and cmax; after a restart (cmin all ones,
    // cmax 0) both differences are <= 0 and the first code gives span 0, as cmax - cmin in 18 bits
    assign d_hi       = $signed({1'b0, cmax}) - $signed({1'b0, code});
    assign d_lo       = $signed({1'b0, code}) - $signed({1'b0, cmin});
    assign span_next  = span_ok && (d_hi <= SPAN) && (d_lo <= SPAN);
    // the run: restarted at 1 by the watch off, clear, a loss on a run or a changed decision
    assign run_restart = !watch || clear || lose_run;
    assign run_kept    = long_run ? run : run + 1'b1;
    assign run_e1      = (run_restart || !prev) ? RW'(1) : run_kept;
    assign run_e0      = (run_restart || prev) ? RW'(1) : run_kept;
    // the window's early count: 0 on a restart, the decision alone at a full window's end
    assign win_restart = clear || lose || !watch;
    assign win_full    = (n == NW'(LOCK_WINDOW_CYCLES));
    assign ne_e1       = win_restart ? '0 : win_full ? NW'(1) : n_early + 1'b1;
    assign ne_e0       = win_restart ? '0 : win_full ? '0 : n_early;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n         <= '0;
            n_early   <= '0;
            cmin      <= '1;
            cmax      <= '0;
            span_ok   <= 1'b1;
            run       <= '0;
            prev      <= 1'b0;
            lock      <= 1'b0;
            lol       <= 1'b0;
            run_evt   <= 1'b0;
            clamp_evt <= 1'b0;
            armed     <= 1'b1;
        end else begin
            run_evt   <= 1'b0;
            clamp_evt <= 1'b0;
            if (clear || !guard)  armed <= 1'b1;
            else if (lose_clamp)  armed <= 1'b0;
            else if (watch && n == NW'(LOCK_WINDOW_CYCLES) && good) armed <= 1'b1;
            // run of equal decisions (saturating; restarted by a run's loss)
            prev <= early;
            run  <= early ? run_e1 : run_e0;
            n_early <= early ? ne_e1 : ne_e0;

            // flags
            if (clear) begin
                lock <= 1'b0;
                lol  <= 1'b0;
            end else if (lose) begin
                lock      <= 1'b0;
                lol       <= 1'b1;
                run_evt   <= lose_run;
                clamp_evt <= lose_clamp;
            end else if (watch && n == NW'(LOCK_WINDOW_CYCLES) && good) begin
                lock <= 1'b1;
                lol  <= 1'b0;
            end

            // window: restarted by clear, a loss or the watch off; a complete window is judged
            // above and the next starts with this cycle's decision
            // (n_early above: ne_e1, ne_e0)
            if (win_restart) begin
                n       <= '0;
                cmin    <= '1;
                cmax    <= '0;
                span_ok <= 1'b1;          // '0 - '1 = 1 in 18 bits
            end else if (win_full) begin
                n       <= NW'(1);
                cmin    <= code;
                cmax    <= code;
                span_ok <= 1'b1;
            end else begin
                n       <= n + 1'b1;
                if (code < cmin) cmin <= code;
                if (code > cmax) cmax <= code;
                span_ok <= span_next;
            end
        end
    end
endmodule
