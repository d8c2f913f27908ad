* Element wrapper of the oxide watch list tests

.subckt hcipuf_element in1 in2 saen vrail out vdd vddh vss
xcell in1 in2 saen vrail out vdd vddh vss hcisa_cell
.ends hcipuf_element
