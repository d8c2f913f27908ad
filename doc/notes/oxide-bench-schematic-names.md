# Oxide bench: schematic net names

## Problem

`signoff sim signoff/hcipuf.toml oxide --corner fast --schematic` on commit d89f19a stopped with "no such vector as v(xcol.xe0.xcell.xoutput_q)" and printed no figure. The upset bench reads the same kind of names.

## Cause

The oxide and upset benches and the generated watch list name the element's inner nets as the drawn element's extracted netlist does (xcol.xe0.xcell.xoutput_q, xcol.xe0.xcell.xisolation_k1). With `--schematic` signoff simulates the element's LVS schematic, whose inner nets are hierarchical (xcol.xe0.xcell.xoutput.q). signoff rewrites a deck's node names between the two forms only for a cell instance at the top of the deck (xdut.x1.n), and the element sits three levels down here, inside the column and the element wrapper.

## Workaround

None is committed. For the schematic runs of the oxide attempts 5 to 8 (design note "Thin-oxide peaks left after the element and column repairs") and of the upset bench, the watch list was regenerated with `tclsh benches/oxide_watch.tcl -flat ""`, and the inner names in benches/oxide.sp (xoutput_q, xoutput_qb) and benches/upset.sp (also xisolation_keep, xisolation_k1, xisolation_k2) were written with dots, in the working copy only. The committed files keep the flat names, which the configuration's own runs of the drawn element need. A deck that serves both would need signoff to rewrite nested instance paths, or the benches to place the simulated elements at the top of the deck.
