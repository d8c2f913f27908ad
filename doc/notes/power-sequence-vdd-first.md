# VDD ahead of VDDH forward-biases the thick PMOS wells

## Problem

The first power sequence limited only VSTRESS against VDDH, and the oxide testbench raised VDD and VDDH in both orders. Every drain reset PMOS of the element, its series device and the gate-sense inverter of the isolation keepers have their source on VDD and their n-well on VDDH. With VDD at 1.8 V and VDDH at 0 V these source-to-well junctions are forward-biased. One element then drives 3.16 mA into the VDDH rail at tt (tests/cases/power_sequence/vdd_first.sp), against 0.38 uA when VDDH comes up first (vddh_first.sp). Across a column that is about 50 mA of substrate injection, a latch-up hazard, and neither oxide row saw it.

## Fix

The power sequence now requires VDD to stay at most VDDH + 0.3 V at power-up and at power-down, as the README states. The oxide testbench runs only the two allowed orders (VDDH first, and VDD ramped with VDDH) and prints the largest current back into VDDH as well_forward_ua, held to 1 uA an element. The test tests/power_sequence/test_power_sequence.tcl runs both one-element cases on every CI run.

That row is still unmet, for another reason. When saen falls, the shifter outputs g1 and g2 are lifted about 0.24 V above VDDH through the overlap of the isolation devices, and the shifter's hold PMOS returns the charge into VDDH as a peak of 27 to 70 uA an element.
