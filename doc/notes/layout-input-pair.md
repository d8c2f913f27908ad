# Element layout: input pair fingers

## Problem

A common-centroid input pair needs at least two fingers for each device. With the pair's 1 um width split into two 0.5 um fingers of nfet_01v8_lvt, the narrow fingers fall into a weaker model bin. A hand run of the deck that signoff wrote for the decision bench at the slow corner, on the schematic without its wire loads, goes from 1.94 ns to 2.36 ns with that split alone. At 2 fingers of 1 um each the device would be twice as wide as the schematic.

## Fix

Each input device is one 1 um finger. The two devices stand side by side at the centre, N1 left and N2 right, with their tail sources facing the two tail fingers between them and an lvt dummy of the same size outside each. The cross-coupled pair, the reset devices and every other pair of the element are mirrored about the same axis, and every net of one side is routed as the mirror image of its partner.

## Remaining

The pair is mirror symmetric but not common centroid, so a linear gradient across the pair adds offset. A common-centroid pair needs the element's sizing to change to two fingers of a width whose model bin keeps the speed.
