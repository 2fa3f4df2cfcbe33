// Testbench of rtl/therm.sv: every 4-bit level, trace lines "level dac_t" (dac_t in binary).
`timescale 1ns/1ps
module tb_therm;
    logic [3:0] level;
    logic [13:0] dac_t;
    therm dut (.level, .dac_t);
    integer fo;
    initial begin
        string fout;
        if (!$value$plusargs("out=%s", fout)) $fatal(1, "missing +out=PATH");
        fo = $fopen(fout, "w");
        for (int i = 0; i < 16; i++) begin
            level = 4'(i);
            #1 $fwrite(fo, "%0d %b\n", level, dac_t);
        end
        $fclose(fo);
        $finish;
    end
endmodule
