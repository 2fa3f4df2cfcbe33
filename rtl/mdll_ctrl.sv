// mdll_ctrl: the MDLL's reference-rate logic (clk = REFCK), top of rtl/. Description, timing in
// reference cycles and the register map: docs/logic.md.
//   regs        register block (control, overrides, status, read-back)
//   seq         start-up sequencer: bias, regulator soft start, band search, gain trim, acquisition
//               and tracking with realignment (MODE = 1), lock watch; on a loss of lock either
//               re-acquisition from the present code (a run of equal decisions in tracking) or a
//               restart of the calibration (the accumulator at its clamp)
//   fcount      DIV counter in the div domain, crossed into clk as a Gray code through a two-flop
//               synchroniser, and the window measurement that bandsearch and gaintrim share
//   bandsearch  picks the band whose DIV count at DAC level 7 is nearest the target; cal_fail
//   gaintrim    counts at DAC levels 2 and 12: integral step K and the accumulator's preset
//   acc         18-bit accumulator stepped by early, top 14 bits to the modulator
//   dsm2        second-order delta-sigma modulator, input held between levels 2 and 12
//   therm       level to dac_t[13:0]
//   lockdet     lock and loss of lock (run_evt: a run in tracking; clamp_evt: the clamp)
//   fine        the fast fine path: the fine DAC's code from the modulator's input (fine[6:0])
// Ports as the blocks page gives them; `early` is the detector's decision, resampled by its second
// flip-flop on the falling REFCK edge, so it is synchronous to clk and needs no synchroniser; `div`
// is asynchronous (fcount). early arrives 2.0 ns after the falling edge (flow/constraint.sdc), 3 ns
// before the rising edge at 100 MHz: acc, seq and lockdet take it at the same edge, each as the
// last select of every register it feeds (the register's next value for early = 1 and for early =
// 0 formed from registers alone, the two kept apart by (* keep *) so that synthesis does not fold
// early back into them): one multiplexer after early's fanout, no cycle of latency. The flow's
// synthesis and placement (ss -40 C 1.60 V, placement parasitics, ideal clocks) put early's worst
// setup slack at +0.59 ns against -0.86 ns before (docs/logic.md, "Signals and polarities"). Reset: rst_n asserts asynchronously and is released synchronously
// through two clk flops (and, for the div domain, two div flops inside fcount).
// Modulator input: DAC_OVR when enabled; else in S_ACQ and S_TRACK the accumulator's top 14 bits,
// at an edge that loads the accumulator (acc_load) the loaded code's (the preset in use), so that
// the load edge does not put the code of the last closed loop (or the reset code) on the DAC and
// the fine path; else, with the start-up bypass, the preset (override) in the states before and
// after the loop (S_BIAS, S_FAIL) and in no other (a bypass set while a band search or gain trim
// runs leaves it to count at its own levels); else the calibration's static level (MID_LEVEL, or
// the gain trim's level in S_TRIM) x 1024.
// Accumulator's load (S_ACQ): the preset override's code when enabled, else the trim's preset.
// Parameters: the reset values of register fields (docs/logic.md, "Register map"), so that a
// simulation starts configured with no register write (iverilog -P mdll_ctrl.NAME=value); the
// defaults are the product's reset. With BYPASS = 1 the accumulator and the modulator's input
// reset to the preset (PRESET_OVR when PRESET_OVR_EN = 1, else level 7.0) and the modulator's
// level to its nearest level within 2..12, so that the DAC carries the preset from reset on; the
// override is clamped to the accumulator's range (levels 2..12), in the reset values as in regs.
//   AUTO_RESTART   CTRL.auto_restart (1)
//   BAND_OVR_EN    BAND_OVR.enable (0)        BAND_OVR    BAND_OVR.band, 0..15 (0)
//   K_OVR_EN       K_OVR.enable (0)           K_OVR       K_OVR.K, 0..63 (1)
//   PRESET_OVR_EN  PRESET_OVR_HI.enable (0)   PRESET_OVR  the 18-bit preset override (114688),
//                                             used clamped to ACC_LO..ACC_HI
//   BYPASS         PRESET_OVR_HI.bypass (0)
//   FINE_EN        FINE.enable (1)            FINE_S1, FINE_S2, FINE_GAIN  FINE.s1, .s2 (0..7),
//                                             .gain (0..255) (mdll_pkg's FINE_S1, FINE_S2, FINE_GAIN)
// Simulation only: with MDLL_CTRL_LOG defined (a quoted file name), every rising clk edge writes
// one line "time_ns code level early fine gear state" to that file (the values just before the
// edge: the 18-bit accumulator, the DAC level, the early that the edge samples, the fine code, the
// acquisition gear and the sequencer's state code, mdll_pkg's state_t, e.g. 4 S_ACQ, 5 S_TRACK: a
// re-acquisition on a run reads 5 -> 4 with the gear back at ACQ_SHIFT and the code going on from
// where it was, an entry from the calibration 4 with the code held at the preset); nothing goes
// to standard output.
`timescale 1ns/1ps
module mdll_ctrl
    import mdll_pkg::*;
#(
    parameter int AUTO_RESTART  = 1,
    parameter int BAND_OVR_EN   = 0,
    parameter int BAND_OVR      = 0,
    parameter int K_OVR_EN      = 0,
    parameter int K_OVR         = 1,
    parameter int PRESET_OVR_EN = 0,
    parameter int PRESET_OVR    = MID_LEVEL * LEVEL_CODES,
    parameter int BYPASS        = 0,
    parameter int FINE_EN       = 1,
    parameter int FINE_S1       = mdll_pkg::FINE_S1,
    parameter int FINE_S2       = mdll_pkg::FINE_S2,
    parameter int FINE_GAIN     = mdll_pkg::FINE_GAIN
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        div,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [13:0] dac_t,
    output logic [3:0]  band,
    output logic        mode,
    output logic        ldo_en,
    output logic        bias_en,
    output logic        div_rstb,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [15:0] reg_rdata,
    output logic [6:0]  fine
);
    localparam int GW = $clog2(ACQ_SHIFT + 1);
    // reset values that follow from the parameters; the override clamped to the accumulator's
    // range as regs clamps the register's (PRESET_OVR_CL)
    localparam int PRESET_OVR_CL = (PRESET_OVR < int'(ACC_LO)) ? int'(ACC_LO)
                                 : (PRESET_OVR > int'(ACC_HI)) ? int'(ACC_HI) : PRESET_OVR;
    localparam logic [17:0] PRESET_RST = (PRESET_OVR_EN != 0) ? 18'(PRESET_OVR_CL)
                                                              : 18'(MID_LEVEL * LEVEL_CODES);
    localparam logic [17:0] CODE_RST   = (BYPASS != 0) ? PRESET_RST : 18'(MID_LEVEL * LEVEL_CODES);
    localparam logic [13:0] X_RST      = CODE_RST[17:4];
    localparam int          L_NEAR     = (int'(CODE_RST) + LEVEL_CODES / 2) / LEVEL_CODES;
    localparam logic [3:0]  L_RST      = 4'((L_NEAR < TRIM_LO_LEVEL) ? TRIM_LO_LEVEL
                                          : (L_NEAR > TRIM_HI_LEVEL) ? TRIM_HI_LEVEL : L_NEAR);

    if (AUTO_RESTART < 0 || AUTO_RESTART > 1 || BAND_OVR_EN < 0 || BAND_OVR_EN > 1 ||
        BAND_OVR < 0 || BAND_OVR > 15 || K_OVR_EN < 0 || K_OVR_EN > 1 || K_OVR < 0 ||
        K_OVR > (1 << KW) - 1 || PRESET_OVR_EN < 0 || PRESET_OVR_EN > 1 || PRESET_OVR < 0 ||
        PRESET_OVR > (1 << 18) - 1 || BYPASS < 0 || BYPASS > 1 || FINE_EN < 0 || FINE_EN > 1 ||
        FINE_S1 < 0 || FINE_S1 > 7 || FINE_S2 < 0 || FINE_S2 > 7 || FINE_GAIN < 0 ||
        FINE_GAIN > 255) begin : g_bad_parameter
        $error("mdll_ctrl: a parameter is outside its register field's range");
    end

    // the measurement windows go to fcount's 10-bit window port, whose timer loads window - 1:
    // each must lie in 1..1023 (a cast would drop the high bits and count a short window)
    if (BAND_WINDOW_CYCLES < 1 || BAND_WINDOW_CYCLES > 1023 || TRIM_WINDOW_CYCLES < 1 ||
        TRIM_WINDOW_CYCLES > 1023) begin : g_window
        $error("mdll_ctrl: BAND_WINDOW_CYCLES or TRIM_WINDOW_CYCLES outside the window's 1..1023");
    end

    // ------------------------------------------------------------ reset release
    logic [1:0] rsync;
    logic       rst_s_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    assign rst_s_n = rsync[1];

    // ------------------------------------------------------------ nets
    logic          start, auto_restart, band_ovr_en, dac_ovr_en, k_ovr_en;
    logic [3:0]    band_ovr;
    logic [13:0]   dac_ovr;
    logic [KW-1:0] k_ovr, k_trim, k_use;
    state_t        state;
    logic          bs_start, bs_done, bs_fail, bs_m_start;
    logic [3:0]    bs_band, bs_result;
    logic          gt_start, gt_done, gt_fail, gt_m_start;
    logic [3:0]    gt_level, cal_level;
    logic [17:0]   preset, code;
    logic [CW-1:0] c_lo, c_hi, m_count;
    logic          m_done;
    logic          acc_load, lock_clear, watch, guard, run_evt, clamp_evt;
    logic [GW-1:0] gear;
    logic [AKW-1:0] k_next;
    logic [13:0]   msb, dsm_x, dsm_x_d;
    logic          preset_ovr_en, bypass, fine_en;
    logic [17:0]   preset_ovr, preset_use;
    logic [2:0]    fine_s1, fine_s2;
    logic [7:0]    fine_gain;
    logic [3:0]    level;
    logic          loop_on, bs_m_done, gt_m_done;
    logic [9:0]    m_window;

    assign loop_on   = (state == S_ACQ) || (state == S_TRACK);
    assign k_use     = k_ovr_en ? k_ovr : k_trim;
    // the step is registered in acc (one cycle after a state or gear change, with the limits it
    // moves) so that the state decode and the gear's shift do not add to the accumulator's adder
    // and limit compare in one cycle
    assign k_next = (state == S_ACQ) ? AKW'(k_use) << gear : (state == S_TRACK) ? AKW'(k_use) : '0;
    assign cal_level = (state == S_TRIM) ? gt_level : 4'(MID_LEVEL);
    // The modulator's input is registered: the accumulator's adder and limit compare and the
    // modulator's clamp and error-feedback adder do not fit one 10 ns cycle at the slow corner
    // together. Latency: early sampled at edge n changes the code at edge n, the modulator's
    // input at n + 1 and the DAC level and the fine code at n + 2; a load of the preset at edge n
    // reaches the modulator's input at n and the DAC level and the fine code at n + 1.
    assign preset_use = preset_ovr_en ? preset_ovr : preset;
    // at a loading edge the accumulator takes preset_use (acc's din), and dsm_x takes its top bits
    // at the same edge: msb still holds the code before the load
    // the preset outside the loop only before it (S_BIAS) and after it (S_FAIL): a bypass written
    // during a calibration leaves the band search at MID_LEVEL and the trim at its levels
    assign dsm_x_d = dac_ovr_en ? dac_ovr : loop_on ? (acc_load ? preset_use[17:4] : msb)
                   : (bypass && (state == S_BIAS || state == S_FAIL)) ? preset_use[17:4]
                   : {cal_level, 10'd0};
    always_ff @(posedge clk or negedge rst_s_n) begin
        if (!rst_s_n) dsm_x <= X_RST;
        else          dsm_x <= dsm_x_d;
    end
    assign band      = band_ovr_en ? band_ovr : bs_band;
    assign m_window  = (state == S_TRIM) ? 10'(TRIM_WINDOW_CYCLES) : 10'(BAND_WINDOW_CYCLES);
    assign bs_m_done = m_done && (state == S_BAND);
    assign gt_m_done = m_done && (state == S_TRIM);

    // ------------------------------------------------------------ blocks
    regs #(
        .R_AUTO_RESTART(1'(AUTO_RESTART)), .R_BAND_OVR_EN(1'(BAND_OVR_EN)),
        .R_BAND_OVR(4'(BAND_OVR)), .R_K_OVR_EN(1'(K_OVR_EN)), .R_K_OVR(KW'(K_OVR)),
        .R_PRESET_OVR_EN(1'(PRESET_OVR_EN)), .R_PRESET_OVR(18'(PRESET_OVR)),
        .R_BYPASS(1'(BYPASS)), .R_FINE_EN(1'(FINE_EN)), .R_FINE_S1(3'(FINE_S1)),
        .R_FINE_S2(3'(FINE_S2)), .R_FINE_GAIN(8'(FINE_GAIN))
    ) u_regs (
        .clk, .rst_n(rst_s_n), .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .start, .auto_restart, .band_ovr_en, .band_ovr, .dac_ovr_en, .dac_ovr, .k_ovr_en, .k_ovr,
        .preset_ovr_en, .preset_ovr, .bypass, .fine_en, .fine_s1, .fine_s2, .fine_gain,
        .lock, .lol, .cal_fail, .state(state), .band, .code(msb), .k(k_use), .c_lo, .c_hi,
        .preset);

    seq u_seq (
        .clk, .rst_n(rst_s_n), .start, .auto_restart, .bypass, .early, .bs_done, .bs_fail, .gt_done,
        .gt_fail, .run_evt, .clamp_evt, .lock, .state, .bias_en, .ldo_en, .div_rstb, .mode,
        .bs_start, .gt_start, .acc_load, .gear, .lock_clear, .watch, .guard, .cal_fail);

    fcount u_fcount (
        .clk, .rst_n(rst_s_n), .div, .div_arst_n(rst_n), .start(bs_m_start | gt_m_start),
        .window(m_window),
        .done(m_done), .count(m_count));

    bandsearch u_bandsearch (
        .clk, .rst_n(rst_s_n), .start(bs_start), .ovr_en(band_ovr_en), .ovr_band(band_ovr),
        .m_start(bs_m_start), .m_done(bs_m_done), .m_count, .band(bs_band),
        .result(bs_result), .done(bs_done), .fail(bs_fail));

    gaintrim u_gaintrim (
        .clk, .rst_n(rst_s_n), .start(gt_start), .band, .m_start(gt_m_start),
        .m_done(gt_m_done), .m_count, .level(gt_level), .k(k_trim), .preset,
        .c_lo, .c_hi, .done(gt_done), .fail(gt_fail));

    acc #(.W(18), .KW(AKW), .OW(14), .PRESET(CODE_RST), .LO(ACC_LO), .HI(ACC_HI)) u_acc (
        .clk, .rst_n(rst_s_n), .early, .k_next, .code, .msb, .load(acc_load),
        .din(preset_use));

    dsm2 #(.XW(14), .L0(L_RST)) u_dsm2 (.clk, .rst_n(rst_s_n), .x(dsm_x), .level);

    // the fine path takes the modulator's input as dsm_x takes it: the fine code changes one edge
    // after dsm_x, at the DAC level's edge (its product has a register of its own)
    fine #(.X0(X_RST)) u_fine (
        .clk, .rst_n(rst_s_n), .on(loop_on && fine_en), .x(dsm_x_d), .s1(fine_s1),
        .s2(fine_s2), .g(fine_gain), .fine);

    therm u_therm (.level, .dac_t);

    lockdet u_lockdet (
        .clk, .rst_n(rst_s_n), .clear(lock_clear), .watch, .guard, .early, .code, .lock, .lol,
        .run_evt, .clamp_evt);

`ifdef MDLL_CTRL_LOG
    // simulation only: the values just before the edge (the nonblocking updates of this edge come
    // after this block reads them), and the early that this edge samples
    integer log_fd;
    initial log_fd = $fopen(`MDLL_CTRL_LOG, "w");
    always @(posedge clk) begin
        $fwrite(log_fd, "%0.4f %0d %0d %0d %0d %0d %0d\n", $realtime, code, level, early, fine,
                gear, state);
        $fflush(log_fd);
    end
`endif
endmodule
