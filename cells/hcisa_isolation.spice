* Drain isolation

.subckt hcisa_isolation d1 d2 x1 x2 g1 g2 sel1b sel2b isolate saen vdd vddh vss

* Pass devices
* The gate sits at VDDH in normal mode, so a full VDD passes. Width 1 um keeps
* the series resistance in the latch path small next to N3 and N4.
xN1 d1 g1 x1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xN2 d2 g2 x2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keeper control
* k = sel OR NOT g, at VDD level. k rises as soon as the side is selected and
* falls only once the isolation gate is back up, so the k keeper holds x until
* the pass device conducts. Only VDD-level signals drive the thin devices, and
* the thin PMOS holds k firmly at VDD while x moves under it.
xP3 k1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP5 k1 g1 vdd vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN3 k1 g1 hold1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN10 hold1 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP4 k2 sel2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xP6 k2 g2 vdd vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN4 k2 g2 hold2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN11 hold2 sel2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Latch-side keepers
* x1 and x2 are held at ground while their pass device is off and saen is
* high. Left floating, they are pulled a few hundred mV below ground by the
* falling pass gate or by a keeper switching off, which puts more than VDD
* across N3 or N4. The isolate devices take over before the pass device opens,
* and the k devices hold on until it conducts again. The saen device turns
* the keepers off in a sequencer reset, where the x reset holds x1 and x2
* high, and it sits at the ground end so its gate load does not reach them.
xN5 x1 isolate keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN6 x1 k1 keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN7 x2 isolate keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN8 x2 k2 keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN9 keep saen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Park the keeper node at VDD during reset
* With saen low, keep would float and follow the falling saen below ground
* under x1 and x2, which the x reset holds at VDD. At VDD it carries no
* current through a keeper that is on.
xP7 keep saen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hcisa_isolation
