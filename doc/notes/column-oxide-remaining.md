# Thin-oxide peaks left after the element and column repairs

## Problem

The oxide bench after the repairs (`signoff sim signoff/hcipuf.toml oxide --corner tt`, `--corner slow` and `--corner fast`, both VDDH ends) meets oxide_safety at slow (1.857 and 1.875 V) and misses it at tt (1.993 and 2.014 V) and at fast (2.141 V at both VDDH ends). Three nodes set the figure.

- At tt, rail_low in the stress gate against VDD, at each rail-off (5.90 us and 13.66 us). rail_low is the output of the thick inverter that reads vrail, and it drives a thin inverter. The falling rail couples through the thick NMOS overlap and pulls rail_low about 0.2 V below ground before the long PMOS lifts it.
- At fast, stress_hold in the drivers against VDD at 13.96 us (2.141 V), as stress rises for the second stress of phase 2. The falling hold_b edge couples into stress_hold through the thick inverter and takes it about 0.19 V below ground, under the thin input of the stress buffer.
- At fast, the isolate line against vss on every element at the abort (2.048 V at 13.656 us, 1.876 V at tt). Its cause is not confirmed. The likely one is the 32 keeper devices on isolate, whose channels rise with x and the parked keep node when saen falls.

start_up and well_forward are met at every corner and both VDDH ends in the same runs.

## Fix

A thick gate capacitor of about 10 fF (nfet_g5v0d10v5, 2 by 2 um) now holds rail_low and another holds stress_hold, and 0.3 pF of MIM holds the far end of the isolate line. The oxide bench after this change (`signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=3.63` and `--corner fast`) gives 1.923 V at tt with VDDH 3.63 V (was 2.014 V), where the largest pairs are now stress_hold against vdd at 13.20 us and k2 against vss in the elements (1.913 V). At fast with VDDH 3.63 V it gives 2.077 V (was 2.141 V). The isolate kick is gone there.

## Remaining

At fast two pairs still exceed 1.98 V. stress_hold reaches 2.077 V against vdd at 13.20 us, as stress rises for a stress, so the capacitor is not yet enough and the coupling device itself wants to be narrower or the buffer's input moved behind a thin inverter. Every element's d2 reaches 2.034 V against vss at 5.07 us, as the sequencer leaves reset with saen low and the drain follows x through the isolation device, 84 mV above VDD.
