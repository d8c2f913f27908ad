* Column control drivers

.subckt hcipuf_drivers saen_in capture_in isolate_in stress_in saen capture isolate stress vdd vss

* saen carries the tail and four reset gates of every element (about 0.3 pF
* with the line), so it gets the largest buffer.
xsaen saen_in vss vss vdd vdd saen sky130_fd_sc_hd__buf_16

* A buf_4 left 0.35 to 0.42 ns rising edges at the last element.
xcapture capture_in vss vss vdd vdd capture sky130_fd_sc_hd__buf_8
xisolate isolate_in vss vss vdd vdd isolate sky130_fd_sc_hd__buf_8

* hold stress for 1.3 ns after stress_in falls
* A reset or a loss of VDD clears rail_on and stress together. The hold keeps
* each element on its stressed side until the rail gate has discharged vrail,
* so that neither drain of an element sees the rail once both switches close.
* The dlygate cells were tried first and pushed their inner nodes up to 0.4 V
* below ground on a fast input edge, which is 2.2 V across a thin device.
xdelay1 stress_in vss vss vdd vdd stress_delay1 sky130_fd_sc_hd__dlymetal6s6s_1
xdelay2 stress_delay1 vss vss vdd vdd stress_delay2 sky130_fd_sc_hd__dlymetal6s6s_1
xdelay3 stress_delay2 vss vss vdd vdd stress_delay3 sky130_fd_sc_hd__dlymetal6s6s_1
xdelay4 stress_delay3 vss vss vdd vdd stress_delay4 sky130_fd_sc_hd__dlymetal6s6s_1
xhold stress_in stress_delay4 vss vss vdd vdd stress_hold sky130_fd_sc_hd__or2_1
xstress stress_hold vss vss vdd vdd stress sky130_fd_sc_hd__buf_8

.ends hcipuf_drivers
