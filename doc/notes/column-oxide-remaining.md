# Thin-oxide peaks left after the element and column repairs

## Problem

The oxide bench after the repairs (`signoff sim signoff/hcipuf.toml oxide --corner tt`, `--corner slow` and `--corner fast`, both VDDH ends) meets oxide_safety at slow (1.857 and 1.875 V) and misses it at tt (1.993 and 2.014 V) and at fast (2.141 V at both VDDH ends). Three nodes set the figure.

- At tt, rail_low in the stress gate against VDD, at each rail-off (5.90 us and 13.66 us). rail_low is the output of the thick inverter that reads vrail, and it drives a thin inverter. The falling rail couples through the thick NMOS overlap and pulls rail_low about 0.2 V below ground before the long PMOS lifts it.
- At fast, stress_hold in the drivers against VDD at 13.96 us (2.141 V), as stress rises for the second stress of phase 2. The falling hold_b edge couples into stress_hold through the thick inverter and takes it about 0.19 V below ground, under the thin input of the stress buffer.
- At fast, the isolate line against vss on every element at the abort (2.048 V at 13.656 us, 1.876 V at tt). Its cause is not confirmed. The likely one is the 32 keeper devices on isolate, whose channels rise with x and the parked keep node when saen falls.

start_up and well_forward are met at every corner and both VDDH ends in the same runs.

## Attempt 1

A thick gate capacitor of about 10 fF (nfet_g5v0d10v5, 2 by 2 um) now holds rail_low and another holds stress_hold, and 0.3 pF of MIM holds the far end of the isolate line. The oxide bench after this change (`signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=3.63` and `--corner fast`) gives 1.923 V at tt with VDDH 3.63 V (was 2.014 V), where the largest pairs are now stress_hold against vdd at 13.20 us and k2 against vss in the elements (1.913 V). At fast with VDDH 3.63 V it gives 2.077 V (was 2.141 V). The isolate kick is gone there.

## Attempt 2

The waveform of stress_hold at ff showed that the kick did not come from the output inverter alone. In the interlock, the PMOS gated by stress_hold sat between hold_b and the parallel pull-ups, and the NMOS gated by stress_hold sat at the hold_b end of the series pull-down. When stress_in rose, that PMOS was on, and its whole channel fell with hold_b, so its gate capacitance pulled stress_hold down. When hold_b rose at a release, the NMOS did the same upwards. In a sketch of the drivers alone at ff (1.95 V, 85 C), with stress_in from a kit buf_2, stress_hold went to -0.133 V as stress rose and to 2.025 V as it fell.

The stacks are now reordered in column/hcipuf_drivers.spice. The three parallel pull-ups sit at VDD and the stress_in PMOS at hold_b, and the pull-down runs from hold_b through the rail_up and power_good devices to the stress_hold device at ground. The conducting feedback device then has both ends at a rail while hold_b moves. hold_b lost the load of that channel and rose to 2.28 V at the stress_in edge, so a thick gate capacitor of about 20 fF (4 um by 2 um) now holds hold_b, and the one on stress_hold is 4 um by 2 um as well. In the sketch stress_hold stays between -18 mV and 1.962 V. The reorder alone gave -51 mV.

| Run | oxide_safety | Largest pair | Column blocks |
|---|---|---|---|
| fast, VDDH 3.63 V | 2.034 V | d2 against vss in every element, 5.07 us | rail_low against vdd, 2.015 V at 13.658 us |
| fast, VDDH 2.97 V | 2.026 V | out2 against xpolarity.w1 in every element, 5.95 us | capture_in against vss, 2.012 V at 13.191 us |

The figures come from `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63 --out build/oxide_fast_363_a2` and the same command with `--at vddh=2.97`. stress_hold is no longer among the largest pairs. start_up (0.389 and 0.390 uA an element) and well_forward (at most -0.0002 uA) stay met.

## Attempt 3

In a one-element transient at ff with VDDH 3.63 V, run by hand with 0 V sources in series with every device on d2, the drain rose to 2.028 V about 3.6 ns after isolate fell with saen low. The isolation device was still off then. The shifter brings g up slowly (about 1.2 V/ns, through its 0.42 um load and the 4 um by 2 um capacitor), so the drain reset (the two minimum thick PMOS in series) brought d to VDD while g was still near 2.6 V. From there the gate of the 10 um stress switch, which rises with g, put about 1 uA into d through its overlap, and the isolation overlap about 0.3 uA. Only the drain reset carried it back to VDD, until g passed VDD plus a threshold and the isolation device tied d to x. x stayed at 1.954 V. A wider drain reset made it worse (2.038 V with a 1 um wide series device), because d then reached VDD earlier on the steeper part of the g edge.

The series devices of the drain reset (P9 and P10 in cells/hcisa_strongarm.spice) are now 1.5 um long instead of 0.5 um, with the same width and junctions. d then reaches VDD as the isolation device starts to conduct, and the hand run gives 1.968 V at VDDH 3.63 V and 1.961 V at 2.97 V (1 um long devices gave 1.970 V, 2 um long ones 1.967 V). The devices carry no evaluation charge, since their gate (hk) moves only with the mode and d is reset from x through the isolation device in normal mode. The planted drain-reset fault was rebased onto the new lines. The energy row stays at 177.6 fJ (`signoff sim signoff/hcipuf.toml energy --corner tt`), and the same bench on a copy with the fault applied gives 216.4 fJ, so the fault still fails its row. The drawn element still has 0.5 um long devices there, and `signoff run signoff/hcisa_cell.toml --only lvs` reports the two lengths as unequal until the compact redraw takes the new length.

| Run | oxide_safety | Largest pair | Column blocks |
|---|---|---|---|
| fast, VDDH 3.63 V | 2.024 V | out2 against xpolarity.w1 in every element, 5.951 us | rail_low against vdd, 2.015 V at 13.658 us |
| fast, VDDH 2.97 V | 2.025 V | out2 against xpolarity.w1 in every element, 5.951 us | capture_in against vss, 2.012 V at 13.191 us |

The figures come from `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63 --out build/oxide_fast_363_a3` and the same command with `--at vddh=2.97`. In the same deck with its waveforms written out, d1 and d2 reach at most 1.971 V at the three isolate releases with saen low (was 2.034 V), and stress_hold stays within 1.967 V of vdd and 1.961 V of vss. start_up (0.389 and 0.390 uA an element) and well_forward (at most -0.0002 uA) stay met.

## Attempt 4

After attempts 2 and 3, rail_low in the stress gate was the largest column pair at fast, 2.015 V against vdd at the abort (13.658 us) and 2.012 V at the first rail-off (5.903 us). The waveform put its dip (-65 mV) at the moment the falling rail crossed about 0.5 V, after the sense NMOS had turned off. It is the 0.42 um by 2 um PMOS that sets the trip: as it turned on under the falling rail, the charge of its long channel was drawn partly from rail_low. In a sketch of the sense inverter at ff, driven by the rail edge taken from the bench, a 0.42 um NMOS instead of 1 um only took the dip to -51 mV.

The long PMOS now sits between VDD and a new node (low_mid) with its gate grounded, and a 0.42 um by 0.5 um PMOS on the rail switches between low_mid and rail_low (column/hcipuf_stress_gate.spice). The long device stays on with its channel at VDD, so only the short channel moves with the rail. The same sketch gives -21 mV, and rail_up falls 0.1 ns later there than before.

| Run | oxide_safety | Largest pair | Column blocks |
|---|---|---|---|
| fast, VDDH 3.63 V | 2.024 V | out2 against xpolarity.w1 in every element, 5.951 us | capture_in against vss, 2.012 V at 13.191 us |
| fast, VDDH 2.97 V | 2.025 V | out2 against xpolarity.w1 in every element, 5.951 us | capture_in against vss, 2.012 V at 13.191 us |

The figures come from `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63 --out build/oxide_fast_363_a4` and the same command with `--at vddh=2.97`. The deck of the VDDH 3.63 V run, rerun to 13.75 us with rail_low written out, puts rail_low at most 1.968 V from vdd at the first rail-off and 1.970 V at the abort (was 2.012 and 2.015 V). start_up (0.389 and 0.390 uA an element) and well_forward (at most -0.0002 uA) stay met.

## Remaining

The oxide bench on the state after attempt 4 gives the figures below, each from `signoff sim signoff/hcipuf.toml oxide --corner CORNER --at vddh=VDDH`. start_up and well_forward stay met at every corner and both VDDH ends. On the same state `signoff sim -j 1 signoff/hcipuf.toml column --corner fast` reinforces and reads 16 of 16 elements in both samples, with a selected Vds of 2.560 to 2.587 V and an unselected one of at most 15.7 mV.

| Corner | VDDH | oxide_safety | Largest pair | start_up | well_forward |
|---|---|---|---|---|---|
| tt | 3.63 V | 1.915 V | k2 against vss, 5.072 us | 0.416 uA | -0.0002 uA |
| tt | 2.97 V | 1.884 V | capture_in against vss, 5.241 us | 0.417 uA | -0.0001 uA |
| slow | 3.63 V | 1.802 V | k1 against vss, 13.023 us | 0.434 uA | -0.0001 uA |
| slow | 2.97 V | 1.774 V | k1 against vss, 13.783 us | 0.436 uA | -0.0001 uA |
| fast | 3.63 V | 2.024 V | out2 against xpolarity.w1, 5.951 us | 0.389 uA | -0.0002 uA |
| fast | 2.97 V | 2.025 V | out2 against xpolarity.w1, 5.951 us | 0.390 uA | -0.0002 uA |

oxide_safety stays unmet at fast, by 44 to 45 mV, after four attempts. The deck of the attempt 3 run at fast with VDDH 3.63 V was rerun with its waveforms written out, and every watched pair was read from them. About 40 pairs of each element and 25 column pairs exceed 1.98 V there, each by a short peak at an edge. The larger ones are listed below. rail_low (2.015 V) has since been mended by attempt 4.

| Pair | Peak | Edge | Cause |
|---|---|---|---|
| out1 or out2 against vss, w1, clear and saen | 2.025 V | saen falls at the end of a reinforcement and of an evaluation (5.951, 6.131 us) | The output that stays high is lifted 75 mV by the other output, x and d rising under it through the cross-coupled pair, while only its minimum reset PMOS holds it |
| out1 against vss, k1 against vss and sel1b | 2.013, 2.010 V | abort by reset during a stress (13.656 us) | The same lift on the other side, and isolate rising under the k logic |
| out (response bit) against vss, qb against vdd | 2.011, 2.008 V | the response latch is written (5.211, 13.921 us) | qb is pulled 58 mV below ground by the 0.84 um write device, and the output inverter overshoots after it |
| capture_in, isolate_in, saen_in against vss | 1.997 to 2.011 V | every edge of the sequencer outputs | The bench's kit buf_2 output overshoots VDD by up to 61 mV before it falls, through its own input-to-output overlap |
| inner nodes of the kit buffers on saen, capture and isolate, and the lines they drive | 1.98 to 2.009 V | every edge | The same overshoot inside and at the output of the kit buf_8 and buf_16 |
| x against k, keep against vss | 2.001, 1.997 V | saen rises at a firing | The reset PMOS of x and of the parked keep node turn off and push their channel charge into those nodes |
| k1 or k2 against vss | 1.990 to 1.993 V | every isolate release with saen low | The thick PMOS of the k logic (gate g) turns off as g rises, and half of its channel charge lands on k |
| rail_off against vss | 1.990 V | rail_on edges | The thin inverter overshoots under the 8 um thick clear device that it drives |

The limit leaves 30 mV above the 1.95 V rail of the fast corner, and at ff and 85 C the kit's own buffers overshoot their outputs and inner nodes by 35 to 61 mV at every fast edge of this run. The row can therefore not be met at fast by mending single nodes of the column, because the drivers, the bench's model of the sequencer outputs and, in silicon, the sequencer itself are built from those cells. A one-element run by hand showed how far a slower edge helps. With a buf_8 on saen instead of the buf_16, the peaks of x and keep fell from 1.984 and 1.987 V to 1.973 and 1.969 V, and the dip of k1 from -38 to -28 mV, but the out2 lift at the saen fall stayed at 2.022 V (2.025 V with the buf_16), so the driver was left as it is. The out1 and out2 lift and the k kicks would need element changes beyond the sizes of its present devices, such as a stronger output reset or capacitance on k, and none was made while the element is being redrawn. In the same hand run, 3 fF of thick gate capacitance on k1 took its peak from 1.993 V to 1.986 V.

## On the drawn element

The column configuration now simulates the extracted element, as the specification states this row. With the design after attempt 4 and the compact drawing (series devices of the drain reset 1.5 um long), `signoff sim signoff/hcipuf.toml oxide --corner C --at vddh=V` gives the figures below.

| Corner | VDDH | oxide_safety | Largest pair | start_up | well_forward |
|---|---|---|---|---|---|
| tt | 3.63 V | 1.902 V | q against vdd in every element, 6.112 us | 0.416 uA | -0.0003 uA |
| tt | 2.97 V | 1.902 V | the same | 0.417 uA | -0.0003 uA |
| slow | 3.63 V | 1.746 V | q against vdd, 13.164 us | 0.435 uA | -0.0002 uA |
| slow | 2.97 V | 1.746 V | the same | 0.437 uA | -0.0001 uA |
| fast | 3.63 V | 2.048 V | out1 against set in every element, 5.951 us | 0.388 uA | -0.0006 uA |
| fast | 2.97 V | 2.049 V | the same | 0.390 uA | -0.0005 uA |

At fast the drawn element is 24 mV worse than the schematic. The peak is the same lift of the output that stays high as saen falls, now read against the set inverter's output, and the extracted coupling between out1, out2, x and d is larger than the estimated wire loads. The largest column pair is capture_in against vss (2.011 V at 13.951 us), the bench's kit buffer overshooting VDD.
