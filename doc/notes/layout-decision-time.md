# Element layout: decision time after extraction

## Problem

The drawn element misses the decision time row. `signoff sim signoff/hcisa_cell.toml decision --corner slow` on the extracted netlist gives 4.63 ns (4.18 ns for a rising and 4.63 ns for a falling response bit) against the limit of 3 ns. The schematic gives 2.20 ns in the same bench with its estimated wire loads (`--schematic`).

The wiring is three to four times heavier than the estimate. Magic extracts about 7.2 fF on each latch output (out1, out2), 7.3 fF on each latch-side node (x1, x2), 5.2 fF on each input drain (d1, d2), 5.0 fF on set and clear and 7 to 9 fF on q and qb. The estimate was 2 fF, 0.5 fF and 1.5 fF on the first three and nothing on the response latch. Hand runs of the deck that signoff wrote for that bench, on the element netlist before its last revision, give the cost of each load. On that schematic without its wire loads (1.94 ns) an added 5 fF on one pair of nets costs 0.13 ns per fF on out1 and out2, 0.08 ns per fF on x1, x2, d1 and d2, 0.07 ns per fF on set and clear, and 0.05 ns per fF on q and qb. The tail node costs nothing. Scaling every extracted wire capacitance of that layout by 0.3 in the same hand runs brings the bench from 4.91 ns to 2.84 ns, and by 0.5 to 3.43 ns.

## Fix

The layout places each device row between routing channels, with metal2 tracks in the channels, metal1 stubs from the terminals and metal3 trunks between channels. Each arrangement below was checked with DRC, LVS and the decision bench at the slow corner.

With every device in five rows and the input pair in a common centroid of 0.5 um fingers, the output did not resolve inside the 5 ns evaluation phase. It still did not resolve with single 1 um input fingers and the latch PMOS in a row of their own above the core. Moving the level shifters and the gate sense to rows of their own below the core, so that the core channels carry fewer tracks, gave 4.71 ns. Spreading the trunks further apart gave 5.30 ns. Moving the devices that out1 and out2 drive next to the latch pair and the response driver next to qb gave 4.95 ns. Reordering the tracks between the latch rows so that the latch outputs lie nearest their rows gave 4.91 ns. Every track and stub is at minimum width, with pads only at the vias. Turning the latch rows so that their drains meet in the channel between them gave 4.99 ns. The revised element netlist, drawn in the same arrangement, gives the present 4.63 ns.

## Remaining

The channel style spends most of the load in the vertical runs between rows and in long parallel tracks. Meeting 3 ns needs a compact, hand-routed core where out1, x1, d1, set and q stay within about a third of their present capacitance, or a stronger latch and response latch that drive the drawn wiring. The cross-coupled nets, the response latch and the keepers would move into one block around the latch pair, with the drains of each inverter joined on metal1 beside the devices.
