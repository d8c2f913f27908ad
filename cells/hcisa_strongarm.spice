* StrongARM latch

.subckt hcisa_strongarm in1 in2 saen h1 h2 tail d1 d2 x1 x2 out1 out2 vdd vddh vss

* Tail
* It carries the stress current, which lifts the unselected source. 3 um keeps
* the unselected |Vds| under 20 mV at ff without loading saen much more.
xN0 tail saen vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Input pair
* lvt, because a regular-threshold pair at 0.8 V common mode is too slow at ss and -20 C.
xN1 d1 in1 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xN2 d2 in2 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled pair
* 1 um regenerates in well under a nanosecond at tt against about 5 fF a side.
xN3 out1 out2 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xN4 out2 out1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xP1 out1 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xP2 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output reset
* Minimum width, because every reset gate is a saen load.
xP3 out1 saen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP4 out2 saen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Latch-side reset
* Thin devices reset x1 and x2, and d1 and d2 follow through the isolation
* devices, whose gates sit at VDDH. The thick drain reset alone is too slow
* for a 5 ns reset phase with the stress switch junction on the drain.
xP7 x1 saen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP8 x2 saen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Drain reset
* Thick oxide, because d1 and d2 reach the stress rail. The series device on
* hk turns the reset off on an isolated side, so it neither fights the footer
* during a sequencer reset nor leaks the stressed drain into VDD. Its gate
* swings to VDDH, which holds it off with the drain at the stress voltage.
* Minimum size keeps the junction on the drain node small. The series device
* is 1.5 um long, so that a drain leaving the isolated state with saen low
* reaches VDD only as the isolation device starts to conduct. At 0.5 um the
* drain got there first, and the rising gk then lifted it 84 mV above VDD at
* ff through the overlap of the 10 um switch.
xP5 d1 saen reset1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP9 reset1 h1 vdd vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP6 d2 saen reset2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP10 reset2 h2 vdd vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hcisa_strongarm
