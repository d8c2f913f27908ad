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

## Runs on the schematic

Attempts 5 to 8 were judged on the schematic, on a branch, because the drawn element did not carry them. Their column changes (the rail_on filter, the rail_up hold and the capture and stress line holds) are in the product. Their element changes were drawn later and then missed the decision time at slow (3.093 ns, design note "Element layout: redraw with the reset resistor, equaliser and keeper footer"), so they are not; the figures below are those of the branch. Each figure comes from `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63 --schematic --out build/DIR`. The committed watch list names the drawn element's flat inner nets, which the schematic does not have, so for these runs the watch list was regenerated with `tclsh benches/oxide_watch.tcl -flat ""` and the four inner net names of benches/oxide.sp were written hierarchically in the working copy (design note "Oxide bench: schematic net names"). The largest pair over the project's own devices (own_oxide_max_v) is printed beside the judged figure. Where a table lists pairs below the largest, the deck of that run was rerun by hand with its waveforms written out and every watched pair read from them.

On the schematic before attempt 5 (commit d89f19a, `--out build/ox_f363_base`) oxide_safety read 2.045 V, out2 against vss at 5.971 us as saen fell after the evaluation, and the same pair at 5.791 us. The schematic carries no estimated wire loads in these runs (signoff simulates the LVS netlist), which is why it reads higher than the 2.024 V of attempt 4.

The fixes were first tried in decks that held the bench's column and three or four more columns, each with one simulated element and its own variant of the cells, all driven by the same sequencer (about 8 minutes a deck, six decks). The variants compared there were an equaliser from out1 to out2 on saen, output resets twice as wide, the drain reset turned round so that the long device sits at the drain, an NMOS equaliser on keep, an equaliser of high threshold, equalisers with a delayed gate, dummy devices on the tail, and capacitance and stronger holds on k. A wider output reset left the lift at 69 mV. The NMOS equaliser took the lift only from 90 to 76 mV, and the tail dummies and the NMOS equaliser slowed the decision at slow by about 190 and 130 ps.

## Attempt 5

The element got a minimum equaliser (0.42/0.15 PMOS) from out1 to out2. It removed the lift of the output that stays high, and out2 now dips to 1.79 V as saen falls. It added its own kick at the saen rise, out1 and out2 at 1.999 V in the trial decks, on top of the kick that the output, x and drain resets already gave (out 24 mV, x 38 mV, d 48 mV above VDD). Every reset gate, the equaliser's with them, was therefore moved to a new net saen_reset behind about 20 kohm of high poly, while the tail keeps saen. The slower edge reaches the resets after the tail has started the evaluation, and the kicks fell to 1.969 V (out), 1.965 V (x) and 1.972 V (d) in the trial deck.

The keeper control got three changes. Its pull-up on g (P5, P6) became a thick NMOS on h (N12, N13), which needs h1 and h2 as ports of the isolation block. h falls at a release before g rises, so its edge pulls k down where the PMOS had lifted k 43 mV as it turned off under the rising g. The thin devices of the k logic and the pull-down on g are 0.84 um, and a thick gate of about 10 fF holds each k. These took the abort kick on k1 (2.021 V) and the dip at every saen rise (-43 mV) within the limit.

In the stress gate, rail_on now reaches the thin inverter through about 3.9 kohm into 20 fF of thick gate, so that the sequencer's edge no longer overshoots rail_off (1.992 V before). rail_up got a 0.84 um NMOS and 20 fF of thick gate, because the isolate interlock's 8 um isolate_p3, whose gate is rail_up, pulled it 55 mV below ground when isolate_in fell.

`--out build/ox_f363_a5` gave 2.017 V, out0 (the response bit) against vss at 5.131 us, in the other helper's output latch. Pairs of this attempt's own that were still above 1.98 V: saen_reset 42 mV below ground at each isolate release and 39 mV at the abort (1.992 V against vdd), the polarity latch's idle node at 1.990 V at every capture edge, sel1b at 1.981 V as stress fell, and the capture line at 1.980 V.

## Attempt 6

The drain reset (P5, P6) was moved to its own line saen_drain behind about 56 kohm, because the drain and the series node falling under it at a release and in the abort had pulled saen_reset down through its channel. saen_reset was lengthened to 29 kohm, which the lighter line needed for the same edge. 200 fF of thick gate now holds the capture and the stress lines at the drivers, which slows their edges at the elements, and about 5 fF of thick gate holds sel1b and sel2b. A series resistor in the capture and stress lines was tried first in a trial deck: it fixed the idle node and sel1b but let the stress line dip 21 mV below ground when the polarity latch flipped under it.

`--out build/ox_f363_a6` gave 2.017 V, the same response bit. No pair of this attempt's blocks was above 1.975 V. The energy deck rerun by hand with these cells gave 165.3 fJ at tt, 8.7 fJ more than the cells of attempt 7 in the same way. Of that, 7.3 fJ was the slow drain reset, which stays on into the evaluation and feeds the input pair (the same deck with P5 and P6 on saen gave 158.0 fJ). The hand runs of the energy and decision decks used plain ngspice without signoff's start-up file, so they are compared only with each other (design note "Running element decks by hand").

## Attempt 7

The drain reset went back on saen_reset, about 20 kohm, and about 5 fF of thick gate now holds each series node (reset1, reset2). The series node sits at VDD through every evaluation, so its charge costs nothing there. `--out build/ox_f363_a7` gave 2.017 V, the response bit. saen_reset still dipped 32 mV below ground in the abort, 1.981 V against vdd, as the stressed drain fell from 3.0 V with the rail under the conducting drain reset, which the series node's capacitor does not hold.

## Attempt 8

saen_reset is now 18 um of high poly, about 17 kohm, which takes its dip to 28 mV. This is the state of commit db50405 (with the comments of the commit after it).

| Run | oxide_safety | own_oxide_max_v | Largest pair | Largest column pair |
|---|---|---|---|---|
| fast, VDDH 3.63 V (`--out build/final_f363`) | 2.0158 V | 2.0158 V | out1 (response bit) against vss, 5.131 us | capture_in against vss, 2.0155 V, 12.951 us |
| fast, VDDH 2.97 V (`--out build/final_f297`) | 2.0155 V | 2.0151 V | capture_in against vss, 12.951 us | the same |
| tt, VDDH 3.63 V (`--out build/final_t363`) | 1.886 V | 1.877 V | capture_in against vss, 13.591 us | the same |
| slow, VDDH 3.63 V (`--out build/final_s363`) | 1.705 V | 1.701 V | capture_in against vss, 12.951 us | the same |

start_up (0.388, 0.389, 0.414 and 0.434 uA an element) and well_forward (at most -0.00007 uA) stay met in the same runs. The pairs at fast with VDDH 3.63 V that are above 1.975 V, read from the waveforms of that deck:

| Pair | Peak | Block |
|---|---|---|
| out (response bit) against vss, 5.131 and 13.561 us | 2.017 V | output latch |
| keep against vss as saen rises | 2.009 V | keeper park |
| q against vdd as saen falls | 2.000 V (-51 mV) | output latch |
| qb against vdd at the abort | 1.992 V | output latch |
| capture_in against vss, and inside the capture buf_8 | 2.015, 1.992 V | kit cells |
| saen_in against vss | 1.981 V | kit cells |
| rail_up against vdd | 1.978 V | stress gate |
| saen_reset against vdd, abort | 1.977 V | StrongARM |
| select n1, n2 against vss at capture | 1.976 V | select |
| out1, x1, d1 at the saen rise | 1.975, 1.967, 1.972 V | StrongARM |

Every pair of the StrongARM, the keeper control, the select, the shifter and switch, the stress gate and the drivers' own devices now stays within 1.98 V at fast, and the equaliser, the slower resets, the k logic, the select caps and the column holds are what took them there. What stays above 1.98 V of the project's own devices is in the output latch and the keeper park, which are not part of this work. keep rose from 2.003 to 2.009 V, because saen now carries fewer gates at the element and its edge there is faster; its park device on saen_reset would take the slower edge.

The three attempts on the kit's standard cells were not made, because pairs of the project's own devices are still above 1.98 V.

| Cost | Before | After | Run |
|---|---|---|---|
| decision time at slow, schematic | 1.8185 ns | 1.8475 ns | `signoff sim signoff/hcisa_cell.toml decision --corner slow --schematic` (`--out build/dec_slow_base` on d89f19a, `build/final_dec_slow` on db50405) |
| energy at tt, schematic | 150.195 fJ (flip 204.2 fJ) | 155.911 fJ (flip 209.7 fJ) | `signoff sim signoff/hcipuf.toml energy --corner tt --schematic` (`build/energy_tt_base`, `build/final_energy`) |

Hand runs of the decision deck put about 24 ps of the 29 ps on the equaliser, which holds the outputs together until saen_reset passes VDD less a threshold, and the rest on the slower resets. The saen line of an element now carries the tail and the keeper devices directly, and the six reset gates and the equaliser behind the resistor. The saen charge an element takes grows by one minimum PMOS gate, about 0.7 fF or 2.3 fJ at tt, and the rest of the energy is the resets conducting a little into the evaluation.

`signoff sim signoff/hcipuf.toml upset --corner fast --schematic --out build/final_upset` gives upset_oxide 1.98001 V, inside the isolate driver's kit buf_2 at 0.512 us (own pairs at most 1.967 V, rail_low against vdd), and upset_isolation_order 4.21 ns. The same command on d89f19a gave 1.991 V (k1 against vss) and 4.04 ns.

## Added devices and nets

For the redraw of the element and the column, this work added:

| Block | Device | Size | Nets |
|---|---|---|---|
| StrongARM | xR1, high poly | 0.35 by 18 um | saen to saen_reset (new net) |
| StrongARM | xP11, equaliser | 0.42/0.15 PMOS | out1, out2, gate saen_reset |
| StrongARM | xC1, xC2, thick gate | 2 by 1 um | reset1, reset2 |
| StrongARM | P3, P4, P7, P8, P5, P6 | unchanged sizes | gate moved to saen_reset |
| Isolation | xN12, xN13 (replace P5, P6) | 0.42/0.5 thick NMOS | vdd to k1 (k2), gate h1 (h2); h1 and h2 are new ports |
| Isolation | P3, P4, N10, N11 | 0.84/0.15 (were 0.42) | unchanged |
| Isolation | N3, N4 | 0.84/0.5 thick (were 0.42) | unchanged |
| Isolation | xC1, xC2, thick gate | 2 by 2 um | k1, k2 |
| Select | xC1, xC2, thick gate | 1 by 2 um | sel1b, sel2b |
| Stress gate | xrail_filter, generic poly | 0.5 by 40 um | rail_on to rail_filter (new net) |
| Stress gate | xrail_filter_cap, thick gate | 4 by 2 um | rail_filter |
| Stress gate | xup_n | 0.84/0.15 (was 0.42) | unchanged |
| Stress gate | xup_cap, thick gate | 4 by 2 um | rail_up |
| Drivers | xcapture_line_cap, xstress_line_cap, thick gate | 10 by 8 um each | capture, stress |

The element wrapper connects h1 and h2 to the isolation block. The element rows of this table are not in the product (see Runs on the schematic). With the column rows alone, `signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=2.97` on the drawn element gives 2.04977 V, out1 against set, the same pair as before, and `signoff sim signoff/hcipuf.toml upset --corner fast` gives 1.97726 V, inside the isolate driver's kit buf_2 (own pairs at most 1.974 V, vdd against sel1), with the isolation reopening 5.27 ns after rail_up falls.
