// Testbench of rtl/dsm2.sv: stimulus lines "rst_n x"; trace lines "pre_level post_level".
`timescale 1ns/1ps
module tb_dsm2;
    logic clk = 0;
    logic rst_n;   // x until the first stimulus line: its 0 is then a negedge (async reset)
    logic [13:0] x = 0;
    logic [3:0] level;
    dsm2 dut (.clk, .rst_n, .x, .level);
    integer fi, fo, r, a, b;
    logic [3:0] pre;
    `include "tb_stim.svh"
    initial begin
        `TB_OPEN(fi, fo)
        while (1) begin
            r = $fscanf(fi, "%d %d\n", a, b);
            if (r != 2) break;
            rst_n = a[0]; x = b[13:0];
            #1 pre = level;
            #4 clk = 1;
            #1 $fwrite(fo, "%0d %0d\n", pre, level);
            #4 clk = 0;
        end
        $fclose(fo);
        $finish;
    end
endmodule
