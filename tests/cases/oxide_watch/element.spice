* Element of the oxide watch list tests

.subckt hcisa_cell in1 in2 saen vrail out vdd vddh vss
xN1 d1 in1 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xN2 d2 in2 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xN0 tail saen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xout out tail vdd vss inverter
* a thin device that shares the drain-bulk pair of N2, so that pair is never masked
xN5 d2 saen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* a polarity latch, whose high side selects the stressed drain
xP1 p1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xP2 p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xS1 d1 g1 vrail vddh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xS2 d2 g2 vrail vddh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
.ends hcisa_cell

* a buffer with an inner net, which the extracted element names xout_mid
.subckt inverter y a vdd vss
xP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xN1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xP2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xN2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inverter
