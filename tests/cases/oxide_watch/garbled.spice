* Garbled column of the oxide watch list tests

.subckt hcipuf_column in1 in2 saen_in rail_on out0 out1 vdd vddh vss
xe0 in1 in2 saen vrail out0 vdd vddh vss hcipuf_element
xe1 in1 in2 saen vrail out1 vdd vddh vss
