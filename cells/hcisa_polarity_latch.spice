* Polarity latch

.subckt hcisa_polarity_latch out1 out2 capture p1 p2 vdd vss

* Storage pair
* Long, narrow PMOS so that the write stacks overpower them.
xN1 p1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP1 p1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN2 p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP2 p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Write stacks
* out1 clears p2 and out2 clears p1, so both outputs carry the same gate load.
* The output-gated device sits at the source end, where its gate load does not
* depend on the stored state.
xN3 p2 capture w2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xN4 w2 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xN5 p1 capture w1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xN6 w1 out2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* Ground the stack nodes while capture is low
* Left floating, w1 or w2 follows a falling output below ground by its gate
* overlap and puts more than VDD across the capture device. Grounded, the
* output device also shows its output the same gate load whatever is stored.
xP3 idle capture vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN7 idle capture vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN8 w1 idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN9 w2 idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hcisa_polarity_latch
