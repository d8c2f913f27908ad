# Stress switch width

## Problem

A 6 um stress switch gave a selected drain-source voltage of 2.37 V at the fast corner, below the lower limit of 2.4 V. The thick PMOS with 2.75 V of gate drive has about 1.9 kohm at 6 um and 85 C, and the selected device draws 177 uA there. The 300 ohm header resistor of the element testbench takes another 53 mV.

## Fix

The switch is 12 um wide, drawn as two fingers around a shared drain so that the drain junction stays that of a 6 um device. The selected voltage is then 2.54 V at the fast corner, 2.65 to 2.68 V at the typical corner and 2.75 V at the slow corner. A 16 um switch reaches 2.59 V at the fast corner but costs about 10 fJ an evaluation and 40 ps of decision time at the slow corner.
