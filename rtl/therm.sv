// therm: DAC level 0..14 to the thermometer code of the 15-level current DAC: level L turns on
// dac_t[0] .. dac_t[L-1]. Levels above 14 (not produced by dsm2) turn on all 14 cells.
`timescale 1ns/1ps
module therm (
    input  logic [3:0]  level,
    output logic [13:0] dac_t
);
    always_comb begin
        for (int i = 0; i < 14; i++) dac_t[i] = (level > 4'(i));
    end
endmodule
