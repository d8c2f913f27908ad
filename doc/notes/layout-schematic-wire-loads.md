# Element layout: estimated wire loads in the LVS schematic

## Problem

`signoff run signoff/hcisa_cell.toml --only lvs` failed before it compared anything, because the element holds its estimated wire loads (hcisa_cell_wires, ideal capacitors) inside hcisa_cell, and LVS refuses elements that can't be drawn.

## Fix

make writes build/lvs/hcisa_cell.spice from the cell files with the wire-load instance left out, and signoff/hcisa_cell.toml compares the layout against that file. The schematic benches of the column keep the wire loads. With it, DRC, LVS and extraction pass, and the planted switch-well fault is caught by LVS.

## Remaining

The wire loads still sit inside hcisa_cell. Once the column simulates the extracted element, they leave with the schematic and nothing else changes.
