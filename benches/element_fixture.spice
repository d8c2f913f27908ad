* Element test fixture

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vsafe safe_h 0 0

* Stress rail
* One sixteenth of the column header (30 of its 480 um) and of its discharge
* device stands in for the column's stress gate, so the element sees the
* header drop of a fully loaded column at every corner.
vtester vstress 0 {vstress}
vheader header_src 0 pwl(0 {vddh} 50n {vddh} 52n 0 90n 0 90.5n {vddh})
vdischarge discharge_src 0 pwl(0 {vddh} 50n {vddh} 50.5n 0 91n 0 91.5n {vddh})
rheader header_src header_g 1k
rdischarge discharge_src discharge_g 1k
xheader0 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xheader1 vrail header_g vstress vddh sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdischarge vrail discharge_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Inputs at mid-rail through 1 kohm
* vpos and vneg carry the search difference, vage1 and vage2 the aging shift.
vcm cm 0 {vdd/2}
vpos a1 cm dc 0
vneg a2 cm dc 0
r1 a1 b1 1k
r2 a2 b2 1k
vage1 b1 in1 dc 0
vage2 b2 in2 dc 0

* Controls through kit buffers
* A search run stops at 6 ns, after the first firing. The long run goes on to
* capture, a normal firing, and a stress cycle with saen held high.
vsaen saen_src 0 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd} 120n {vdd} 120.1n 0)
vcapture capture_src 0 pwl(0 0 6n 0 6.1n {vdd} 14n {vdd} 14.1n 0)
visolate isolate_src 0 pwl(0 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0)
vstressen stress_src 0 pwl(0 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0)
rsaen saen_src saen_in 50
rcapture capture_src capture_in 50
risolate isolate_src isolate_in 50
rstressen stress_src stress_in 50
xsaen saen_in 0 0 vdd vdd saen sky130_fd_sc_hd__buf_2
xcapture capture_in 0 0 vdd vdd capture sky130_fd_sc_hd__buf_2
xisolate isolate_in 0 0 vdd vdd isolate sky130_fd_sc_hd__buf_2
xstressen stress_in 0 0 vdd vdd stress sky130_fd_sc_hd__buf_2

* Element
xcell in1 in2 saen capture isolate stress safe_h out vdd vddh vrail 0 hcisa_cell
cload out 0 10f
