# Calibration from static DAC levels missed the dithered operating point

Run: development deck benches/dev/loop_dev.py with the ring core and the tuning path (bias, idac,
lpf, ldo) as transistors and the other blocks behavioural, tt, fref 80 MHz, K = 16, 240 cycles.

Seen: not locked. Calibration (static DAC levels 3, 7 and 11 in band 4, quadratic fit) put 640 MHz
at level 9.49; in the loop the integral code climbed at one step a cycle for all 240 cycles and
the ring still ran about 0.9 % slow at cycle 30 (108 ps of edge error).

Cause: with the modulator dithering the DAC at the reference rate, the transistor DAC's switching and
the regulator give a mean VDDR about 3 mV below the one of a static level, 0.2 level of code; at
16 counts a cycle (1/1024 of a level) the integral path needs hundreds of cycles to make that up.

Fix: calibration ends with a dithered run (the whole mdll, the modulator at the preset code with a
zero step, realignment off), which measures the frequency that the loop will start from and
corrects the level by the tuning slope; its tuning-path voltages become the loop's preset. On this
deck's netlist the dithered run measured 638.17 MHz at level 9.493 and moved the preset to 9.698,
where the loop's own code had been heading.
