# Oxide bench: run time

The oxide bench runs the whole column, with the extracted element and the sequencer in d_cosim, through three power-up orders, a reinforcement, an abort, a VDD loss and three power-downs. CI runs it six times (tt, slow and fast at VDDH 2.97 and 3.63 V), so its run time sets about half of the CI budget. This note records where that time goes and what was changed to shorten it.

## Where the time goes

A run is a fixed cost per time point. The column is about 9900 equations, a Newton iteration costs 5 to 10 ms (most of it device evaluation), and ngspice needs about three iterations a point. What matters is therefore how many time points each part of the timeline takes.

- Every clock edge is a breakpoint, after which the step restarts near a picosecond and doubles back up. An idle clocked cycle costs 40 to 65 points even where no column node moves.
- While the rail rises, the VSTRESS force line (10 nH, 1 ohm) rings against the 3.6 pF of decoupling at the header near 840 MHz with a Q near 50. The rail rise costs about 4 points per ns with the clock stopped, and more with it running.
- Each decision has a pace burst of 20 ps steps for 10 ns (about 500 points).
- Supply ramps with no clock run at the largest step of 4 ns.
- The watch list and the other readings after the run take about 4 s.

The table gives the points, Newton iterations and seconds of each window at tt, VDDH 3.63 V. Before is the bench at commit 84cbfa7 (stress code 3, with the abort and the VDD loss 44.5 cycles into a stress). After is the bench of this change. Seconds are the time between stops as ngspice's `rusage` reports it. Points include the rejected ones. The whole-run seconds are the user CPU time that `/usr/bin/time` gave for each profile run; the first window has no stop before it and is left out of the per-window seconds. The machine ran three to six other simulations at the time, which moves the seconds by up to 30% between runs, so the points and iterations are the fairer comparison.

| Window | Points before | Iterations before | s before | Points after | Iterations after | s after |
|---|---|---|---|---|---|---|
| VDDH and VSTRESS ramps of phase 1 | 1393 | 3117 | - | 1394 | 3118 | - |
| VDD ramp | 353 | 1320 | 10 | 356 | 1544 | 17 |
| Reset burst, release and idle cycles to the start | 1293 | 5224 | 33 | 897 | 3607 | 33 |
| Reinforcement to the evaluation (firing, stress, release edge) | 7148 | 25347 | 164 | 4918 | 16061 | 162 |
| Evaluation and reset | 2684 | 7481 | 52 | 2679 | 7511 | 68 |
| Power-down of phase 1 | 793 | 2070 | 14 | 793 | 2070 | 17 |
| Ramps of phase 2 | 1518 | 3609 | 27 | 1518 | 3609 | 34 |
| Reset burst, release and idle cycles to the start | 1298 | 5213 | 34 | 898 | 3604 | 35 |
| First stress to the abort | 4708 | 15703 | 89 | 2800 | 7605 | 59 |
| Abort, release and idle cycles to the second start | 1701 | 6641 | 44 | 1176 | 4481 | 36 |
| Second stress to the VDD loss | 4690 | 15608 | 102 | 2861 | 7962 | 68 |
| VDD loss | 1265 | 4163 | 29 | 717 | 2544 | 18 |
| VDD return and power-on reset check | 3626 | 14332 | 89 | 1640 | 6441 | 49 |
| Power-down of phase 2 | 887 | 2464 | 19 | 877 | 2420 | 14 |
| Phase 3 and its power-down | 2087 | 5046 | 37 | 2088 | 5053 | 37 |
| Readings after the run | - | - | 3 | - | - | 3 |
| Whole run (user CPU time) | 35444 | 117338 | 770 | 25612 | 77630 | 668 |

To profile a window, copy the run folder that `signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=3.63 --out DIR` leaves, add the event times as `.csparam` to its deck, and replace its `tran` line by a stop at each event, for example

```
let mark = start_1
stop when time > $&mark
tran 20p $&stop 0 4n
rusage cputime tranpoints traniter
delete all
let mark = eval_1
stop when time > $&mark
resume
rusage cputime tranpoints traniter
```

and run `ngspice -b run.sp` in that folder. The stops leave every figure as the unbroken run gives it (1.90194 V, 0.415522 uA and -0.000337892 uA at tt, VDDH 3.63 V, with either).

## What was changed

- Each stress runs stress code 0 (16 cycles), and the clock stops for 400 ns three cycles after rail_on rises. The sequencer holds its state and no column node sees the clock, so the stop stands for the idle stress cycles of code 3 while the rail rises. The abort and the VDD loss come 1.5 cycles after the clock resumes, which is 445 ns after rail_on as before, and the end of the phase 1 stress comes 560 ns after it.
- The gaps from release to start are 8 cycles instead of 16. The gaps around the evaluation of phase 1 are kept, because the elements' inputs recover from each firing through the divider and 10 pF with a time constant near 100 ns: with 5.5 instead of 15.5 cycles from the end of the reinforcement to the evaluation, the largest pair at tt (vdd against the response latch's q at the evaluation) read 2 mV lower (1.9007 against 1.9027 V, in two profile runs whose decks had VDDH at 3.3 V).
- After the abort, release comes 6 cycles later instead of 10.
- The clock stops while VDD is absent, from 100 ns after the VDD loss until VDD starts to return, and the power-on reset check reads the 20 cycles after the return instead of 60.
- The bench reads the selected drain of every element against its tail in each stress window (10 ns before the rail of phase 1 falls, and 1 ns before the abort and the VDD loss) and fails unless each reads 2.4 to 2.9 V, the window of the stress_vds_selected row. The side is taken from the polarity nets, so a shifter that fails to flip leaves its drain low and stops the run.

A larger largest step where no clock runs was first tried and left out. With 20 ns the average of the current into VDDH over the last 20 ns of a quiet interval found no point in its window and the run failed, and where one or two points fall in the window ngspice's average snaps to them and reads wrong.

## Larger step between clocked stretches

The bench now runs with a largest step of 20 ns, and a source of zero volts with a corner at each end of every quiet reading window where no clock runs puts a breakpoint there. After a breakpoint ngspice restarts the step at a tenth of the gap to the next one, so each window holds several points. This covers 17 windows, two of which (before the abort and the VDD loss) begin 7 ns before the clock resumes from its rail wait. Where the clock runs through the window, its edges keep the step short and no marker is needed. A second such source sets a breakpoint 1 ns before each VSTRESS ramp. With the 20 ns step alone, the step that reached a ramp's corner was longer and the first ringing of the force line after it, which sets the start-up peak, read 0.3% lower. With the marker the three power-up orders read the same peak (6.6502 uA at tt, 6.2252 uA at fast, VDDH 2.97 V), inside the spread that the 4 ns step gave over the three orders (6.6420 to 6.6654 uA at tt, 6.2212 to 6.2339 uA at fast).

| Run (VDDH 2.97 V) | thin_oxide_max_v | startup_vstress_ua | well_forward_ua |
|---|---|---|---|
| tt, 4 ns step | 1.90142 V | 0.416589 | -0.000289224 |
| tt, 20 ns step and markers | 1.90143 V | 0.415638 | -0.000289055 |
| fast, 4 ns step | 2.04988 V | 0.389618 | -0.000635024 |
| fast, 20 ns step and markers | 2.04994 V | 0.389075 | -0.000610047 |

The largest pair is the same node at the same time in each pair of runs. In the CI of 0adf50b the start-up peak read 0.03 to 0.3% lower than in the CI of c2246da at every corner and VDDH end. At tt and fast it lies inside the spread of the three orders with the 4 ns step, but at slow, VDDH 2.97 V, it reads 6.96035 uA, 0.27% below the lowest of the three (6.97928 to 6.98294 uA). The row's limit is 1 uA an element against 0.435 uA, so no verdict moves, but which reading is nearer the resolved peak was not checked with a finer step. The 4 ns runs are `signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=2.97` on commit 762d130 and the fast run of the CI of c2246da, the same circuit. Copies of the two tt run folders, run side by side with `rusage` after the transient, took 25899 time points, 79716 Newton iterations and 674 s of user CPU with the 4 ns step, and 22328 points, 70725 iterations and 609 s with the 20 ns step and markers. The copies ran without the HSPICE compatibility mode that signoff sets for the kit, which makes a run slower and leaves its figures the same.

## Two simulated elements for sixteen

In the oxide bench every element has the same netlist, the same nets, the same inputs and the same start, so the sixteen elements carried the same waveforms: each printed the same worst pair to the microvolt. Nine tenths of the devices and of the equations were these copies. The bench now includes `benches/oxide_column.spice`, which `benches/oxide_column.tcl` writes from the column netlist (and `tests/oxide/test_oxide_column.tcl` checks is current). It keeps the drivers, clamp, stress gate, wires and isolate capacitor as they are, simulates xe0 and xe1, and stands the other fourteen in as copies:

- Each simulated element reaches each of its eleven shared nets (in1, in2, saen, capture, isolate, stress, safe_h, vdd, vddh, vrail, vss) through a 10 mohm sense resistor, and a voltage-controlled current source across it draws seven more times the element's current from the net. Every driver, wire, rail and supply therefore carries the current of sixteen elements. The copies' currents into the nets of one element add up to zero, so none is left in ground.
- The output of each element that is not simulated follows the simulated element of the same parity, through a transconductance into 1 kohm, and keeps its own 2 fF load.
- The generator refuses a column whose elements differ in anything but their output net, or whose output nets reach anything but the element and the column's ports.
- The watch list is written from this column. A sense resistor (named rsense) joins two names of one net, so the pairs keep their names; the list watches xe0 and xe1 and the column blocks.

What was tried first, on copies of the run folder of the CI of 0adf50b at tt, VDDH 2.97 V, without the HSPICE compatibility mode (user CPU from `time`, points and iterations from `rusage`):

| Run | Points | Newton iterations | User CPU | Largest pair |
|---|---|---|---|---|
| 16 elements, as in CI | 22328 | 70725 | 595 s | 1.90143 V (vdd against q, 5.952 us) |
| 1 element, zero-volt senses, current-controlled copies | 23079 | 124630 | 94 s | 1.90530 V (vdd against p2, 5.151 us) |
| 2 elements, zero-volt senses, current-controlled copies | 30930 | 460663 | 474 s | 1.90457 V (xe0, vdd against p2, 5.151 us) |
| 2 elements, 1 mohm senses, voltage-controlled copies | 22360 | 71456 | 73 s | 1.90460 V (xe0, vdd against p2, 5.151 us) |

The one-element run had no latch start of its own, and its polarity latch powered up the other way from the sixteen elements', which is how the difference in the largest pair was found. With two elements and zero-volt senses the run took 15 Newton iterations a point and rejected a quarter of its points. A zero-volt source adds its branch current to the unknowns, each of which must converge to within its relative tolerance plus 1 pA, which is the likely cause; the cause was not traced further. With sense resistors no branch current is added, and the run took 3.2 iterations a point, as the sixteen elements did.

With the 1 mohm senses of that run, xe1, whose latches start as all sixteen did, reads the largest pair of the sixteen-element run to the microvolt (1.90143 V at 5.95173 us). So do the column blocks (capture_in against vss, 1.88589 V), the largest junction forward bias (0.638092 V), the selected drains (2.62715 to 2.63884 V), the start-up peak and the peak current into VDDH (28.359 uA an element). The well reading moved from -0.000289056 to -0.000290843 uA an element, because xe0's latches leak in their other state.

xe0 reads more: its polarity latch starts the other way, and the first capture flips it (design note "Oxide bench: latches start one way").

The 1 mohm senses went into the CI of 03dd666, where the operating point at t = 0 failed at slow at both ends of VDDH: gmin and source stepping failed, ngspice started the transient from its last try, and none of the bench's initial conditions held (h1 of the shifters read -2e-5 V instead of 0.3 V on a copy of the slow run at VDDH 3.63 V). The slow run at 3.63 V then stopped on its polarity latch check, and the slow run at 2.97 V gave a figure from an unintended start. The sixteen-element bench had converged there. With 10 mohm senses (100 S against 1000 S) the operating point converges on copies of all six runs, every initial condition holds, and the polarity latches start opposite at every corner and VDDH end. The bench now stops unless h1 of both simulated elements and p1 of xe0 read their initial values within 10 mV at t = 0. A 10 mohm sense drops about 10 uV at 1 mA.

With the 10 mohm senses, `signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=2.97` gave 1.9046 V (xe0), 0.415638 uA and -0.000288319 uA with 75.5 s of user CPU, against 667 to 724 s a run in the CI of 0adf50b. xe1 read 1.90143 V at 5.95173 us, the column blocks 1.88589 V, the selected drains 2.62715 to 2.63883 V and the peak current into VDDH 28.3589 uA an element, as the sixteen elements did; the largest junction forward bias read 0.638082 V at 21.755 us against 0.638092 V at 15.755 us (xgate.rail_low on vdd, an edge that recurs).

The upset bench includes the same column and keeps its own start (both latches as before in every element). `signoff sim signoff/hcipuf.toml upset --corner tt` gave 1.8719 V and 6.5196 ns with 41 s of user CPU with the 1 mohm senses, against 1.8719 V and 6.5198 ns in the CI of 0adf50b. The CI of c3ee551, with 10 mohm senses, read 1.8719, 1.69076 and 1.9714 V and 6.5198, 9.5668 and 5.2611 ns at tt, slow and fast, the figures of the CI of 0adf50b to within 0.1 ps.

ngspice's bypass option was also tried on the sixteen-element bench, on copies of the same run folders at tt and fast: after 33 CPU minutes the runs had reached 21.9 and 22.0 of their 22.45 us, against about 10 minutes for a whole run without it, and they were stopped there.

## Figures and CPU time

Before is the figure of the bench at commit 84cbfa7. After is `signoff sim signoff/hcipuf.toml oxide --corner CORNER --at vddh=VDDH --out build/sim-oxide-E-CORNER-VDDH`, with the user CPU time that `time` gave for it. They ran on a shared 8-core machine with three to six other simulations, which moves the CPU time by up to 30%.

| Run | thin_oxide_max_v | startup_vstress_ua | well_forward_ua | Selected Vds | CPU |
|---|---|---|---|---|---|
| tt, VDDH 3.63 V, before | 1.90241 V | 0.415522 | -0.000338 | not read | 1092 s |
| tt, VDDH 3.63 V, after | 1.90194 V | 0.415522 | -0.000338 | 2.623 to 2.631 V | 685 s |
| tt, VDDH 2.97 V, before | 1.902 V | 0.417 | at most -0.0001 | not read | about 1100 s |
| tt, VDDH 2.97 V, after | 1.90154 V | 0.416589 | -0.000291 | 2.627 to 2.639 V | 496 s |
| fast, VDDH 3.63 V, before | 2.048 V | 0.388 | at most -0.0001 | not read | about 1100 s |
| fast, VDDH 3.63 V, after | 2.04817 V | 0.388453 | -0.000558 | 2.474 to 2.487 V | 616 s |
| fast, VDDH 2.97 V, before | 2.049 V | 0.390 | at most -0.0001 | not read | about 1100 s |
| fast, VDDH 2.97 V, after | 2.04938 V | 0.389618 | -0.000530 | 2.479 to 2.501 V | 620 s |
| slow, VDDH 2.97 V, before | 1.746 V | 0.437 | at most -0.0001 | not read | about 1100 s |
| slow, VDDH 2.97 V, after | 1.74627 V | 0.436448 | -0.000134 | 2.744 to 2.748 V | 625 s |

The tt figure before comes from the same command on the bench before this change, run on the same circuit. The fast and slow figures before are those of the bench in the last CI run (the README's results), and their CPU time is the 18 to 19 minutes a run of that CI. The largest pair is the same node at the same event in each run: vdd against the response latch's q at the evaluation at tt, out1 against set in every element as saen falls at the end of the reinforcement at fast, and vdd against q at the firing of phase 2 at slow. At tt it reads 0.47 mV lower, at fast within 0.4 mV, and at slow the same.

At fast every stress of the run selects side 1. The 2 mV input difference of the bench does not overcome the element's own offset there, so the sign change between stresses does not stress side 2 at fast, as it does at tt and slow.

## Remaining

The bench still takes about 8 to 11 CPU minutes a run, so six runs take about 60 CPU minutes instead of about 110, against the 45 minutes that 7 minutes a run would give. Most of what is left is the events themselves: each firing with its rail rise, the end of the stress and the release edge, the evaluation and the reset, the abort, the VDD loss and return, and the supply ramps. Each of these is judged by a row or read by the bench.
