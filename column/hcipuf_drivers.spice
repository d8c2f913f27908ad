* Column control drivers

.subckt hcipuf_drivers saen_in capture_in isolate_in stress_in rail_up power_good
+ saen capture isolate stress vdd vss

* saen carries the tail and four reset gates of every element (about 0.3 pF
* with the line), so it gets the largest buffer.
xsaen saen_in vss vss vdd vdd saen sky130_fd_sc_hd__buf_16

* A buf_4 left 0.35 to 0.42 ns rising edges at the last element.
xcapture capture_in vss vss vdd vdd capture sky130_fd_sc_hd__buf_8

* Slow the capture edges
* About 200 fF of thick gate on the line. The fast edges of the buf_8 overshot
* the idle node of every polarity latch 38 mV above VDD at ff, through its
* inverter's overlaps. Capture moves once a reinforcement, so the charge
* costs no evaluation energy.
xcapture_line_cap vss capture vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold isolate until the rail is discharged
* isolate_hold = isolate_in OR (isolate_hold AND rail_up AND power_good), so a
* VDD sag, a clock glitch or an upset state bit that drops isolate_in in the
* middle of a stress cannot open the stressed side's isolation onto a drain
* near 2.7 V. It is a latch and not a plain OR with rail_up. An element in
* normal mode has both switches off, so a rail that comes up there reaches no
* drain, while forcing it isolated would turn on both switches to the rail
* and both footers, a crowbar from VSTRESS with both drains raised.
* power_good clears the latch as in the stress hold, and safe_h isolates the
* elements by itself while VDD is low. Thick devices keep the kicks of the
* isolate_in edge off thin gates, as in the stress hold.
* In the normal sequence isolate falls four cycles after rail_on, when
* rail_up is long low, so only the fall path needs to be fast. It runs through
* isolate_p1 and isolate_p3, then isolate_n5.
* isolate_p1, isolate_p3: 8 um, the fall path at 1.6 V, ss, -20 C
xisolate_p1 isolate_b isolate_in isolate_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xisolate_p3 isolate_mid rail_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* isolate_p2, isolate_p4: minimum thick width, since they conduct only while
* the hold is already clear or VDD is low and never carry the fall
xisolate_p2 isolate_mid isolate_drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate_p4 isolate_mid power_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* isolate_n1: narrow, so isolate_b falls slowly and the rising edge, which
* has a cycle to spare before select, kicks isolate_hold less
xisolate_n1 isolate_b isolate_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* isolate_n3, isolate_n4, isolate_n2: 1 um, a hold stack that only keeps a state
xisolate_n3 isolate_b rail_up isolate_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate_n4 isolate_n3 power_good isolate_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisolate_n2 isolate_n2 isolate_drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* isolate_n5: 2 um for the fall path; isolate_p5 minimum, since a wider
* PMOS coupled the fast isolate_b rise into isolate_hold
xisolate_n5 isolate_drive isolate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate_p5 isolate_drive isolate_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slow the isolate_b edges
* About 20 fF, as on hold_b.
xisolate_b_cap vss isolate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Filter the buf_8 input
* With the wide fall path the isolate_b edges kicked the buf_8 input 50 mV
* beyond the rails at ff, across its thin gate. About 7.7 kohm into 20 fF of
* thick gate (some 150 ps), with the narrow isolate_n1 and the minimum
* isolate_p5, brought the kick to about 20 mV. isolate_drive itself touches
* only thick devices.
xisolate_filter isolate_drive isolate_hold sky130_fd_pr__res_generic_po w=0.5 l=80
xisolate_hold_cap vss isolate_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A buf_2 and not a buf_8: isolate moves only with the mode, and the fast
* fall of a buf_8 kicked the select output sel1 of the stressed side 32 mV
* above VDD at ff (1.982 V against ground) as the held isolate fell with
* rail_up.
xisolate isolate_hold vss vss vdd vdd isolate sky130_fd_sc_hd__buf_2

* Hold the isolate line against the abort
* About 200 fF of thick gate on the buffer's output. When a reset drops saen
* in the middle of a stress, the elements kick the isolate line above VDD,
* and a buf_2 alone holds it less well than the buf_8 did (2.022 against
* 2.004 V at ff, 1.95 V). With the capacitor it reads 2.002 V. More would
* slow the release: at ss, 1.6 V, -20 C the isolation gates rise 8.7 ns after
* isolate_in falls, 1.6 ns before saen falls a cycle later (0.6 ns with
* 500 fF).
xisolate_line_cap vss isolate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold stress until the rail is discharged
* A reset or a loss of VDD clears rail_on and stress together. The gate
* below keeps stress high while the stress gate reports vrail up, so each
* element holds its stressed side until the rail is discharged, and neither
* drain of an element sees the rail once both switches close. With
* stress_hold low the AND term stays low, so a rail that is up without stress
* never raises stress, and power_good keeps it clear while VDD comes up.
* It is made of thick devices, because the stack nodes of a kit a21o kicked
* 0.27 V beyond the rails at the stress_in edge, 2.07 V across a thin device.
* The devices gated by stress_hold sit at the rail ends of their stacks, with
* the stress_in PMOS and the rail_up and power_good NMOS between them and
* hold_b. At the hold_b side, the channel of the conducting feedback PMOS
* swung with hold_b and took stress_hold 0.13 V below ground at ff as stress
* rose.
xhold_p2 hold_mid stress_hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p3 hold_mid rail_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p4 hold_mid power_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p1 hold_b stress_in hold_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n1 hold_b stress_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n3 hold_b rail_up hold_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n4 hold_n3 power_good hold_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n2 hold_n2 stress_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p5 stress_hold hold_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n5 stress_hold hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Slow the hold_b edges
* About 20 fF on hold_b takes the stress_in kick off it and halves the rate at
* which its edges couple through the output inverter.
xhold_b_cap vss hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold stress_hold against the edges of hold_b
xhold_cap vss stress_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstress stress_hold vss vss vdd vdd stress sky130_fd_sc_hd__buf_8

* Slow the stress edges
* About 200 fF of thick gate, as on capture. The falling edge of the buf_8
* overshot sel1b of every element 31 mV above VDD at ff through the select
* gate's overlaps.
xstress_line_cap vss stress vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends hcipuf_drivers
