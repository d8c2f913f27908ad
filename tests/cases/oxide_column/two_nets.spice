* Test column whose elements differ in two nets, which the generator refuses

.subckt hcipuf_column a b out0 out1 vdd vss
xe0 a b out0 vdd vss hcipuf_element
xe1 b a out1 vdd vss hcipuf_element
.ends hcipuf_column
