* Stress switch and footers

.subckt hcisa_stress_switch vrail d1 d2 g1 g2 h1 h2 vddh vss

* Switches from the stress rail
* 10 um holds the selected Vds at 2.50 V at ff (VDDH 3.63 V) behind one
* sixteenth of the column's own header, with the element fresh and no
* mismatch. Two fingers share one drain, so the drain node carries the
* junction of a 5 um device. Every extra micron costs decision time and energy.
xP1 d1 g1 vrail vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xP2 d2 g2 vrail vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Footers
* Each holds the drain opposite its own selected side at ground. The current is
* the small reverse current of the unselected input device, so minimum width.
xN1 d2 h1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN2 d1 h2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hcisa_stress_switch
