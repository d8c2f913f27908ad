# Element energy with the flips counted

## Problem

The energy bench judged only the two evaluations that repeat the held response bit. The response latch has no reset, so after every power-up about half the elements flip at their first evaluation, and an evaluation that flips the bit costs more. A bench that judges the worst of its four evaluation windows (both repeats and both flips) and adds VDDH's energy to each was written on a branch (60bdc69). At commit ea9478d its worst window is the flip to a high bit, at 235.7 fJ per element on the schematic at tt, against the limit of 200 fJ.

The first of the bench's five windows is left out. It starts from the operating point, which gives the latches no defined state. In two runs of the same circuit (below) it read 235.4 and 240.4 fJ, because the response latch, the polarity latch and the select logic came out of the operating point differently and settled during it.

## Where the charge goes

The table splits one element's share of the energy in a repeat (out low) and in the flip to high, at tt on the schematic with the estimated wire loads. A hand copy of the energy deck put a 0 V source in every VDD, VDDH and saen connection of one element's devices and gave the column drivers their own supply. Each row is the charge through those sources in the window, leakage taken off, times its supply. The saen rows are the charge into each gate while saen is high. The buffer row is the drivers' share less the saen charge of the element and of the line (54 fF over 16 elements).

| Where | Repeat at ea9478d (fJ) | Flip to high at ea9478d (fJ) | Repeat at d08abb4 (fJ) | Flip to high at d08abb4 (fJ) |
|---|---|---|---|---|
| saen, tail N0 (3 um) | 13.2 | 13.2 | 13.2 | 13.2 |
| saen, output, x and drain reset gates | 9.1 | 9.1 | 9.1 | 9.1 |
| saen, keeper footer N9 and park P7 | 5.6 | 5.6 | 4.1 | 4.1 |
| saen, element wire (2 fF) | 6.4 | 6.4 | 6.4 | 6.4 |
| saen, column line | 10.9 | 10.9 | 10.9 | 10.9 |
| saen buffer and the idle drivers | 11.1 | 11.1 | 11.1 | 11.1 |
| x1, d1, x2, d2 reset (P7, P8 of the latch) | 76.4 | 76.4 | 76.4 | 76.4 |
| out1, out2 reset and cross-coupled PMOS | 29.7 | 29.7 | 29.7 | 29.7 |
| drain reset (P9, P10) | 1.2 | 1.2 | 1.2 | 1.2 |
| keeper node keep parked at VDD | 7.9 | 7.9 | 0 | 0 |
| set and clear inverters | 6.0 | 6.6 | 4.3 | 4.6 |
| response latch loop (q, qb and the write fight) | 0 | 15.3 | 0 | 15.1 |
| out driver and the 10 fF line | 0 | 41.8 | 0 | 39.7 |
| VDDH | 0.3 | 0.3 | 0.4 | 0.4 |
| Total | 177.9 | 235.7 | 166.8 | 221.9 |

After the fix the repeat is set by the StrongARM and its saen net. The reset of x and d takes 46% of it, and saen with its buffer and line another 33%. The flip adds the output stage, where the register line alone takes 35.6 fJ (10 fF and the 1 fF wire estimate, charged to 1.8 V), the driver's junctions and crowbar about 4 fJ, the latch node q about 7 fJ and the write fighting the loop PMOS about 8 fJ.

## Changes tried

- keep is held at ground in normal mode by two thick NMOS in series on g1 and g2, and the park PMOS reaches VDD only through thick PMOS on g1 or g2. In normal mode keep no longer swings, and the park device's channel no longer forms under saen. Both remove 9.4 fJ from every evaluation. In an isolated reset keep is parked at VDD as before.
- The park PMOS P7 is thick as well. With a thin P7 the node park, which floats in normal mode, was kicked about 0.3 V below ground by the VDDH edges of g1 and g2, and a hand run of the oxide deck at fast put 2.26 V between saen and park.
- The write devices N5 and N6 are 0.42 um, the loop PMOS width, which lightens set and clear by 1.7 fJ an evaluation and adds 0.8 fJ of fight to a flip.
- The out driver is 0.65 um over 0.42 um. The lighter qb keeps the falling decision, the slower one, as fast as before.

The nets foot (between N12 and N13, named N14 and N15 since) and park (between P8, P9 and P7) are new, and no net was removed. These are the figures at 9459907, on the same branch.

| Run | ea9478d | 9459907 |
|---|---|---|
| `make energy-schematic`, repeat, out low and out high | 177.9 fJ (hand deck) | 167.0 and 167.1 fJ |
| `make energy-schematic`, flip to high | 235.7 fJ (hand deck) | 222.1 fJ, missed |
| `make energy-schematic`, flip to low | 201.1 fJ (hand deck) | 187.0 fJ |
| `signoff sim signoff/hcisa_cell.toml decision --corner slow --schematic` | 1.819 ns | 1.816 ns (rising 1.770 ns) |
| `signoff sim signoff/hcipuf.toml energy --corner tt --schematic` | not run | 191.0 fJ |
| `signoff sim signoff/hcipuf.toml element_mc --corner tt --schematic -j 2` | not run | capture_match 64 of 64, offset_sigma 22.06 mV |

The two signoff runs with `--schematic` simulate the element without its estimated wire loads, which is why they read lower than `make energy-schematic`.

An SR latch of two NOR gates written by set and clear, with each stack node driven from the gate's feedback input so that none floats, was tried in a hand deck at tt and at ss, 1.6 V, -20 C. It removed the fight but saved only 3 fJ on the flip to high, because q then carries three gates, and its series PMOS pull-up made the falling decision about 260 ps slower. It was dropped.

## Oxide at fast

`signoff sim signoff/hcipuf.toml oxide --corner fast --at vddh=3.63 --schematic` stops before it prints a figure, because the oxide deck and its watch list name the element's inner nets as the extracted netlist does (xoutput_q), and the schematic element names them xoutput.q. The figures below come from a hand copy of that run's deck with the inner nets renamed and a watch list made by `tclsh benches/oxide_watch.tcl -flat none`, which also printed every pair above 1.95 V. Like the signoff run, it simulates the element without its estimated wire loads.

| Pair in the output stage or at keep | ea9478d (V) | 9459907 (V) |
|---|---|---|
| thin_oxide_max_v (out2 against clear and w1 as saen falls) | 2.045 | 2.046 |
| out1 against set | 2.028 | 2.021 |
| vdd against qb (qb below ground at the write) | 2.010 | 2.005 |
| out against qb | 2.004 | 2.001 |
| keep against vss, isolate, k1 and k2 | 2.004 | 1.989 |
| q against set, vss against set | 1.985 | 1.989 |
| clear against qb, vss against clear | 1.990 | 1.988 |
| q against qb, vdd against q | 1.999 | 1.977 |
| foot and park | none | none above 1.95 |

The drain-reset fault (tests/faults/drain_reset_wrong_phase.patch on a copy of 9459907) makes `make energy-schematic` print 259.7 fJ, missed, with repeats of 205.9 and 204.7 fJ. Note that the clean element also misses, so this check cannot tell the fault apart until the row is met.

## Remaining

The flip to high is 22.1 fJ over the limit on the schematic. Even a latch with no fight and a driver with no junctions would leave it near 210 fJ, because the line's 35.6 fJ comes on top of a repeat of 167 fJ. The missing 30 fJ or so, with margin, has to come out of the repeat, which is the StrongARM's reset of x and d (76 fJ), its saen gates (22 fJ, the 3 um tail most of it), the saen buffer and line (22 fJ) and the reset of out1 and out2 (30 fJ). On the extracted element keep's 5 fF of wiring no longer switches either, but the layout has not been redrawn.

## Status

Neither the bench nor the circuit changes are in the product. With the bench the row would fail, and make energy-schematic with it, because the flip stays over 200 fJ. Hand runs of `make energy-schematic` on copies of 9459907 with further changes gave 216.2 fJ with a 2 um tail, 214.5 fJ without the x resets (P7, P8) and 209.4 fJ with both, so four attempts leave the flip 9 to 22 fJ over the limit; the decision time and the other benches were not run on those three copies. The circuit changes were drawn with the oxide repairs, and that drawing missed the decision time (design note "Element layout: redraw with the reset resistor, equaliser and keeper footer"). The committed energy bench still judges the two repeats (177.6 fJ on the schematic) and prints the flip (235.4 fJ) unjudged, and signoff/pending lists the flip.
