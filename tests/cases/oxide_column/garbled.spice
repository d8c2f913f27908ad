* Test column without its .ends, which the generator refuses

.subckt hcipuf_column a b out0 out1 vdd vss
xe0 a b out0 vdd vss hcipuf_element
xe1 a b out1 vdd vss hcipuf_element
