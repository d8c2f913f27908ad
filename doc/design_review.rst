Design review
=============

The column plan was reviewed before design work by readers who had only the
requirements and the plan. They worked concrete cases through it and reported
the faults they could show. A second reading of the plan added R9. The table
keeps each failing case, its severity, the fix taken and the test or run that
covers it.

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
       row); the sequencer's reset values in its own Icarus test.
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
     - model_agreement row, with the column model.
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
