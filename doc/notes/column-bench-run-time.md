# Column bench: run time

The first cut of the column bench ran a 50 ns staircase step, kit buffers on every sequencer input and four behavioural sources in the aging wrapper for each side of an element. One sample had not finished after 11 minutes of CPU. The cause is the clock. Every 100 ps clock edge is a breakpoint, after which ngspice restarts from a step of a few ps, so each clock cycle costs 35 to 45 time points even where the column is idle. With 7350 equations, a Newton iteration takes about 5 ms, and ngspice needs 4 to 5 iterations a point.

The bench now uses a 30 ns staircase step (three clock cycles, the shortest that the sequencer accepts), the KLU solver, a largest step of 10 ns, evaluation pulses only where they are needed, two behavioural sources for each side of an element, and a kit buffer only on the clock. One sample takes about 8 minutes of CPU at tt, above the 5 minutes that the plan budgets. The 192 cycles of stress and the 183 cycles of the staircase set the floor, because the clock edges set the step count and neither can be shortened without leaving PRESCALE 4 or the 2 mV step.

Once the element was drawn, the extracted netlist made one sample take 14 to 16 minutes of CPU. A profile of the tt run showed two causes beside the clock. The sequencer's d_cosim makes ngspice lower its truncation tolerance (trtol) from 7 to 1 for the whole circuit, and the 61 staircase steps took two thirds of the analysis time, at about 70 time points a cycle against 40 in the stress. The bench now sets xtrtol to 7, the value of every bench without XSPICE devices, and runs the staircase in 4 mV steps (31 evaluations). `signoff sim signoff/hcipuf.toml column --corner tt` then took 9 minutes of CPU a sample, with the same figures as before to within the new step (function 16 and 16, selected Vds 2.695 to 2.712 V, unselected 9.9 mV, smallest offset after stress 150.1 mV). About 65 s of each run is ngspice's subcircuit and parameter expansion of the kit's devices, before any analysis.

The oxide bench keeps trtol at 1. With xtrtol at 7 its tt run at VDDH 3.63 V took 14 instead of 18 minutes, but the largest thin-oxide pair read 1.8967 V instead of 1.9024 V (2.0460 against 2.0480 V at fast), because the coarser steps sample the peaks at the edges less closely (`signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=3.63`). A safety row is not traded for run time. The oxide bench was later shortened without touching its tolerances, by stopping the clock while the stress rail rises and while VDD is absent and by shorter idle gaps. Its tt run at VDDH 3.63 V then took about 11 instead of 18 CPU minutes, with the largest pair 0.5 mV lower, as the note "Oxide bench: run time" records.

A later profile of the tt run, with stops at the end of the staircase (1050 ns), the rail rise (1280 ns) and near the end of the stress (3000 ns), put 22594 Newton iterations in the staircase, 3635 in the firing and rail rise, 21014 in the 172 cycles of stress that followed and the rest in the release and the read. The bench now runs stress code 0 and stops the clock for 176 cycles after the edge at 1125 ns, three cycles into the stress, as the oxide bench does while its rail rises. The sequencer holds its state and no column node sees the clock, so the 16 cycles of code 0 and the stop give the column the same 1920 ns of stress as code 11 (129 s modelled). `signoff sim signoff/hcipuf.toml column --corner tt` then took 592 s of CPU for both samples instead of 997 s, with the same figures: 16 and 16 reinforced, selected Vds 2.6966 to 2.7139 V (2.6965 to 2.7138 V before), unselected 9.81 mV (9.82 mV), every element's shift within 3 uV and every offset before stress the same. The logic bench still runs the sequencer through code 11.

The bench also sets ngspice's bypass option, which reuses a device's last evaluation while its terminal voltages move by less than the tolerances. At tt both samples then took 440 s of CPU instead of 592 s. The rows read the same (16 and 16 reinforced, selected Vds 2.6964 to 2.7138 V, unselected 9.81 mV), every shift moved by 25 to 29 uV, and 2 of the 32 staircase readings moved by one step (xe1 of the second sample from 30 to 26 mV and xe15 from 6 to 10 mV), as a reading whose trip point lies at a step's edge can. The oxide bench does not use bypass, because its largest pair is read at the edges where devices move fastest.
