// Testbench of rtl/fine.sv: stimulus lines "rst_n on x s1 s2 g" (one a clock cycle); trace lines
// "pre_fine post_fine m1 m2": the fine code 1 ns after the inputs change (before the rising edge)
// and 1 ns after the edge, with the two sections' registers after the edge.
`timescale 1ns/1ps
module tb_fine;
    parameter int X0 = 7168;
    logic clk = 0;
    logic rst_n;   // x until the first stimulus line: its 0 is then a negedge (async reset)
    logic on = 0;
    logic [13:0] x = 0;
    logic [2:0] s1 = 0, s2 = 0;
    logic [7:0] g = 0;
    logic [6:0] fine;
    fine #(.X0(14'(X0))) dut (.clk, .rst_n, .on, .x, .s1, .s2, .g, .fine);
    integer fi, fo, r, a, b, c, d, e, h;
    logic [6:0] pre;
    `include "tb_stim.svh"
    initial begin
        `TB_OPEN(fi, fo)
        while (1) begin
            r = $fscanf(fi, "%d %d %d %d %d %d\n", a, b, c, d, e, h);
            if (r != 6) break;
            rst_n = a[0]; on = b[0]; x = c[13:0]; s1 = d[2:0]; s2 = e[2:0]; g = h[7:0];
            #1 pre = fine;
            #4 clk = 1;
            #1 $fwrite(fo, "%0d %0d %0d %0d\n", pre, fine, dut.m1, dut.m2);
            #4 clk = 0;
        end
        $fclose(fo);
        $finish;
    end
endmodule
