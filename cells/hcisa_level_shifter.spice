* Level shifter, VDD to VDDH

* g = not sel and h = sel, both at VDDH
.subckt hcisa_level_shifter sel selb safe_h g h vddh vss

* Pull-downs
* Wide enough to overpower the cross-coupled PMOS with only 1.6 V on the gate
* at ss and -20 C.
xN1 g sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xN2 h selb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled loads
* Minimum width and 1 um long, so the pull-downs win with margin.
xP1 g h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP2 h g vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Safe state
* safe_h pulls g low while VDD is absent, which selects the isolated state.
xN3 g safe_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Output capacitors
* Thick gate capacitors on g and h. The reset edge of d and x lifted g about
* 0.3 V above VDDH through the isolation channel and the switch overlap, and
* the hold PMOS returned that charge into VDDH. Where a side is selected, the
* falling g and selb edges pulled h down to -0.46 V through the load and
* pull-down overlaps. Both kicks are halved, and the slower falling g also
* injects less charge into x at the isolate edge. g and h move only with the
* mode, so an evaluation does not pay for them.
xC1 vss g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xC2 vss h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hcisa_level_shifter
