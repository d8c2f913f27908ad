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

## Second cut

The CI of 0adf50b (clean clone, empty HOME, otherwise idle 8-core machine) still needed 165.1 CPU minutes (9780 s user, 128 s system, 4763 s wall). A profile of the oxide run at tt, VDDH 2.97 V (time points per stretch of its timeline, from a copy of its run folder) showed no one stretch left to shorten: each firing with its pace burst and rail rise took about 1780 points, the evaluation 1580, the VDD return and its power-on reset check 1420, and the rail waits only about 110 each. What remained was the size of the circuit: sixteen copies of the same element.

- The oxide and upset benches simulate two of the column's sixteen alike elements and copy their currents into every shared net for the other fourteen, through 10 mohm senses (design note "Oxide bench: run time"). In the oxide bench the two polarity latches start in opposite states, which found a larger pair at tt than the sixteen alike elements had shown (design note "Oxide bench: latches start one way").
- element_mc keeps a 12.5 GHz pace burst, which holds its step near 20 ps, through the first 30 ns (the capture firing and the normal firing) and then lets the step grow to 250 ps on the stress plateau. On copies of six sample folders of the CI of 0adf50b, the offsets, capture and offset after aging read the same and dvth moved by at most 0.001 mV (149.058 against 149.057 mV in sample 1), while a sample took 7.1 to 9.3 s of CPU instead of 11.5 to 16.0 s (both run side by side). `signoff sim -j 2 signoff/hcipuf.toml element_mc --corner tt` gave offset_sigma 19.83689 mV and 64 of 64 captures, as before, with 533 s of user CPU.

The CI of c3ee551 (clean clone, empty HOME, otherwise idle 8-core machine) passed with 87.9 CPU minutes (5174 s user, 101 s system) and 2421 s of wall time, SIGNOFF OPEN for the column on the same three open items as before and SIGNOFF PASS for the element. Its run folders give:

| Bench | Runs | Seconds, CI of 0adf50b | Seconds, CI of c3ee551 |
|---|---|---|---|
| oxide | 6 | 4156 | 497 |
| column | 6 | about 1270 | 1546 |
| element_mc | 64 | 859 | 462 |
| model | 3 | 358 | 334 |
| energy | 1 | 325 | 247 |
| upset | 3 | 178 | 26 |
| flow | 1 | 164 | 178 |
| systematic | 1 | 67 | 67 |
| logic | 1 | 26 | 27 |

The spec check took 1740 s of wall time and the planted faults 393 s. The column bench is now the largest part; its six runs read 203 to 283 s each, more than the 199 to 234 s of the CI of 0adf50b on the same deck, which is the spread between runs on this machine. A 2-core machine runs two simulations at once, as this CI did, so its wall time should be near this CI's 2421 s if its cores are as fast; CI has not been run on such a machine.

The CI of 03dd666, between the two, used 1 mohm senses and failed: the operating point at t = 0 did not converge at slow, and the oxide run at slow, VDDH 3.63 V, stopped on its latch check. It needed 89.8 CPU minutes and 2540 s of wall time.

No row, corner, VDDH end, sample or fault was dropped, and no tolerance of a bench was loosened.

The CI of 04c9e9a (clean clone, empty HOME, otherwise idle 8-core machine) passed with 96.2 CPU minutes (5657 s user, 115 s system) and 2910 s of wall time. The spec check took 1674 s and the planted faults 925 s of wall time, against 393 s in the CI of c3ee551, because the winning-side polarity fault now has a second entry aimed at polarity_capture, which reruns element_mc's 64 samples on the patched element. The decision bench now drives saen through the column's driver and line and copies the current of fifteen more elements instead of simulating them, which a hand run put at 2.6 s of CPU against 46.8 s for sixteen simulated elements.
