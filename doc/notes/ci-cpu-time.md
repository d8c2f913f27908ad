# CI over its CPU budget on a slower machine

## Problem

`.ci/run` is held to 150 CPU minutes (user and system), so that a 2-core machine finishes it within CI's 120 minutes. On a clean clone of ecf6527 it had used 136.1 CPU minutes when it stopped before the element's configuration. On a clean clone of c2246da with an empty HOME, on a later machine of the same kind (8 cores, AMD EPYC, otherwise idle), it used 231.6 CPU minutes (13744 s user, 154 s system) and 3795 s of wall time, and it again stopped before the element's configuration, on the isolate fault's entry.

## Cause

The circuits did not get slower; the machine did. `signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=2.97` took 770 s of user time on cbe0508 (before the isolate drive changed) and 747 s on c2246da, both run side by side on the idle machine, against 496 s for the same bench on the earlier machine (doc/notes/oxide-bench-run-time.md). Every bench is about one and a half times slower there.

The wall time of each run in the CI of c2246da, read from the times of its run folders (each run is one ngspice thread, so its wall time is close to its CPU time), was:

| Bench | Runs | Seconds in all |
|---|---|---|
| oxide (tt, slow, fast at VDDH 2.97 and 3.63 V) | 6 | 5638 |
| column (tt, slow, fast, two mismatch samples) | 6 | 3765 |
| element_mc (tt, 64 samples) | 64 | 841 |
| faults isolate_hold_bypassed, polarity_latch_winning_side, rail_on_before_select | 6 | 963 |
| energy (tt) | 1 | 350 |
| upset (tt, slow, fast) | 3 | 203 |

The rest, about 2100 s, went to `make all`, the unit tests, `make energy-schematic`, the model, systematic, logic and flow commands and the drain-reset fault, whose runs leave no run folder to time.

## Fix

Not made. The oxide and column benches are 68% of the time, and 150 CPU minutes on this machine needs about 82 minutes less, so both would have to lose close to half of their time points without dropping a row, corner, VDDH end or fault. The column bench runs its 31-step staircase and stress code 11 (192 cycles of 10 ns) with the clock running, and the oxide bench its three power-up orders; neither was shortened further here. R27 stays open.
