// regs: the MDLL's register block (16 registers of 16 bits, reference clock domain).
// A write (reg_we high at a rising clk edge) stores reg_wdata at reg_addr; reg_rdata is registered:
// it shows the register at reg_addr one cycle after the address is applied. Writes to read-only or
// unused addresses are ignored; unused addresses read 0. Reset values in brackets.
//   0x0 CTRL      rw  [0] start: writing 1 restarts the calibration (a pulse; reads 0; with the
//                     bypass it goes straight to S_ACQ)
//                     [1] auto_restart: recalibrate on loss of lock [1]; every write sets it,
//                     so a start that keeps it writes 0x3 (0x1 clears it)
//   0x1 BAND_OVR  rw  [4] enable [0], [3:0] band [0]: with enable, the band search is skipped and
//                     this band is used
//   0x2 DAC_OVR   rw  [15] enable [0], [13:0] modulator input [0x1C00 = level 7.0]: with enable,
//                     the modulator takes this code (DAC level x 1024, clamped to levels 2..12) in
//                     place of the calibration's and the accumulator's; a whole level gives a
//                     static DAC level
//   0x3 K_OVR     rw  [15] enable [0], [6:0] K [1]: with enable, this integral step replaces the
//                     trimmed one (acquisition still starts at K << ACQ_SHIFT)
//   0x4 STATUS    ro  [0] lock, [1] lol, [2] cal_fail, [7:4] sequencer state (seq.sv)
//   0x5 BAND      ro  [3:0] band in use
//   0x6 CODE      ro  [13:0] the accumulator's top 14 bits (modulator input in the loop)
//   0x7 K         ro  [6:0] integral step in use (trimmed or overridden)
//   0x8 TRIM_LO   ro  [11:0] gain trim's count at level TRIM_LO_LEVEL
//   0x9 TRIM_HI   ro  [11:0] gain trim's count at level TRIM_HI_LEVEL
//   0xA PRESET    ro  [13:0] top 14 bits of the trim's accumulator preset
//   0xB PRESET_OVR_LO rw [15:0] preset override, bits [15:0] of the 18-bit code [0xC000]
//   0xC PRESET_OVR_HI rw [15] enable [0]: the accumulator's load takes the override's code in
//                     place of the trim's preset; [14] bypass [0]: the start-up (and every
//                     recalibration) goes straight to S_ACQ (seq.sv); [1:0] preset override, bits
//                     [17:16] [1]; reset code 0x1C000 = level 7.0. Write LO first: the 18 bits
//                     take effect as they stand at the load. Range: the override is clamped to
//                     the accumulator's range ACC_LO..ACC_HI (DAC levels 2..12, the modulator's
//                     range) where it leaves this block (preset_ovr), so that a load never puts
//                     the accumulator outside the range that its limits and lockdet's clamp watch
//                     assume; LO and HI read back the bits written. An override at either end
//                     starts the loop on the clamp, which lockdet reports as a loss of lock.
//   0xD FINE      rw  [15] enable [1], [13:11] s2 [FINE_S2], [10:8] s1 [FINE_S1], [7:0] gain
//                     [FINE_GAIN]: the fine path (fine.sv)
//   0xE, 0xF      unused (read 0)
// The reset values of the overrides, of the bypass and of the fine path's fields are parameters
// (mdll_ctrl passes its own, which default to the values above: a product reset), so that a
// simulation can start with them set and no register write.
`timescale 1ns/1ps
module regs
    import mdll_pkg::*;
#(
    parameter logic          R_AUTO_RESTART  = 1'b1,
    parameter logic          R_BAND_OVR_EN   = 1'b0,
    parameter logic [3:0]    R_BAND_OVR      = 4'd0,
    parameter logic          R_K_OVR_EN      = 1'b0,
    parameter logic [KW-1:0] R_K_OVR         = KW'(1),
    parameter logic          R_PRESET_OVR_EN = 1'b0,
    parameter logic [17:0]   R_PRESET_OVR    = 18'(MID_LEVEL * LEVEL_CODES),
    parameter logic          R_BYPASS        = 1'b0,
    parameter logic          R_FINE_EN       = 1'b1,
    parameter logic [2:0]    R_FINE_S1       = 3'(FINE_S1),
    parameter logic [2:0]    R_FINE_S2       = 3'(FINE_S2),
    parameter logic [7:0]    R_FINE_GAIN     = 8'(FINE_GAIN)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          reg_we,
    input  logic [3:0]    reg_addr,
    input  logic [15:0]   reg_wdata,
    output logic [15:0]   reg_rdata,
    // control
    output logic          start,
    output logic          auto_restart,
    output logic          band_ovr_en,
    output logic [3:0]    band_ovr,
    output logic          dac_ovr_en,
    output logic [13:0]   dac_ovr,
    output logic          k_ovr_en,
    output logic [KW-1:0] k_ovr,
    output logic          preset_ovr_en,
    output logic [17:0]   preset_ovr,
    output logic          bypass,
    output logic          fine_en,
    output logic [2:0]    fine_s1,
    output logic [2:0]    fine_s2,
    output logic [7:0]    fine_gain,
    // status and read-back
    input  logic          lock,
    input  logic          lol,
    input  logic          cal_fail,
    input  logic [3:0]    state,
    input  logic [3:0]    band,
    input  logic [13:0]   code,
    input  logic [KW-1:0] k,
    input  logic [CW-1:0] c_lo,
    input  logic [CW-1:0] c_hi,
    input  logic [17:0]   preset
);
    localparam logic [3:0] A_CTRL = 4'h0, A_BAND_OVR = 4'h1, A_DAC_OVR = 4'h2, A_K_OVR = 4'h3,
                           A_STATUS = 4'h4, A_BAND = 4'h5, A_CODE = 4'h6, A_K = 4'h7,
                           A_TRIM_LO = 4'h8, A_TRIM_HI = 4'h9, A_PRESET = 4'hA,
                           A_PRESET_OVR_LO = 4'hB, A_PRESET_OVR_HI = 4'hC, A_FINE = 4'hD;

    logic [15:0] rd;
    logic [15:0] pov_lo;           // preset override, bits [15:0] and [17:16]
    logic [1:0]  pov_hi;
    logic [17:0] pov;
    assign pov = {pov_hi, pov_lo};
    // clamped to the accumulator's range (header)
    assign preset_ovr = (pov < ACC_LO) ? ACC_LO : (pov > ACC_HI) ? ACC_HI : pov;
    logic [13:0] preset_top;
    assign preset_top = preset[17:4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            auto_restart  <= R_AUTO_RESTART;
            band_ovr_en   <= R_BAND_OVR_EN;
            band_ovr      <= R_BAND_OVR;
            dac_ovr_en    <= 1'b0;
            dac_ovr       <= 14'(MID_LEVEL * 1024);
            k_ovr_en      <= R_K_OVR_EN;
            k_ovr         <= R_K_OVR;
            preset_ovr_en <= R_PRESET_OVR_EN;
            pov_lo        <= R_PRESET_OVR[15:0];
            pov_hi        <= R_PRESET_OVR[17:16];
            bypass        <= R_BYPASS;
            fine_en       <= R_FINE_EN;
            fine_s1       <= R_FINE_S1;
            fine_s2       <= R_FINE_S2;
            fine_gain     <= R_FINE_GAIN;
        end else begin
            start <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL: begin
                        start        <= reg_wdata[0];
                        auto_restart <= reg_wdata[1];
                    end
                    A_BAND_OVR: begin
                        band_ovr_en <= reg_wdata[4];
                        band_ovr    <= reg_wdata[3:0];
                    end
                    A_DAC_OVR: begin
                        dac_ovr_en <= reg_wdata[15];
                        dac_ovr    <= reg_wdata[13:0];
                    end
                    A_K_OVR: begin
                        k_ovr_en <= reg_wdata[15];
                        k_ovr    <= reg_wdata[KW-1:0];
                    end
                    A_PRESET_OVR_LO: pov_lo <= reg_wdata;
                    A_PRESET_OVR_HI: begin
                        preset_ovr_en <= reg_wdata[15];
                        bypass        <= reg_wdata[14];
                        pov_hi        <= reg_wdata[1:0];
                    end
                    A_FINE: begin
                        fine_en   <= reg_wdata[15];
                        fine_s2   <= reg_wdata[13:11];
                        fine_s1   <= reg_wdata[10:8];
                        fine_gain <= reg_wdata[7:0];
                    end
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            A_CTRL:     rd = {14'd0, auto_restart, 1'b0};
            A_BAND_OVR: rd = {11'd0, band_ovr_en, band_ovr};
            A_DAC_OVR:  rd = {dac_ovr_en, 1'b0, dac_ovr};
            A_K_OVR:    rd = {k_ovr_en, 15'(k_ovr)};
            A_STATUS:   rd = {8'd0, state, 1'b0, cal_fail, lol, lock};
            A_BAND:     rd = {12'd0, band};
            A_CODE:     rd = {2'd0, code};
            A_K:        rd = 16'(k);
            A_TRIM_LO:  rd = 16'(c_lo);
            A_TRIM_HI:  rd = 16'(c_hi);
            A_PRESET:   rd = {2'd0, preset_top};
            A_PRESET_OVR_LO: rd = pov_lo;
            A_PRESET_OVR_HI: rd = {preset_ovr_en, bypass, 12'd0, pov_hi};
            A_FINE:     rd = {fine_en, 1'b0, fine_s2, fine_s1, fine_gain};
            default:    rd = 16'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= 16'd0;
        else        reg_rdata <= rd;
    end
endmodule
