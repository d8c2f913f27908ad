* Column stress-rail gate

.subckt hcipuf_stress_gate rail_on safe_h vrail rail_up vdd vddh vstress vss

* filter rail_on
* The sequencer's fast rail_on edge overshot rail_off 42 mV above VDD at ff
* through the inverter's overlaps. About 3.9 kohm into 20 fF of thick gate
* (some 80 ps) slows the edge, and rail_on itself then reaches only thick gates.
xrail_filter rail_on rail_filter sky130_fd_pr__res_generic_po w=0.5 l=40
xrail_filter_cap vss rail_filter vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* invert rail_on in the core domain
xinv_p rail_off rail_filter vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xinv_n rail_off rail_filter vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sense VDD on its own
* The trip sits near 1.2 V, above that of the power clamp, so that a falling
* VDD turns the rail off before the clamp isolates the elements. The sense
* devices are four times as strong as those of the clamp for the same ratio,
* so that the trip keeps its lead when VDD falls within 100 ns.
xsense_p sense vdd vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsense_n sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* allow the rail only while VDD is up and safe_h is low
xrun_p1 run_mid sense vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_p2 run_h safe_h run_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_n1 run_h sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_n2 run_h safe_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstop_p stop_h run_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstop_n stop_h run_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift rail_on to VDDH (on_h high while the rail is on)
* The clear devices are wide, because on_h falling is what turns the rail off.
xset_n off_h rail_on set_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_run set_mid run_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclr_n on_h rail_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstop_clr on_h stop_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff_p off_h on_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon_p on_h off_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* drive the header gate, fast off and slow on
* The weak pull-down lets vrail rise over about 200 ns, so that the charge of
* the rail junctions reaches VDDH as a current under 1 uA an element. The
* strong pull-up turns the header off within a nanosecond of on_h falling, and
* holds the header gate against the kicks that reach it from vrail, which
* would otherwise pass to VSTRESS through the header overlap.
xheader_off header_g on_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xheader_on header_g on_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense the header gate
* The strong PMOS puts the trip near 0.8 VDDH, where the header is off
* against VSTRESS at either end of the VDDH range.
xheader_sense_p header_off_b header_g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xheader_sense_n header_off_b header_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* discharge vrail only while the header is off
* The NOR opens the discharge device once on_h is low and the header gate is
* up, so VSTRESS never feeds the discharge device through a header that is
* still turning off. The long pull-downs close it over about 10 ns at rail-on,
* so its channel charge leaves through the device itself and does not kick
* the floating rail below ground.
xdrain_p1 drain_mid on_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrain_p2 discharge_g header_off_b drain_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrain_n1 discharge_g on_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrain_n2 discharge_g header_off_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdischarge vrail discharge_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* report the rail at VDD level
* rail_up holds the column's stress line until the rail is discharged. The
* long PMOS puts the trip of the thick inverter near 0.7 V. It sits at the VDD
* end with its gate grounded, and a short PMOS switches. As the long device
* itself turned on under the falling rail, the charge of its channel was drawn
* partly from rail_low, 65 mV below ground at ff.
xlow_p rail_low vrail low_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow_r low_mid vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow_n rail_low vrail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_p rail_up rail_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_n rail_up rail_low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold rail_up against the isolate interlock
* When isolate_in falls, the 8 um isolate_p1 of the drivers pulls isolate_mid
* down under the 8 um isolate_p3, whose gate is rail_up, and took rail_up
* 55 mV below ground at ff. The NMOS is 0.84 um and about 20 fF of thick gate
* holds the line.
xup_cap vss rail_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold rail_low against the falling rail
* The rail falls by 2.8 V within nanoseconds at rail-off and pulled rail_low
* 0.2 V below ground through the sense NMOS overlap, under a thin gate. A thick
* gate capacitor of about 10 fF cuts the kick fourfold, and the slower rise of
* rail_low only holds stress a little longer.
xlow_cap vss rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the rail against its coupled edges
* The 32 switch gates of the column fall together at every isolate edge, and
* the header and switch junctions tie vrail to the VDDH well while VDDH ramps.
* Against about 0.4 pF of its own, vrail followed both by 0.3 V to 1 V. The
* 3.6 pF of MIM over the gate cuts that ninefold and costs the header about
* 50 uA while the rail rises.
xrail_cap0 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail_cap1 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* decouple VSTRESS and VDDH at the header
* The tester's force line is some 10 nH. Against the 0.3 pF of the header
* sources alone it rings near 3 GHz with 200 ohm, so the 3.5 mA that stops at
* rail-off would lift the pin by 0.7 V. The 3.6 pF brings that to 50 ohm and
* 0.18 V, and its 48 ohm series poly damps the ring within a period or two.
* The VDDH pair holds VDDH against the current of 32 shifters that switch
* together, which the VDDH well passes on to VSTRESS.
xvstress_damp vstress vstress_cap sky130_fd_pr__res_generic_po w=2 l=2
xvstress_cap0 vstress_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvstress_cap1 vstress_cap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvddh_cap0 vddh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvddh_cap1 vddh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* header from VSTRESS, 24 x 20 um
* Sized for 3.5 mA (16 elements at the fast corner) with a drop of about
* 70 mV, 20 mV at the typical corner. The n-well sits on VDDH, above VSTRESS
* in every allowed sequence.
xheader0 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader1 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader2 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader3 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader4 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader5 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader6 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader7 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader8 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader9 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader10 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader11 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader12 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader13 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader14 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader15 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader16 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader17 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader18 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader19 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader20 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader21 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader22 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xheader23 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends hcipuf_stress_gate
