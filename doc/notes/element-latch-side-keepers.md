# Latch-side nodes below ground at isolation edges

## Problem

When the isolation devices turn off, x1 and x2 float. The falling isolation gate injected its channel charge into them and pulled them to about -0.35 V at the typical corner, and they stayed near -0.25 V for the whole stress. On the side whose output is high, N3 or N4 then carried about 2.15 V from drain to source, which is more than the thin-oxide limit of 1.98 V. A keeper gated by isolate alone cured the falling edge but caused the same fault at the rising edge, because it switched off before the isolation device conducted again and its own charge pulled x1 to -0.2 V at the fast corner.

## Fix

Each latch-side node has two keepers in parallel. One is gated by isolate, so it is on before the isolation gate falls. The other is gated by k, the inverse of the isolation gate made at VDD level by a small thick inverter, so it stays on until the isolation device conducts again. Both keepers reach ground through one device on saen. That device turns them off during a sequencer reset, where the thin x reset holds x1 and x2 at VDD instead.

## Remaining

At the fast corner (VDD 1.95 V) the rising isolate edge still takes x1 or x2 to about -66 mV, which puts 2.02 V across N3 or N4 for a fraction of a nanosecond. The ordinary saen edges put x and out 45 to 80 mV above VDD at the same corner. You should check both on the extracted cell with the oxide testbench.
