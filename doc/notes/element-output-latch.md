# Response bit with a plain buffer

## Problem

With out as a plain buffer of out1, the response bit rests high during reset and does not move at all when the element decides high. The decision time could then be measured for one input sign only.

## Fix

Each StrongARM output drives one inverter, and the two inverters set and clear a NOR latch that holds the response bit through reset. out follows the latch. The decision testbench fires with the opposite sign first, so out moves in both directions. Because out1 and out2 see the same inverter input whatever the latch holds, the previous result does not load the latch and leaves no hysteresis in the offset.
