* Upset bench column stub

.subckt hcipuf_column in1 in2 saen_in capture_in isolate_in stress_in rail_on power_good
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vddh vstress vss

* Rail and its report
vrail_up rail_up vss pwl(0 0 {stub_rail_rise} 0 {stub_rail_rise+1n} {stub_vdd} {stub_rail_fall} {stub_vdd} {stub_rail_fall+1n} 0)
vvrail vrail vss pwl(0 0 {stub_rail_rise-50n} 0 {stub_rail_rise} 2.8 {stub_rail_fall-2n} 2.8 {stub_rail_fall} 0)
vsaen saen vss {stub_vdd}
visolate isolate vss {stub_vdd}

* Outputs
rout0 out0 vss 1k
rout1 out1 vss 1k
rout2 out2 vss 1k
rout3 out3 vss 1k
rout4 out4 vss 1k
rout5 out5 vss 1k
rout6 out6 vss 1k
rout7 out7 vss 1k
rout8 out8 vss 1k
rout9 out9 vss 1k
rout10 out10 vss 1k
rout11 out11 vss 1k
rout12 out12 vss 1k
rout13 out13 vss 1k
rout14 out14 vss 1k
rout15 out15 vss 1k

* Elements
xe0 vddh vss hcipuf_element peak={stub_peak0} kick={stub_kick0} lag={stub_lag0}
xe1 vddh vss hcipuf_element peak={stub_peak1} kick={stub_kick1} lag={stub_lag1}
xe2 vddh vss hcipuf_element peak={stub_peak2} kick={stub_kick2} lag={stub_lag2}
xe3 vddh vss hcipuf_element peak={stub_peak3} kick={stub_kick3} lag={stub_lag3}
xe4 vddh vss hcipuf_element peak={stub_peak4} kick={stub_kick4} lag={stub_lag4}
xe5 vddh vss hcipuf_element peak={stub_peak5} kick={stub_kick5} lag={stub_lag5}
xe6 vddh vss hcipuf_element peak={stub_peak6} kick={stub_kick6} lag={stub_lag6}
xe7 vddh vss hcipuf_element peak={stub_peak7} kick={stub_kick7} lag={stub_lag7}
xe8 vddh vss hcipuf_element peak={stub_peak8} kick={stub_kick8} lag={stub_lag8}
xe9 vddh vss hcipuf_element peak={stub_peak9} kick={stub_kick9} lag={stub_lag9}
xe10 vddh vss hcipuf_element peak={stub_peak10} kick={stub_kick10} lag={stub_lag10}
xe11 vddh vss hcipuf_element peak={stub_peak11} kick={stub_kick11} lag={stub_lag11}
xe12 vddh vss hcipuf_element peak={stub_peak12} kick={stub_kick12} lag={stub_lag12}
xe13 vddh vss hcipuf_element peak={stub_peak13} kick={stub_kick13} lag={stub_lag13}
xe14 vddh vss hcipuf_element peak={stub_peak14} kick={stub_kick14} lag={stub_lag14}
xe15 vddh vss hcipuf_element peak={stub_peak15} kick={stub_kick15} lag={stub_lag15}
.ends hcipuf_column

.subckt hcipuf_element vddh vss peak=0 kick=0 lag=0
xcell vddh vss hcisa_cell peak={peak} kick={kick} lag={lag}
.ends hcipuf_element

* Element stub
* Side stub_side is stressed from stub_select until its gate rises at
* stub_gate_rise plus the element's lag. The other gate stays at
* stub_other_gate. The stressed x peaks at peak, the other x at stub_decoy,
* both at stub_x_time, and out1 dips to -kick at stub_kick_time.
.subckt hcisa_cell vddh vss peak=0 kick=0 lag=0
.param s1={2 - stub_side} s2={stub_side - 1} rise={stub_gate_rise + lag}
vg1 g1 vss pwl(0 {stub_vddh} {stub_select} {stub_vddh} {stub_select+1n} {s2*stub_other_gate} {rise} {s2*stub_other_gate} {rise+1n} {stub_vddh})
vg2 g2 vss pwl(0 {stub_vddh} {stub_select} {stub_vddh} {stub_select+1n} {s1*stub_other_gate} {rise} {s1*stub_other_gate} {rise+1n} {stub_vddh})
vtail tail vss {stub_tail}
vd1 d1 vss pwl(0 0 {stub_rail_rise-50n} 0 {stub_rail_rise} {s1*(stub_vds+stub_tail)} {stub_rail_fall-2n} {s1*(stub_vds+stub_tail)} {stub_rail_fall} 0)
vd2 d2 vss pwl(0 0 {stub_rail_rise-50n} 0 {stub_rail_rise} {s2*(stub_vds+stub_tail)} {stub_rail_fall-2n} {s2*(stub_vds+stub_tail)} {stub_rail_fall} 0)
vx1 x1 vss pwl(0 0 {stub_x_time} 0 {stub_x_time+0.5n} {s1*peak + s2*stub_decoy} {stub_x_time+1n} 0)
vx2 x2 vss pwl(0 0 {stub_x_time} 0 {stub_x_time+0.5n} {s2*peak + s1*stub_decoy} {stub_x_time+1n} 0)
vout1 out1 vss pwl(0 0 {stub_kick_time} 0 {stub_kick_time+0.5n} {-kick} {stub_kick_time+1n} 0)
vout2 out2 vss 0
vkeep xisolation_keep vss 0
vk1 xisolation_k1 vss 0
vk2 xisolation_k2 vss 0
rp1 p1 vss 1k
rp2 p2 vss 1k
rq xoutput_q vss 1k
.ends hcisa_cell
