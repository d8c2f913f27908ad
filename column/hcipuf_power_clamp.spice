* Power-on clamp for the stress path

.subckt hcipuf_power_clamp safe_h power_good vdd vddh vss

* sense VDD with a ratioed thick inverter
* A long pull-up with its gate on VDD sets the trip near 1.1 V. It draws
* under 1 uA with VDD up and under 2 uA while VDD passes through the trip.
xsense_p sense vdd vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsense_n sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* restore full swing
xmid_p middle sense vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid_n middle sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* drive the column line (about 0.1 pF)
xout_p safe_h middle vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_n safe_h middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* report VDD good to the sequencer at VDD level
* The thick pull-down holds power_good low from safe_h whatever VDD does, so
* the sequencer stays in reset until VDD is above the trip.
xgood_p power_good safe_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgood_n power_good safe_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hcipuf_power_clamp
