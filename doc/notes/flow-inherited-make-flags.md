# Flow stopped under a parallel make

## Problem

With `make test` running the schematic energy check and the sign-off side by side (`make -j2`), the flow bench stopped in CI after the first floorplan step: `flow: stage floorplan failed`, with no error in the flow's log and no 2_2 log written (CI on a clean clone of 598c53e). The same bench had passed in CI on 9dc552e, where `make test` ran its targets one after another.

## Cause

`flow/flow.tcl` runs the stock flow with make, and that make inherited MAKEFLAGS from the calling `make -j2`, including its jobserver. The jobserver cannot be reached through signoff and tclsh, and the flow's make left with an error status. Run by hand under a two-target `make -j2`, the bench failed the same way, and passed with MAKEFLAGS, MFLAGS and MAKELEVEL removed from its environment.

## Fix

The flow bench clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before each stage, so the flow's make starts as if called from a shell.

Running the energy check beside the sign-off did not shorten CI, because the sign-off is bound by CPU (2139 s on 8cefbff against 2067 s on 9dc552e), so `make test` runs its targets one after another again. The flow bench keeps clearing the flags, so a caller's make never reaches the flow.
