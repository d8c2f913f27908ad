# Element layout: decision time after extraction

## Problem

The first drawing of the element missed the decision time row. It placed each device row between routing channels, with metal2 tracks in the channels and metal3 trunks between them, and `signoff sim signoff/hcisa_cell.toml decision --corner slow` gave 4.63 ns on its extracted netlist against the limit of 3 ns, with 349.6 fF of extracted wiring on 2599.6 um2. Most of that load sat in the vertical runs between rows and in long parallel tracks. Hand runs of the decision deck on the schematic without wire loads (1.94 ns) put the cost of each net's load at 0.13 ns per fF on out1 and out2, 0.08 ns per fF on x1, x2, d1 and d2, 0.07 ns per fF on set and clear and 0.05 ns per fF on q and qb. About eight row and track arrangements of that style gave 4.6 to 5.3 ns.

## Fix

The element is now drawn by hand in layout/hcisa_cell.tcl, device by device and wire by wire, with a few drawing procedures in layout/hcisa_cell_draw.tcl. Side 2 is drawn as the mirror image of side 1, so d1/d2, x1/x2 and every pair of devices are mirror images, and only the two cross-couplings and the unpaired inverters are drawn once.

Every thin NMOS row has its top at y = 0 and meets the thin PMOS row across a 1.05 um gap, where the gate pads of each column overlap and are joined on poly and local interconnect. The drains of each inverter are joined by a metal1 strap through the gap beside the devices. The latch pair stands at x = ±0.81 with its drains facing the axis, and the two cross-couplings run on metal2 at different heights in the gap. The set inverter stands next to the latch, and the out1 write device of the polarity latch takes its gate from the same local interconnect in the gap. The latch-side keepers are stacked below the latch NMOS on the x1 strap, and the output and x resets above the latch PMOS. Below the core follow the thick island with the isolation device and footer, the input pair with its tail and dummy, and the n-well of the stress switches with the drain reset stack, so d1 is one vertical metal1 strap from the drain reset to the isolation drain. The response latch, the polarity storage pair and the shared inverters repeat the row pattern above the core, and the select logic, keeper control, level shifters and gate sense stand outside it.

Each attempt below matched its schematic in `signoff extract signoff/hcisa_cell.toml`, and all but the fourth were clean in Magic's full rules on build/layout/hcisa_cell.gds. The fourth still had 24 Magic DRC errors at the upper tap strip when it was measured, and it was dropped for the reason below. Per-net figures are the sums of the wiring capacitors on that net in build/extracted/hcisa_cell.spice, which that command writes.

| Arrangement | out1 (fF) | x1 (fF) | d1 (fF) | set (fF) | q / qb (fF) | Decision at slow |
|---|---|---|---|---|---|---|
| Compact drawing, out1 write device below the set inverter | 3.14 | 2.44 | 3.14 | 1.69 | 1.54 / 2.14 | 2.93 ns |
| The same, with x1 on metal3 and set on metal2 over the PMOS rows | 3.04 | 2.52 | 3.14 | 1.64 | 1.53 / 2.13 | not run |
| out1 write device beside the set inverter, gate joined in the gap | 2.86 | 2.38 | 3.15 | 1.71 | 1.54 / 2.14 | 2.90 ns |
| The same, response write devices in an n-well notch above the set inverters | 2.86 | 2.39 | 3.15 | 0.81 | 2.68 / 3.25 | not run |

The decision times were taken with `signoff sim signoff/hcisa_cell.toml decision --corner slow`. Upper metal for x1 and set saved almost nothing, because the run over the PMOS rows couples to the n-well whatever the layer, and moving the write devices next to the set inverters only moved the load from set onto q and qb. The third arrangement is the drawing.

## Result

`signoff run signoff/hcisa_cell.toml` passes DRC in both decks, LVS (95 devices, 12 ports), extraction and the planted switch-well fault on the third arrangement.

| Figure | Channel drawing | Compact drawing |
|---|---|---|
| decision.decision_ns at slow | 4.63 ns | 2.90 ns (2.64 ns rising, 2.90 ns falling) |
| hcisa_cell.wiring_fF | 349.6 fF | 177.3 fF |
| hcisa_cell.area_um2 | 2599.6 um2 | 933.6 um2 |
| out1 / x1 / d1 / set / q | 7.2 / 7.3 / 5.2 / 5.0 / 7 to 9 fF | 2.86 / 2.38 / 3.15 / 1.71 / 1.54 fF |

## Remaining

The margin is 0.1 ns, and the falling response bit sets it, through the write of q and the loop PMOS that pulls qb up. The table gives the falling decision time with the wiring capacitors of the named nets removed from the extracted element. Each figure is a hand run of `ngspice -b run.sp` on a copy of build/sim_slow/spec/decision/slow, which `signoff sim signoff/hcisa_cell.toml decision --corner slow --out build/sim_slow` writes, with those capacitors deleted from cells.spice.

| Wiring removed | Falling decision at slow |
|---|---|
| none | 2.90 ns |
| out1 and out2 | 2.46 ns |
| x1 and x2 | 2.67 ns |
| d1 and d2 | 2.63 ns |
| set and clear | 2.68 ns |
| q and qb | 2.73 ns |
| saen | 2.81 ns |
| all | 1.80 ns |

Per fF on one side, out1 now costs about 0.15 ns and set about 0.13 ns, because a minimum inverter drives set, while q and qb cost 0.05 ns. Much of what is left is in the generator devices themselves. About 1.0 fF of d1 is the coupling of the stress switch's 5 um drain stripe to its source stripes and 0.6 fF to g1, and the coupling between the two sides of a latch is 0.69 fF on out1 and 0.55 fF on q. The energy rows of the column have not been run on this drawing, because the column configuration still simulates the schematic element.
