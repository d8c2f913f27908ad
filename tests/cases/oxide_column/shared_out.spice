* Test column whose first output also loads a resistor, which the generator refuses

.subckt hcipuf_column a b out0 out1 vdd vss
rload out0 vss 1k
xe0 a b out0 vdd vss hcipuf_element
xe1 a b out1 vdd vss hcipuf_element
.ends hcipuf_column
