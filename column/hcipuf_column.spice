* PUF column, 16 elements

.include "hcipuf_stress_gate.spice"
.include "hcipuf_power_clamp.spice"
.include "hcipuf_drivers.spice"
.include "hcipuf_column_wires.spice"
.include "../cells/hcisa_cell.spice"

.subckt hcipuf_column in1 in2 saen_in capture_in isolate_in stress_in rail_on power_good
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vddh vstress vss

* Column blocks
xdrv saen_in capture_in isolate_in stress_in rail_up power_good
+ saen_drive capture_drive isolate_drive stress_drive vdd vss hcipuf_drivers
xclamp safe_h_drive power_good vdd vddh vss hcipuf_power_clamp
xgate rail_on safe_h vrail_drive rail_up vdd vddh vstress vss hcipuf_stress_gate
xwires saen_drive saen capture_drive capture isolate_drive isolate stress_drive stress
+ safe_h_drive safe_h vrail_drive vrail vss hcipuf_column_wires

* Elements
xe0 in1 in2 saen capture isolate stress safe_h out0 vdd vddh vrail vss hcipuf_element
xe1 in1 in2 saen capture isolate stress safe_h out1 vdd vddh vrail vss hcipuf_element
xe2 in1 in2 saen capture isolate stress safe_h out2 vdd vddh vrail vss hcipuf_element
xe3 in1 in2 saen capture isolate stress safe_h out3 vdd vddh vrail vss hcipuf_element
xe4 in1 in2 saen capture isolate stress safe_h out4 vdd vddh vrail vss hcipuf_element
xe5 in1 in2 saen capture isolate stress safe_h out5 vdd vddh vrail vss hcipuf_element
xe6 in1 in2 saen capture isolate stress safe_h out6 vdd vddh vrail vss hcipuf_element
xe7 in1 in2 saen capture isolate stress safe_h out7 vdd vddh vrail vss hcipuf_element
xe8 in1 in2 saen capture isolate stress safe_h out8 vdd vddh vrail vss hcipuf_element
xe9 in1 in2 saen capture isolate stress safe_h out9 vdd vddh vrail vss hcipuf_element
xe10 in1 in2 saen capture isolate stress safe_h out10 vdd vddh vrail vss hcipuf_element
xe11 in1 in2 saen capture isolate stress safe_h out11 vdd vddh vrail vss hcipuf_element
xe12 in1 in2 saen capture isolate stress safe_h out12 vdd vddh vrail vss hcipuf_element
xe13 in1 in2 saen capture isolate stress safe_h out13 vdd vddh vrail vss hcipuf_element
xe14 in1 in2 saen capture isolate stress safe_h out14 vdd vddh vrail vss hcipuf_element
xe15 in1 in2 saen capture isolate stress safe_h out15 vdd vddh vrail vss hcipuf_element

* Hold the far end of the isolate line
* When saen falls, x and the parked keep node of every element rise under the
* 32 keeper gates on isolate, which lifted the line about 0.1 V above VDD at ff.
* About 0.3 pF of MIM at the far end takes that charge.
xisolate_cap isolate vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends hcipuf_column
