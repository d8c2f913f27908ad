# Running element decks by hand

## Problem

A copy of a testbench deck run with plain ngspice drew different mismatch values from the signoff run of the same sample, and one element came out with the opposite sign of offset. signoff starts ngspice with its own start-up file, which sets the HSPICE compatibility mode, and that mode changes how the mismatch draws are made. The systematic testbench met a second trap, because ngspice keeps the first seed option that it reads and ignores a later one.

## Fix

When you run a deck by hand, point SPICE_USERINIT_DIR at the spice folder that signoff sim leaves under build/signoff. The systematic testbench writes its own seed option above the signoff header, so that each of its mismatch runs has its own fixed seed.
