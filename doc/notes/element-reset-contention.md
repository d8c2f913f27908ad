# Drain reset against the footers in a sequencer reset

## Problem

A sequencer reset drops saen and raises isolate at once. The thick drain reset PMOS then pulls d1 and d2 towards VDD while both footers hold them at ground. Each side drew 10 uA at the typical corner and 14 uA at the fast corner, about 0.4 mA for the column for as long as the reset lasts. In the same state a stressed drain at 2.6 V also leaks through the reset PMOS into VDD.

## Fix

A second thick PMOS in series with each drain reset is gated by selk. On a side that is isolated, selk is high and the reset path is open, so the footer holds the drain without a fight and the stressed drain has no path into VDD. In normal mode selk is low and the series device stays on.

A local clock for the whole latch (saen OR isolate) was tried first. It cured the contention, but its inverter input and junctions added about 9 fF a cell, and the energy rose from 166 fJ to 204 fJ, which is over the limit of 200 fJ. It was removed.
