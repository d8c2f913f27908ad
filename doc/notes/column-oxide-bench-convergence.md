# Oxide testbench stalled while VDDH came up

The first full run of the oxide testbench had not finished after 16 minutes. A run cut off at 0.3 us took 8 minutes. It needed about 42 Newton iterations for each time point while VDDH ramped through 0.3 to 1 V with VDD still at 0 V, against 3 to 4 iterations a point elsewhere. The column alone, the sequencer alone and the column with its `.ic` state each ramped through the same window in under 700 iterations.

The cause was the pair of behavioural sources that set the inputs to half of VDD (`v = v(vdd)/2 + 1m*v(sign)`). With the sequencer in place they made the same window take 100,000 iterations. Replacing them with a resistive divider on VDD and two small PWL sources for the 2 mV difference brought the window back to 225 iterations for 92 time points.

Avoid behavioural sources that follow a supply node in testbenches that ramp the supplies, and use passive dividers instead.
