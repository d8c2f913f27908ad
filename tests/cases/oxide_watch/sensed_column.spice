* Two-element column for the oxide watch list tests, with the first element's
* shared nets behind sense resistors as the oxide column generator writes
* them. Its watch list must read the same nets as that of column.spice.

.include "element.spice"

.subckt hcipuf_column in1 in2 saen_in rail_on out0 out1 vdd vddh vss
xdrv saen_in vss vss vdd vdd saen sky130_fd_sc_hd__inv_1
xgate rail_on vrail vddh vss gate
* a thin device of the project's own beside the kit inverter
xinv_n rail_off rail_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xe0 in1_xe0 in2_xe0 saen_xe0 vrail_xe0 out0 vdd_xe0 vddh_xe0 vss_xe0 hcipuf_element
rsense_xe0_in1 in1 in1_xe0 10m
rsense_xe0_in2 in2 in2_xe0 10m
rsense_xe0_saen saen saen_xe0 10m
rsense_xe0_vrail vrail vrail_xe0 10m
rsense_xe0_vdd vdd vdd_xe0 10m
rsense_xe0_vddh vddh vddh_xe0 10m
rsense_xe0_vss vss vss_xe0 10m
gcopy_xe0_vdd vdd 0 vdd vdd_xe0 100
xe1 in1 in2 saen vrail out1 vdd vddh vss hcipuf_element
.ends hcipuf_column

.subckt gate rail_on vrail vddh vss
xheader vrail rail_on vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends gate
