* Kit buffer stub

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bx X VGND v=v(A, VGND)
.ends

* Thick device stubs for the header stand-in of the element fixture
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
sx d s s g kit_stub_switch
.model kit_stub_switch sw vt=1 vh=0 ron=10 roff=1e12
.ends

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
sx d s g s kit_stub_switch
.model kit_stub_switch sw vt=1 vh=0 ron=10 roff=1e12
.ends
