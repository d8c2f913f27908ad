# Oxide bench events came before the rail was up

## Problem

At fast with VDDH 2.97 V the oxide bench lost VDD 31 cycles after the stress began, when vrail had reached only 2.08 V, so the bench stopped on its own rail check and printed no figure. A run without a figure fails.

## Fix

The abort and the VDD loss now come 44 cycles after rail_on rises, and the bench still checks that vrail is above 2.5 V just before each of them. The bench now runs three power-up orders: VDDH, VSTRESS and then VDD through the clamp's trip with a whole reinforcement; VDDH, VDD and VSTRESS with the abort and the VDD loss with rst_n high; and VDD with VDDH. It simulates 23 us, and the first full run at tt took 1148 CPU seconds.

## Remaining

The 44 cycles were checked at tt only, where the rail crossed 1.4 V 170 ns after rail_on. The slow corner and fast with VDDH 2.97 V have not been run with this timeline. The run is longer than the 13 minutes of the bench it replaces.
