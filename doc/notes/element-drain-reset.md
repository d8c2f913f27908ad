# Element drain reset too slow

## Problem

With only the thick reset PMOS on d1 and d2 (0.42 um by 0.5 um), the drains had reached only about 1.64 V three nanoseconds into the reset phase at the typical corner. The drain node carries the junction and overlap of the stress switch, and a thick PMOS with 1.8 V on its gate gives little current. Each firing therefore began from a lower and history-dependent drain voltage. That flattered the decision time and would leave a memory of the previous result in the offset.

## Fix

Thin reset PMOS devices (P7, P8) now reset x1 and x2 on saen, and the drains follow through the isolation devices, whose gates sit at VDDH in normal mode. The thick devices remain on d1 and d2 to hold them whenever the latch is reset. With a complete reset, the slow-corner decision time rose from 2.14 ns to 2.46 ns, which is the honest figure for that sizing.
