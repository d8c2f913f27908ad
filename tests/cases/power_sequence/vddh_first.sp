PUF element, VDDH raised ahead of VDD

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../cells/hcisa_cell.spice"

* VDDH comes up first, then VDD, the order that the power sequence allows
vvdd vdd 0 pwl(0 0 1u 0 1.5u 1.8)
vvddh vddh 0 pwl(0 0 0.5u 3.3)
vvrail vrail 0 0
vsafe safe_h 0 0
vin in 0 0.9
vsaen saen 0 0
vcapture capture 0 0
visolate isolate 0 0
vstress stress 0 0
xcell in in saen capture isolate stress safe_h out vdd vddh vrail 0 hcisa_cell

.control
set num_threads=1
save i(vvddh) v(vdd)
tran 1n 2u

* Take the peak and the current at the end of the quiet interval
let into_vddh_ua = 1e6*vecmax(i(vvddh))
let quiet_end = -1e30
meas tran quiet_end avg i(vvddh) from=1.9u to=2u
if quiet_end < -1e29
  echo "error: no current at the end of the run"
  quit 1
end
let into_vddh_end_ua = 1e6*quiet_end
let vdd_end = v(vdd)[length(v(vdd)) - 1]
echo "vdd_end = $&vdd_end"
echo "into_vddh_ua = $&into_vddh_ua"
echo "into_vddh_end_ua = $&into_vddh_end_ua"
quit
.endc
.end
