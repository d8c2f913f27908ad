* Test column for the oxide column generator: four resistive elements
* Each element draws current from a, b, vdd and vss, so a wrong copy count
* moves a, b and the supply current.

.subckt hcipuf_element a b out vdd vss
r1 vdd out 10k
r2 out vss 30k
r3 a vss 5k
r4 vdd b 7k
c1 out a 1p
.ends hcipuf_element

.subckt hcipuf_column a_in b_in out0 out1 out2 out3 vdd vss
rdrive_a a_in a 1k
rdrive_b b b_in 2k
xe0 a b out0 vdd vss hcipuf_element
xe1 a b out1 vdd vss hcipuf_element
xe2 a b out2 vdd vss hcipuf_element
xe3 a b out3 vdd vss hcipuf_element
.ends hcipuf_column
