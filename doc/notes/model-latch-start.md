# Metastable response latch in the model fit

## Problem

The first complete run of the model bench at tt gave sensitivities of about 0.2, of both signs, at 1.95 V and 85 C to fifteen devices that read below 0.001 at the other points (select logic, level shifter and polarity storage devices, and one finger of the tail), and 0.22 to one PMOS at 1.8 V and 85 C. The smallest offset after stress at 1.95 V and 85 C came out at 38.8 mV instead of about 130 mV, and the unreinforced error rate there at 34.6% against 13 to 16% at the other points. The bench was run as `tclsh benches/model.tcl` with the SIGNOFF variables, header and extracted netlist of a `signoff sim` run at tt.

## Cause

The operating point before each firing can leave the response latch (q and qb) metastable, at 0.90 V on both nodes. Which way it goes depends on the path of the Newton iterations: raising one select inverter's threshold by 1 mV gave the metastable latch, while 0.1 mV and 10 mV did not. The latch then resolves during the firing and moves the early read of out1 - out2 by 0.9 mV, which the fit took as a sensitivity of 0.15 to 0.2. Tighter tolerances (reltol 1e-4 and 1e-5) and a 5 ps step did not remove the jump, which showed that it was not step-size noise.

## Fix

The bench finds every pair of nets in the cell that pull each other down through NMOS devices to vss (the response latch and the polarity storage) and gives each pair a .nodeset, the first net at 0 and the second at VDD. The runs then repeat to ten digits whatever static device is shifted, and the held state of the response latch moves the read by 3 uV, 0.6 uV at the input.

## Run

After the fix, no device outside the input pair, the latch NMOS and the isolation devices reads more than 0.0045 at any of the nine points (a drain reset). With the noise draws mended as well (doc/notes/model-noise-draws.md), `signoff sim signoff/hcipuf.toml model --corner tt --out build/model-tt` gives a smallest post-stress offset of 128.5 mV, at 1.95 V and 85 C, min_offset_over_sigma = 6.7015 and error_rate_unreinforced_pct = 13.938, with 206 to 223 flipped bits at every point.
