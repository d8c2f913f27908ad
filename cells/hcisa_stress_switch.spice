* Stress switch and footers

.subckt hcisa_stress_switch vrail d1 d2 g1 g2 h1 h2 vddh vss

* Switches from the stress rail
* 12 um holds the selected Vds at 2.54 V at ff (177 uA) even behind the
* 300 ohm header stand-in of the element testbench, where the column's own
* header drops only about 70 mV. Two fingers share one drain, so the drain node carries the junction
* of a 6 um device. Every extra micron costs decision time and energy.
xP1 d1 g1 vrail vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xP2 d2 g2 vrail vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Footers
* Each holds the drain opposite its own selected side at ground. The current is
* the small reverse current of the unselected input device, so minimum width.
xN1 d2 h1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xN2 d1 h2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hcisa_stress_switch
