# Oxide bench: latches start one way

## Problem

The element's polarity latch and its response latch have no reset, so each powers up in whatever state small asymmetries pick. A latch that the first capture or evaluation write flips drives its nodes through a full swing; one that it confirms barely moves. In the oxide bench all sixteen elements are alike, so all sixteen powered up in the same state, and the bench judged the thin-oxide pairs of one power-up state only.

It showed when the bench was first run with one element standing for sixteen (design note "Oxide bench: run time"). On a copy of the tt run folder at VDDH 2.97 V, that element's polarity latch powered up with p1 high instead of p2, the first capture of phase 1 flipped it, and p2 undershot to -0.106 V while VDD stood at 1.799 V: 1.9053 V between vdd and p2 at 5.151 us. The sixteen-element bench had read 1.90143 V (vdd against q at the evaluation, 5.952 us), with p2 already high at the capture.

## Cause

The bench gave no latch a start of its own, and sixteen alike elements can only take one power-up state between them. On silicon, mismatch spreads the states over the column.

## Fix

The bench simulates two elements, each standing for eight, and starts their latches in opposite states: 0.3 V at t = 0 on p1 and q of xe0, and on p2 and qb of xe1, which tips each latch as VDD rises. The run reads both polarity latches 5 ns before the first start and stops without a figure unless p1 is high in xe0 and low in xe1. It prints the response latches beside them, unjudged.

- At tt, VDDH 2.97 V (`signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=2.97`), p1 read 1.8 V and 9e-9 V and q read 1.8 V and 3e-8 V. The largest pair is 1.9046 V, vdd against p2 of xe0 at the first capture (5.151 us), against 1.90143 V before. xe1 reads 1.90143 V at 5.952 us, as the sixteen elements did.
- At fast, VDDH 2.97 V, the polarity latches started opposite (1.95 V and 3e-8 V), but q powered up high in both elements. Copies of that run with 0.3, 1.0 and 1.8 V on qb of xe1 at t = 0 gave the same. The response latch's own asymmetry decides at fast, so there only the state that the circuit picks is simulated, as before. The bench's check therefore judges the polarity latches only.
- At slow the starts hold only through an operating point that converges, which needed the 10 mohm senses of the design note "Oxide bench: run time". On copies of the slow runs at both ends of VDDH, both latches then started opposite.

The largest pair reads about 3 mV higher at tt. The limit is 1.98 V, so no verdict moves at tt. At fast the row still fails on out1 against set (2.04977 V at VDDH 2.97 V in the CI of 03dd666).
