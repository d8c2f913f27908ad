# isolate could fall with the rail up

## Problem

The drivers held stress at the elements while the stress gate reported the rail up, but isolate went from the sequencer through a buf_8 straight to the 16 elements. The sequencer drops isolate only in the release step, four cycles after rail_on falls. A VDD sag between the rail sense (about 1.2 V) and the 1.6 V at which the sequencer is timed, a clock glitch or an upset state bit could still drop it with the rail up. The stressed side's isolation gate g then rises while its drain is near 2.7 V, and x rises under the thin latch devices of every element at once.

## Fix

The drivers hold isolate with a latch of thick devices, built as the stress hold is:

isolate_hold = isolate_in OR (isolate_hold AND rail_up AND power_good)

A plain OR with rail_up was not used. In the isolated state both switches are on towards vrail and both footers are on, so forcing an element isolated while the rail is up makes a crowbar from VSTRESS with both drains raised. An element in normal mode has both switches off, and a rail that comes up there reaches no drain. The latch holds isolate only if it was already high, as the stress hold does. power_good clears it while VDD is low, where safe_h isolates the elements by itself.

## Delay in the normal sequence

A first copy of the stress hold, with its 1 um devices and two 20 fF capacitors, delayed the falling isolate by 3.8 ns at tt and 6.7 ns at ss, 1.6 V, -20 C, against 0.3 and 0.4 ns for the plain buf_8. In the release step saen falls one cycle after isolate, so the isolation gates would have risen after saen fell. The fall path (isolate_p1, isolate_p3 and isolate_n5) was widened. Its faster isolate_b edge then kicked the buf_8 input 50 to 80 mV beyond the rails at ff. A narrow isolate_n1, a minimum isolate_p5 and a 7.7 kohm poly resistor into 20 fF of thick gate before the buf_8 brought that kick to about 20 mV.

The figures below come from a hand run of the drivers alone, with the isolate input from a buf_2 through 50 ohm with 100 ps edges, rail_up low and the isolate line loaded by its pi section, 0.1 pF of element gates and its 0.3 pF MIM. The deck was not kept in the project.

| Corner | Fall delay, hold | Fall delay, buf_8 alone | Rise delay, hold | Kick on the buf_8 input |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.20 ns | 0.30 ns | 2.93 ns | -17 and +26 mV |
| ss, 1.6 V, -20 C | 1.90 ns | 0.43 ns | 4.78 ns | -41 and +30 mV |
| ff, 1.95 V, 85 C | 0.95 ns | 0.25 ns | 2.36 ns | -9 and +21 mV |

The rising edge has a whole cycle before stress rises in the select step, so it was left slow.

With the hold in place, `signoff sim signoff/hcipuf.toml column --corner tt` (extracted element, 2 mismatch samples, 18.3 CPU minutes) still reinforced and read back 16 of 16 elements in both samples. The selected Vds was 2.688 to 2.711 V, the unselected Vds at most 10.5 mV, the smallest offset after stress 146.1 mV (7.38 pre-stress sigma), and the column drew 0.56 to 0.59 uA from VDD during stress.

With the regenerated watch list, `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63` (17.8 CPU minutes) gave thin_oxide_max_v = 2.048 V, the same out1 against set pair at 5.951 us as before the hold. The worst column pair was capture_in against vss at 2.016 V, so no pair of the new buf_8 input is above that. start_up was 0.388 uA an element and well_forward -0.0006 uA.

## Upset bench

The upset bench (benches/upset.sp) fires the column with a 2 mV input difference, captures, isolates, selects and raises the rail, all from the bench's own sources through 50 ohm and kit buffers. Once the rail is up it drops isolate_in while stress_in and rail_on stay high. rail_on falls 40 ns later and stress_in 20 ns after that. The run ends 40 ns later, before saen would fall. It fails with no figure unless every element's selected drain lies within 2.4 to 2.9 V of its tail before the upset. It prints isolation_margin_ns, the time from rail_up falling to the earliest stressed isolation gate rising, negative when a gate rose first, and the project row upset_isolation_order holds it at 0 ns or more. A first version stopped without a figure on a negative margin instead, but signoff counts a fault as caught only when a passing item turns into a failing one, and a run without a value is not that.

The run is recorded from 5 ns before the upset, so the watch list judges the upset, the rail fall and the reopened isolation. The fire and capture edges before it are the oxide bench's, which runs them in every power-up order. Each column below is one run of `signoff sim signoff/hcipuf.toml upset --corner C` on the extracted element, and the CPU time is the user time that `time` gave for it.

The first table is the hold driving isolate through a buf_8, as first built.

| Figure | tt | slow | fast |
|---|---|---|---|
| thin_oxide_max_v (from 5 ns before the upset) | 1.872 V | 1.691 V | 1.982 V |
| where | rail_on against vss | rail_on against vss | sel1 against vss, 511.5 ns |
| stressed_x_max_v | 10 mV | 20 mV | 10 mV |
| latch_pair_max_v | 1.826 V | 1.632 V | 1.971 V |
| isolation_margin_ns | 5.18 | 7.49 | 4.30 |
| selected Vds before the upset | 2.626 V | 2.743 V | 2.472 V |
| CPU time | 56 s (first version) | 57 s (first version) | 42 s |

rail_on is the output of the bench's own buf_2. At fast the figure missed 1.98 V by 2 mV. As the held isolate fell with rail_up, the select output sel1 of the stressed side was kicked 32 mV above the 1.95 V supply before it fell, in every element. sel1 falls when isolate falls, through the select gate and its inverter, so the kick follows the speed of the isolate edge, and the runs below show it shrinking as the isolate buffer was made smaller. A first version of the bench judged the whole run, and at fast it gave 2.011 V at the capture write, 14.5 ns into the run (p1 against vdd, with the inner node of the capture buf_8 at 2.006 V beside it), which the oxide bench's capture edges cover.

## Isolate buffer

isolate moves only with the mode, so its edge need not be fast. The buf_8 after the latch was replaced by a smaller kit buffer, and the upset bench was run at fast with each (`signoff sim signoff/hcipuf.toml upset --corner fast`):

| Isolate buffer | thin_oxide_max_v at fast | where | isolation_margin_ns |
|---|---|---|---|
| buf_8 | 1.982 V | sel1 against vss, every element | 4.30 |
| buf_4 | 1.979 V | vdd against sel1, every element, 512.1 ns | 4.54 |
| buf_2 | 1.971 V | rail_on against vss (the bench's own buf_2), 504.1 ns | 4.88 |

`signoff sim signoff/hcipuf.toml oxide --corner fast` with the buf_2 (commit e281ee3) gave the same oxide_safety figures as before (2.0496 V at VDDH 2.97 V and 2.0482 V at 3.63 V, out1 against set), but its worst column pair became vss against isolate_drive at 2.019 V, 0.9 ns after the abort of phase 2. The reset drops saen with the rail up, the elements kick the isolate line above VDD, and the buf_2 holds it less well than the buf_8. A copy of the upset deck at fast in which saen, stress_in and rail_on fall together with the rail up and isolate_in stays high (run by hand with ngspice, not kept in the project) read the isolate line at its far end:

| Isolate drive | isolate, largest at the abort | isolation gate rise after isolate_in falls, ss, 1.6 V, -20 C | lead over the saen fall a cycle later |
|---|---|---|---|
| buf_8 | 2.004 V | 6.56 ns | 3.73 ns |
| buf_2 | 2.022 V | 7.99 ns | 2.29 ns |
| buf_2 and 200 fF | 2.002 V | 8.69 ns | 1.60 ns |
| buf_2 and 500 fF | 1.988 V | 9.73 ns | 0.55 ns |

The third and fourth columns come from a second copy of the upset deck at slow, in which the rail falls first and isolate_in falls 40 ns after stress_in, with saen falling 10 ns later, as in the release step. Most of the delay is the level shifter's g edge. The buf_2 with 200 fF of thick gate on its output was kept: it holds the line at the abort as the buf_8 did, and leaves the isolation gates 1.6 ns ahead of the saen fall at slow. More capacitance at the driver would not bring the far end under 1.98 V (1.981 V with 1 pF, behind the line's 100 ohm) and would spend the rest of the lead. The kick itself stands open with the element's other pairs at fast (oxide_safety).

The table below gives the runs of commit 845f2a1 (buf_2 and 200 fF), each `signoff sim signoff/hcipuf.toml upset --corner C` on the extracted element.

| Figure | tt | slow | fast |
|---|---|---|---|
| thin_oxide_max_v (from 5 ns before the upset) | 1.872 V | 1.691 V | 1.971 V |
| where | rail_on against vss | rail_on against vss | rail_on against vss |
| element's largest pair | 1.831 V (k1 against vss) | 1.649 V (sel1 against vss) | 1.971 V (k1 against vss) |
| stressed_x_max_v | 10 mV | 20 mV | 10 mV |
| latch_pair_max_v | 1.831 V | 1.622 V | 1.971 V |
| isolation_margin_ns | 6.52 | 9.57 | 5.26 |
| selected Vds before the upset | 2.626 V | 2.743 V | 2.472 V |

`signoff sim signoff/hcipuf.toml column --corner tt` on the same commit (extracted element, 2 mismatch samples, 1255 s of user CPU time) reinforced and read back 16 of 16 elements in both samples, with a selected Vds of 2.697 to 2.714 V and an unselected Vds of at most 9.8 mV. `signoff sim signoff/hcipuf.toml oxide --corner fast` on the same commit gave oxide_safety 2.0499 V at VDDH 2.97 V and 2.0481 V at 3.63 V (out1 against set, as before), and its worst column pair was capture_in against vss at 2.0155 V, as with the buf_8.

## Planted fault

tests/faults/isolate_hold_bypassed.patch feeds the isolate buffer from isolate_in, past the latch. With the buf_8, on a patched copy, `signoff sim signoff/hcipuf.toml upset --corner C` stops at every corner because the isolation gate rises 43.7 ns (tt), 49.0 ns (slow) and 42.5 ns (fast) before rail_up falls, so the row has no figure. The watch list's largest pair in those runs, which the bench does not print as a figure, was 1.890 V at tt (unchanged, the capture pair), 2.107 V at slow (d1 against vss at 470 ns, 6 ns after the upset) and 2.011 V at fast (unchanged). The stressed x reached 0.38, 0.70 and 0.27 V. With saen high the input device drains d through the tail as the switch closes, so x stays well below VDD in this bench. The order check, and not the oxide figure, is what catches the fault at tt and fast. With the buf_2, the same command on a patched copy of e281ee3 at fast stopped because the isolation gate rose 41.9 ns before rail_up fell, and on a patched copy of 845f2a1 (with the 200 fF) 41.5 ns before. With the margin judged as a row, the same command on a patched copy of the commit that adds the row gave upset_isolation_order -42.3 ns at tt (missed) and upset_oxide 1.872 V; slow and fast were not run again with the patch.
