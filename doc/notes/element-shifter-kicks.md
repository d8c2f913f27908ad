# Shifter outputs kicked past their rails

## Problem

Three kicks were seen at the shifter outputs and the latch-side nodes. The reset edge of d and x lifted g 0.24 V above VDDH at the typical corner and 0.30 V at ff with VDDH 3.63 V, through the isolation channel and the switch overlap. The shifter's hold PMOS returned that charge into VDDH as a current peak. When a side becomes selected, the falling g and selb edges pulled h to -0.50 V through the load PMOS gate and the pull-down overlap, while neither device held h. The fast falling g at the isolate edge also injected its channel charge into x, which went to -69 mV at ff and put 2.02 V across N3 or N4.

## Fix

Each shifter carries a thick gate capacitor on g (4 um by 2 um) and on h (2 um by 2 um). g and h move only with the mode, so an evaluation does not pay for them. In a one-element transient with the column drivers, run by hand, g now rises 0.12 V above VDDH at tt and 0.15 V at ff, h falls to -0.23 V at tt and -0.25 V at ff, and x falls to -37 mV at ff. The current peak into VDDH at a saen fall fell from 51 uA to 32 uA at tt.

## Remaining

The largest current into VDDH in the same run is now about 51 uA at a reset in stress. It is the displacement current of the rail and drain junctions in their VDDH n-wells as vrail and the stressed drain fall. A narrower pull-down on h (0.84 um) takes the h kick at ff to -0.19 V, but its margin against the load PMOS at ss and -20 C was not checked with mismatch, so it was left at 2 um.
