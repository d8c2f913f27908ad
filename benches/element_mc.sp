* Element offset, polarity capture and reinforcement

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../cells/hcisa_cell.spice"
.param vdd=1.8 vddh=3.3 vstress=2.8

.include "element_fixture.spice"

* Pace the firings
* A 12.5 GHz burst into an RC holds the time step near 20 ps for the first
* 30 ns, through the capture firing and the normal firing. A second source in
* antiphase ends it at 30 ns, so that the long run may take steps of up to
* 250 ps from the isolation onwards, where the stress plateau is read.
vpace_a pace1 0 sin(0 0.1 12.5g 0 0 0)
vpace_b pace2 pace1 sin(0 0.1 12.5g 30n 0 180)
rpace pace2 pace_rc 100
cpace pace_rc 0 10f

.control
set num_threads=1

* Find the trip point of the fresh element
* Each step fires once and keeps the half of the range that holds the trip
* point. out high means the difference was still below it.
let lo = -0.12
let hi = 0.12
let step = 0
save v(out) v(vdd)
while step < 10
  let mid = (lo + hi)/2
  let side = mid/2
  alter vpos dc = $&side
  let side = -mid/2
  alter vneg dc = $&side
  tran 10p 6n 0 20p
  if v(out)[length(v(out)) - 1] > v(vdd)[0]/2
    setplot const
    let lo = mid
  else
    setplot const
    let hi = mid
  end
  destroy all
  let step = step + 1
end
if lo < -0.1199 or hi > 0.1199
  echo "error: trip point outside the search range"
  quit 1
end
let offset_mv = 1000*(lo + hi)/2

* Capture at zero difference, fire again, then stress the captured side
alter vpos dc = 0
alter vneg dc = 0
save v(out) v(vdd) v(xcell.p1) v(xcell.p2) v(xcell.d1) v(xcell.d2) v(xcell.tail)
tran 10p 125n 0 250p
let half = v(vdd)[0]/2
let out_fire = -10
let p1_fire = -10
let p2_fire = -10
meas tran out_fire find v(out) at=26n
meas tran p1_fire find v(xcell.p1) at=26n
meas tran p2_fire find v(xcell.p2) at=26n
if out_fire < -5 or p1_fire < -5 or p2_fire < -5
  echo "error: capture run gave no readings"
  quit 1
end
if abs(p1_fire - p2_fire) < half
  echo "error: polarity latch did not resolve"
  quit 1
end
let capture_match = 0
if out_fire > half and p1_fire > half
  let capture_match = 1
end
if out_fire < half and p1_fire < half
  let capture_match = 1
end

* Measure the stress bias of both input devices
let vds1 = v(xcell.d1) - v(xcell.tail)
let vds2 = v(xcell.d2) - v(xcell.tail)
let selected = vds2
let unselected = abs(vds1)
if p1_fire > half
  let selected = vds1
  let unselected = abs(vds2)
end
let vds_selected = -10
let vds_unselected = -10
meas tran vds_selected avg selected from=55n to=90n
meas tran vds_unselected avg unselected from=55n to=90n
if vds_selected < -5 or vds_unselected < -5
  echo "error: stress plateau gave no reading"
  quit 1
end

* Age the captured losing side
* The 35 ns plateau stands for 125 s. F falls linearly from 1 at 2.65 V to 0
* at 1 V, and the age is the integral of F^(1/0.45) over time.
let drive = (selected - 1)/1.65
let drive = drive*(drive gt 0)
let rate = drive^(1/0.45)
let plateau = -1
meas tran plateau integ rate from=55n to=90n
if plateau < 0
  echo "error: stress integral gave no reading"
  quit 1
end
let age_s = plateau*125/35e-9
let dvth = 0.150*(age_s/125)^0.45
let dvth_mv = 1000*dvth
if p1_fire > half
  alter vage1 dc = $&dvth
else
  alter vage2 dc = $&dvth
end
echo "offset_mv = $&offset_mv"
echo "capture_match = $&capture_match"
echo "vds_selected_v = $&vds_selected"
echo "vds_unselected_v = $&vds_unselected"
echo "dvth_mv = $&dvth_mv"
setplot const
destroy all

* Find the trip point again after aging
let lo = -0.3
let hi = 0.3
let step = 0
save v(out) v(vdd)
while step < 12
  let mid = (lo + hi)/2
  let side = mid/2
  alter vpos dc = $&side
  let side = -mid/2
  alter vneg dc = $&side
  tran 10p 6n 0 20p
  if v(out)[length(v(out)) - 1] > v(vdd)[0]/2
    setplot const
    let lo = mid
  else
    setplot const
    let hi = mid
  end
  destroy all
  let step = step + 1
end
if lo < -0.2999 or hi > 0.2999
  echo "error: trip point after aging outside the search range"
  quit 1
end
let offset_after_mv = 1000*(lo + hi)/2
echo "offset_after_mv = $&offset_after_mv"
quit
.endc

.end
