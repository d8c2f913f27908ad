# The well figure counted returned charge as forward bias

## Problem

well_forward took the peak current into VDDH. That peak is mostly charge that kicked nodes return through the supply, such as g1 and g2 lifted above VDDH when saen falls, and it read 27 to 70 uA an element with no supply order at fault.

## Fix

The oxide bench now averages the current into VDDH over the last 20 ns of each of 28 quiet intervals (every supply step and every held mode of three power-up orders, the abort, the VDD loss and power-down) and judges the largest, per element. It prints the peak and the largest junction forward bias of any device (node, bulk and time, from the generated watch list) beside it, unjudged. The first full run at tt (before the last changes to the drivers) gave a peak of 50 uA an element at the evaluation's saen edge and a largest junction forward bias of 0.61 V on xgate.off_h at the abort. The VDD-first case of tests/power_sequence still drives 3.16 mA into VDDH at the end of its quiet interval, 3000 times the limit.

## Remaining

off_h in the stress gate's shifter is kicked 0.61 V below ground when the fast rail_on edge turns xset_n off at an abort. It is a thick-device node and no row judges it, but it forward-biases the junction for a moment.
