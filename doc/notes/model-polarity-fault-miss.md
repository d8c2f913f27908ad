# Polarity latch fed from the winning side, missed by the error rate

## Problem

The planted circuit fault tests/faults/polarity_latch_winning_side.patch gates the polarity latch's write stacks by the response latch's set and clear, the inverted outputs, in the schematic and the drawn wiring alike (LVS matches, DRC is clean). Every element then stresses the input device that won its decision. The model bench sees the fault, but error_rate does not fail, so the [[fault]] entry is a miss.

| Figure | tt | slow | fast |
|---|---|---|---|
| captured_side, clean design | 1 | 1 | 1 |
| captured_side, with the fault | 2 | 2 | 2 |
| error_rate_pct, with the fault | 0 | 0 | 0 |
| smallest post-stress offset, clean design | 128.5 mV | 129.3 mV | 119.0 mV |
| smallest post-stress offset, with the fault | 67.5 mV | 68.9 mV | 66.2 mV |
| min_offset_over_sigma, clean design | 6.70 | 6.81 | 6.12 |
| min_offset_over_sigma, with the fault | 3.51 | 3.63 | 3.40 |

## Cause

The golden response is the majority at 1.8 V and 25 C after stress. Stressing the winner moves each offset by about 146 mV (a sensitivity of 0.96 times 152 mV) across zero, so the element simply settles on the other bit with an offset of 146 mV less its fresh size. Only an element whose fresh offset is near 146 mV, 7.6 sigma of the 19.2 mV spread, would end near zero, and none of 1600 is. The largest fresh offsets (about 78 mV) leave 67 mV after stress, still more than seven times the noise estimate, so no evaluation at any of the nine points differs from the golden response.

## Fix

None. The model and the design stay as they are, because a fault that only shows when the model or the golden definition is bent would prove nothing. The unjudged min_offset_over_sigma halves under the fault, but no row judges it. The fault stays listed in signoff/pending as a miss.

## Run

The patch was applied to a detached `git worktree` of the branch at the commit that mends the noise draws, built with `make all`, checked with `signoff run signoff/hcisa_cell.toml --only drc,lvs` (both passed), and `signoff sim signoff/hcipuf.toml model --corner C --out build/model-C` was run there at tt, slow and fast. The clean figures come from the same command on the unpatched branch.

## Run with the stress drive and the noise of a firing

The model later took F from the selected Vds and its noise sigma from the integration phase (doc/notes/model-noise-firing.md). The patch was applied again to a detached worktree of that commit, built with `make all`, and `signoff sim signoff/hcipuf.toml model --corner tt --out build/model-fault-tt` was run there. It read captured_side = 2 and a selected Vds of 2.634 V (F = 0.990), and gave error_rate_pct = 0, min_offset_mv = 66.0, min_offset_over_sigma = 3.44 (7.40 on the clean design) and golden_ones_pct = 46.3 (53.4 clean), so the fault is still a miss.

The patch was then applied to an export of commit cbe0508 (same element and model), built with `make layout build/lvs/hcisa_cell.spice all`, and `signoff sim signoff/hcipuf.toml model --corner C` was run there at tt, slow and fast. The clean figures are those of the README's model table.

| Figure | tt | slow | fast |
|---|---|---|---|
| captured_side, with the fault | 2 | 2 | 2 |
| error_rate_pct, with the fault | 0 | 0 | 0 |
| stress_vds_v and F, with the fault | 2.634 V, 0.990 | 2.744 V, 1.057 | 2.493 V, 0.905 |
| smallest post-stress offset, clean design | 141.9 mV | 151.7 mV | 128.4 mV |
| smallest post-stress offset, with the fault | 66.0 mV | 77.1 mV | 52.6 mV |
| min_offset_over_sigma, clean design | 7.40 | 7.98 | 6.60 |
| min_offset_over_sigma, with the fault | 3.44 | 4.06 | 2.70 |
| min_offset_over_firing_sigma, with the fault | 128.4 | 225.1 | 67.5 |
| golden_ones_pct, with the fault | 46.3 | 47.1 | 44.6 |
