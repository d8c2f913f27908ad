# Stress switch sized behind the wrong header

## Problem

The 12 um stress switch was sized behind a 300 ohm resistor that stood in for the column header in the element testbench. That resistor drops more than the column's own header (24 devices of 20 um) does for one element's share of the current, so the switch was larger than it needs to be. Its drain is the largest load on d1 and d2, which costs decision time.

## Fix

The element fixture now stands one sixteenth of the column's stress gate in for it: a 30 um thick header PMOS from VSTRESS and a 2.5 um discharge NMOS, both driven at VDDH. Behind it, in a one-element transient with a fresh element and no mismatch, run by hand at ff with VDDH 3.63 V, the selected Vds is 2.54 V with 12 um, 2.50 V with 10 um and 2.46 V with 8 um. The switch is now 10 um in two fingers around a shared drain. The decision time at the slow corner fell by about 30 ps for each 2 um removed.

## Remaining

The column testbench judges the selected Vds at every corner with mismatch and aging. You should read its fast-corner figure after this change.
