// Testbench of rtl/dfilt.sv (PRESET and K passed down, set with -Ptb_dfilt.<name> at compile time): stimulus lines
// "rst_n early"; trace lines "pre_code pre_dac_t post_code post_dac_t" (dac_t in binary).
`timescale 1ns/1ps
module tb_dfilt #(parameter logic [17:0] PRESET = 18'd114688, parameter int K = 8);
    logic clk = 0, early = 0;
    logic rst_n;   // x until the first stimulus line: its 0 is then a negedge (async reset)
    logic [13:0] dac_t;
    logic [17:0] code;
    dfilt #(.PRESET(PRESET), .K(K)) dut (.clk, .rst_n, .early, .dac_t, .code);
    integer fi, fo, r, a, b;
    logic [17:0] pc;
    logic [13:0] pd;
    `include "tb_stim.svh"
    initial begin
        `TB_OPEN(fi, fo)
        while (1) begin
            r = $fscanf(fi, "%d %d\n", a, b);
            if (r != 2) break;
            rst_n = a[0]; early = b[0];
            #1 pc = code; pd = dac_t;
            #4 clk = 1;
            #1 $fwrite(fo, "%0d %b %0d %b\n", pc, pd, code, dac_t);
            #4 clk = 0;
        end
        $fclose(fo);
        $finish;
    end
endmodule
