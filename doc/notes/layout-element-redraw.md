# Element layout: redraw with the reset resistor, equaliser and keeper footer

## Problem

The element drawn at commit 092ccd9, on a branch, with the new devices of the oxide and energy repairs (design notes "Thin-oxide peaks left after the element and column repairs" and "Element energy with the flips counted") passes DRC in both decks, LVS (119 devices in netgen's count, 12 ports), extraction and the planted switch-well fault, but it misses the decision time row. `signoff run signoff/hcisa_cell.toml` gives 3.093 ns falling and 2.956 ns rising at slow against the limit of 3 ns, with 213.2 fF of extracted wiring on 1054.9 um2.

## Drawing

The reset gates of the latch (output, x and drain resets and the equaliser) take saen_reset, and the tail keeps saen. Both nets have gates on the axis at each end of the core, so saen_reset runs on metal4 along the axis from the drain reset line at the bottom to the reset gate line above the latch PMOS and on to the resistor, and the saen spine on metal3 goes round the saen_reset contact in a symmetric loop. The resistor is a two-segment snake of res_high_po_0p35 above the upper rows, turned so that both heads face saen at the right-hand end. The generator's segment length of 11.01 um extracts as 17.99 um.

The equaliser stands at the axis between the two output resets, which moved out to x = ±1.0 with the x resets above them, and its drains join the out1 and out2 straps on metal1. The keeper footer devices and the park PMOS take the upper corners, each side with a thick NMOS in a substrate ring and a thick PMOS in an n-well on vdd, 2 um clear of the thin wells. P7 stands above P9 in the right-hand well, and foot, park and keep cross the upper rows on metal2. The keeper control pull-ups on h1 and h2 stand in the shifter rings under the k1 pull-down, the sel1b capacitors share the sources of the h1 capacitors, and the k1 and series-node capacitors take a new ring below the shifter rings. The resized devices keep their places.

## Cause

The table gives the wiring of each net, the sum of its wiring capacitors in build/extracted/hcisa_cell.spice as written by `signoff extract signoff/hcisa_cell.toml` at 092ccd9, and the falling decision time with the wiring capacitors of that net and its partner removed. Each decision time is a hand run of `ngspice -b run.sp` on a copy of build/sim_slow/spec/decision/slow, which `signoff sim signoff/hcisa_cell.toml decision --corner slow --out build/sim_slow` writes, with .spiceinit copied beside it and those capacitors deleted from cells.spice. The unchanged copy gives 3.093 ns, as signoff does.

| Net | Wiring (fF) | Falling decision without it |
|---|---|---|
| none removed | | 3.093 ns |
| out1 / out2 | 3.05 / 3.02 | 2.681 ns |
| x1 / x2 | 2.50 / 2.45 | 2.895 ns |
| d1 / d2 | 3.15 / 3.15 | 2.862 ns |
| set / clear | 1.75 / 1.77 | 2.863 ns |
| q / qb | 1.45 / 2.06 | 2.938 ns |
| saen | 8.24 | 3.042 ns |
| saen_reset | 7.18 | 3.040 ns |
| keep | 8.96 | 3.081 ns |
| all | 213.2 | 1.894 ns |

Against the drawing in the design note "Element layout: decision time after extraction" (2.86 / 2.38 / 3.15 / 1.71 / 1.54 fF on out1, x1, d1, set and q), out1 carries about 0.19 fF more, from the metal1 stubs to the equaliser and to the moved output reset, and x1 about 0.1 fF more, from the jog to the moved x reset. At about 0.14 ns per fF on each output that is some 25 ps. saen_reset is a new load behind the resistor of about 17 kohm, where its 7.2 fF of wiring (1.0 fF of it to saen, where the metal4 crosses the saen spine) costs about 53 ps by delaying the release of the resets. The rest of the difference was not separated in these runs.

## Remaining

The row is missed by 93 ps. Reaching it needs a rearrangement rather than a trim: the equaliser folded into the output reset diffusion so that out1 and out2 lose their stubs, and the resistor and the saen_reset spine drawn shorter, for example with the resistor beside the core at mid-height. Neither was tried in this first cut.

With the element as drawn at 092ccd9, `signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=2.97` gives oxide_safety 1.886 V (own devices 1.876 V, vdd to p2 of xe0 at 5.15 us), start_up 0.416 uA and well_forward -0.0002 uA, and `signoff sim signoff/hcipuf.toml energy --corner tt` gives energy_fj 241.9 fJ and energy_flip_fj 307.4 fJ, which miss the 200 fJ row. Neither was run at the other corners.

## Status

The drawing did not land, and with it none of the element's repairs. The product keeps the element of the design note "Element layout: decision time after extraction". The column-level repairs of the oxide attempts 5 to 8, which need no drawing, are in the column.
