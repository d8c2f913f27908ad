# The discharge device overlapped the header at rail-off

## Problem

The discharge device turned on from on_h while the header gate was still climbing, so VSTRESS fed the discharge device through the header for a moment (1.37 mA out of VSTRESS at rail-off against 0.94 mA steady at tt, 2.2 mA pushed back). With the tester's force line the pin could ring above VDDH + 0.3 V.

## Fix

The discharge gate is now a NOR of on_h and a sense of the header gate with its trip near 0.8 VDDH, so the discharge device opens only once the header is off. Its long pull-downs close it over about 10 ns at rail-on, so its channel charge does not kick the rail. The oxide bench feeds VSTRESS through 10 nH and 1 ohm and prints the VSTRESS current and the pin voltage at every rail edge. At tt the pin reached at most 2.95 V, and VSTRESS pushed at most 1.8 mA back into the tester after rail-off. The header gate rises 1.5 ns before the discharge gate.

## Remaining

The fast corner with the force line has not been run with the decoupling in place. Before the decoupling, the tt pin reached 3.13 to 3.16 V.
