* Kit buffer stub

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bx X VGND v=v(A, VGND)
.ends
