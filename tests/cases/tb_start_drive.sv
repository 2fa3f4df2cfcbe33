// tb_start_drive: a second root beside the transistor loop's d_cosim top mdll_ctrl_start
// (tandemrail/sv/ctrl_start.sv; iverilog -s mdll_ctrl_start -s tb_start_drive), driving its input
// ports by hierarchical force as a co-simulator drives a root's ports, so that it is configured by
// its own parameters alone. At 1 ns, before the first clock edge, it prints "start <dac_t> <fine>"
// (binary) once; then: clock period 10 ns from 5 ns, rst_n low over the first three rising edges,
// early alternating on falling edges for the first 40 cycles after the release, then 2 early of
// every 3, except for +run_len=L cycles (default 0) from +run_at=A (default 0) after the release,
// where early is held at 1 (a run of equal decisions: lockdet's run, the re-acquisition); div low;
// no register write. Runs +cycles=N rising edges (default 120) after the release.
// With +late_run=M: early alternating throughout, but late for M cycles from cycle 60
// (tests/test_agree.py: more than LOL_RUN_CYCLES in a row after S_TRACK, the re-acquisition).
// With +dac it also prints "dac <time ps> <dac_t>" (binary) at every falling clock edge.
`timescale 1ns/1ps
module tb_start_drive;
    logic clk = 1'b0, rst_n = 1'b0, early = 1'b0;
    integer n, cycles, run_at, run_len, late_run;
    always @(negedge clk)
        if ($test$plusargs("dac")) $display("dac %0t %b", $time, mdll_ctrl_start.dac_t);
    initial begin
        force mdll_ctrl_start.clk = clk;
        force mdll_ctrl_start.rst_n = rst_n;
        force mdll_ctrl_start.early = early;
        force mdll_ctrl_start.div = 1'b0;
        force mdll_ctrl_start.reg_we = 1'b0;
        force mdll_ctrl_start.reg_addr = 4'd0;
        force mdll_ctrl_start.reg_wdata = 16'd0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 120;
        if (!$value$plusargs("run_at=%d", run_at)) run_at = 0;
        if (!$value$plusargs("run_len=%d", run_len)) run_len = 0;
        if (!$value$plusargs("late_run=%d", late_run)) late_run = 0;
        #1 $display("start %b %b", mdll_ctrl_start.dac_t, mdll_ctrl_start.fine);
        #4 clk = 1'b1;
        #5 clk = 1'b0;
        repeat (2) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        rst_n = 1'b1;
        for (n = 0; n < cycles; n++) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            if (late_run > 0) early = (n >= 60 && n < 60 + late_run) ? 1'b0 : ~early;
            else              early = (n >= run_at && n < run_at + run_len) ? 1'b1
                                    : (n < 40) ? ~early : (n % 3 != 0);
        end
        $finish;
    end
endmodule
