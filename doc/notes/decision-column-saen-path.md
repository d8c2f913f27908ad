# Decision bench: the column's saen path

## Design

The decision bench drives saen as the column does. The clock comes through 50 ohm into a kit buf_2, which stands for the sequencer's output, then through the column drivers (a buf_16 on saen) and the column's saen line (27 fF, 100 ohm, 27 fF). One element is simulated. Its saen, in1 and in2 reach their nets through 10 mohm senses, and a transconductance across each sense draws fifteen times the element's current from the net. The line and the shared input sources therefore carry sixteen elements. The element's capture, isolate and stress stay at ground, as before.

## Problem

Measured on this path, the decision time misses its 3 ns limit at slow (ss, 1.6 V, -20 C) on the extracted element, by 26 ps. The schematic element still meets it with room.

| Bench | Configuration and netlist | saen edge, 10 to 90% | Rising | Falling | decision_ns |
|---|---|---|---|---|---|
| Lone buf_2 (ea9478d) | hcisa_cell, extracted | not printed | 2.641 ns | 2.900 ns | 2.900 ns |
| Lone buf_2 (ea9478d) | hcisa_cell, schematic | not printed | 1.713 ns | 1.819 ns | 1.819 ns |
| Column path (f22f0bf) | hcisa_cell, extracted | 586 ps | 2.766 ns | 3.026 ns | 3.026 ns |
| Column path (f22f0bf) | hcipuf, extracted element | 573 ps | 2.765 ns | 3.024 ns | 3.024 ns |
| Column path (f22f0bf) | hcisa_cell, schematic | 321 ps | 1.805 ns | 1.910 ns | 1.910 ns |

The hcipuf configuration simulates the kit cells from their schematics, while the hcisa_cell configuration extracts them too, so its saen edge is 13 ps slower.

## Cause

Two hand runs of the extracted deck split the 126 ps that the falling decision lost. With fifteen copies on saen alone, the element by itself on the 1 kohm inputs, the falling decision took 2.949 ns (587 ps edge). The slower saen edge, 586 ps against the lone buf_2's, therefore costs 49 ps. Sharing the inputs with fifteen more elements costs the other 77 ps. When saen rises, the tails and drains of all sixteen elements fall together and pull charge through the input devices' gates, and the bench's 1 kohm sources have no pin capacitance to hold in1 and in2. Which part of that coupling sets the 77 ps, common or differential, was not probed. The column bench, by contrast, holds each input pin with 10 pF.

## Input source

The first cut of this bench kept the single-element bench's 1 kohm input sources with no pin capacitance. Sixteen elements kick those inputs at every saen edge, and that cost 77 ps, so the decision time missed its limit by 26 ps (table above). The datasheet asks the integrator for a mid-rail source on in1 and in2 at least as stiff as 100 ohm with 10 pF at the pin, which the column bench uses, and the decision bench now uses the same. The difference flips 2 ns after each saen fall and settles for 13 ns before the next rise, and the bench stops without a figure unless in1 - in2 reads 5 mV within 50 uV at the rise of saen at both decisions.

| Bench | Configuration and netlist | saen edge | Rising | Falling | decision_ns |
|---|---|---|---|---|---|
| Column path, 100 ohm and 10 pF | hcisa_cell, extracted | 587 ps | 2.697 ns | 2.957 ns | 2.957 ns |
| Column path, 100 ohm and 10 pF | hcipuf, extracted element | 574 ps | 2.695 ns | 2.955 ns | 2.955 ns |
| Column path, 100 ohm and 10 pF | hcisa_cell, schematic | 321 ps | 1.747 ns | 1.852 ns | 1.852 ns |

The row is met by 43 ps on the extracted element. The 2.7 ns that would leave 10% margin is not reached; the extracted element is about 1.1 ns slower than its schematic, which the wiring of the drawing sets (design note "Element layout: decision time after extraction").

## Copies against simulated elements

The copies are faithful for this bench. It draws no mismatch, and the sixteen elements hang on the same far end of the saen line and on the same inputs, so they carry the same currents. Hand runs of the extracted deck, with signoff's start-up file beside them, agree.

| Elements on saen and the inputs | decision_ns | saen edge | CPU time |
|---|---|---|---|
| One simulated, fifteen copied | 3.0258 ns | 586.3 ps | 2.6 s |
| Sixteen simulated | 3.0257 ns | 586.3 ps | 46.8 s |

Without signoff's start-up file, both read 2.984 ns, 42 ps less. That file sets ngspice's HSPICE compatibility mode (design note "Running element decks by hand").

## Fix

The inputs follow the datasheet's source (section Input source). The 49 ps of the slower saen edge remain, and a faster saen rise at the far end of the line would win them back.

## Runs

The figures with 100 ohm and 10 pF come from `signoff sim signoff/hcisa_cell.toml decision --corner slow` (with and without `--schematic`) and `signoff sim signoff/hcipuf.toml decision --corner slow` on the commit that brought the input source. The table figures come from `signoff sim signoff/hcisa_cell.toml decision --corner slow`, with and without `--schematic`, at ea9478d and at f22f0bf, and from `signoff sim signoff/hcipuf.toml decision --corner slow` at f22f0bf. The deck at f22f0bf is that of 6e7223a. The hand runs are copies of the extracted run deck of the same netlist, run with plain `ngspice -b` in folders under build/.
