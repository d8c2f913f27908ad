# Start-up current came from edges and ramps, not from the header alone

## Problem

start_up read 1.31 uA an element at fast with VDDH 3.63 V. The peak was not in the 0.5 us VSTRESS ramp but at 1.80 us, before VSTRESS rose, at the first isolate edge, when the 32 switch gates fell together and kicked vrail to -0.3 V and the VSTRESS node through the header. The ramp itself gave 0.1 uA an element. With VDD absent, a VDDH ramp also lifted the floating rail to 1 V through the junctions in the VDDH well.

## Fix

A 3.6 pF MIM capacitor on vrail holds it within 15 to 50 mV at the isolate edge and within 0.15 V during a VDDH ramp. VSTRESS and VDDH each get 3.6 pF of MIM decoupling at the header, the VSTRESS pair behind 48 ohm of poly that damps the force line's ring. The decoupling makes the VSTRESS ramp itself the largest start-up current, so the ramps are limited. In a column-only run at fast with VDDH 3.63 V, 2 us ramps of VSTRESS and VDDH gave 6.6 uA and 4.7 uA peaks (0.41 and 0.29 uA an element). The same run with 0.5 us ramps gave 1.47 uA an element for VDDH. The fastest accepted ramps are therefore 2 us from 0 V to full for both VDDH and VSTRESS, about 1.8 V/us and 1.4 V/us, and the oxide bench ramps exactly that fast. The first full oxide run at tt read 0.42 uA an element in all three power-up orders.

## Remaining

The margin at 2 us is about 2.4 times. Faster ramps down to about 1 us stay under 1 uA an element by these figures but were not run at every corner.
