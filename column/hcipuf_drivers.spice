* Column control drivers

.subckt hcipuf_drivers saen_in capture_in isolate_in stress_in rail_up power_good
+ saen capture isolate stress vdd vss

* saen carries the tail and four reset gates of every element (about 0.3 pF
* with the line), so it gets the largest buffer.
xsaen saen_in vss vss vdd vdd saen sky130_fd_sc_hd__buf_16

* A buf_4 left 0.35 to 0.42 ns rising edges at the last element.
xcapture capture_in vss vss vdd vdd capture sky130_fd_sc_hd__buf_8
xisolate isolate_in vss vss vdd vdd isolate sky130_fd_sc_hd__buf_8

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

.ends hcipuf_drivers
