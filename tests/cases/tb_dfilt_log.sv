// tb_dfilt_log: drives rtl/dfilt.sv with a fixed early pattern so that its simulation log
// (DFILT_LOG, "time_ns code level early" a rising clock edge) can be read back by
// tandemrail.cosim.read_code in tests/test_loopbench.py. Clock period 10 ns; rst_n is low over the
// first two rising edges (the registers start unknown, so the first line logs x); early changes
// on falling edges, one bit of PATTERN a cycle, LSB first.
`timescale 1ns/1ps
module tb_dfilt_log;
    localparam logic [19:0] PATTERN = 20'b1011_0010_1110_0001_0110;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic early = 1'b0;
    logic [13:0] dac_t;
    logic [17:0] code;
    integer i;

    dfilt #(.PRESET(18'd114688), .K(16)) dut (.clk(clk), .rst_n(rst_n), .early(early),
                                             .dac_t(dac_t), .code(code));

    always #5 clk = ~clk;

    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        for (i = 0; i < 20; i++) begin
            @(negedge clk);
            early = PATTERN[i];
        end
        @(negedge clk);
        $finish;
    end
endmodule
