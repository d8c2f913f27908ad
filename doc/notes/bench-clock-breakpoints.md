# Bench clock without breakpoints

## Problem

A pulse source sets a breakpoint at each corner of its waveform, four in every clock cycle, and after each breakpoint ngspice cuts the integration order to one and restarts the step at a tenth of the gap to the next corner. An idle clocked cycle of the column therefore costs 40 to 65 time points. To save them, the clock of the column and oxide benches was tried as a behavioural source, a sine squared by a logistic with the 80 ps from 10% to 90% of a 100 ps linear edge, which sets no breakpoints.

## What was seen

- In the column bench (largest step 10 ns) the stress never ended and busy never fell. A run that saved the clock found no clock edge above 0.6 mV from 2900 to 3000 ns, after the clock had resumed from its stop at 2895 ns. With nothing else moving, the step had grown to 10 ns, one clock period, so every point fell in the low half of a cycle and ngspice never saw an edge.
- With the largest step held to 2 ns, every one of the first 105 edges was found and the staircase cost 30% fewer Newton iterations (15761 against 22594 to 1050 ns, tt). The crossing times of the clock still moved by up to 0.5 ns between a 1 ns and a 2 ns largest step, because the edges were crossed in steps of some hundreds of ps, so the sequencer's edges were placed no better than that.
- In the oxide bench (largest step 4 ns, trtol 1) the run at tt, VDDH 2.97 V took 919 s of CPU against 886 s for the pulse clock run beside it, and the largest pair read 1.9006 V instead of 1.9014 V.

## Fix

The benches keep their pulse clocks. A source without breakpoints cannot guarantee that each edge is seen, and where it is safe it saved nothing in the oxide bench. The column bench saves its time by stopping the pulse clock in the stress instead (design note "Column bench: run time").
