# The stress hold ran on delay cells instead of the rail

## Problem

A reset or a loss of VDD clears rail_on and stress together. The drivers held stress for about 1.3 ns after stress_in fell, with four dlymetal6s6s_1 cells and an or2, so that each element kept its stressed side until the stress gate had discharged vrail. The hold was a guess at the discharge time, not a reading of it, and at ff the fast input edge kicked the inner nodes of the delay cells to 2.07 V against VDD, above the oxide limit.

## Fix

The stress gate now reports the rail at VDD level. A thick inverter reads vrail with its trip near 0.7 V, and a thin inverter gives rail_up. In the drivers an and-or gate of thick devices keeps stress high while its own output, rail_up and power_good are all high, so stress falls only once the rail is nearly discharged, whatever the corner. In a run at tt the elements left stress 0.3 ns after vrail crossed 0.7 V at an abort. With stress_hold low the AND term stays low, so a rail that is up without stress never raises stress, and power_good keeps the latch clear while VDD comes up, when rail_up reads high for a moment. A kit a21o did the same job first, but its stack nodes were kicked 0.27 V beyond the rails by the stress_in edge, 2.07 V across a thin device at tt, so the gate uses thick devices. In the normal sequence rail_on falls two cycles before stress and the interlock changes nothing.

## Remaining

The interlock follows the rail, so a rail that never discharges would hold the elements on their stressed side until VDD is lost. The discharge device is the only path, and the oxide bench checks that the rail comes down at every abort and VDD loss.
