# Undecided firings in the model's trip point search

## Problem

The first `signoff sim signoff/hcipuf.toml model --corner slow --out build/model-slow` stopped in the search of mismatch instance 7 with "error: undecided at a difference of 0.0133594 V", so the bench gave no figure at slow.

## Cause

Each step of the search ran the fixture for 6 ns, 5 ns after saen rises. At slow, 1.6 V and -20 C, a step that lands within about 0.1 mV of the trip point had not parted out1 and out2 by half the supply by then. The response latch still held its earlier bit, so reading out at that time would have been a guess.

## Fix

A step that has not decided at 6 ns runs again to 15.5 ns, just before saen falls in the fixture, which is the element's whole firing. Only a step that is still undecided then stops the search. The retry costs one long run in the few steps that need it.

## Run

The same command afterwards gave offset_error_mv = 0.679, error_rate_pct = 0 and 258 s of CPU time at slow.
