// seq: start-up sequencer of the MDLL (reference rate).
// States (status register field `state`, docs/logic.md):
//   S_BIAS  (0) bias_en = 1, wait BIAS_CYCLES
//   S_SOFT  (1) ldo_en = 1 (the regulator's soft start), wait SOFTSTART_CYCLES
//   S_BAND  (2) div_rstb = 1, MODE = 0 (ring free-running): band search at DAC level MID_LEVEL
//   S_TRIM  (3) MODE = 0: gain trim in the chosen band (levels TRIM_LO_LEVEL, TRIM_HI_LEVEL)
//   S_ACQ   (4) MODE = 1 (realignment), the integral step K << gear; the gear starts at ACQ_SHIFT
//           and drops by one after every ACQ_FLIPS reversals of the detector's decision; at gear
//           0 -> S_TRACK. Entered two ways:
//             - from the calibration (S_TRIM, a recalibration with the bypass, the start-up
//               bypass): the accumulator loaded with the preset; blanking: the load (acc_load) is
//               held for ACQ_BLANK more cycles, so that the accumulator does not step and the
//               modulator runs at the preset while the tuning path and the regulator settle from
//               the trim's level and the first realignment, and no reversal counts; the clamp
//               watch (guard) up from the edge after the entry, when the accumulator holds the
//               preset and no longer its code of the last closed loop (after a recalibration
//               on the clamp, the clamp); with the start-up bypass at the entry (the accumulator
//               resets to the preset);
//             - from S_TRACK on a run (re-acquisition, lockdet's run_evt): from the present code,
//               no load and no blanking (timer at 0, acc_load low), the gear back to ACQ_SHIFT,
//               the modulator, the fine path and the clamp watch (guard) running on; only the
//               lock watch (watch) is off until S_TRACK again
//   S_TRACK (5) MODE = 1, step K, the lock watch on (lockdet)
//   S_FAIL  (6) cal_fail = 1, MODE = 0, DAC at MID_LEVEL; held until a start command
// A band search or gain trim failure goes to S_FAIL. Loss of lock (lockdet; lol and lock are its
// status flags):
//   - a run of LOL_RUN_CYCLES equal decisions in S_TRACK (run_evt): re-acquisition, S_ACQ from the
//     present code as above, with or without auto_restart (a small reference step or wander is
//     tracked, not recalibrated);
//   - the accumulator at its clamp in S_ACQ or S_TRACK (clamp_evt: the loop cannot hold the
//     target in this band): with auto_restart the calibration restarts at S_BAND; without it the
//     loop keeps running (lol stays up until the next lock). The CAL_RETRIES-th automatic restart
//     with no lock since the previous one goes to S_FAIL instead (the loop cannot hold in the
//     calibrated band).
// A start command (register CTRL.start) in any state after S_SOFT restarts the calibration at
// S_BAND and clears cal_fail, lock and lol; bias and regulator stay on.
// Start-up bypass (register PRESET_OVR_HI.bypass, for the transistor loop bench): in S_BIAS or
// S_SOFT the sequencer goes at once to S_ACQ with every enable up (bias_en, ldo_en, div_rstb,
// MODE = 1), skipping the bias wait, the soft start, the band search and the gain trim; the load,
// the blanking, the gear, tracking, re-acquisition and the lock watch are then as above. With the
// bypass set a recalibration (a start command or an automatic restart) also goes to S_ACQ and
// loads the preset again; guard falls for one cycle there, so that lockdet is re-armed as on the
// way through S_BAND (the caller's preset is then the preset override, docs/logic.md).
// early (late in the cycle: mdll_ctrl's header) is the last select of gear and flips, the only
// registers besides prev that it feeds: the next values for early = 1 and early = 0 come from
// registers alone (gear_e1 / gear_e0, flips_e1 / flips_e0, kept apart for synthesis).
// Reset (asynchronous, released synchronously by the caller): S_BIAS with every enable low.
`timescale 1ns/1ps
module seq
    import mdll_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,          // register command: recalibrate
    input  logic       auto_restart,
    input  logic       bypass,         // register command: skip the calibration
    input  logic       early,
    input  logic       bs_done,
    input  logic       bs_fail,
    input  logic       gt_done,
    input  logic       gt_fail,
    input  logic       run_evt,        // lockdet: a run in S_TRACK (re-acquire)
    input  logic       clamp_evt,      // lockdet: the clamp in S_ACQ or S_TRACK (recalibrate)
    input  logic       lock,
    output state_t     state,
    output logic       bias_en,
    output logic       ldo_en,
    output logic       div_rstb,
    output logic       mode,
    output logic       bs_start,
    output logic       gt_start,
    output logic       acc_load,
    output logic [$clog2(ACQ_SHIFT+1)-1:0] gear,
    output logic       lock_clear,
    output logic       watch,
    output logic       guard,
    output logic       cal_fail
);
    localparam int GW = $clog2(ACQ_SHIFT + 1);
    localparam int FW = $clog2(ACQ_FLIPS + 1);
    localparam int TW = $clog2(CAL_RETRIES + 1);
    localparam int TMW = 10;       // the timer's width (the guard below)

    // every count that the timer loads must fit its width (a cast would drop the high bits and
    // give a short wait without a word): BIAS_CYCLES - 1, SOFTSTART_CYCLES - 1 and ACQ_BLANK
    if (BIAS_CYCLES < 1 || BIAS_CYCLES > (1 << TMW) || SOFTSTART_CYCLES < 1 ||
        SOFTSTART_CYCLES > (1 << TMW) || ACQ_BLANK < 0 ||
        ACQ_BLANK > (1 << TMW) - 1) begin : g_timer
        $error("seq: BIAS_CYCLES, SOFTSTART_CYCLES 1..1024, ACQ_BLANK 0..1023 outside the timer");
    end

    logic [TMW-1:0] timer;
    logic [FW-1:0] flips;
    logic          prev;
    logic [TW-1:0] tries;          // automatic restarts since the last lock
    logic          auto, recal, give_up;
    // the branches of the next-state logic below, one true at a time (the if chain's order)
    logic          b_fail, b_skip, b_recal, b_start, b_case;
    // gear and flips: their next values with no reversal of the decision (gear_nx, flips_nx) and
    // with one (gear_rev, flips_rev), where a reversal counts (acq_count); the reversal is
    // early != prev, so each register's next value for early = 1 and for early = 0 is formed from
    // registered signals alone and early selects between them last
    logic [GW-1:0] gear_nx, gear_rev;
    // keep: the candidates stay nets of their own in synthesis, early their last select
    (* keep *) logic [GW-1:0] gear_e1, gear_e0;
    logic [FW-1:0] flips_nx, flips_rev;
    (* keep *) logic [FW-1:0] flips_e1, flips_e0;
    logic          regear, acq_count;

    assign auto    = clamp_evt && auto_restart && (state == S_ACQ || state == S_TRACK);
    assign give_up = auto && (tries == TW'(CAL_RETRIES - 1));
    assign recal   = (start && (state != S_BIAS) && (state != S_SOFT)) || (auto && !give_up);
    assign b_fail  = give_up && !start;
    assign b_skip  = !b_fail && recal && bypass;
    assign b_recal = !b_fail && recal && !bypass;
    assign b_start = !b_fail && !recal && bypass && (state == S_BIAS || state == S_SOFT);
    assign b_case  = !b_fail && !recal && !b_start;

    // the gear back at ACQ_SHIFT: every entry into S_ACQ (the bypass's restart and start-up, the
    // trim's end, a run in tracking)
    assign regear = b_skip || b_start || (b_case && state == S_TRIM && gt_done && !gt_fail) ||
                    (b_case && state == S_TRACK && run_evt);
    assign gear_nx  = regear ? GW'(ACQ_SHIFT) : gear;
    assign flips_nx = regear ? '0 : flips;
    // S_ACQ after the blanking (timer 0), the gear not yet 0, an edge that steps (acc_load low)
    assign acq_count = b_case && state == S_ACQ && timer == 0 && gear != '0 && !acc_load;
    assign gear_rev  = (flips == FW'(ACQ_FLIPS - 1)) ? gear - 1'b1 : gear;
    assign flips_rev = (flips == FW'(ACQ_FLIPS - 1)) ? '0 : flips + 1'b1;
    // early = 1 reverses the decision when prev is 0, early = 0 when prev is 1
    assign gear_e1  = (acq_count && !prev) ? gear_rev : gear_nx;
    assign gear_e0  = (acq_count && prev) ? gear_rev : gear_nx;
    assign flips_e1 = (acq_count && !prev) ? flips_rev : flips_nx;
    assign flips_e0 = (acq_count && prev) ? flips_rev : flips_nx;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear  <= GW'(ACQ_SHIFT);
            flips <= '0;
        end else begin
            gear  <= early ? gear_e1 : gear_e0;
            flips <= early ? flips_e1 : flips_e0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_BIAS;
            timer      <= TMW'(BIAS_CYCLES - 1);
            bias_en    <= 1'b0;
            ldo_en     <= 1'b0;
            div_rstb   <= 1'b0;
            mode       <= 1'b0;
            bs_start   <= 1'b0;
            gt_start   <= 1'b0;
            acc_load   <= 1'b0;
            prev       <= 1'b0;
            lock_clear <= 1'b0;
            watch      <= 1'b0;
            guard      <= 1'b0;
            cal_fail   <= 1'b0;
            tries      <= '0;
        end else begin
            bs_start   <= 1'b0;
            gt_start   <= 1'b0;
            acc_load   <= 1'b0;
            lock_clear <= 1'b0;
            prev       <= early;
            bias_en    <= 1'b1;
            if (lock || start)  tries <= '0;
            else if (auto)      tries <= tries + 1'b1;
            if (b_fail) begin
                state    <= S_FAIL;
                mode     <= 1'b0;
                watch    <= 1'b0;
                guard    <= 1'b0;
                cal_fail <= 1'b1;
            end else if (b_skip) begin
                // the calibration skipped: the preset loaded again; guard low for this cycle
                // re-arms lockdet, set again at the next edge (S_ACQ's blanking); the gear back
                // at ACQ_SHIFT (regear)
                state      <= S_ACQ;
                acc_load   <= 1'b1;
                mode       <= 1'b1;
                watch      <= 1'b0;
                guard      <= 1'b0;
                cal_fail   <= 1'b0;
                timer      <= TMW'(ACQ_BLANK);
                lock_clear <= start;
            end else if (b_recal) begin
                state      <= S_BAND;
                mode       <= 1'b0;
                watch      <= 1'b0;
                guard      <= 1'b0;
                cal_fail   <= 1'b0;
                bs_start   <= 1'b1;
                lock_clear <= start;      // a loss of lock keeps lol up until the next lock
            end else if (b_start) begin
                // start-up bypass: straight to the closed loop with every enable up (regear)
                state      <= S_ACQ;
                ldo_en     <= 1'b1;
                div_rstb   <= 1'b1;
                acc_load   <= 1'b1;
                mode       <= 1'b1;
                guard      <= 1'b1;
                lock_clear <= 1'b1;
                timer      <= TMW'(ACQ_BLANK);
            end else begin
                case (state)
                    S_BIAS: if (timer == 0) begin
                        state  <= S_SOFT;
                        ldo_en <= 1'b1;
                        timer  <= TMW'(SOFTSTART_CYCLES - 1);
                    end else timer <= timer - TMW'(1);
                    S_SOFT: if (timer == 0) begin
                        state      <= S_BAND;
                        div_rstb   <= 1'b1;
                        bs_start   <= 1'b1;
                        lock_clear <= 1'b1;
                    end else timer <= timer - TMW'(1);
                    S_BAND: if (bs_done) begin
                        if (bs_fail) begin
                            state    <= S_FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            state    <= S_TRIM;
                            gt_start <= 1'b1;
                        end
                    end
                    S_TRIM: if (gt_done) begin
                        if (gt_fail) begin
                            state    <= S_FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            // guard rises at the next edge (S_ACQ), when the accumulator
                            // holds the preset: until the load it still holds its code of the
                            // last closed loop, which after a recalibration on the clamp is the
                            // clamp, and lockdet would read it as a new loss
                            state    <= S_ACQ;
                            acc_load <= 1'b1;
                            mode     <= 1'b1;
                            timer    <= TMW'(ACQ_BLANK);   // regear
                        end
                    end
                    // blanking: the load edge and ACQ_BLANK edges after it load the preset (the
                    // timer counts the edges still to load after the next); a reversal counts
                    // only at an edge that steps (acc_load low): gear and flips (acq_count)
                    S_ACQ: begin
                        guard <= 1'b1;        // up from the first edge after the entry
                        if (timer != 0) begin
                            acc_load <= 1'b1;
                            timer    <= timer - TMW'(1);
                        end else if (gear == '0) begin
                            state <= S_TRACK;
                            watch <= 1'b1;
                        end
                    end
                    // re-acquisition: a run of equal decisions in tracking; the gear back up
                    // from the present code (no load, no blanking: timer 0, acc_load low)
                    S_TRACK: if (run_evt) begin
                        state <= S_ACQ;
                        watch <= 1'b0;
                        timer <= '0;          // regear
                    end
                    default: ;                    // S_FAIL: held
                endcase
            end
        end
    end
endmodule
