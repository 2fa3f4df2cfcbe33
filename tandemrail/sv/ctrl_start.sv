// mdll_ctrl_start: bench-side top of the transistor loop's d_cosim (not product logic): the
// product's controller rtl/mdll_ctrl.sv, its ports and parameters passed through, with its DAC
// outputs held at the reset level and the fine code at its zero (64) until the first rising clk
// edge, and from there until mdll_ctrl's own modulator runs (its first edge after the reset
// synchroniser's release) the DAC driven by a first-order modulator of the preset.
// Why: d_cosim starts the Verilog with every register x and the bridged outputs at 0 V,
// and the reset acts only at the first rising clk edge (some 4 ns into a deck:
// tandemrail/cosim.py); with T0..T13 at level 0 for those 4 ns the DAC's output net fell 5.6 mV
// and every realigned deck began with that dip (docs/failures/79). In the product the logic has
// run in reset over many reference edges before the loop closes. The reset level is mdll_ctrl's
// own: with BYPASS the preset's nearest level within 2..12, else MID_LEVEL. d_cosim passes this
// module's t = 0 output values on at once. After the first edge mdll_ctrl holds its modulator
// in reset, at that whole level, until two edges after rst_n's release, which the bench makes
// some 1.5 reference periods into a deck: some five cycles in all, while the deck's tuning path
// starts at the preset's own (dithered) level; at level 5.411 the DAC's 0.41 level short over
// them moved the held deck's edge error by 16 ps for some 300 ns (docs/failures/85). The
// first-order modulator gives the DAC the preset's mean level over those cycles.
`timescale 1ns/1ps
module mdll_ctrl_start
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
    localparam int CODE_RST = (BYPASS != 0 && PRESET_OVR_EN != 0) ? PRESET_OVR
                                                                 : MID_LEVEL * LEVEL_CODES;
    localparam int L_NEAR   = (CODE_RST + LEVEL_CODES / 2) / LEVEL_CODES;
    localparam int L_RST    = (L_NEAR < TRIM_LO_LEVEL) ? TRIM_LO_LEVEL
                            : (L_NEAR > TRIM_HI_LEVEL) ? TRIM_HI_LEVEL : L_NEAR;

    // the first-order modulator of the preset (within the modulator's range 2..12)
    localparam int P_CODE   = (CODE_RST < TRIM_LO_LEVEL * LEVEL_CODES) ? TRIM_LO_LEVEL * LEVEL_CODES
                            : (CODE_RST > TRIM_HI_LEVEL * LEVEL_CODES) ? TRIM_HI_LEVEL * LEVEL_CODES
                            : CODE_RST;
    localparam int P_INT    = P_CODE / LEVEL_CODES;
    localparam int P_FRAC   = P_CODE % LEVEL_CODES;

    logic [13:0] dac_i;
    logic [6:0]  fine_i;
    logic        no_edge = 1'b1;    // no rising clk edge yet
    logic        ctrl_run = 1'b0;   // mdll_ctrl's modulator has made its first step
    int          p_acc = LEVEL_CODES / 2;
    int          p_level = L_RST;

    mdll_ctrl #(
        .AUTO_RESTART(AUTO_RESTART), .BAND_OVR_EN(BAND_OVR_EN), .BAND_OVR(BAND_OVR),
        .K_OVR_EN(K_OVR_EN), .K_OVR(K_OVR), .PRESET_OVR_EN(PRESET_OVR_EN),
        .PRESET_OVR(PRESET_OVR), .BYPASS(BYPASS), .FINE_EN(FINE_EN), .FINE_S1(FINE_S1),
        .FINE_S2(FINE_S2), .FINE_GAIN(FINE_GAIN)
    ) u_ctrl (
        .clk, .rst_n, .early, .div, .reg_we, .reg_addr, .reg_wdata, .dac_t(dac_i), .band,
        .mode, .ldo_en, .bias_en, .div_rstb, .lock, .lol, .cal_fail, .reg_rdata, .fine(fine_i));

    always @(posedge clk) begin
        no_edge <= 1'b0;
        // the synchroniser's output as it stood before this edge: high, so mdll_ctrl's modulator
        // steps at this edge
        if (u_ctrl.rst_s_n) ctrl_run <= 1'b1;
        if (p_acc + P_FRAC >= LEVEL_CODES) begin
            p_acc   <= p_acc + P_FRAC - LEVEL_CODES;
            p_level <= P_INT + 1;
        end else begin
            p_acc   <= p_acc + P_FRAC;
            p_level <= P_INT;
        end
    end

    always_comb begin
        for (int i = 0; i < 14; i++)
            dac_t[i] = no_edge ? (i < L_RST) : ctrl_run ? dac_i[i] : (i < p_level);
        fine = no_edge ? 7'd64 : fine_i;
    end
endmodule
