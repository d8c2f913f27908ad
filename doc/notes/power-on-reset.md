# A VDD loss with rst_n high left the sequencer in stress

## Problem

When VDD is lost during a stress and returns while rst_n stays high, nothing resets the sequencer. The clamp and the rail gate's VDD sense have no memory, so the sequencer and the polarity latches come up in whatever state they reach. From ISOLATE, SELECT or STRESS the rail returns within a cycle of VDD passing the rail gate's trip and stresses a random side of each element for up to 2^34 cycles. In the oxide bench the cosimulated sequencer even keeps its STRESS state through the loss, so this is what the bench shows without a power-on reset.

## Fix

The power clamp now gives power_good, a VDD-level output of the column made by a thick inverter from safe_h. Its thick pull-down holds power_good low whenever safe_h is high, that is while VDD is below the clamp's trip near 1.1 V, even when VDD is too low for any logic. The sequencer ANDs power_good into its asynchronous reset and keeps the two-flop synchronous release, so after VDD returns it passes through HOLD into IDLE. A new reinforcement has to start with a fresh fire and capture. The stress hold in the drivers takes power_good too, so that its latch cannot come up set while VDD rises.

The oxide bench loses VDD 44 cycles into a stress with rst_n high, brings it back 200 ns later and checks that vrail stays below 0.5 V for the 60 cycles after it returns. tests/sequencer checks the reset, the release and a fresh reinforcement after a drop of power_good.

## Remaining

The trip of power_good is the clamp's, without hysteresis. A supply that hovers near 1.1 V can toggle it, which keeps the sequencer in reset and is safe.
