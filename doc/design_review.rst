Design review
=============

The column plan was reviewed before design work by readers who had only the
requirements and the plan. They worked concrete cases through it and reported
the faults they could show. A second reading of the plan added R9. The table
keeps each failing case, its severity, the fix taken and the test or run that
covers it. R10 to R18 come from a reading of the first landed column, its
netlists and benches, and its column run at tt written out for one element.
R19 to R28 come from a reading of the column with its drawn element,
its benches and the column model fitted on it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A regular-threshold input pair of 0.5 to 1 um runs near threshold at
       0.8 V common mode at ss, 1.6 V, -20 C, and the drain node carries four
       thick drains. The decision took 5 to 9 ns, or did not come, against a
       limit of 3 ns.
     - high
     - The input pair is nfet_01v8_lvt at 1 um by 0.15 um, and the thick
       junctions on the drain nodes are kept small.
     - decision bench at the slow corner on the schematic (decision_time row);
       the extracted cell comes with the layout.
   * - R2
     - The energy budget counted 62 fF at 1.8 V, which is 201 fJ against a
       limit of 200 fJ. With an 11 um switch one sketch drew 225 fJ when the
       output falls.
     - medium
     - The budget is C x VDD^2 with at most 46 fF switched, junctions, wires,
       the output buffer and the element's share of the drivers included, at
       the worse output polarity. The switch is sized from the computed
       stress current.
     - energy bench at tt, both polarities and the worse (energy row).
   * - R3
     - Leaving stress through the shared isolation and switch gate opened the
       isolation device while the drain was still near 2.7 V, and the latch
       node reached 2.05 V at tt and 2.31 V at slow with VDDH at 3.63 V.
     - high
     - Stress comes only from the gated column rail. An element leaves stress
       by the rail falling first, then enters the isolated state with both
       footers on, and isolation reopens only from there with both drains at
       0 V. Select logic: selk = isolate AND (NOT stress OR pk).
     - oxide bench, release edge, both ends of the VDDH range (oxide_safety
       row).
   * - R4
     - A reset during stress dropped saen and stress together, so the tail
       turned off and the latch node charged to 2.21 V at ff with VDDH at
       3.63 V.
     - high
     - Reset clears rail_on and stress and sets isolate at once, without the
       clock. Isolation reopens only two cycles after reset is released.
     - oxide bench, rst_n asserted in the middle of a stress (oxide_safety
       row); the logic bench, which aborts every step with the clock held
       (logic_bench row); the Icarus reset test (reset_test row).
   * - R5
     - With VDD absent the shifters power up selected, so switches and
       footers conduct 0.56 to 0.91 mA per element from VSTRESS and the
       unselected thin input devices see 2.35 V. VSTRESS ahead of VDDH
       forward-biases the switch n-wells.
     - high
     - hcipuf_power_clamp holds every element isolated, the header off and
       the rail discharged while VDD is below about 1 V. VSTRESS is applied
       after VDDH and removed before it, and never exceeds VDDH + 0.3 V.
     - oxide bench with the shifters started selected by .ic, VDD removed
       during stress (start_up and oxide_safety rows).
   * - R6
     - An aging model that addresses the input device by name breaks once the
       extracted netlist renumbers the devices.
     - medium
     - The threshold shift is a gate-series source on the element's input
       port, placed by a bench replacement of the element wrapper, driven by
       Vds read on labelled nets.
     - column bench with the aging wrapper; its run on the extracted element
       comes with the layout.
   * - R7
     - One reader expected three mismatch terms a device. The combined
       library that sign-off loads draws one threshold term a device.
     - none
     - No change of topology. The model draws delvto with the kit's
       coefficients and reads each instance's values back.
     - model_agreement row (1.30 mV at tt, 0.68 mV at slow, 1.34 mV at fast),
       and tests/model/test_model_tracking.tcl, which shifts one device's
       threshold alone and tracks it within 3 mV.
   * - R8
     - The CI time left out the column's size and the model's offset
       searches, about 100 to 130 CPU minutes in all.
     - low
     - Bench PRESCALE of 4, a stated largest step, rows with samples and no
       corners run at typical only.
     - the whole sign-off run in CI, with its wall time in the README.
   * - R9
     - Each drain reset PMOS has its source on VDD and its n-well on VDDH.
       With VDD at 1.8 V and VDDH still at 0 V, 32 source-to-well junctions
       are forward-biased, VDD feeds the VDDH rail through them and the
       parasitic PNPs inject into the substrate. The oxide rows did not see
       it.
     - high
     - The power sequence requires VDD never to exceed VDDH + 0.3 V, at
       power-up and power-down. The oxide bench runs only the allowed orders
       and prints the current that flows back into VDDH.
     - oxide bench, well_forward row (at most 1 uA an element); the
       one-element power sequence test, which shows 3.16 mA into VDDH with
       VDD first and 0.38 uA with VDDH first at tt.
   * - R10
     - Thin oxide in the landed column. The keeper controls k1 and k2 were
       made by thick inverters from g1 and g2, which swing to VDDH, and
       reached 2.17 V against vss at ff with VDDH at 3.63 V. The stacked PMOS
       of the response latch left q1 and qb1 floating (q against q1 2.00 V at
       tt). x1 and x2 were pulled below ground at the isolate edge, and the
       delay cells that held stress kicked their inner nodes at ff.
     - high
     - k is made from sel at VDD level and g through a thick stack, so no
       VDDH edge reaches a thin gate. The response latch is two inverters
       written by NMOS pull-downs. The polarity and select stacks have their
       inner nodes driven. Stress is held by an interlock on the discharged
       rail (rail_up from the stress gate) in thick devices, and the delay
       cells are gone. MIM capacitors hold vrail, VDDH and VSTRESS. The
       devices gated by stress_hold and the long PMOS that sets the trip of
       the rail sense sit at the rail ends of their stacks, so that no
       conducting channel swings with a node that a thin gate reads.
     - oxide bench at tt, slow and fast, both ends of the VDDH range
       (oxide_safety row).
   * - R11
     - well_forward took the peak current into VDDH, which counted the charge
       that kicked nodes (g1 and g2 0.24 V above VDDH when saen falls) return
       as if a junction were forward-biased: 27 to 70 uA an element with no
       supply order at fault.
     - medium
     - The judged figure is the current into VDDH an element at the end of
       each quiet interval. The peak and the largest junction forward bias
       are printed beside it and not judged. Thick capacitors on g and h
       halve the kicks, and the rail capacitors stop vrail following the
       switch gates below ground.
     - oxide bench (well_forward row); the power sequence test, whose
       VDD-first case must fail the judged figure by a wide margin.
   * - R12
     - start_up at ff (1.31 uA an element) counted displacement current of
       the header junctions during the bench's 0.5 us VSTRESS ramp.
     - medium
     - The power sequence states the fastest VDDH and VSTRESS ramps that the
       column accepts (2 us each), and the oxide bench ramps exactly that
       fast. The peak counts.
     - oxide bench (start_up row).
   * - R13
     - At ff with VDDH at 2.97 V the oxide run stopped on its own check,
       because the VDD loss came before the slowly rising rail was up.
     - medium
     - The abort and the VDD loss come tens of cycles into a stress, after
       the rail is up at every corner and both ends of VDDH. A run that
       prints no figure fails.
     - oxide bench at every corner.
   * - R14
     - The 12 um stress switch was sized behind the element bench's 300 ohm
       header stand-in and was the largest load on d1 and d2 (decision time
       2.35 ns at slow on the schematic).
     - medium
     - The switch is 10 um in two fingers around one shared drain, sized
       from one sixteenth of the column's own header.
     - decision bench at slow on the schematic (decision_time row) and on
       the extracted element (hcisa_cell configuration).
   * - R15
     - A VDD loss during stress that recovers with rst_n high left the
       sequencer and the polarity latches in arbitrary states, and the rail
       could return within a cycle on a random side.
     - high
     - The power clamp gives power_good at VDD level, and the sequencer ANDs
       it into its asynchronous reset. A stress needs a fresh fire and
       capture.
     - oxide bench, VDD lost and restored with rst_n high while the rail
       must stay down; the logic bench, which drops power_good in every step
       and then needs a fresh fire and capture (logic_bench row).
   * - R16
     - At rail-off the discharge device turned on while the header gate was
       still climbing, so VSTRESS fed the discharge device for a moment
       (1.37 mA against 0.94 mA steady at tt, 2.2 mA pushed back).
     - low
     - Break before make: the discharge device opens only once the header
       gate is sensed off. VSTRESS is decoupled at the header through a
       damping resistor.
     - oxide bench with an inductive force line on VSTRESS, peak current and
       pin voltage at every rail edge.
   * - R17
     - The order VDDH, VSTRESS, then VDD was never run, so start_up was
       never measured with VSTRESS present while VDD passes the clamp's trip.
     - medium
     - The oxide bench runs that order at both ends of VDDH.
     - oxide bench (start_up row).
   * - R18
     - The drain reset's series device was gated at VDD level, so a stressed
       drain near 2.7 V lifted the reset node above VDD + Vtp and conducted
       into VDD.
     - low
     - The series device is gated by h1 or h2 at VDDH level, high on every
       isolated or selected side. It is 1.5 um long, so that a drain leaving
       the isolated state with saen low reaches VDD no sooner than the
       isolation device conducts.
     - column bench, VDD current during stress printed.
   * - R19
     - At fast the output that stays high was lifted to 2.049 V (extracted)
       against set and w1 in every element as saen fell, held only by its
       0.42 um reset PMOS. k1/k2 at the isolate releases, rail_off, q/qb at
       the write and kit-cell nodes also peaked above 1.98 V.
     - high
     - Open. The oxide bench prints own_oxide_max_v, the largest pair over
       the project's own devices, with its pair and time. The column's own
       pairs were taken within the limit in the schematic runs of attempt 8: rail_on reaches the stress gate's thin inverter
       through an RC filter, rail_up has a stronger NMOS and thick gate, and
       200 fF of thick gate holds the capture and stress lines. The element's
       mends (an out1-out2 equaliser, reset gates behind 17 kohm of high poly,
       the k pull-up on h with holds on k, holds on sel1b) took the schematic
       from 2.045 to 2.016 V at fast, but drawn they made the decision time
       3.093 ns at slow and did not land. oxide_safety stays in
       signoff/pending.
     - oxide bench at every corner and both VDDH ends (oxide_safety,
       own_oxide_max_v); tests/oxide/test_oxide_watch.tcl; design notes
       "Thin-oxide peaks left after the element and column repairs" and
       "Element layout: redraw with the reset resistor, equaliser and keeper
       footer".
   * - R20
     - energy_fj judged only the evaluations that repeat the held bit. An
       evaluation that flips it, the first after every power-up for about
       half the elements, costs 235 fJ on the schematic and 308 fJ extracted
       at tt, and VDDH's share was not added.
     - high
     - Open. A bench judging every window with VDDH, a keeper footer that
       holds keep at ground in normal mode and a trimmed output stage were
       built and took the flip to 222.1 fJ on the schematic; with a 2 um
       tail and no x reset as well it was 209.4 fJ. None landed, because the
       row would then fail. The committed bench prints the flip unjudged, and
       signoff/pending lists it.
     - energy bench (energy_flip_fj, printed); design note "Element energy
       with the flips counted".
   * - R21
     - The decision bench drove one element's saen from a lone kit buf_2
       (242 ps edge at slow), a saen edge that the column never gives: there
       saen comes from the drivers' buf_16 through the column's line
       (27 fF, 100 ohm, 27 fF) into sixteen elements.
     - medium
     - The decision bench drives saen through a kit buf_2 for the sequencer
       output, the column drivers and the column's saen line, and draws
       fifteen times the simulated element's current from saen, in1 and in2
       through 10 mohm senses, for the other fifteen elements (sixteen
       simulated elements gave the same figure within 0.2 ps for 18 times
       the CPU time). in1 and in2 are held through 100 ohm with 10 pF at each
       pin, the source that the datasheet asks of the integrator, and the
       bench stops unless 5 mV reaches the element at both saen rises. On the
       extracted element at slow it gives 2.957 ns (hcisa_cell) and 2.955 ns
       (hcipuf), against 2.900 ns with the lone buf_2. The 10% margin
       (2.7 ns) is not reached.
     - decision bench at slow in both configurations (decision_time row);
       tests/element_benches/test_decision.tcl; design note "Decision bench:
       the column's saen path".
   * - R22
     - isolate was not held. The drivers held stress while rail_up was high,
       but isolate went from the sequencer through a buf_8 straight to the
       elements. An isolate that falls with the rail up (VDD sagging between
       the 1.2 V rail sense and the 1.6 V at which the sequencer is timed, a
       clock glitch, an upset state bit) raises g on the stressed side with
       d near 2.7 V, and x rises above 2 V under thin devices in every
       element at once.
     - high
     - isolate is held at the elements by a thick-device latch in the
       drivers, isolate_in OR (isolate_hold AND rail_up AND power_good), as
       stress is held. It is a latch and not a plain OR, because forcing a
       normal-mode element isolated with the rail up would turn on both
       switches and both footers. The latch drives isolate through a buf_2
       with 200 fF of thick gate on the line, because the fall of a buf_8
       kicked the select output of the stressed side to 1.982 V at fast as
       the held isolate fell; the capacitor holds the line at an abort as
       the buf_8 did.
     - upset bench at tt, slow and fast (upset_oxide and
       upset_isolation_order rows): isolate_in falls in the middle of a
       stress, and the stressed side's isolation gate must rise after
       rail_up falls; the planted fault isolate_hold_bypassed fails
       upset_isolation_order.
   * - R23
     - The column bench counted an element as reinforced when the stressed
       side was 2 - p1 and the read bit equalled p1, so a polarity latch fed
       from the winning side still counted every element.
     - medium
     - The column bench reads out, out1 and out2 of each element as capture
       rises. The side whose output stayed high lost that firing, and an
       element counts only when that input device was stressed and the bit
       read after stress equals the firing's bit. p1 is printed and not used.
       A second fault entry, winning_side_capture, plants the same patch and
       is aimed at polarity_capture (element_mc), where capture_match falls
       from 1 to 0. The entry aimed at error_rate stays as its listed miss.
     - column bench at every corner (function rows);
       tests/column_bench/test_column_bench.tcl; the faults check; design
       note "Column bench: reinforcement counted from the firing".
   * - R24
     - The oxide bench checked that vrail reached the rail, not that any
       drain did, so a shifter that failed to flip would have left its drain
       low and the thin-oxide figure looking better.
     - medium
     - The bench reads the selected drain of each simulated element (xe0 and
       xe1, which stand for the column's sixteen alike elements) against its
       tail in each of its three stress windows (phase 1, before the abort,
       before the VDD loss), with the side taken from the polarity nets, and stops
       without a figure unless each reads 2.4 to 2.9 V, the window of the
       stress_vds_selected row. It prints the smallest and largest reading.
     - oxide bench at every corner and both ends of VDDH;
       tests/oxide/test_oxide_stress.tcl.
   * - R25
     - Stress is applied at 25 C, but the stress rows run at each corner's
       own temperature, and ff draws more stress current at 25 C than at
       85 C.
     - low
     - element_mc runs at ff, 1.95 V, 25 C and ss, 1.6 V, 25 C, each at
       both ends of VDDH, as four crossings. The selected Vds is 2.530 to
       2.551 V at ff and 2.735 to 2.740 V at ss, the unselected at most
       17.0 mV.
     - make crossings (stress_fast, stress_fast_vddh_low, stress_slow,
       stress_slow_vddh_high), doc/crossings.md.
   * - R27
     - CI took 242 CPU minutes on 8 cores. A 2-core machine would need more
       than CI's 120 minutes, and six oxide runs of about 19 CPU minutes
       each were half of it.
     - medium
     - The oxide bench runs stress code 0 and stops its clock while the rail
       rises and while VDD is absent, with the abort and the VDD loss still
       445 ns after rail_on, drops idle cycles the sequencer does not need,
       and lets its step grow to 20 ns where no clock runs, with breakpoints
       at its quiet readings and before each VSTRESS ramp. The oxide and
       upset benches simulate two of the column's sixteen alike elements and
       draw seven more times each one's current from every shared net through
       a 10 mohm sense (benches/oxide_column.tcl writes that column from the
       column netlist), and the oxide bench starts the two polarity latches in
       opposite states. element_mc keeps its 20 ps steps through the firings
       and takes up to 250 ps on the stress plateau. The column bench stops
       its clock for 176 of the 192 stress cycles of code 11 (code 0 and the
       stop give the same stress) and sets bypass. The sign-off runs two
       simulations at once, and .ci/run prints its wall and CPU time. No row,
       corner, VDDH end or fault was eased.
     - .ci/run's printed CPU time; tests/oxide/test_oxide_column.tcl;
       doc/notes/ci-cpu-time.md, doc/notes/oxide-bench-run-time.md,
       doc/notes/oxide-bench-latch-start.md,
       doc/notes/column-bench-run-time.md.
   * - R26
     - The model took F(Vds) = 1, while the selected Vds of the transistor
       benches gives F of about 0.95 at fast and 1.08 at slow, so the
       modelled threshold shift was off by -5 to +8%.
     - low
     - The model bench reads the selected device's Vds (selected drain
       against the tail) on the stress plateau of its capture deck at the
       corner and writes it to the parameter file as stress_vds_v. The model
       ages by F(Vds)^(1/0.45) and prints F and the shift after code 11
       stress. The element fixture reads 2.652 V (tt), 2.757 V (slow) and
       2.515 V (fast), so F = 1.001, 1.065 and 0.918.
     - model bench at every corner (stress_vds_v, stress_f,
       stress_shift_mv, unjudged); tests/model/test_model.tcl (F at known
       Vds, half the drive halves the shift) and test_harness.tcl (a
       missing or garbled stress_vds_v line is refused).
   * - R28
     - The noise sigma came from .noise at a DC metastable point, where the
       input pair sits in its linear region (12 uA, gm 0.059 mS and a Vds
       of 34 mV at tt), integrated to 1/(2 T). It followed that operating
       point rather than a firing (7.06, 8.46 and 8.75 mV at tt, slow and
       fast), and the zero-error result rests on the smallest post-stress
       offset over it.
     - medium
     - A second .noise estimate is taken at the operating point of the
       integration phase: saen high, out1 and out2 held near VDD by a bench
       source through 1 kohm, so the input pair is in saturation (52 uA,
       gm 0.362 mS at tt). It is integrated over the same band and gives
       0.506, 0.338 and 0.762 mV. The model uses it, both figures are
       printed with the smallest post-stress offset over each, and
       doc/notes/model-noise-firing.md gives the reasons. Both remain
       estimates from .noise.
     - model bench at every corner (noise_sigma_mv,
       noise_firing_sigma_mv, min_offset_over_noise_sigma,
       min_offset_over_firing_sigma, unjudged); tests/model/test_model_bench.tcl
       for the held netlist and the noise sum.
   * - R29
     - The documents put the oxide_safety miss down to ff transistors,
       though it fails at 1.95 V with every process, and gave the energy
       bench's settling tail as idle current.
     - medium
     - Both now stated as they are.
     - signoff/pending; the datasheet.
