# The accumulator and the modulator in one cycle missed 100 MHz at the slow corner

Run: Yosys 0.69 (`synth -flatten`, `dfflibmap` and `abc -D 10000` on
sky130_fd_sc_hd__ss_100C_1v60) and OpenSTA on the mapped netlist with ideal clocks and no wire
load, 10 ns on clk and div, 2 ns of input and output delay (build/dev/logic/sta.tcl); RTL of commit
3b89d97.

Seen: worst setup slack on clk -0.18 ns, from the sequencer's state register through the decode of
the integral step (K << gear) into the accumulator's adder, limit compare and load mux. With the
step registered, the next path was -1.13 ns: from the accumulator's code through the choice of the
modulator's input, the modulator's clamp compares, its three-operand error-feedback adder and its
rounding into the level register.

Cause: two arithmetic stages in one reference cycle: the accumulator (19-bit add, two 18-bit limit
compares) and the modulator (clamp, 16-bit three-operand add, rounding) with a multiplexer between
them. The flow would add wires and a 5 % derate to that.

Fix: the integral step and the modulator's input are registers in mdll_ctrl (rtl/mdll_ctrl.sv):
the level follows a decision one cycle later (n + 2 instead of n + 1). The same estimate then gave
+1.27 ns on clk. Bench rtl was unchanged (20 cases, 0 failures); lock came at 25.13 us at 50 MHz
(24.97 us before) and 16.59 us at 80 MHz (16.56 us).
