* Parser case: a two-level element with continuation lines and comments

.subckt pair a b c vss
XM1 a b c vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15 ad=0.1 as=0.1
xm2 c a b vss sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 $ trailing comment
.ends pair

.subckt hcisa_cell in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss
X53 tail in1 d1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X98 d2 in1b tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* a comment between devices
X5 tail saen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xlatch q qb out vss pair
X7 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 vddh g1 d1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
C1 d1 vss 1f
Xres d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends hcisa_cell
