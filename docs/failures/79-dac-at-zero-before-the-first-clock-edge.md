# The DAC sat at level 0 until the logic's first clock edge, and every realigned deck began with a dip

Runs: bench loop at tt, fref 80 MHz (docs/runs/loop.md runs 48 and 50; run folders
build/dev/loop/r48_base_tt80 and r50_tt80 of the worktree they ran in), calib_held with every
tuning-path node saved; a development deck of d_cosim alone (a two-bit Icarus module whose outputs
hold a value from t = 0, through dac_bridges).

Seen: in run 50 the held deck started with its tuning path at the held level's DC solution (the
DAC's output net, VCTRL, VCF1 and VCF all at 1141.26 mV at t = 0), yet the DAC's output net fell to
1135.6 mV in the first 4 ns, VCTRL to 1139.6 mV by 16 ns, and the edge error recovered from
+23 ps to +7 ps over the next 200 ns: the held deck's last 8 cycles still moved by 7.7 ps against
the 8 before them, and it was continued. The same dip starts every realigned deck (align, held,
closed loop) of the bench since d_cosim came into it.

Cause: d_cosim starts the Verilog with every register x; the reset acts only at the first rising
clk edge with rst_n low (tandemrail/cosim.py), which REFCK brings some 4 ns into the deck; until
then the bridged dac_t outputs sit at 0 V and T0..T13 turn every DAC cell off. 4 ns without the
DAC's some 100 uA on its 20 pF net is the 5.6 mV seen. In the product the logic has run in reset
over many reference edges before the loop closes, with the DAC at the preset.

Mended: the d_cosim's top is a bench module that holds dac_t at the preset's thermometer code
until the first rising clk edge (tandemrail/sv/dfilt_start.sv around rtl/dfilt.sv at first; since
mdll_ctrl replaced dfilt in the loop, tandemrail/sv/ctrl_start.sv around mdll_ctrl, which also
holds the fine code at 64). The development deck showed that
d_cosim passes a module's t = 0 output values to its bridges at once (within its own delay): the
T lines reach the preset's level by 0.2 ns. benches/blocks/dcosim_smoke.py checks T0..T13 against
the preset's level between 0.5 ns and the first clock edge (it failed with dfilt alone as the top).
