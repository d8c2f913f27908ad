* Two-element column for the oxide watch list tests

.include "element.spice"

.subckt hcipuf_column in1 in2 saen_in rail_on out0 out1 vdd vddh vss
xdrv saen_in vss vss vdd vdd saen sky130_fd_sc_hd__inv_1
xgate rail_on vrail vddh vss gate
* a thin device of the project's own beside the kit inverter
xinv_n rail_off rail_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xe0 in1 in2 saen vrail out0 vdd vddh vss hcipuf_element
xe1 in1 in2 saen vrail out1 vdd vddh vss hcipuf_element
.ends hcipuf_column

.subckt gate rail_on vrail vddh vss
xheader vrail rail_on vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends gate
