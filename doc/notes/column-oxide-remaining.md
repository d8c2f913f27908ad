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

The waveform of stress_hold at ff showed that the kick did not come from the output inverter alone. In the interlock, the PMOS gated by stress_hold sat between hold_b and the parallel pull-ups, and the NMOS gated by stress_hold sat at the hold_b end of the series pull-down. When stress_in rose, that PMOS was on, and its whole channel fell with hold_b, so its gate capacitance pulled stress_hold down. When hold_b rose at a release, the NMOS did the same upwards. In a one-element sketch of the drivers at ff (1.95 V, 85 C) stress_hold went to -0.133 V as stress rose and to 2.025 V as it fell.

The stacks are now reordered in column/hcipuf_drivers.spice. The three parallel pull-ups sit at VDD and the stress_in PMOS at hold_b, and the pull-down runs from hold_b through the rail_up and power_good devices to the stress_hold device at ground. The conducting feedback device then has both ends at a rail while hold_b moves. hold_b lost the load of that channel and rose to 2.28 V at the stress_in edge, so a thick gate capacitor of about 20 fF (4 um by 2 um) now holds hold_b, and the one on stress_hold is 4 um by 2 um as well. In the sketch stress_hold stays between -18 mV and 1.962 V. The reorder alone gave -51 mV.

| Run | oxide_safety | Largest pair | Column blocks |
|---|---|---|---|
| fast, VDDH 3.63 V | 2.034 V | d2 against vss in every element, 5.07 us | rail_low against vdd, 2.015 V at 13.658 us |
| fast, VDDH 2.97 V | 2.026 V | out2 against xpolarity.w1 in every element, 5.95 us | capture_in against vss, 2.012 V at 13.191 us |

The figures come from `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63 --out build/oxide_fast_363_a2` and the same command with `--at vddh=2.97`. stress_hold is no longer among the largest pairs. start_up (0.389 and 0.390 uA an element) and well_forward (at most -0.0002 uA) stay met.

## Attempt 3

In a one-element transient at ff with VDDH 3.63 V, run by hand with 0 V sources in series with every device on d2, the drain rose to 2.028 V about 3.6 ns after isolate fell with saen low. The isolation device was still off then. The shifter brings g up slowly (about 1.2 V/ns, through its 0.42 um load and the 4 um by 2 um capacitor), so the drain reset (the two minimum thick PMOS in series) brought d to VDD while g was still near 2.6 V. From there the gate of the 10 um stress switch, which rises with g, put about 1 uA into d through its overlap, and the isolation overlap about 0.3 uA. Only the drain reset carried it back to VDD, until g passed VDD plus a threshold and the isolation device tied d to x. x stayed at 1.954 V. A wider drain reset made it worse (2.038 V with a 1 um series device), because d then reached VDD earlier on the steeper part of the g edge.

The series devices of the drain reset (P9 and P10 in cells/hcisa_strongarm.spice) are now 1.5 um long instead of 0.5 um, with the same width and junctions. d then reaches VDD as the isolation device starts to conduct, and the hand run gives 1.968 V at VDDH 3.63 V and 1.961 V at 2.97 V (1 um gave 1.970 V, 2 um 1.967 V). The devices carry no evaluation charge, since their gate (hk) moves only with the mode and d is reset from x through the isolation device in normal mode. The planted drain-reset fault was rebased onto the new lines.

| Run | oxide_safety | Largest pair | Column blocks |
|---|---|---|---|
| fast, VDDH 3.63 V | 2.024 V | out2 against xpolarity.w1 in every element, 5.951 us | rail_low against vdd, 2.015 V at 13.658 us |
| fast, VDDH 2.97 V | 2.025 V | out2 against xpolarity.w1 in every element, 5.951 us | capture_in against vss, 2.012 V at 13.191 us |

The figures come from `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63 --out build/oxide_fast_363_a3` and the same command with `--at vddh=2.97`. In the same deck with its waveforms written out, d1 and d2 reach at most 1.971 V at the three isolate releases with saen low (was 2.034 V), and stress_hold stays within 1.967 V of vdd and 1.961 V of vss. start_up (0.389 and 0.390 uA an element) and well_forward (at most -0.0002 uA) stay met.

## Remaining

At fast two pairs still exceed 1.98 V. stress_hold reaches 2.077 V against vdd at 13.20 us, as stress rises for a stress, so the capacitor is not yet enough and the coupling device itself wants to be narrower or the buffer's input moved behind a thin inverter. Every element's d2 reaches 2.034 V against vss at 5.07 us, as the sequencer leaves reset with saen low and the drain follows x through the isolation device, 84 mV above VDD.
