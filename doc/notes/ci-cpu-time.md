# CI over its CPU budget on a slower machine

## Problem

`.ci/run` is held to 150 CPU minutes (user and system), so that a 2-core machine finishes it within CI's 120 minutes. On a clean clone of ecf6527 it had used 136.1 CPU minutes when it stopped before the element's configuration. On a clean clone of c2246da with an empty HOME, on a later machine of the same kind (8 cores, AMD EPYC), it used 231.6 CPU minutes (13744 s user, 154 s system) and 3795 s of wall time, and it again stopped before the element's configuration, on the isolate fault's entry. Other simulations ran on the machine beside that CI, so its figures are upper bounds.

## Cause

The circuits did not get slower; the machine did. `signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=2.97` took 770 s of user time on cbe0508 and 747 s on c2246da, both run side by side on the idle machine, against 496 s for the same bench on the earlier machine (doc/notes/oxide-bench-run-time.md).

The wall time of each run in the CI of c2246da, read from the times of its run folders (each run is one ngspice thread, so its wall time is close to its CPU time), was:

| Bench | Runs | Seconds in all |
|---|---|---|
| oxide (tt, slow, fast at VDDH 2.97 and 3.63 V) | 6 | 5650 |
| column (tt, slow, fast, two mismatch samples) | 6 | 3781 |
| element_mc (tt, 64 samples) | 64 | 843 |
| model (tt, slow, fast) | 3 | 402 |
| energy (tt) | 1 | 351 |
| upset (tt, slow, fast) | 3 | 202 |
| flow, systematic, logic | 3 | 275 |

The planted faults took 492 s of wall time with up to four runs at once. `make energy-schematic` takes about 258 s and the unit tests about 104 s of CPU.

## Fix

- The column bench runs stress code 0 and stops its clock for 176 cycles three cycles into the stress, which gives the column the same 1920 ns of stress as code 11, and it sets ngspice's bypass option. Both samples at tt took 440 s of CPU instead of 997 s, with the same rows (design note "Column bench: run time").
- The oxide bench lets the step grow to 20 ns where no clock runs, with breakpoints at its quiet readings and before each VSTRESS ramp. A run at tt, VDDH 2.97 V took 70725 instead of 79716 Newton iterations and about 16% less CPU, with the largest pair within 0.1 mV. The start-up peak reads up to 0.3% lower (design note "Oxide bench: run time").
- `make test` runs two simulations at once instead of four. The same column deck took 11% more CPU four at once than alone.

Three ways that were tried and left out:

- A clock without breakpoints skipped whole cycles once the step grew, and saved nothing in the oxide bench (design note "Bench clock without breakpoints").
- A largest step of 50 ps instead of 20 ps in the energy bench took the schematic run from 258 s to 106 s of CPU, but moved the flip evaluation from 235.4 to 232.2 fJ and the VDDH share from 0.29 to 1.04 fJ, so the energy bench keeps 20 ps.
- The bypass option was not given to the oxide bench, whose largest pair is read where devices move fastest.

No row, corner, VDDH end, sample or fault was dropped, and no tolerance of the oxide bench was loosened.
