# Element layout: thick-oxide marker

## Problem

KLayout's deck found the thick-oxide marker (HVI) too close between neighbouring thick devices (hvi.2a, 0.7 um) and too narrow over the thick substrate guard ring (hvi.1, 0.6 um). Magic generates the marker cell by cell, so the markers of separate device cells never merge, and the marker that grows from a minimum tap is 0.54 um wide.

## Fix

The script flattens the placed devices before it writes the GDS, so Magic generates one marker over each group of thick devices. The taps of the thick substrate rings are widened to 0.34 um, which gives a 0.71 um marker. Magic's full rules and KLayout's deck both pass.

## Remaining

Nothing.
