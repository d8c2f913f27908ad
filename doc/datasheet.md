# HCI-reinforced PUF column datasheet

The column delivers a 16-bit physically unclonable response for the key store of a secure microcontroller on sky130A. Each of its 16 elements is a StrongARM sense amplifier whose two inputs sit at mid-rail, so an element resolves to the sign of its own mismatch offset. A one-time reinforcement at production fires every element, stores its polarity and then stresses the losing input NMOS with hot carriers from a 2.8 V tester rail. The threshold of that device rises, the offset grows in the direction it already had, and elements that would flip across supply and temperature become stable. A SystemVerilog sequencer runs the reinforcement and every evaluation from one clock.

## Pins

| Pin | Direction | Domain | Range | Function |
|---|---|---|---|---|
| clk | input | VDD | 100 MHz nominal | sequencer clock, which also times the stress |
| rst_n | input | VDD | active low | asynchronous assert, release synchronised over two clk edges |
| start | input | VDD | synchronous to clk | a rising edge starts one reinforcement |
| eval | input | VDD | synchronous to clk | a rising edge starts one evaluation |
| stress_code[3:0] | input | VDD | stable at the clk edge that takes start | stress length |
| response[15:0] | output | VDD | | response register, loaded at the end of an evaluation |
| valid | output | VDD | | response holds a fresh evaluation |
| busy | output | VDD | | high for the whole reinforcement |
| in1, in2 | input | analog | VDD/2 | shared inputs of all elements, both held at mid-rail |
| VDD | supply | | 1.6 to 1.95 V | thin-oxide devices, drivers and sequencer |
| VDDH | supply | | 2.97 to 3.63 V | level shifters, power clamp and thick-oxide wells |
| VSTRESS | supply | | 2.8 V during reinforcement, 0 V or open in the field | stress rail from the tester |
| VSS | ground | | 0 V | |

VDDH and VSTRESS reach only thick-oxide (g5v0d10v5) devices. The column is specified from -20 to 85 C, and the reinforcement is made at 25 C. In verification the clock came through 50 ohm with 100 ps edges, and in1 and in2 were each held through 100 ohm with 10 pF at the pin, which keeps the kickback of 16 elements under 1 mV. Give in1 and in2 a mid-rail source at least as stiff.

## Power sequence

Every drain reset PMOS of an element has its source on VDD and its n-well on VDDH, and the stress switches and the column's stress header also sit in n-wells on VDDH. You must therefore keep VDD and VSTRESS each at most 0.3 V above VDDH at all times, through power-up and power-down.

1. Raise VDDH first, or raise VDD and VDDH together with VDD never more than 0.3 V above VDDH.
2. Raise VSTRESS only once VDDH is up, and only for the reinforcement. It can come before or after VDD.
3. Power down in the reverse order: VSTRESS, VDD, then VDDH.

Ramp VDDH and VSTRESS from 0 V to full over at least 2 us. The column carries 3.6 pF of MIM capacitance on each of VDDH, VSTRESS and the stress rail, and a faster ramp charges it through the header and the well junctions as start-up current.

While VDD is below about 1.1 V, the power clamp holds every element isolated, keeps the stress header off with the rail discharged, and holds the sequencer in reset through power_good.

During a reinforcement the tester supply must both source and sink current on VSTRESS. The oxide bench, which feeds VSTRESS through 10 nH and 1 ohm of force line, reads the peaks below (CI run, worse of the two VDDH ends at each corner).

| Corner | Drawn at a rail edge | Returned as the rail falls | Highest VSTRESS pin |
|---|---|---|---|
| tt | 1.77 mA | 2.03 mA | 2.98 V |
| slow | 0.69 mA | 1.90 mA | 2.95 V |
| fast | 2.90 mA | 2.31 mA | 3.01 V |

## Modes

The sequencer sets the mode of all 16 elements through isolate and stress.

| Mode | isolate | stress | Isolation devices | Stress switches | Footers |
|---|---|---|---|---|---|
| normal | 0 | 0 | both on | both off | both off |
| isolated | 1 | 0 | both off | both on, with the rail at 0 V | both on, so d1 = d2 = 0 V |
| stress of N1 (p1 = 1) | 1 | 1 | side 1 off | switch 1 on | footer on d2 on |

The stress of N2 (p1 = 0) is the mirror image. The weaker input device leaves its own output high, so an element whose N1 has the higher threshold captures p1 = 1 and has N1 stressed. The response bit is out1.

## Reinforcement

A rising edge of start while the sequencer is idle begins the steps below at the clk edge that first samples start high, and that edge also samples stress_code.

| Step | Cycles | saen | capture | isolate | stress | rail_on | Effect |
|---|---|---|---|---|---|---|---|
| fire | 2 | 1 | 0 | 0 | 0 | 0 | every element resolves its offset |
| capture | 1 | 1 | 1 | 0 | 0 | 0 | the polarity latch follows the outputs |
| isolate | 1 | 1 | 0 | 1 | 0 | 0 | both drains are grounded and cut from the latch |
| select | 1 | 1 | 0 | 1 | 1 | 0 | only the losing side keeps its switch, and the footer holds the other drain, with the rail still at 0 V |
| stress | (code + 1) x 2^30 | 1 | 0 | 1 | 1 | 1 | the rail carries VSTRESS to the losing drain |
| drain | 2 | 1 | 0 | 1 | 1 | 0 | the rail falls and pulls the stressed drain down through its switch |
| discharge | 2 | 1 | 0 | 1 | 0 | 0 | the isolated state returns with both drains grounded |
| release | 1 | 1 | 0 | 0 | 0 | 0 | the isolation devices conduct again |
| idle | | 0 | 0 | 0 | 0 | 0 | normal mode |

saen stays high from fire to release, so that the tail carries the stress current. busy is high for all 10 + (code + 1) x 2^30 cycles. From start until the next evaluation the response port holds zero with valid low, so a response bit leaves the column only through an evaluation.

The stress length below is for the sequencer's PRESCALE of 30, which is its default and the silicon setting, at 100 MHz. The benches run the sequencer at a PRESCALE of 4.

| Code | Stress | Code | Stress |
|---|---|---|---|
| 0 | 10.7 s | 8 | 96.6 s |
| 1 | 21.5 s | 9 | 107.4 s |
| 2 | 32.2 s | 10 | 118.1 s |
| 3 | 42.9 s | 11 | 128.8 s |
| 4 | 53.7 s | 12 | 139.6 s |
| 5 | 64.4 s | 13 | 150.3 s |
| 6 | 75.2 s | 14 | 161.1 s |
| 7 | 85.9 s | 15 | 171.8 s |

Use code 11. It is the shortest stress above the 125 s at which the aging model gives its design shift of 150 mV. The column bench gives the column the same 1920 ns of stress as code 11 at PRESCALE 4, as code 0 with the clock stopped for 176 cycles in the middle of the stress, which the sequencer rides out in its stress state.

## Evaluation

A rising edge of eval while the sequencer is idle raises saen for two cycles (20 ns at 100 MHz), from the clk edge that first samples eval high. valid falls as saen rises. On the clk edge that ends the second cycle, saen falls and the response register takes the 16 element outputs with valid high. The outputs are valid well inside that window, because an element decides within 3 ns at the slow corner.

Edges of start or eval that arrive while a reinforcement or an evaluation is running are not stored. When both rise at the same edge, start is taken.

## Reset and loss of VDD

A low rst_n, or VDD below the power clamp's trip, acts at once and without the clock. saen, capture, stress and rail_on fall, isolate rises, and busy, valid and response clear. The column drivers keep stress and isolate high at the elements until the stress gate reports the rail discharged, so an abort during a stress always ends in the isolated state with both drains grounded, and isolation reopens only once the rail is down. The isolate hold also covers an isolate that falls in the middle of a stress for any other reason (a VDD sag above the power clamp's trip, a clock glitch or an upset state bit), as long as the rail is up. After rst_n rises, isolate falls on the third rising clk edge and the column returns to normal mode. A start or eval held high through the release is not taken, so give a fresh rising edge. A reinforcement that a reset or a loss of VDD cut short is not resumed. A new start repeats it from a fresh fire and capture.

## Characteristics

Every figure below comes from one of these runs.

| Run | Command | Design | Last line |
|---|---|---|---|
| CI | `.ci/run` on a clean clone of 9dc552e, which runs `make energy-schematic`, `signoff run signoff/hcipuf.toml` and `signoff run signoff/hcisa_cell.toml` | 9dc552e, the circuits, layout, sequencer and model of this release | SIGNOFF OPEN (hcipuf), SIGNOFF PASS (hcisa_cell) |
| crossings | `make -j4 crossings` | f857e7b, the same circuits, with the column bench on its earlier 2 mV staircase | not a sign-off |
| stress crossings | `make -j2 crossing-stress_fast crossing-stress_fast_vddh_low crossing-stress_slow crossing-stress_slow_vddh_high` | ac562f8 | not a sign-off |
| bench runs | `signoff sim signoff/hcipuf.toml BENCH --corner C`, one bench at one corner | the commit named beside each figure, with the isolate hold, the model's stress drive and firing noise | not a sign-off |

In the source column, "extracted" means the drawn element, extracted by Magic with its wiring capacitance, inside the schematic column (kit standard cells at transistor level, stress gate, power clamp, estimated column wire loads and junction areas). signoff's own tables label these rows "schematic", because the column around the element is not drawn. "Schematic" here is the element with its estimated wire loads, and "model" is the real-number column model in Verilator, fitted at each corner on the extracted element.

Rows judged at every corner (tt is 1.8 V and 25 C, slow is ss at 1.6 V and -20 C, fast is ff at 1.95 V and 85 C):

| Row | Limit | Min | Typical (tt) | Max | Source | Run |
|---|---|---|---|---|---|---|
| function | 16 of 16 | 16 | 16 and 16 | 16 | extracted | CI |
| stress_vds_selected | 2.4 to 2.9 V | 2.557 V (fast) | 2.695 to 2.712 V | 2.791 V (slow) | extracted | CI |
| stress_vds_unselected | at most 0.2 V | 2.9 mV (slow) | 9.5 and 9.9 mV | 16.0 mV (fast) | extracted | CI |
| oxide_safety | at most 1.98 V | 1.746 V (slow) | 1.902 and 1.902 V | 2.050 V (fast), unmet at 1.95 V at every process | extracted | CI of 04c9e9a |
| start_up | at most 1 uA an element | 0.388 uA (fast) | 0.416 and 0.414 uA | 0.435 uA (slow) | extracted | CI of 04c9e9a |
| well_forward | at most 1 uA an element | -0.00069 uA (fast) | -0.00029 and -0.00033 uA | -0.00013 uA (slow) | extracted | CI of 04c9e9a |
| upset_oxide | at most 1.98 V | 1.666 V (slow) | 1.841 V | 1.977 V (fast) | extracted | CI of 04c9e9a |
| upset_isolation_order | at least 0 ns | 5.27 ns (fast) | 6.53 ns | 9.49 ns (slow) | extracted | CI of 04c9e9a |
| error_rate | at most 0.1 % | 0 % | 0 % | 0 % | model | CI |
| zero_errors (stretch) | 0 % | 0 % | 0 % | 0 %, met | model | CI |
| model_agreement | at most 3 mV | 0.68 mV (slow) | 1.30 mV | 1.34 mV (fast) | model against extracted | CI |

The column rows ran two mismatch samples at each corner. The reinforcement is made at 25 C, while the corners run the stress at their own temperature. The stress crossings run element_mc at ff, 1.95 V, 25 C and at ss, 1.6 V, 25 C, each at both ends of VDDH, and give a selected Vds of 2.530 to 2.551 V (ff) and 2.735 to 2.740 V (ss), with the unselected Vds at most 17.0 mV. The oxide, start-up and well rows ran at VDDH 2.97 and 3.63 V (the pairs at tt are in that order). well_forward and upset_oxide are the project's own rows. upset_oxide drops isolate_in in the middle of a stress with the rail up and judges every thin-oxide pair from 5 ns before that upset to the end of the release. Its largest pair is 1.977 V at fast, an inner node of the kit buf_2 that drives isolate, and the project's own devices peak at 1.974 V. With a buf_8 driving isolate the select output of the stressed side had reached 1.982 V as the held isolate fell. The stressed side's x stays within 20.0 mV, and its isolation gate rises 5.27 ns (fast) to 9.49 ns (slow) after the stress gate reports the rail down (the CI of 04c9e9a). It takes the current into VDDH at the end of each quiet interval, and a negative figure means that no current flows back into VDDH.

Rows judged at one corner:

| Row | Limit | Corner | Figure | Source | Run |
|---|---|---|---|---|---|
| function_tt | 16 of 16 | tt | 16 and 16 | extracted | CI |
| polarity_capture | at least 63 of 64 | tt | 64 of 64 | extracted | CI |
| offset_sigma (stretch) | at least 20 mV | tt | 19.8 mV, missed | extracted | CI |
| systematic_offset | at most 0.2 sigma | tt | 0.122 sigma (2.36 mV against a schematic sigma of 19.3 mV) | extracted, no mismatch | CI |
| decision_time | at most 3 ns | slow | 2.955 ns | extracted | CI of 04c9e9a (hcipuf) |
| decision_time | at most 3 ns | slow | 2.957 ns | extracted | CI of 04c9e9a (hcisa_cell) |
| energy | at most 200 fJ | tt | 177.6 fJ, met | schematic | CI (`make energy-schematic`) |
| energy, as judged by signoff | at most 200 fJ | tt | 241.0 fJ, open | extracted | CI (hcipuf) |

Rows of the sequencer, which no transistor corner bears on:

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| logic_bench | no failed check | 0 failed checks | sequencer RTL around the 16-element column model in Verilator | CI |
| reset_test | no unknown output | 0 unknown bits over ten reset timings | sequencer RTL in Icarus | CI |
| setup_slack_slow | at least 0 ns | 1.151 ns | routed sequencer, ss_100C_1v60 Liberty alone, 5% derate | CI |
| hold_slack_slow | at least 0 ns | 0.2248 ns | the same | CI |
| setup_slack_fast | at least 0 ns | 7.0372 ns | routed sequencer, ff_n40C_1v95 Liberty alone, 5% derate | CI |
| hold_slack_fast | at least 0 ns | 0.1651 ns | the same | CI |
| route_violations | none | 0 | routed sequencer | CI |

## Offsets before and after reinforcement

Before reinforcement the offsets of 64 mismatch instances at tt spread with a sigma of 19.8 mV (element_mc, CI) around the element's systematic offset of 2.36 mV. The column bench reads each element's offset before stress from the first flip on a differential input staircase in 4 mV steps, so a reading is good to 2 mV. It then reinforces with the stress of code 11 and adds the modelled threshold shift.

| Corner | Offset before | Threshold shift | Smallest offset after |
|---|---|---|---|
| tt | -46 to 42 mV | 147.4 to 149.0 mV | 145.9 mV |
| slow | -46 to 46 mV | 155.0 to 155.7 mV | 157.2 mV |
| fast | -46 to 38 mV | 134.9 to 137.0 mV | 137.5 mV |

Each line covers the two CI samples of 16 elements. The column itself draws 9.2 nA from VDD in stress at tt (bench run on 666e6ed, without mismatch), so no drain reset conducts back into VDD. The CI figures that earlier datasheets gave here (0.5 to 2.8 uA) included the bench's own clock buffer, which shared the column's supply (design note "Column bench: VDD current in stress held the clock buffer"). Only tt has been run without it so far. At tt the smallest offset after stress is 7.4 times the pre-stress sigma. The shift is smaller at fast, because the selected Vds is lower there (2.56 to 2.58 V against about 2.70 V at tt), and the modelled age grows as F(Vds)^(1/0.45).

![Offsets before and after reinforcement](datasheet_offsets.png)

The plot shows the 96 elements of the CI run's six column runs. It was drawn by `make datasheet-plots DATASHEET_RUN=CLONE/build/signoff/hcipuf`, with CLONE the CI run's clone.

## Error rate

The model bench fits the real-number column model at each corner on the extracted element: the systematic offset and the sensitivity of the offset to the threshold of each of the element's 100 devices at the nine points, the captured side from a transistor firing, and the comparator noise. It then runs 1600 elements in Verilator behind the sequencer. It forms the golden response by the majority of 100 evaluations at 1.8 V and 25 C after a modelled stress of 128.8 s (code 11). The error rate at a point is the largest share of bits that differ from the golden response in any of that point's 100 evaluations, and the error_rate row takes the worst of the nine points. The same run without reinforcement shows what the reinforcement gains.

The model's aging takes the selected Vds that the bench reads from a transistor stress cycle at the corner, through the aging model's stress drive F(Vds), and its comparator noise is the estimate for the integration phase of a firing (see Estimates).

Worst flipped bits of 1600 in any one evaluation (bench runs on 9ef8c04, `signoff sim signoff/hcipuf.toml model --corner C`):

| Point | tt | tt, not reinforced | slow | slow, not reinforced | fast | fast, not reinforced |
|---|---|---|---|---|---|---|
| 1.6 V, -20 C | 0 | 66 | 0 | 61 | 0 | 67 |
| 1.6 V, 25 C | 0 | 52 | 0 | 48 | 0 | 56 |
| 1.6 V, 85 C | 0 | 30 | 0 | 31 | 0 | 42 |
| 1.8 V, -20 C | 0 | 23 | 0 | 25 | 0 | 34 |
| 1.8 V, 25 C | 0 | 18 | 0 | 18 | 0 | 24 |
| 1.8 V, 85 C | 0 | 29 | 0 | 22 | 0 | 34 |
| 1.95 V, -20 C | 0 | 30 | 0 | 30 | 0 | 30 |
| 1.95 V, 25 C | 0 | 42 | 0 | 35 | 0 | 41 |
| 1.95 V, 85 C | 0 | 52 | 0 | 46 | 0 | 53 |

| Corner | error_rate | not reinforced (worst point) | selected Vds, F, shift after code 11 | smallest offset after stress | over the pre-stress sigma | over the firing noise sigma | model_agreement |
|---|---|---|---|---|---|---|---|
| tt | 0 % | 4.13 % | 2.652 V, 1.001, 152.2 mV | 141.9 mV | 7.40 | 280 | 1.30 mV |
| slow | 0 % | 3.81 % | 2.757 V, 1.065, 161.9 mV | 151.7 mV | 7.98 | 449 | 0.68 mV |
| fast | 0 % | 4.19 % | 2.515 V, 0.918, 139.6 mV | 128.4 mV | 6.60 | 168 | 1.34 mV |

Without reinforcement the errors now follow the spread of the offsets across supply and temperature, so they are fewest at 1.8 V and 25 C, where the golden response is formed. The model's fixture reads a selected Vds 27 to 65 mV below the column bench's, so its shift errs low by 2 to 4 %.

### Bit balance

The same runs give the balance of the golden response at 1.8 V and 25 C after stress. Ten model chips, each with its own fixed seeds, are cut into 100 words of 16 bits, as Bhargava and Mai do (section 5), and every pair of chips is compared word by word. The figures are printed beside the judged ones and gate nothing.

| Figure | tt | slow | fast | Bhargava and Mai, three chips |
|---|---|---|---|---|
| ones in the golden response, ten chips | 54.7 % (53.4 to 55.9 %) | 53.9 % (52.2 to 55.1 %) | 56.0 % (54.8 to 57.6 %) | 60.6, 63.6 and 61.4 % |
| mean pairwise Hamming distance of 16-bit words | 7.90 (7.54 to 8.26) | 7.91 (7.55 to 8.27) | 7.87 (7.47 to 8.26) | 7.32, 7.36 and 7.50 |

The share of ones follows the element's systematic offset (2.4 mV at tt, about 0.12 of the pre-stress sigma), which leans the response towards ones. An ideal response has 50 % ones and a mean distance of 8.

![Error rate at the nine points](datasheet_error_rate.png)

The plot was drawn from the CI run's model folders of 9dc552e by the same `make datasheet-plots` command, with the model's earlier noise estimate, and has not been redrawn.

## Decision time and energy

| Figure | Schematic | Extracted | Run |
|---|---|---|---|
| decision time, slow, 5 mV input, 10 fF load, column saen path | 1.852 ns (rising 1.747 ns) | 2.955 ns (rising 2.695 ns) | CI of 04c9e9a (hcipuf); schematic: `signoff sim signoff/hcisa_cell.toml decision --corner slow --schematic` on 4b91a23 |
| energy per evaluation, worse output level, tt | 177.6 fJ | 241.0 fJ | CI |
| output high, output low | 177.6 fJ, 177.6 fJ | 240.3 fJ, 241.0 fJ | CI |
| evaluation that changes the held bit | 235.4 fJ | 307.7 fJ | CI |
| energy from VDDH per evaluation | 0.29 fJ | 1.33 fJ | CI |

The energy bench fires 16 elements on the column drivers at 1.8 V and counts each element's share of the supply charge, drivers and a 10 fF load on out included. The schematic figures come from `make energy-schematic` and the extracted ones from the energy bench in `signoff run signoff/hcipuf.toml`. The decision bench drives saen as the column does, through a kit buf_2 that stands for the sequencer output, the column drivers and the column's saen line, and it draws from saen, in1 and in2 the current of fifteen more elements besides the one it simulates. in1 and in2 are held through 100 ohm with 10 pF at each pin, as asked of you above. The saen edge at the elements is 574 ps at slow (587 ps with the kit cells extracted, in the element's own configuration), and the decision takes 57 ps longer than with a lone buf_2 on saen (design note "Decision bench: the column's saen path"). The schematic run leaves out the estimated wire loads. The evaluation that changes the held bit is printed and not judged, and it is over the limit (signoff/pending).

The energy row stands open. The specification states it on the schematic, where it is met, but signoff judges every row of the column configuration on the drawn element, which draws 241.0 fJ. The wiring that switches at every evaluation is about three times its estimate (saen, the parked keeper node keep, d1 and d2, out1 and out2, x1 and x2), about 22 fF more in all. Gating the keeper footer and shortening the saen spine and the drain straps would remove most of it, but the decision time has only 45 ps of margin on the same drawing, measured on the column's saen path, and the drawing of a keeper footer with the oxide repairs missed it (design note "Element layout: redraw with the reset resistor, equaliser and keeper footer"). The design note "Element energy after extraction" gives the per-net figures. In normal use the held bit does not change, because a reinforced element gives the same bit at every evaluation.

## Supply current between evaluations

| Condition | Schematic | Extracted | Run |
|---|---|---|---|
| mean VDD current 8 to 16 ns after saen falls, with the element still settling from its reset, per element | 31.8 nW (17.7 nA) | 32.9 nW (18.3 nA) | CI, energy bench, tt |
| in stress, VDD for the whole column | not run | see the offsets table | CI, column bench |

The first row is the energy bench's leakage_nw, the mean VDD current from 150 to 158 ns of its transient, 8 to 16 ns after the last of five evaluations, per element with its share of the column drivers. The element is still settling from its reset then, so the settled idle current is lower, and it is not given. The row was run at tt only, and the bench does not report the current from VDDH.

## Element layout

![Element layout](hcisa_cell_layout.png)

| Figure | Value | Run |
|---|---|---|
| area | 982.3 um2 | CI (hcisa_cell) |
| extracted wiring capacitance | 180.7 fF | CI (hcisa_cell) |
| DRC, Magic full rules and the KLayout deck | clean | CI (hcisa_cell) |
| LVS against the schematic without its estimated wire loads | 95 devices and 12 ports match | CI (hcisa_cell) |
| antenna and density rules | not run | CI (hcisa_cell) |

The devices come from the kit's generators and are placed and wired by hand, with side 2 the mirror image of side 1. The thin NMOS and PMOS rows meet across a narrow gap, with the latch pair at the axis. The thick isolation devices, the input pair between its tail and an lvt dummy, and the stress switches with the drain resets stand below the core, so d1 is one vertical metal1 strap. The response and polarity latches stand above the core, and the select logic and level shifters beside it. The thick devices stand in guard-ringed wells of their own, and every thick PMOS well is on VDDH.

## Estimates

These parts of the characterisation are estimates, not simulated physics.

- Comparator noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the model's noise sigma is an estimate from .noise. It is taken at the operating point of the integration phase of a firing (saen high, out1 and out2 held near VDD through 1 kohm by a bench source, the input pair in saturation) and integrated from 1 kHz to 1/(2 T), with T the time from saen to the read level: 0.51 mV at tt, 0.34 mV at slow and 0.76 mV at fast. The earlier estimate at the DC metastable point, where the input pair is in its linear region, is still printed (7.06, 8.46 and 8.75 mV) but no longer used. The terms of the fully-on thick NMOS, which the kit gives negative thermal noise, are left out of both (design note "Comparator noise of a firing").
- Aging. Hot-carrier stress is not in the kit's models. The benches shift the threshold of each input device by dVth = 150 mV x (a / 125 s)^0.45, with the stress age a the integral of K x F(Vds)^(1/0.45) dt. F is 1 at 2.65 V and falls linearly to zero at 1 V, and K = 2^26 is the time acceleration of a bench at a PRESCALE of 4, applied while the rail is above 1 V. The model applies the same law at the selected Vds that its bench reads at the corner. The exponent and the form of F are assumptions, and the 150 mV at 125 s is the specification's design value. Every offset after stress and every error rate depends on this law, so measure the shift on silicon before you rely on a figure.
- Wire loads. The schematic element carries estimated wire loads of 0.5 to 2 fF a net, 23 fF in all, where the drawn element extracts 180.7 fF. The column lines are estimated as one pi section each (about 250 um of metal2, 100 ohm and 54 fF, with the rail on metal3 at 2.4 ohm and 60 fF). The stress gate, power clamp and drivers have no layout and are simulated from their schematics with junction areas on every device.

## Open items

These items stand in signoff/pending.

| Item | State |
|---|---|
| oxide_safety at 1.95 V | unmet with typical, slow and fast transistors, 2.050 V at VDDH 2.97 V and 2.048 V at 3.63 V at the fast corner against 1.98 V |
| energy | met on the schematic (177.6 fJ), over the limit on the drawn element (241.0 fJ), see above |
| evaluation that changes the held bit | 235.4 fJ on the schematic, not judged by energy_fj, over 200 fJ (design note "Element energy with the flips counted") |
| planted polarity-latch fault aimed at error_rate | not caught, see below |
| energy at the fast_rc_high crossing | 297.4 fJ an element at ff, 1.95 V, 85 C with high passives, not mended |
| oxide_safety at the fast_rc_high crossing | 2.049 and 2.048 V, the same peak as at the fast corner |

oxide_safety is met at the tt and slow corners (1.8 and 1.6 V) and fails wherever VDD is 1.95 V, with typical and slow transistors as well as fast. At 1.95 V the limit leaves 30 mV above the supply, and two events in the element exceed that margin whatever the transistors. The output of each element that stays high is lifted above VDD as saen falls (out1 against the set inverter's output, 2.049 V at 5.951 us at the fast corner). The response latch's q dips below ground when the first evaluation writes the latch against its power-up state, and with slow transistors at -20 C this sets the largest pair. With ff transistors the kit's own buffers also overshoot VDD by up to 61 mV. The design note "Thin-oxide peaks left after the element and column repairs" records eight attempts. A filter on rail_on at the stress gate, a hold on rail_up and 200 fF of thick gate on the capture and stress lines took the column's own pairs at fast within the limit in the schematic runs of attempt 8, which also carried the element's mends; on the drawn element the column's largest pair at fast is capture_in against ground, 2.016 V, at the bench's kit buffer. The element's mends (an equaliser between out1 and out2, slower reset gates, the keeper control driven from h) took the schematic to 2.016 V, but drawn they made the decision time 3.093 ns at slow, so they are not in this release. The oxide bench prints own_oxide_max_v, the largest pair over the project's own devices, beside the judged figure.

The planted fault that feeds the polarity latch from the winning side makes the model stress the device that won, and the model bench reads this as captured side 2. The offsets still end 52.6 mV (fast) to 77.1 mV (slow) or more from zero in the other direction, and the golden response is formed after the stress, so the error rate stays at 0 % (design note "Polarity latch fed from the winning side, missed by the error rate"). The same fault is caught by polarity_capture, where no sample's captured polarity matches the next firing (capture_match 0 against 1), and the column bench no longer counts such elements, because it takes the loser from the firing itself and not from the latch.

Two stretch rows gate nothing and are printed only. offset_sigma is missed at 19.8 mV and zero_errors is met.

## Plots

`make datasheet-plots` installs matplotlib from PyPI into a venv under build/ and draws the plots into doc/ from a finished sign-off folder, by default build/signoff/hcipuf. You choose another folder with `DATASHEET_RUN=folder` and a subset with `DATASHEET_PLOTS=offsets` or `DATASHEET_PLOTS=error_rate`. The script checks every log against the run's spec/values.csv and stops with a message, drawing nothing, when a log is missing, garbled or from another run. The offset plot reads the element lines of spec/column/*/run.log. The error-rate plot reads error_rate_pct and error_rate_unreinforced_pct from each spec/model/*/command.log and the nine point lines of model_reinforced.log and model_unreinforced.log beside it.
