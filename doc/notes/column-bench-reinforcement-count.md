# Column bench: reinforcement counted from the firing

## Problem

The column bench counted an element as reinforced when its stressed side was 2 - p1 and its read bit equalled p1, both taken against the captured polarity p1. A polarity latch that captures the wrong side (tests/faults/polarity_latch_winning_side.patch feeds it from the winning side) moves p1, the stressed side and the bit read after stress together, so such an element still counted. No row failed on that fault except through the model, which misses it (design note "Polarity latch fed from the winning side, missed by the error rate").

## Fix

The bench now reads the reinforcement's own firing as capture rises: the element's out, and its StrongARM outputs out1 and out2. The input device on the side whose output stayed high lost that firing. An element counts when that device is the stressed one and the bit read back after stress equals the firing's bit. A firing that leaves both outputs high counts as no loser. p1 is still printed on the element line but no longer counted. A missing capture edge, output or latch side stops the figures. The element line keeps its format, because the datasheet's offset plot reads it, and a line "firing of xeN: read B, lost N1" comes before it.

The bench's tests cover a right element, one stressed on the winner, one whose bit changed, one whose firing left both outputs high, one whose stressed side and read bit agree with p1 but not with its firing, and one whose p1 disagrees with a firing whose loser was stressed and whose bit reads back, in both orders of the elements. They also cover a missing capture edge and a misnamed out1.

## Fault entry

A second [[fault]] entry, winning_side_capture, aims the same patch at polarity_capture, which the short element_mc bench judges. The entry for the model's error rate stays as it was.

| Design | capture_match, mean of 64 samples | offset_mv sigma |
|---|---|---|
| Clean | 1 (64 of 64) | 19.837 mV |
| With the patch | 0 (0 of 64) | 19.830 mV |

The patched figures come from `signoff sim signoff/hcipuf.toml element_mc --corner tt -j 2` on a copy of the worktree at f22f0bf without build/ and .git, with the patch applied by `patch -p1` and rebuilt by `make all`. The clean figures come from the same command in the worktree itself. The full fault check (`signoff run` with the fault planted) was not run.

## Run

`signoff sim signoff/hcipuf.toml column --corner tt -j 2` at f22f0bf counted 16 of 16 in both samples on the drawn element. Every element lost its firing on the side that p1 selected, and capture rose at 1.0755 us. The run took 7.0 CPU minutes. Slow and fast were not run.
