# Element energy after extraction

## Problem

The specification states the energy row on the schematic at typical, where the element draws 177.6 fJ an evaluation (`make energy-schematic`, the energy bench with the estimated wire loads). The column configuration now simulates the drawn element, and signoff judges every row there on it. `signoff sim signoff/hcipuf.toml energy --corner tt` gives 241.2 fJ on the compact drawing (240.5 fJ with the output high, 241.2 fJ low), over the 200 fJ limit and well over the plan's budget of 150 fJ. The channel-routed drawing before it gave 392 fJ in the same bench.

## Cause

The wiring that switches at every evaluation is about three times the estimate. These are the wiring capacitances of the extracted element (build/extracted/hcisa_cell.spice after `signoff extract signoff/hcisa_cell.toml`, summed per net) against the estimate in cells/hcisa_cell_wires.spice.

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| saen | 8.1 | 2 |
| keep | 5.0 | none |
| d1 + d2 | 6.3 | 3 |
| out1 + out2 | 5.7 | 4 |
| x1 + x2 | 4.7 | 1 |
| set + clear | 3.4 | none |
| tail | 1.8 | 1 |

That is about 22 fF more switched capacitance, or about 70 fJ at 1.8 V, and the bench shows 64 fJ more. The keeper node keep is parked at VDD through the reset phase and pulled to ground in every evaluation, although no keeper conducts in normal mode, so its whole capacitance is charged once an evaluation.

## Fix

Not made. The decision time has 0.1 ns of margin on the same drawing, so neither a smaller latch nor longer, thinner saen and drain straps is free. Two steps would cut most of the excess: gate the keeper footer so that keep stays at ground in normal mode (about 20 fJ), and bring the saen spine and the drain straps closer to their devices. Until then the row is judged on the schematic by `make energy-schematic`, and it stands open in signoff/pending.
