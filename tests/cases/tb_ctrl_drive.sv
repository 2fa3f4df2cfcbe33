// tb_ctrl_drive: a second root beside mdll_ctrl (iverilog -s mdll_ctrl -s tb_ctrl_drive), which
// drives mdll_ctrl's input ports by hierarchical force, as a co-simulator drives the ports of a
// root module, so that mdll_ctrl is configured by its own parameters alone
// (-P mdll_ctrl.NAME=value). Clock period 10 ns; rst_n low over the first three rising edges;
// early changes on falling edges, from a 16-bit LFSR (seed 0xACE1), one bit a cycle; no register
// write; div held low. Runs +cycles=N rising edges (default 300) after the release.
`timescale 1ns/1ps
module tb_ctrl_drive;
    logic clk = 1'b0, rst_n = 1'b0, early = 1'b0;
    logic [15:0] lfsr = 16'hACE1;
    integer n, cycles;
    initial begin
        force mdll_ctrl.clk = clk;
        force mdll_ctrl.rst_n = rst_n;
        force mdll_ctrl.early = early;
        force mdll_ctrl.div = 1'b0;
        force mdll_ctrl.reg_we = 1'b0;
        force mdll_ctrl.reg_addr = 4'd0;
        force mdll_ctrl.reg_wdata = 16'd0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 300;
        repeat (3) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        rst_n = 1'b1;
        for (n = 0; n < cycles; n++) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            early = lfsr[0];
        end
        $finish;
    end
endmodule
