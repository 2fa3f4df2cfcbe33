// Testbench of rtl/acc.sv: two instances, the full 18-bit range and a narrow [LO, HI] range, fed
// the same stimulus lines "rst_n early k" (k on k_next: acc registers it at the edge and steps by
// it at the next). Trace lines: "pre_full pre_narrow post_full post_narrow post_msb_full"
// (decimal; x/z print as letters).
`timescale 1ns/1ps
module tb_acc;
    logic clk = 0, early = 0;
    logic rst_n;   // x until the first stimulus line: its 0 is then a negedge (async reset)
    logic [5:0] k = 0;
    logic [17:0] c_full, c_nar;
    logic [13:0] m_full, m_nar;
    acc #(.PRESET(18'd131072)) u_full (.clk, .rst_n, .early, .k_next(k), .code(c_full),
        .msb(m_full));
    acc #(.PRESET(18'd1500), .LO(18'd1000), .HI(18'd2000)) u_nar (
        .clk, .rst_n, .early, .k_next(k), .code(c_nar), .msb(m_nar));
    integer fi, fo, r, a, b, c;
    logic [17:0] pf, pn;
    `include "tb_stim.svh"
    initial begin
        `TB_OPEN(fi, fo)
        while (1) begin
            r = $fscanf(fi, "%d %d %d\n", a, b, c);
            if (r != 3) break;
            rst_n = a[0]; early = b[0]; k = c[5:0];
            #1 pf = c_full; pn = c_nar;
            #4 clk = 1;
            #1 $fwrite(fo, "%0d %0d %0d %0d %0d\n", pf, pn, c_full, c_nar, m_full);
            #4 clk = 0;
        end
        $fclose(fo);
        $finish;
    end
endmodule
