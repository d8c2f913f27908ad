# Noise draws lost in the Verilator build of the model

## Problem

The error rates of the model did not depend on the noise seed. `build/model/hcipuf_model_1600 +unreinforced`, run on the parameter file that `signoff sim signoff/hcipuf.toml model --corner tt` wrote, gave worst_errors = 228 with noise_seed 1601 and with 77 alike, and tests/model/model_tb.sv with +noise, compiled against that model, printed "all elements agreed in 1.0000 of the firings" for four elements at +0.5 mV against 1 mV of noise.

## Cause

gaussian() took the generator state as an inout argument, and the decision passed it an element of noise_state. Verilator 5.046 warned that noise_state was unused and dropped the write-back to the array element, so every firing of every element used the same draw. The noise acted as one common shift of the whole column, not as noise. The same code drew correctly in a bench that read noise_state by its hierarchical name, which hid the fault from a first check.

## Fix

The draws are pure functions of a state (gaussian_at), and the decision advances each element's state itself. A test in tests/model fires the four elements 4000 times and checks the share of ones (0.6915, within 0.025), the share of firings in which all four agree (0.2377, within 0.03) and that another seed gives other counts.

## Run

With the fix, `signoff sim signoff/hcipuf.toml model --corner C --out build/model-C` gave error_rate_unreinforced_pct = 13.938 (tt), 16.375 (slow) and 16.125 (fast), and min_offset_over_sigma = 6.7015, 6.8064 and 6.1207. error_rate_pct stayed 0 at every corner, and the agreement figures, which do not use the noise, did not move.
