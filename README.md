# HCI-reinforced sense-amplifier PUF column

This IP is a 16-element physically unclonable function column on sky130A, meant as the root-key source of a secure microcontroller's key store. Each element is a StrongARM sense amplifier with both inputs at mid-rail, so it resolves to the sign of its own offset. A one-time production step lets every element fire once, capture its own polarity, and hot-carrier stress the input NMOS that lost the decision. The threshold of that device rises and the offset grows in the direction it already had, so elements that would flip across supply and temperature become stable. The technique follows M. Bhargava and K. Mai, "A High Reliability PUF Using Hot Carrier Injection Based Response Reinforcement" (CHES 2013), section 3. Here the stress comes from a regulated tester rail (VSTRESS, 2.8 V) through a column gate and a thick-oxide switch on each input drain.

The circuit is hand-written SPICE on the kit's devices, the sequencer is synthesisable SystemVerilog, and the benches are ngspice decks that run the sequencer in d_cosim next to the transistors.

## Block diagram

```
   clk rst_n start eval stress_code[3:0]                      response[15:0] valid busy
        |                                                             ^
   +----v-------------------------------------------------------------+----+
   | hcipuf_sequencer (SystemVerilog)                       response reg   |
   +--+--------+---------+----------+-----------+-------------------^-----+
      | saen   | capture | isolate  | stress    | rail_on           | out[15:0]
   +--v--------v---------v----------v--+  +-----v-----------------+ |
   | hcipuf_drivers (kit cells, VDD)   |  | hcipuf_stress_gate    | |
   +--+--------------------------------+  | VDDH shifter, header  | |
      |                                   | VSTRESS -> vrail,     | |
      |   +---------------------------+   | rail discharge        | |
      |   | hcipuf_power_clamp (VDDH) |-->|                       | |
      |   | safe_h high while VDD low |   +-----------+-----------+ |
      |   +-------------+-------------+               | vrail       |
   +--v-----------------v-----------------------------v-------------+--+
   | 16 x hcisa_cell                                                   |
   |  in1,in2 -> N1,N2 (lvt) -- d1,d2 -- isolation -- x1,x2 -> latch -> out
   |  d1,d2: drain reset, stress switch from vrail, footer (thick)      |
   |  polarity latch p1,p2 -> select logic -> 2 level shifters (VDDH)   |
   +--------------------------------------------------------------------+
```

## Results

Every figure below comes from the CI run (`.ci/run`) on a clean clone of commit 9dc552e, unless the run says otherwise. The column configuration simulates the drawn element, extracted with its wiring capacitance, inside the schematic column (kit cells, stress gate, power clamp, estimated column wire loads and junction areas). doc/datasheet.md gives every row with its minimum, typical and maximum over the corners.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| function_tt | 16 of 16 | 16 and 16 | column, tt, 2 mismatch samples | extracted element |
| function | 16 of 16 | 16 at every corner | column, tt, slow and fast, 2 samples each | extracted element |
| stress_vds_selected | 2.4 to 2.9 V | 2.695 to 2.712 V (tt), 2.784 to 2.791 V (slow), 2.557 to 2.580 V (fast) | column, 2 samples each | extracted element |
| stress_vds_unselected | at most 0.2 V | 9.9 mV (tt), 3.1 mV (slow), 16.0 mV (fast) | column, 2 samples each | extracted element |
| polarity_capture | at least 63 of 64 | 64 of 64 | element_mc, tt, 64 samples | extracted element |
| offset_sigma (stretch) | at least 20 mV | 19.8 mV, missed | element_mc, tt, 64 samples | extracted element |
| systematic_offset | at most 0.2 sigma | 0.122 sigma (2.36 mV against a schematic sigma of 19.3 mV) | systematic, tt | extracted element |
| decision_time | at most 3 ns | 2.955 ns (saen through the column's driver and line, 574 ps edge) | decision, slow, CI of 04c9e9a | extracted element |
| energy | at most 200 fJ | 177.6 fJ (worse of the two output polarities) | make energy-schematic, tt | schematic |
| energy, judged by signoff | at most 200 fJ | 241.0 fJ, open | energy, tt | extracted element |
| oxide_safety | at most 1.98 V | 1.902 and 1.902 V (tt), 1.746 and 1.746 V (slow), 2.050 and 2.048 V (fast), unmet at 1.95 V at every process | oxide, VDDH 2.97 and 3.63 V, CI of 04c9e9a | extracted element |
| start_up | at most 1 uA an element | 0.416 and 0.414 uA (tt), 0.435 and 0.434 uA (slow), 0.389 and 0.388 uA (fast) | oxide, VDDH 2.97 and 3.63 V, CI of 04c9e9a | extracted element |
| well_forward | at most 1 uA an element | at most -0.00013 uA at every corner (no current into VDDH at the end of any quiet interval) | oxide, VDDH 2.97 and 3.63 V, CI of 04c9e9a | extracted element |
| upset_oxide | at most 1.98 V | 1.841 V (tt), 1.666 V (slow), 1.977 V (fast) | upset, CI of 04c9e9a | extracted element |
| upset_isolation_order (project row) | at least 0 ns | 6.53 ns (tt), 9.49 ns (slow), 5.27 ns (fast) | upset, CI of 04c9e9a | extracted element |
| error_rate | at most 0.1% | 0% at tt, slow and fast | model, 1600 elements, 100 evaluations at nine points | model fitted on the extracted element |
| zero_errors (stretch) | 0% | 0% at every corner | model, as above | model fitted on the extracted element |
| model_agreement | at most 3 mV | 1.30 mV (tt), 0.68 mV (slow), 1.34 mV (fast) | model, 16 mismatch instances | model against the extracted element |
| logic_bench | no failed check | 0 failed checks | logic | sequencer RTL with the column model |
| reset_test | no unknown output | 0 unknown bits over ten reset timings | logic | sequencer RTL in Icarus |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 1.151 ns, 0.2248 ns | flow | routed sequencer, slow Liberty alone |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 7.0372 ns, 0.1651 ns | flow | routed sequencer, fast Liberty alone |
| route_violations | none | 0 | flow | routed sequencer |

In the column runs at tt the smallest offset after stress is 145.9 mV, 7.4 times the pre-stress sigma, and the column alone draws 9.2 nA from VDD during stress (`signoff sim` on 666e6ed, without mismatch). The 0.57 to 0.60 uA that the CI run printed there held the bench's own clock buffer (doc/notes/column-vdd-current-clock.md). In the model the smallest offset after stress is 6.6 to 8.0 pre-stress sigma over the three corners, and without reinforcement 3.8 to 4.2 % of the bits flip at the worst point (the model bench's runs in Column model, not the CI run). The planted fault for the model (the polarity latch fed from the winning side) is a listed miss, for the reason in doc/notes/model-polarity-fault-miss.md. The same patch is planted a second time against polarity_capture, which catches it (capture_match 0 on the patched copy), and the column bench counts an element only when the loser of its reinforcement firing, read from the firing and not from the latch, was stressed and the bit reads back. The planted rail_on fault is caught by the logic bench (logic_bench went from 0 to 43 failed checks on the patched copy).

The specification states the energy row on the schematic. signoff judges every row of the column configuration on the drawn element, so `make energy-schematic`, which runs the energy bench on the schematic element in CI, stands in for it, and the planted drain-reset fault is caught by that check. The extracted element draws 241.0 fJ, because its switched wiring is about three times the estimate (doc/notes/element-extracted-energy.md). An evaluation whose held response bit changes costs more (235 fJ on the schematic), because the response latch and its output switch. A reinforced element gives the same bit at every evaluation, so this happens only when the held bit differs from the new one.

oxide_safety is met at the tt and slow corners, which run VDD at 1.8 and 1.6 V. It is unmet wherever VDD is 1.95 V, with typical and slow transistors as well as fast, and stands in `signoff/pending`. At 1.95 V the limit leaves 30 mV above the supply, and two events in the element exceed that margin whatever the transistors. The output of each element that stays high is lifted above VDD as saen falls (out1 against set, 2.049 V at 5.951 us at the fast corner). The response latch's q dips below ground when the first evaluation writes the latch against its power-up state, and with slow transistors at -20 C this sets the largest pair. With ff transistors the kit's own buffers also overshoot VDD by up to 61 mV (doc/notes/column-oxide-remaining.md).

## Column model

`model/hcipuf_column_model.sv` is a real-number SystemVerilog model of the column for Verilator, with N elements (16 for the replay of mismatch instances, 1600 for the error rate). An element's offset at supply V and temperature T is

offset = systematic(V, T) + sum over devices of s_k(V, T) x dVth_k + s_side(V, T) x 150 mV x (age / 125 s)^0.45

age = sum over stress cycles of CLOCK_NS x 2^(30 - PRESCALE) x F(stress_vds_v)^(1/0.45), with F(Vds) = (Vds - 1 V) / 1.65 V

s_k and the systematic offset are fitted at the nine points (1.6, 1.8 and 1.95 V by -20, 25 and 85 C) and interpolated bilinearly between them. Each dVth_k is drawn from a fixed seed per device and element with the kit's Pelgrom coefficient over sqrt(W L mult), the same single threshold term that the kit's combined models draw. nf does not enter it, and the regular nfet_01v8 multiplies it by the kit's own size factor (2.35 for 1 um by 0.15 um), so its sigma is 20.4 mV at that size, not 8.7 mV. At each rising saen an element decides out = 1 if its offset plus a Gaussian noise draw is above zero, and its output is 0 while saen is low. capture copies out into the polarity latch. Each clock cycle with isolate, stress and rail_on high ages the input device on the captured side. F is the aging model's stress drive (F(2.65 V) = 1, zero at 1 V and below), taken at the selected Vds that the bench reads from the transistors at the corner, so the shift after code 11 is 152.06 mV x F. The offset follows the element's sign convention: out is out1, and a positive offset leaves out1 high. A raised threshold on the in1 device does that, and its fitted sensitivity is +0.94 to +0.98 at every corner and point.

The model reads its parameters from the file named by `+model_params=FILE` and stops with `$fatal` on a missing, short or garbled file. `+model_thresholds=FILE` replaces the draws by given shifts in mV, one element a line. `+seed_base=B` adds B to every device seed and to the noise seed, which draws another chip.

| Entry | Values |
|---|---|
| hcipuf_column_model | format version on the first line, 2 for a fit (see below) |
| vdd_points, temp_points | the three supplies (V) and temperatures (C), rising |
| systematic_mv | nine offsets of the element without mismatch, supply-major |
| noise_sigma_mv | input-referred noise sigma of a firing |
| stress_vds_v | Vds of the selected input device in stress (V), above 1 V; version 2 only |
| captured_side | the input (1 or 2) whose device is stressed when the latch holds 1 |
| noise_seed | seed of the noise draws |
| devices | number of device lines |
| device | name, kit type, W and L (um), mult, in1, in2 or -, seed, nine sensitivities |
| end | last line |

A version 2 file must give stress_vds_v. A version 1 file has no such line, and the model reads it at the design Vds of 2.65 V (F = 1). The logic bench's fixed file (`tests/cases/logic/column_params.txt`) is version 1.

`make all` builds the error-rate harness (`model/hcipuf_model_harness.sv`) twice under build/model. It runs the real sequencer at PRESCALE 4 around the model, reinforces with code 11 (192 cycles, 128.85 s modelled), then makes 100 evaluations at each of the nine points. The golden response is the majority of the 100 at 1.8 V and 25 C after stress. The error rate at a point is the largest share of the 1600 bits that differ from golden in any one of its evaluations, and the figure is the worst of the nine points, as Bhargava and Mai define the error rate (section 5). A tie of 50 against 50 goes to 0. With `+golden_only` the harness reinforces and makes only the 100 evaluations at 1.8 V and 25 C, and prints the golden response (`golden_bits:`, element 0 first).

The model bench (`benches/model.tcl`) fits the model at the corner from the element in the netlist that signoff gives it, which is the extracted layout, and finds every kit MOS device there by its model. It runs 28 decks, two at a time, and then the harness:

1. At each of the nine points, the nominal element is balanced at its trip point by successive approximation (0.06 mV). One short firing per device, with that device's threshold raised by 1 mV, is read as out1 - out2 when the common mode falls through 0.9 VDD, and two input steps of 1 mV turn the reads into sensitivities.
2. 16 mismatch instances (seeds 9101 to 9116) are searched to 0.06 mV at the corner's own supply and temperature, and their drawn delvto values are read back. The 16-element model replays them, and offset_error_mv is the largest difference.
3. One firing with out high and one with out low, each followed by capture and a stress cycle, show which drain the select logic stresses (captured_side). On the stress plateau (60 to 90 ns, rail up) the selected drain is read against the tail, and stress_vds_v is the mean of the two selected sides. The fixture's header is one sixteenth of the column's, so this Vds is that of a fully loaded column at the corner's supply and temperature.
4. The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Every finite noise term of the element's own devices is summed (the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which shows as nan and is left out), and the input-referred density is integrated from 1 kHz to 1/(2 T), with T the time from saen to the read level. noise_sigma_mv is taken at the metastable point (saen high, inputs balanced), where the input pair is in its linear region, and is printed only. noise_firing_sigma_mv, which the model uses, is taken at the operating point of the integration phase: saen high with out1 and out2 held near VDD through 1 kohm each by a bench source, so the input pair is in saturation (doc/notes/model-noise-firing.md).
5. The 1600-element harness runs reinforced and unreinforced. For the bit balance, nine more chips (seed bases 100000 to 900000) run with `+golden_only`, and the golden responses of the ten chips are cut into 100 words of 16 bits, as Bhargava and Mai do (section 5, "Uniqueness"). hamming_mean is the mean over all 45 pairs of the mean distance between word w of one chip and word w of the other, and hamming_pair_min and hamming_pair_max are the smallest and largest pair means. ones_pct_mean, ones_pct_min and ones_pct_max are the shares of ones of the ten golden responses, and golden_ones_pct that of the reinforced chip.

| Figure (model fitted on the extracted element) | tt | slow | fast |
|---|---|---|---|
| error_rate_pct | 0 | 0 | 0 |
| offset_error_mv | 1.301 | 0.679 | 1.344 |
| error_rate_unreinforced_pct | 4.13 | 3.81 | 4.19 |
| stress_vds_v | 2.652 | 2.757 | 2.515 |
| stress_f | 1.001 | 1.065 | 0.918 |
| stress_shift_mv (code 11) | 152.2 | 161.9 | 139.6 |
| noise_sigma_mv (estimate, metastable point) | 7.06 | 8.46 | 8.75 |
| noise_firing_sigma_mv (estimate, integration phase, used) | 0.506 | 0.338 | 0.762 |
| min_offset_mv (after stress, nine points) | 141.9 | 151.7 | 128.4 |
| min_offset_over_sigma (pre-stress sigma) | 7.40 | 7.98 | 6.60 |
| min_offset_over_noise_sigma | 20.1 | 17.9 | 14.7 |
| min_offset_over_firing_sigma | 280 | 449 | 168 |
| offset_sigma_mv (1600 drawn elements, 1.8 V, 25 C) | 19.17 | 19.00 | 19.45 |
| systematic_mv (corner's own point) | 2.37 | 0.85 | 4.31 |
| golden_ones_pct | 53.44 | 52.19 | 54.88 |
| ones_pct_mean (smallest, largest), ten chips | 54.73 (53.44, 55.94) | 53.88 (52.19, 55.06) | 55.98 (54.81, 57.63) |
| hamming_mean (smallest, largest pair), of 16 | 7.90 (7.54, 8.26) | 7.91 (7.55, 8.27) | 7.87 (7.47, 8.26) |
| CPU time of the bench | 129 s | 152 s | 145 s |

Each column is one run of `signoff sim signoff/hcipuf.toml model --corner C --out build/model-new-C`, and the CPU time is the user time that `time` gave for it. Every figure but the first two is printed beside the judged figures and gates nothing. Bhargava and Mai measured 60.6 to 63.6% ones and pairwise means of 7.32 to 7.50 of 16 on three chips. The model's share of ones follows the systematic offset at 1.8 V and 25 C (about 0.12 of the sigma at tt). The element fixture reads a selected Vds 27 to 65 mV below the column bench's (2.695 to 2.712 V at tt, 2.784 to 2.791 V at slow and 2.557 to 2.580 V at fast, in Results), so its F is 2 to 4% lower than the column's and the modelled shift errs low.

The smallest post-stress offset depends on the noise through the capture firing. An element whose capture firing goes against its noise-free sign has its winning device stressed and ends near 146 mV less its fresh offset. With the metastable estimate 184, 213 and 219 of the 1600 captures went that way at tt, slow and fast, and they set min_offset_mv (128.5, 129.3 and 119.0 mV). With the firing estimate 10, 15 and 15 do. These counts come from a one-off build of the harness that printed them, which is not committed. The unreinforced error rate falls from 13.9 to 16.4% to about 4%.

The planted circuit fault aimed at the model (the polarity latch fed from the winning side) is a listed miss. The bench reads captured_side = 2 under it and the model stresses the winning device, but the golden response is formed after stress, so each element settles on the other bit with 52.6 mV (fast) to 77.1 mV (slow) or more to spare and error_rate_pct stays 0 at every corner (doc/notes/model-polarity-fault-miss.md).

## Element layout

`make layout` draws hcisa_cell with Magic into build/layout, and `signoff run signoff/hcisa_cell.toml` judges it. The devices come from the kit's generators and are placed and wired by hand, with side 2 drawn as the mirror image of side 1. The thin NMOS and PMOS rows meet across a narrow gap where each inverter's gate pads overlap and its drains are joined on metal1, with the latch pair at the axis and the devices that out1 and out2 drive beside it. The thick isolation devices, the input pair between its tail and an lvt dummy, and the stress switches with the drain resets follow below the core, so d1 is a single vertical metal1 strap. The response and polarity latches repeat the row pattern above the core, and the select logic, level shifters and gate sense stand outside it. The thick devices sit in their own guard-ringed wells, every thick PMOS well is on VDDH, and the stress switch has two fingers around one shared drain.

| Figure | Value |
|---|---|
| decision time, extracted, slow | 2.955 ns (limit 3 ns) |
| extracted wiring | 180.7 fF |
| area | 982.3 um2 |

The element is clean in Magic's full rules and in KLayout's deck and matches its schematic in LVS. The 1.5 um series devices of the drain reset stand in a row of their own below the drain resets. These figures come from the CI run of `signoff run signoff/hcisa_cell.toml` (SIGNOFF PASS).

![Element layout](doc/hcisa_cell_layout.png)

## Getting started

You need the tools of this machine's image: ngspice 45 with XSPICE and the Icarus d_cosim shim, Icarus Verilog, Verilator 5.046, OpenROAD with its flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, GNU make, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Reinforce and read the column at typical (tt, 1.8 V, 25 C, two fixed mismatch draws), printing the response, every element's captured polarity, stressed side, threshold shift and offsets before and after:

```
make column
```

Run the project's tests and the whole sign-off on every configuration in `signoff/`:

```
make test
```

`.ci/run` installs the packages that the build uses and then runs `make all` and `make test`, which runs the sign-off with at most two simulations at once, and it prints its wall and CPU time (user and system) at its end. CI may run on a 2-core machine, where it must finish within 120 minutes, so `.ci/run` is held to 150 CPU minutes. On a clean clone of c3ee551 with an empty HOME, on an otherwise idle 8-core machine, CI passed with 87.9 CPU minutes (5174 s user, 101 s system) and 2421 s of wall time; on 0adf50b it had needed 165.1 CPU minutes. A clean clone of ea9478d, whose changes leave every figure the same, passed with 89.6 CPU minutes (5271 s user, 104 s system) and 2461 s while other simulations ran beside it. A clean clone of 04c9e9a, on an otherwise idle machine, passed with 96.2 CPU minutes (5657 s user, 115 s system) and 2910 s; the second entry of the winning-side polarity fault, which reruns element_mc's 64 samples, took the planted faults from 417 to 925 s of wall time. The oxide and upset benches simulate two of the column's sixteen alike elements and copy their currents for the other fourteen, element_mc takes longer steps on its stress plateau, the column bench stops its clock through most of the stress, the oxide bench takes longer steps where no clock runs, and the sign-off runs two simulations at once (design note "CI over its CPU budget on a slower machine"). CI has not been run on a 2-core machine. A simulation's CPU time rises by up to a third when the machine is busy, so figures from a loaded machine are upper bounds.

## Column ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| clk | in | VDD | 100 MHz nominal |
| rst_n | in | VDD | asynchronous assert, synchronous release |
| start | in | VDD | one reinforcement, on a rising edge |
| eval | in | VDD | one evaluation, on a rising edge |
| stress_code[3:0] | in | VDD | stress length of (code + 1) x 2^PRESCALE cycles |
| response[15:0] | out | VDD | response register, loaded at the end of an evaluation |
| valid | out | VDD | response holds a fresh evaluation |
| busy | out | VDD | high from start to the end of the release |
| in1, in2 | in | analog | tied to mid-rail |
| VDD | supply | | 1.6 to 1.95 V |
| VDDH | supply | | 2.97 to 3.63 V, thick-oxide devices only |
| VSTRESS | supply | | 2.8 V from the tester during reinforcement, 0 V or open in the field |
| VSS | supply | | 0 V |

PRESCALE is 30 in silicon (10.7 s a step at 100 MHz, so code 11 gives 129 s of stress) and 4 in the benches. The response port holds zero from start until the next evaluation, so a response bit leaves the column only through an evaluation.

## Power sequence

Every drain reset PMOS of an element has its source on VDD and its n-well on VDDH, and the stress switches and the header have their n-wells on VDDH too. You must therefore keep VDD at most VDDH + 0.3 V and VSTRESS at most VDDH + 0.3 V at all times, at power-up and at power-down:

1. Raise VDDH first, or raise VDD and VDDH together with VDD never above VDDH + 0.3 V.
2. Raise VSTRESS only after VDDH is up, and only for the reinforcement. VSTRESS may come up before or after VDD.
3. Power down in the reverse order: VSTRESS, then VDD, then VDDH.

VDDH and VSTRESS must each take at least 2 us from 0 V to full (about 1.8 V/us for VDDH and 1.4 V/us for VSTRESS). The column holds 3.6 pF of MIM decoupling on each of VDDH, VSTRESS and the stress rail, and a faster ramp charges it through the header and well junctions as start-up current. The oxide bench ramps exactly this fast.

The power clamp holds every element isolated, the stress header off and the rail discharged while VDD is below about 1.1 V. It also gives power_good to the sequencer, which stays in reset while power_good is low, so a loss of VDD during a stress ends the stress even when rst_n stays high. After VDD returns, a new reinforcement starts again from a fresh fire and capture.

The oxide bench runs three power-up orders (VDDH, VSTRESS, VDD; VDDH with VDD, then VSTRESS; VDDH, VDD, VSTRESS) and judges the current that flows back into VDDH at the end of each quiet interval, at most 1 uA an element. It prints the peak current and the largest forward bias of any junction beside it, unjudged. Each reinforcement in the bench runs stress code 0, and the clock stops for 400 ns while the rail rises, so the abort and the VDD loss still find the rail up 445 ns after rail_on at every corner (the sequencer holds its state, and no column node sees the clock). The bench stops without a figure unless each simulated element's selected drain reads 2.4 to 2.9 V against its tail in each of its three stress windows. Where no clock runs the step may grow to 20 ns, and breakpoints at each quiet reading window and just before each VSTRESS ramp keep the well and start-up readings resolved.

The sixteen elements of the oxide bench have the same netlist, nets, inputs and start, so the bench simulates two of them and stands the other fourteen in as copies: `benches/oxide_column.tcl` writes `benches/oxide_column.spice` from the column netlist, with each simulated element behind a 10 mohm sense on each shared net and a transconductance that draws seven more times its current from the net. Every driver, wire, rail and supply carries the current of sixteen elements. The two elements' polarity latches start in opposite states, because a latch that the first capture flips sees larger pairs than one it confirms (1.9046 against 1.9014 V at tt, VDDH 2.97 V, `signoff sim signoff/hcipuf.toml oxide --corner tt --at vddh=2.97`); the run stops unless they did, and unless every initial condition held at t = 0. At fast the response latch powers up with q high in both elements whatever its start. That run took 76 s of CPU against about 11 minutes for the sixteen-element bench, and the second element reads the largest pair of the sixteen-element bench to the microvolt (doc/notes/oxide-bench-run-time.md, doc/notes/oxide-bench-latch-start.md). The upset bench uses the same column.

## Reinforcement sequence

A reinforcement runs fire (saen high, 2 cycles), capture (1 cycle), isolate (1 cycle), select (stress high, 1 cycle), stress (rail_on high for the coded length), drain (rail_on low, 2 cycles), discharge (stress low, 2 cycles) and release. saen stays high from fire to discharge so that the tail carries the stress current. An element leaves stress by the rail falling first, then returns to the isolated state with both drains grounded, and isolation reopens only from there. A reset clears rail_on, stress, saen and capture and sets isolate without the clock. Stress and isolate at the elements fall only once the stress gate reports the rail discharged (rail_up low), so an abort by reset or by the loss of VDD reaches the isolated state with both drains grounded, and an isolate that falls in the middle of a stress for any other reason (a VDD sag above the clamp's trip, a clock glitch, an upset state bit) cannot reopen isolation onto a stressed drain.

The upset bench (`benches/upset.sp`) shows the isolate hold. It drives the column's controls from its own sources through 50 ohm and kit buffers, because the sequence is one that the sequencer never gives. The column fires, captures, isolates, selects and raises the rail, and isolate_in falls 420 ns into the stress with stress_in and rail_on still high. rail_on falls 40 ns later. The run fails without a figure unless every selected drain lies in the stress window before the upset. The upset_isolation_order row judges the time from rail_up falling to the earliest stressed isolation gate rising (at least 0 ns), which the bench prints negative when a gate rose first. It records from 5 ns before the upset, so upset_oxide judges every thin-oxide pair of the upset and the release that follows, while the fire and capture edges before it are the oxide bench's. The latch drives isolate through a buf_2 with 200 fF of thick gate on the line: with a buf_8 the select output of the stressed side reached 1.982 V against ground at fast as the held isolate fell, and the largest pair at fast was then 1.971 V, the bench's own rail_on buffer (design note "isolate could fall with the rail up"). With the column's later holds on rail_up, capture and stress it is 1.977 V, an inner node of the kit buf_2 that drives isolate, and the project's own devices peak at 1.974 V (CI of 04c9e9a). The planted fault isolate_hold_bypassed (the isolate buffer fed from isolate_in) fails upset_isolation_order, because the isolation gate then rises 42 to 49 ns before the rail is down (43.7, 49.0 and 42.5 ns at tt, slow and fast with the buf_8; -42.3 ns at tt and -41.5 ns at fast with the buf_2 and 200 fF).

## Sequencer logic and flow

The logic bench (`benches/logic.tcl`) builds the sequencer at PRESCALE 4 with the 16-element column model in Verilator and runs it through reinforcements with stress codes 11, 0, 3, 15 and 2 and through evaluations. It checks the order and length of every step, that rail_on rises only after stress, that the response port holds zero with valid low from a start until the next evaluation, and that each reinforced response equals the polarities that the model captured. It then aborts every step, once by rst_n and once by power_good, with the clock held, and expects the isolated state at once and isolate to fall on the third rising edge after release. The model reads a fixed bench parameter file (`tests/cases/logic/column_params.txt`), not a fit. The same command runs the Icarus reset test, which starts ten sequencers from unknown inputs, resets each at its own time (at time zero, on, just before and just after a clock edge, with the clock stopped, as a 1 ns pulse, and by power_good) and counts unknown output bits.

`flow/flow.tcl` runs the sequencer at PRESCALE 30 through the stock OpenROAD flow on sky130hd in its own run folder, with both Liberty corners (ss_100C_1v60 and ff_n40C_1v95), a 100 MHz clock and a 5% derate on cells and nets. It then times the routed design with each Liberty loaded alone and the extracted SPEF, and counts the detailed router's remaining violations and the antenna violations. It takes about 5 CPU minutes on two threads.

## Aging model

Hot-carrier stress is not in the kit's models, so the benches model it. The threshold of an input device rises by dVth = 150 mV x (a / 125 s)^0.45, with stress age a = integral of K x F(Vds)^(1/0.45) dt. F(2.65 V) = 1 and F falls linearly to zero at 1 V. K = 2^(30 - PRESCALE) is the time acceleration of a bench and applies while the stress rail is up. The exponent and F are assumptions, and 150 mV after 125 s is the specification's design value. The shift is a gate-series source on the element's input port, placed by a bench replacement of the element wrapper (`benches/aging_element.spice`) and driven by the Vds read on the element's labelled nets, so it also works on an extracted cell.

## Files

| Folder | Contents |
|---|---|
| cells/ | hcisa_cell and its parts, one subcircuit a file, and the estimated wire loads |
| layout/ | Magic Tcl that draws hcisa_cell from the kit's device generators |
| crossings/ | the configuration of the crossing corners, run by `make -j4 crossings` outside CI |
| column/ | stress gate, power clamp, drivers, element wrapper, column netlist and its wire loads |
| rtl/ | hcipuf_sequencer |
| flow/ | the sequencer's settings, constraints and script for the stock OpenROAD flow |
| model/ | the real-number column model and its error-rate harness |
| benches/ | ngspice decks, the sequencer's d_cosim wrapper, the aging wrapper, the model bench |
| signoff/ | the sign-off configurations of the column and of the drawn element, the copies of the locked limits, the pending list |
| tests/ | the project's own tests, planted faults (tests/faults), test inputs (tests/cases) |
| doc/ | the design review table, the crossings, the layout picture and the notes on design failures (doc/notes) |
| doc/datasheet.md | the datasheet for integrating the column, with its plots (`make datasheet-plots`) |

## Open items

`signoff/pending` lists every row that is not met yet and every part that is not built yet, each with its reason. `make test` prints it before the sign-off run.
