# Constraints of mdll_ctrl (rtl/) for the stock OpenROAD flow on sky130_fd_sc_hd (bench flow,
# benches/flow.py). The flow reads ABC's clock period from the first `set clk_period` here: keep it
# first.
set clk_period 10.0
# REFCK, the reference clock (port clk): 100 MHz, above the product's 50-80 MHz references.
create_clock -name clk -period $clk_period [get_ports clk]

# DIV (port div), the ring divided by 8, clocks the frequency counter's div domain (fcount). The
# ring free-runs during calibration and reaches about 950 MHz at its fastest band and level, so DIV
# about 119 MHz: 8 ns (125 MHz, a 1 GHz ring) bounds it. It is asynchronous to clk.
set div_period 8.0
create_clock -name div -period $div_period [get_ports div]

# On-chip variation: 5 % on cells and nets, early and late, data and clock paths.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port budgets. All of them count from REFCK at the clk port: the analog side (the detector's
# resampler, the DACs, bank, regulator, divider) and the register interface of the core are clocked
# by REFCK as it reaches this logic, not by its clock tree, so the tree's latency counts against
# the logic (the flow propagates the clock once the tree is built).
# Drive and load: a kit buffer drives every input; every output sees 20 fF (a DAC switch's gate
# and its wire, or a register input of the core beside it).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n early reg_we reg_addr[*] reg_wdata[*]}]
set_load 0.02 [all_outputs]

# EARLY, the detector's decision: its second flip-flop resamples on the falling REFCK edge (bbpd's
# CKB is REFCKB), so EARLY is synchronous to clk and changes after the falling edge. Budget: 2.0 ns
# after that edge for the resampler's clock-to-output and its wire (max); at least 0.1 ns (min).
# It leaves 3 ns to the rising edge at 100 MHz (4.25 ns at 80 MHz).
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports early]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports early]

# Register interface from the core, clocked by the same reference-rate clock (REFCK goes on to the
# core): 3.0 ns of the core's clock-to-output and wiring (max), 0.2 ns at least (min).
set_input_delay -clock clk -max 3.0 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]

# rst_n, the IP's reset from the core: asserted asynchronously at every flop and released through
# two flops in each domain (mdll_ctrl's rsync in clk, fcount's dsync in div), so the release may
# come at any time against either clock. Budget: it reaches the two synchronisers' flops within
# 5 ns of the port (a bound, not a clock relation); no hold relation to either clock.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The analog side's inputs (the IP's outputs to its blocks): dac_t (idac), fine (fdac), band
# (bank), mode (sel), ldo_en, bias_en, div_rstb (ldo, bias, div8). Budget: settled 3.0 ns before
# the next REFCK edge (7 ns of the 10 ns cycle, 9.5 at 80 MHz, for the logic and the tree), so that
# each DAC and switch has its new code for the whole reference cycle less 3 ns; 0 ns hold (the
# analog side has no hold time: a code counts from when it settles).
set analog_outputs [get_ports {dac_t[*] fine[*] band[*] mode ldo_en bias_en div_rstb}]
set_output_delay -clock clk -max 3.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# Status and read data to the core (lock, lol, cal_fail, reg_rdata): 3.0 ns for the core's setup
# and wiring (max), 0 ns hold (min).
set core_outputs [get_ports {lock lol cal_fail reg_rdata[*]}]
set_output_delay -clock clk -max 3.0 $core_outputs
set_output_delay -clock clk -min 0.0 $core_outputs

# The frequency counter's clock-domain crossing, div -> clk (fcount: the Gray code register dgray
# sampled by the two-flop synchroniser g1, g2). The two clocks are asynchronous, so no clock
# relation holds; what the scheme needs is that the Gray bits arrive at g1 with a skew under one
# DIV period (8 ns at the fastest), so that a sample is the old or the new count. Bound: every
# dgray -> g1 path within 5.0 ns (its clock latencies ignored: the skew of its data alone), and no
# hold check (a hold relation between asynchronous clocks means nothing). There is no clk -> div
# path (the div domain takes only DIV and rst_n).
set_max_delay 5.0 -from [get_clocks div] -to [get_clocks clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]
